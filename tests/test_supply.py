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


# paths from vdd to the ring

FLAT = {"vdd": 2e6, "vreg": 700e6, "nbias": 900e6, "pbias": -800e6}


def flat_table(vreg=0.05, nbias=0.01, pbias=0.02):
    frequency = np.geomspace(1e4, 1e8, 81)
    columns = {}
    for path, value in (("vreg", vreg), ("nbias", nbias), ("pbias", pbias)):
        columns[f"re_{path}"] = np.full(frequency.shape, float(np.real(value)))
        columns[f"im_{path}"] = np.full(frequency.shape, float(np.imag(value)))
    return supply.transfer_table(frequency, columns)


def test_sensitivity_is_the_rise_over_twice_the_half_span():
    assert supply.sensitivity(496e6, 504e6, 0.01) == pytest.approx(400e6, rel=1e-12)
    assert supply.sensitivity(504e6, 496e6, 0.01) == pytest.approx(-400e6, rel=1e-12)


@pytest.mark.parametrize("arguments", [(None, 504e6, 0.01), (496e6, "504e6", 0.01), (496e6, 504e6, 0.0),
                                       (-496e6, 504e6, 0.01), (496e6, float("nan"), 0.01)])
def test_a_missing_or_garbled_sensitivity_run_fails(arguments):
    with pytest.raises(SupplyError):
        supply.sensitivity(*arguments)


def test_the_pushing_adds_each_path_through_its_transfer():
    frequency, table = flat_table()
    kp = supply.path_pushing(FLAT, frequency, table)
    expected = 2e6 + 700e6 * 0.05 + 900e6 * 0.01 - 800e6 * 0.02
    assert kp(np.array([1e6]))[0] == pytest.approx(expected, rel=1e-9)
    alone = supply.path_pushing(FLAT, frequency, table, paths=("pbias",))
    assert alone(np.array([1e6]))[0] == pytest.approx(-16e6, rel=1e-9)


def test_paths_of_opposite_sign_cancel_before_the_square():
    frequency, table = flat_table(vreg=0.02, nbias=0.0, pbias=0.0175)
    sensitivities = dict(FLAT, vdd=0.0)
    both = supply.jitter(supply.path_pushing(sensitivities, frequency, table), CARRIER, np.ones_like)
    vreg = supply.jitter(supply.path_pushing(sensitivities, frequency, table, ("vreg",)), CARRIER, np.ones_like)
    assert vreg == pytest.approx(free_jitter(14e6, 10e3, 15.6e6), rel=1e-4)
    assert both < vreg * 1e-6


def test_a_transfer_that_falls_with_frequency_is_interpolated_in_log_frequency():
    frequency = np.array([1e4, 1e6, 1e8])
    _, table = supply.transfer_table(frequency, {"re_vreg": [1.0, 0.1, 0.01], "im_vreg": [0, 0, 0],
                                                 "re_nbias": [0, 0, 0], "im_nbias": [0, 0, 0],
                                                 "re_pbias": [0, 0, 0], "im_pbias": [0, 0, 0]})
    at = supply.interpolate(frequency, table["vreg"], np.array([1e5, 1e7, 1e9]))
    assert at.real == pytest.approx([0.55, 0.055, 0.01])


def test_a_constant_transfer_gives_the_jitter_of_its_number():
    frequency, table = flat_table()
    kp = supply.path_pushing(FLAT, frequency, table)
    number = kp(np.array([1e6]))[0].real
    assert supply.jitter(kp, CARRIER, np.ones_like) == pytest.approx(supply.jitter(number, CARRIER, np.ones_like), rel=1e-9)


@pytest.mark.parametrize("columns", [
    {"re_vreg": [1, 1], "im_vreg": [0, 0], "re_nbias": [0, 0], "im_nbias": [0, 0], "re_pbias": [0, 0]},
    {"re_vreg": [1, "x"], "im_vreg": [0, 0], "re_nbias": [0, 0], "im_nbias": [0, 0], "re_pbias": [0, 0], "im_pbias": [0, 0]},
    {"re_vreg": [1, float("nan")], "im_vreg": [0, 0], "re_nbias": [0, 0], "im_nbias": [0, 0], "re_pbias": [0, 0],
     "im_pbias": [0, 0]},
])
def test_a_missing_or_garbled_transfer_fails(columns):
    with pytest.raises((SupplyError, ValueError)):
        supply.transfer_table(np.array([1e4, 1e5]), columns)


def test_a_missing_sensitivity_or_unknown_path_fails():
    frequency, table = flat_table()
    with pytest.raises(SupplyError):
        supply.path_pushing({"vdd": 1.0, "vreg": 1.0, "nbias": 1.0}, frequency, table)
    with pytest.raises(SupplyError):
        supply.path_pushing(FLAT, frequency, table, paths=("vss",))


def test_cycle_means_average_whole_cycles():
    time = np.linspace(0, 10e-9, 10001)
    signals = {"v(vreg)": 1.0 + 0.1 * np.sin(2 * np.pi * 500e6 * time), "v(xvco.nbias)": 0.4 + 0 * time,
               "v(xvco.pbias)": 0.5 + 0.2 * time / 10e-9}
    means = supply.cycle_means(time, signals, np.array([2e-9, 4e-9, 6e-9]), supply.WATCHED)
    assert means["vreg"] == pytest.approx(1.0, abs=1e-5)
    assert means["xvco.nbias"] == pytest.approx(0.4, abs=1e-9)
    assert means["xvco.pbias"] == pytest.approx(0.58, abs=1e-5)
    with pytest.raises(SupplyError):
        supply.cycle_means(time, {"v(vreg)": signals["v(vreg)"]}, np.array([2e-9, 4e-9]), supply.WATCHED)
    with pytest.raises(SupplyError):
        supply.cycle_means(time, signals, np.array([2e-9]), supply.WATCHED)
