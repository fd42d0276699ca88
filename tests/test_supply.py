from pathlib import Path

import numpy as np
import pytest

from teamclock import oscillator, supply, tuning
from teamclock.linear import LinearLoop
from teamclock.ngspice import Context
from teamclock.supply import SupplyError

CARRIER = 500e6
KP = 120e6


def free_jitter(kp, low, high, rms=1e-3, band=(10e3, 100e6)):
    """sqrt(Kp^2 S_v (1/f_a - 1/f_b)) / (2 pi f0), the integral of Kp^2 S_v / f^2 in closed form."""
    density = rms ** 2 / (band[1] - band[0])
    return kp * np.sqrt(density * (1 / low - 1 / high)) / (2 * np.pi * CARRIER)


# pushing

def test_pushing_is_the_rise_per_volt_over_the_whole_span():
    assert supply.pushing((1.19, 1.21), (500.6e6, 503.0e6)) == pytest.approx(120e6, rel=1e-9)


def test_a_ring_that_slows_with_vdd_gives_a_negative_pushing():
    assert supply.pushing((1.19, 1.21), (503.0e6, 500.6e6)) == pytest.approx(-120e6, rel=1e-9)


@pytest.mark.parametrize("supplies, frequencies", [
    ((1.19, 1.21), (500.6e6,)),
    ((1.19, 1.21), None),
    ((1.19,), (500.6e6, 503.0e6)),
])
def test_a_missing_run_fails(supplies, frequencies):
    with pytest.raises(SupplyError):
        supply.pushing(supplies, frequencies)


@pytest.mark.parametrize("supplies, frequencies", [
    ((1.19, 1.21), (500.6e6, "503.0 MHz")),
    ((1.19, 1.21), (500.6e6, float("nan"))),
    ((1.21, 1.19), (500.6e6, 503.0e6)),
    ((1.2, 1.2), (500.6e6, 503.0e6)),
    ((1.19, 1.21), (-500.6e6, 503.0e6)),
])
def test_garbled_runs_fail(supplies, frequencies):
    with pytest.raises(SupplyError):
        supply.pushing(supplies, frequencies)


# jitter

def test_density_is_one_sided_over_the_stated_band():
    assert supply.density(1e-3, (10e3, 100e6)) == pytest.approx(1e-6 / (100e6 - 10e3), rel=1e-12)


def test_free_running_jitter_matches_the_closed_form():
    found = supply.jitter(KP, CARRIER, lambda frequency: np.ones_like(frequency))
    assert found == pytest.approx(free_jitter(KP, 10e3, 15.6e6), rel=1e-4)
    assert found == pytest.approx(38.2e-12, rel=0.01)


def test_first_order_high_pass_matches_the_closed_form():
    """|H|^2 = f^2 / (f^2 + fc^2) leaves Kp^2 S_v / (f^2 + fc^2), whose integral is an arctangent."""
    corner = 2e6
    found = supply.jitter(KP, CARRIER, lambda frequency: 1j * frequency / (1j * frequency + corner))
    density = 1e-6 / (100e6 - 10e3)
    integral = KP ** 2 * density / corner * (np.arctan(15.6e6 / corner) - np.arctan(10e3 / corner))
    assert found == pytest.approx(np.sqrt(integral) / (2 * np.pi * CARRIER), rel=1e-4)


def test_jitter_grows_with_the_noise_and_ignores_the_sign_of_the_pushing():
    flat = lambda frequency: np.ones_like(frequency)
    one = supply.jitter(KP, CARRIER, flat)
    assert supply.jitter(-KP, CARRIER, flat) == pytest.approx(one, rel=1e-12)
    assert supply.jitter(KP, CARRIER, flat, rms=2e-3) == pytest.approx(2 * one, rel=1e-12)


def test_a_noise_band_inside_the_jitter_band_limits_the_integral():
    found = supply.jitter(KP, CARRIER, lambda frequency: np.ones_like(frequency), band=(100e3, 1e6))
    assert found == pytest.approx(free_jitter(KP, 100e3, 1e6, band=(100e3, 1e6)), rel=1e-4)


def test_the_loop_takes_out_the_noise_below_its_bandwidth():
    loop = LinearLoop(kd=31.4e-6 / (2 * np.pi), kvco=300e6, r=20e3, c1=24e-12, c2=0.56e-12, divide=16, delay=16e-9)
    closed = supply.jitter(KP, CARRIER, loop.oscillator)
    assert closed < free_jitter(KP, 10e3, 15.6e6) / 5


@pytest.mark.parametrize("arguments", [
    (None, CARRIER, np.ones_like),
    ("120e6", CARRIER, np.ones_like),
    (KP, float("inf"), np.ones_like),
    (KP, CARRIER, None),
    (KP, CARRIER, lambda frequency: np.ones(3)),
])
def test_a_missing_or_garbled_input_to_the_jitter_fails(arguments):
    with pytest.raises(SupplyError):
        supply.jitter(*arguments)


def test_a_noise_band_outside_the_jitter_band_fails():
    with pytest.raises(SupplyError):
        supply.jitter(KP, CARRIER, np.ones_like, band=(20e6, 100e6))


# supply runs

class Pushed:
    """A session whose ring runs at 500 MHz plus KP per volt of its supply, written as ngspice would."""

    def __init__(self, context):
        self.context = context
        self.vdd = context.vdd
        self.steps = []
        self.names = []

    def supply(self, volts):
        self.vdd = volts

    def supply_tag(self):
        return oscillator.Session.supply_tag(self)

    def transient(self, name, band, vctrl, stop, step, save):
        rate = CARRIER + KP * (self.vdd - self.context.vdd)
        time = np.arange(0, stop, step)
        wave = self.vdd / 2 * (1 + np.sin(2 * np.pi * rate * time))
        lines = ["time v(ph0)"] + [f"{t:.12e} {v:.9e}" for t, v in zip(time, wave)]
        Path(self.context.folder, save).write_text("\n".join(lines) + "\n")
        self.steps.append(step)
        self.names.append(name)


def test_supply_runs_straddle_vdd_at_one_step_and_return_to_it(tmp_path):
    context = Context(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path, "tt", 1.2)
    session = Pushed(context)
    supplies, found = oscillator.supply_runs(context, 4, 0.575, 500e6, session)
    assert supplies == pytest.approx((1.19, 1.21))
    assert supply.pushing(supplies, found) == pytest.approx(KP, rel=0.02)
    assert session.steps[0] == session.steps[1] == pytest.approx(1 / 500e6 / oscillator.SUPPLY_STEPS)
    assert len(set(session.names)) == 2
    assert session.vdd == context.vdd


# band of the tuning bench's pushing runs

def test_pushing_band_is_nearest_500_mhz_at_mid_window():
    curve = {}
    for band in range(16):
        curve[band, tuning.LOW] = (6 + band) * 30e6
        curve[band, tuning.HIGH] = (6 + band) * 42e6
    band, middle = tuning.pushing_band(curve)
    assert band == 8
    assert middle == pytest.approx(14 * 36e6)
