"""Loop parameters measured at one corner, in the form that the model reads."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

REFERENCE_HZ = 31.25e6
DIVIDE = 16
BANDS = 16
THRESHOLDS = ("low_fall_v", "low_rise_v", "high_fall_v", "high_rise_v")
GAIN_STEP = 0.01
DETECTOR_SPAN = 30e-12


class ParameterError(ValueError):
    """A parameter set that the model cannot use."""


def rising_zero(offsets, charges):
    """Offset at which the charge rises through zero, the crossing nearest zero offset where there are several."""
    offsets = np.asarray(offsets, float)
    charges = np.asarray(charges, float)
    crossing = np.flatnonzero(np.diff(np.sign(charges)) > 0)
    if crossing.size == 0:
        raise ParameterError("the net charge never rises through zero")
    index = int(crossing[np.argmin(np.abs(offsets[crossing]))])
    return float(np.interp(0, charges[index:index + 2], offsets[index:index + 2]))


@dataclass
class Parameters:
    """Every figure the model takes from one corner's block runs.

    Sign conventions: an offset is t_fb - t_ref, positive when the feedback lags. Charge is
    positive into vctrl, which raises the frequency. Pump currents are magnitudes, the up source
    into out and the down sink out of out.
    """

    corner: str
    vdd: float

    # filter, with every fixed capacitance on vctrl in c2
    r_ohm: float
    c1_f: float
    c2_f: float
    preset_v: float
    switch_ohm: float

    # oscillator: frequency of each band on a vctrl grid from 0 V to vdd
    vctrl_v: list
    frequency_hz: list

    # pump: currents against the output voltage from 0 V to vdd
    pump_v: list
    up_a: list
    down_a: list

    # detector and pump together: net charge per reference cycle against the offset
    offset_s: list
    charge_c: list
    charge_v: float
    reset_pulse_s: float

    reference_hz: float = REFERENCE_HZ
    divide: int = DIVIDE

    # rail monitor on vctrl: low asserts below low_fall_v and releases above low_rise_v, high
    # asserts above high_rise_v and releases below high_fall_v
    low_fall_v: float = 0.300
    low_rise_v: float = 0.310
    high_fall_v: float = 0.860
    high_rise_v: float = 0.870

    noise: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.check()

    def check(self):
        grid = np.asarray(self.vctrl_v, dtype=float)
        curves = np.asarray(self.frequency_hz, dtype=float)
        if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
            raise ParameterError("vctrl_v must be an increasing grid of two or more points")
        if curves.shape != (BANDS, grid.size):
            raise ParameterError(f"frequency_hz must be {BANDS} bands by {grid.size} points, not {curves.shape}")
        pump = np.asarray(self.pump_v, dtype=float)
        if pump.ndim != 1 or pump.size < 2 or np.any(np.diff(pump) <= 0):
            raise ParameterError("pump_v must be an increasing grid of two or more points")
        for name in ("up_a", "down_a"):
            if np.asarray(getattr(self, name), dtype=float).shape != pump.shape:
                raise ParameterError(f"{name} must have one value for each point of pump_v")
        offsets = np.asarray(self.offset_s, dtype=float)
        if offsets.ndim != 1 or offsets.size < 3 or np.any(np.diff(offsets) <= 0):
            raise ParameterError("offset_s must be an increasing grid of three or more points")
        if np.asarray(self.charge_c, dtype=float).shape != offsets.shape:
            raise ParameterError("charge_c must have one value for each point of offset_s")
        for name in ("vdd", "r_ohm", "c1_f", "c2_f", "switch_ohm", "reset_pulse_s", "reference_hz", *THRESHOLDS):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
                raise ParameterError(f"{name} must be a positive number, not {value!r}")
        thresholds = [getattr(self, name) for name in THRESHOLDS]
        if thresholds != sorted(thresholds) or len(set(thresholds)) < len(thresholds) or thresholds[-1] >= self.vdd:
            raise ParameterError(f"the rail monitor's thresholds must rise in the order {', '.join(THRESHOLDS)}, "
                                 f"below vdd, not {thresholds}")
        values = [curves, np.asarray(self.up_a, float), np.asarray(self.down_a, float), np.asarray(self.charge_c, float)]
        if not all(np.all(np.isfinite(value)) for value in values):
            raise ParameterError("a measured curve holds a value that is not finite")

    @property
    def period_s(self):
        return 1 / self.reference_hz

    # oscillator
    def frequency(self, band, vctrl):
        """Oscillator frequency in Hz; vctrl is held to the measured grid."""
        grid = np.asarray(self.vctrl_v, float)
        return np.interp(vctrl, grid, np.asarray(self.frequency_hz[int(band)], float))

    def gain(self, band, vctrl):
        return curve_gain(self.vctrl_v, self.frequency_hz[int(band)], vctrl)

    # pump
    def pump_current(self, vout):
        """(up, down) current magnitudes in A at the output voltage."""
        grid = np.asarray(self.pump_v, float)
        return (np.interp(vout, grid, np.asarray(self.up_a, float)),
                np.interp(vout, grid, np.asarray(self.down_a, float)))

    def charge(self, offset, vctrl):
        """Net charge in C that one detector event puts on vctrl at this offset and output voltage.

        The measured curve is scaled by the ratio of the pump's current at vctrl to its current at
        the voltage where the curve was taken: the up side for a lagging feedback, the down side
        for a leading one, so that the charge falls to nothing where the pump runs out of headroom.
        """
        charge = np.interp(offset, np.asarray(self.offset_s, float), np.asarray(self.charge_c, float))
        up, down = self.pump_current(vctrl)
        up_ref, down_ref = self.pump_current(self.charge_v)
        scale = np.where(np.asarray(charge) >= 0, up / up_ref, down / down_ref)
        return charge * scale

    def lock_offset(self):
        """Offset at which the charge curve rises through zero, where the loop settles."""
        return rising_zero(self.offset_s, self.charge_c)

    def detector_gain(self):
        return detector_gain(self.offset_s, self.charge_c)

    # files
    def save(self, path):
        Path(path).write_text(json.dumps(_plain(asdict(self)), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise ParameterError(f"{path}: {error}") from error
        if not isinstance(data, dict):
            raise ParameterError(f"{path}: not a parameter record")
        try:
            return cls(**data)
        except TypeError as error:
            raise ParameterError(f"{path}: {error}") from error


def curve_gain(grid, curve, vctrl, step=GAIN_STEP):
    """Kvco in Hz/V by a central difference of a tuning curve on its vctrl grid."""
    grid = np.asarray(grid, float)
    curve = np.asarray(curve, float)
    return (np.interp(vctrl + step, grid, curve) - np.interp(vctrl - step, grid, curve)) / (2 * step)


def detector_gain(offsets, charges, span=DETECTOR_SPAN):
    """Charge per unit of time offset near lock, in A, by a least-squares slope over +-span about the
    offset where the charge rises through zero."""
    offsets = np.asarray(offsets, float)
    charges = np.asarray(charges, float)
    near = np.abs(offsets - rising_zero(offsets, charges)) <= span
    if near.sum() < 3:
        raise ParameterError(f"fewer than three charge points within {span * 1e12:g} ps of the lock offset")
    return float(np.polyfit(offsets[near], charges[near], 1)[0])


def _plain(value):
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return _plain(value.tolist())
    if isinstance(value, np.generic):
        return value.item()
    return value
