"""Phase-domain linear model of the loop at its lock point."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from teamclock import blocks
from teamclock.ngspice import Context, command, cpu_minutes, figure
from teamclock.parameters import DIVIDE, REFERENCE_HZ, ParameterError, rising_zero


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
        return cls.from_figures(parameters.detector_gain(), float(parameters.gain(band, vctrl)), parameters.r_ohm,
                                parameters.c1_f, parameters.c2_f, parameters.reference_hz, parameters.divide)

    @classmethod
    def from_figures(cls, detector_gain, kvco, r, c1, c2, reference_hz=REFERENCE_HZ, divide=DIVIDE):
        """From the charge per unit of time offset (A): per radian it is q' / (2 pi f_ref), so Kd = q' / (2 pi)."""
        charge_per_radian = detector_gain / (2 * np.pi * reference_hz)
        return cls(kd=charge_per_radian * reference_hz, kvco=kvco, r=r, c1=c1, c2=c2, divide=divide,
                   delay=1 / reference_hz / 2)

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


def loop_figures(band, vctrl, loop, detector_gain, reset_pulse, preset, switch):
    """The lock point, the block figures that set the loop, its bandwidth and its phase margin, printed."""
    figure("lock_band", band)
    figure("lock_vctrl_v", vctrl)
    figure("kvco_mhz_per_v", loop.kvco / 1e6)
    figure("detector_gain_ua", detector_gain * 1e6)
    figure("reset_pulse_ps", reset_pulse * 1e12)
    figure("r_kohm", loop.r / 1e3)
    figure("c1_pf", loop.c1 * 1e12)
    figure("c2_pf", loop.c2 * 1e12)
    figure("preset_v", preset)
    figure("switch_kohm", switch / 1e3)
    figure("bandwidth_mhz", loop.bandwidth() / 1e6)
    figure("phase_margin_deg", loop.phase_margin())


def report(parameters):
    """The block figures, the lock point and the linear loop at the corner, printed; returns
    (band, vctrl, loop). The loop bench prints the same before its runs."""
    band, vctrl = lock_point(parameters)
    if band != parameters.notes["lock_band"]:
        raise ParameterError(f"the stored curves keep band {band}, the static runs band {parameters.notes['lock_band']}")
    loop = LinearLoop.from_parameters(parameters, band, vctrl)
    up, down = parameters.pump_current(vctrl)
    loop_figures(band, vctrl, loop, parameters.detector_gain(), parameters.reset_pulse_s, parameters.preset_v,
                 parameters.switch_ohm)
    figure("tuning_lock_error_pct", 100 * parameters.notes["lock_error"])
    figure("pump_up_ua", up * 1e6)
    figure("pump_down_ua", down * 1e6)
    figure("tuning_coarse_error_pct", 100 * parameters.notes["coarse_error"])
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


def main():
    """The linear bench: the filter, the lock band's tuning at the preset and the detector and pump's
    charge near zero offset at the corner, then the loop's bandwidth and phase margin."""
    context = Context.from_environment()
    found = blocks.measure_linear(context)
    for band, hz in sorted(found["preset_hz"].items()):
        figure(f"preset_b{band}_mhz", hz / 1e6)
    loop = LinearLoop.from_figures(found["detector_gain_a"], found["kvco_hz_per_v"], found["r_ohm"], found["c1_f"],
                                   found["c2_f"])
    loop_figures(found["band"], found["vctrl_v"], loop, found["detector_gain_a"], found["reset_pulse_s"],
                 found["preset_v"], found["switch_ohm"])
    figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    command(main, "linear", ParameterError)
