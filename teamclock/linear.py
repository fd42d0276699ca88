"""Phase-domain linear model of the loop at its lock point."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from teamclock import blocks
from teamclock.ngspice import figure
from teamclock.parameters import ParameterError, rising_zero


def lock_point(parameters):
    """Band that the search keeps at the preset, and the vctrl where it gives 500 MHz."""
    grid = np.asarray(parameters.vctrl_v, float)
    curves = np.asarray(parameters.frequency_hz, float)
    target = parameters.reference_hz * parameters.divide
    band = blocks.search_band(curves, parameters.preset_v, grid)
    return band, blocks.lock_vctrl(curves[band], grid, target)


@dataclass
class LinearLoop:
    """G(s) = Kd Z(s) (2 pi Kvco / s) / N exp(-s T/2), with the detector gain Kd in A/rad."""

    kd: float
    kvco: float
    r: float
    c1: float
    c2: float
    divide: int
    delay: float

    @classmethod
    def from_parameters(cls, parameters, band=None, vctrl=None):
        if band is None or vctrl is None:
            band, vctrl = lock_point(parameters)
        charge_per_radian = parameters.detector_gain() / (2 * np.pi * parameters.reference_hz)
        return cls(kd=charge_per_radian * parameters.reference_hz, kvco=float(parameters.gain(band, vctrl)),
                   r=parameters.r_ohm, c1=parameters.c1_f, c2=parameters.c2_f, divide=parameters.divide,
                   delay=parameters.period_s / 2)

    # filter
    def impedance(self, s):
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2 + s * self.r * self.c1 * self.c2))

    def vco(self, s):
        return 2 * np.pi * self.kvco / s

    # open loop
    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)
        return self.kd * self.impedance(s) * self.vco(s) / self.divide * np.exp(-s * self.delay)

    def phase(self, frequency):
        """Unwrapped phase of G in degrees."""
        omega = 2 * np.pi * np.asarray(frequency, float)
        pole = self.r * self.c1 * self.c2 / (self.c1 + self.c2)
        radians = -np.pi + np.arctan(omega * self.r * self.c1) - np.arctan(omega * pole) - omega * self.delay
        return np.degrees(radians)

    def bandwidth(self, low=1e2, high=1e10):
        """Unity-gain frequency of G in Hz."""
        return brentq(lambda frequency: np.log(abs(self.open_loop(frequency))), low, high, xtol=1e-6, rtol=1e-12)

    def phase_margin(self):
        return float(180 + self.phase(self.bandwidth()))

    # closed-loop transfers to the output phase
    def oscillator(self, frequency):
        """Per radian of the free-running oscillator's phase."""
        return 1 / (1 + self.open_loop(frequency))

    def reference(self, frequency):
        """Per radian of phase at the reference input, as the detector and divider see it."""
        gain = self.open_loop(frequency)
        return self.divide * gain / (1 + gain)

    def pump(self, frequency):
        """Per ampere of current into vctrl at the pump output."""
        s = 2j * np.pi * np.asarray(frequency, float)
        return self.impedance(s) * self.vco(s) / (1 + self.open_loop(frequency))

    def resistor(self, frequency):
        """Per volt in series with the filter resistor."""
        s = 2j * np.pi * np.asarray(frequency, float)
        divider = (1 / (s * self.c2)) / (self.r + 1 / (s * self.c1) + 1 / (s * self.c2))
        return divider * self.vco(s) / (1 + self.open_loop(frequency))


def static_offset(parameters, up=None, down=None):
    """Offset in s at which a detector event leaves no net charge, with the pump's up and down
    currents changed to `up` and `down` (A) from their values at the curve's own voltage.

    A change of either current acts for the reset pulse, and the up current also for a lagging
    offset (the down current for a leading one).
    """
    offsets = np.asarray(parameters.offset_s, float)
    charges = np.asarray(parameters.charge_c, float)
    up_ref, down_ref = parameters.pump_current(parameters.charge_v)
    extra_up = 0 if up is None else up - up_ref
    extra_down = 0 if down is None else down - down_ref
    pulse = parameters.reset_pulse_s
    net = charges + extra_up * (np.maximum(offsets, 0) + pulse) - extra_down * (np.maximum(-offsets, 0) + pulse)
    return rising_zero(offsets, net)


def reference_spur(parameters, loop, offset, up, down):
    """Sideband in dBc at the reference frequency from the pump's pulses at a static offset.

    Up runs from the reference edge and down from the feedback edge, both until the reset
    pulse after the later one. The fundamental of that current, through the pump's closed-loop
    transfer, gives a peak phase deviation beta and a sideband of beta / 2.
    """
    period = parameters.period_s
    omega = 2 * np.pi / period
    lead = abs(offset)
    end = lead + parameters.reset_pulse_s

    def fundamental(start, stop):
        return (2 / period) * (np.exp(-1j * omega * start) - np.exp(-1j * omega * stop)) / (1j * omega)

    if offset >= 0:
        current = up * fundamental(0, end) - down * fundamental(lead, end)
    else:
        current = up * fundamental(lead, end) - down * fundamental(0, end)
    beta = abs(loop.pump(parameters.reference_hz) * current)
    return float(20 * np.log10(beta / 2))


def report(parameters):
    """The block figures, the lock point and the linear loop at the corner, printed; returns
    (band, vctrl, loop). The loop bench prints the same before its runs."""
    band, vctrl = lock_point(parameters)
    if band != parameters.notes["lock_band"]:
        raise ParameterError(f"the stored curves keep band {band}, the static runs band {parameters.notes['lock_band']}")
    loop = LinearLoop.from_parameters(parameters, band, vctrl)
    up, down = parameters.pump_current(vctrl)
    figure("lock_band", band)
    figure("lock_vctrl_v", vctrl)
    figure("kvco_mhz_per_v", loop.kvco / 1e6)
    figure("detector_gain_ua", parameters.detector_gain() * 1e6)
    figure("reset_pulse_ps", parameters.reset_pulse_s * 1e12)
    figure("r_kohm", parameters.r_ohm / 1e3)
    figure("c1_pf", parameters.c1_f * 1e12)
    figure("c2_pf", parameters.c2_f * 1e12)
    figure("preset_v", parameters.preset_v)
    figure("switch_kohm", parameters.switch_ohm / 1e3)
    figure("pump_up_ua", up * 1e6)
    figure("pump_down_ua", down * 1e6)
    figure("tuning_lock_error_pct", 100 * parameters.notes["lock_error"])
    figure("tuning_coarse_error_pct", 100 * parameters.notes["coarse_error"])
    figure("bandwidth_mhz", loop.bandwidth() / 1e6)
    figure("phase_margin_deg", loop.phase_margin())
    figure("static_phase_error_ps", static_offset(parameters) * 1e12)

    # pump mismatch, as information
    samples = parameters.notes["mismatch"]
    for seed, sample_up, sample_down in samples:
        figure(f"mismatch_seed{seed}_pct", 100 * (sample_up / sample_down - 1))
    seed, worst_up, worst_down = max(samples, key=lambda sample: abs(sample[1] / sample[2] - 1))
    offset = static_offset(parameters, worst_up, worst_down)
    figure("mismatch_worst_seed", seed)
    figure("mismatch_phase_error_ps", abs(offset) * 1e12)
    figure("mismatch_spur_dbc", reference_spur(parameters, loop, offset, worst_up, worst_down))
    return band, vctrl, loop
