from pathlib import Path

import numpy as np
import pytest

from teamclock.linear import LinearLoop
from teamclock.parameters import ParameterError, Parameters, rising_zero

TYPICAL = Path(__file__).parent / "cases/parameters_typical.json"

KD = 35e-6 / (2 * np.pi)
KVCO = 300e6
R = 20e3
C1 = 24e-12
DIVIDE = 16


def second_order(kd=KD, kvco=KVCO, delay=0.0):
    return LinearLoop(kd=kd, kvco=kvco, r=R, c1=C1, c2=0.0, divide=DIVIDE, delay=delay)


def closed_form(kd=KD, kvco=KVCO):
    """G = K (1 + s tau) / s^2, so w^4 = K^2 (1 + w^2 tau^2) at unity gain and the margin is atan(w tau)."""
    gain = kd * 2 * np.pi * kvco / (DIVIDE * C1)
    tau = R * C1
    omega = np.sqrt((gain ** 2 * tau ** 2 + np.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    return omega / (2 * np.pi), np.degrees(np.arctan(omega * tau))


def test_second_order_loop_matches_its_closed_form():
    loop = second_order()
    bandwidth, margin = closed_form()
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=0.01)
    assert loop.phase_margin() == pytest.approx(margin, rel=0.01)
    assert 1.5e6 < bandwidth < 2.5e6


@pytest.mark.parametrize("name", ["kd", "kvco"])
def test_doubling_either_gain_moves_the_crossing_as_the_closed_form(name):
    base = second_order()
    doubled = second_order(**{name: 2 * {"kd": KD, "kvco": KVCO}[name]})
    bandwidth, margin = closed_form(**{name: 2 * {"kd": KD, "kvco": KVCO}[name]})
    assert doubled.bandwidth() == pytest.approx(bandwidth, rel=0.01)
    assert doubled.phase_margin() == pytest.approx(margin, rel=0.01)
    assert doubled.bandwidth() > 1.6 * base.bandwidth()
    assert doubled.phase_margin() > base.phase_margin()


def test_halving_the_detector_gain_lowers_the_crossing():
    base = second_order()
    halved = second_order(kd=KD / 2)
    assert halved.bandwidth() == pytest.approx(closed_form(kd=KD / 2)[0], rel=0.01)
    assert halved.bandwidth() < 0.65 * base.bandwidth()


def test_sampling_delay_lowers_the_margin_by_its_phase_at_the_crossing():
    delay = 16e-9
    plain = second_order()
    delayed = second_order(delay=delay)
    assert delayed.bandwidth() == pytest.approx(plain.bandwidth(), rel=1e-6)
    expected = plain.phase_margin() - 360 * plain.bandwidth() * delay
    assert delayed.phase_margin() == pytest.approx(expected, rel=0.01)
    assert delayed.phase_margin() < plain.phase_margin() - 5


def test_phase_agrees_with_the_angle_of_the_open_loop_gain():
    loop = LinearLoop(kd=KD, kvco=KVCO, r=R, c1=C1, c2=0.5e-12, divide=DIVIDE, delay=16e-9)
    frequency = np.array([1e5, 1e6, 3e6])
    wrapped = np.degrees(np.angle(loop.open_loop(frequency)))
    assert np.allclose(np.mod(loop.phase(frequency) - wrapped + 180, 360) - 180, 0, atol=1e-6)


def test_closed_loop_transfers_at_their_limits():
    loop = LinearLoop(kd=KD, kvco=KVCO, r=R, c1=C1, c2=0.5e-12, divide=DIVIDE, delay=16e-9)
    low, high = 1e3, 3e8
    assert abs(loop.oscillator(low)) < 1e-3
    assert abs(loop.oscillator(high)) == pytest.approx(1, rel=0.01)
    assert abs(loop.reference(low)) == pytest.approx(DIVIDE, rel=1e-3)
    assert abs(loop.reference(high)) < 0.01 * DIVIDE
    # well inside the loop a pump current is cancelled by the detector: phase = current / Kd
    assert abs(loop.pump(low)) == pytest.approx(DIVIDE / KD, rel=1e-3)
    # the loop holds the phase against a slow resistor voltage
    assert abs(loop.resistor(low)) < abs(loop.resistor(loop.bandwidth()))


# the lock offset and the detector gain about it

def curve(lock, below=33e-6, above=25e-6):
    """A charge curve through zero at `lock`, with a steeper slope below it than above."""
    offsets = np.array([-200, -100, -75, -50, -40, -30, -20, -15, -10, -5, -2, 0, 2, 5, 10, 20, 50, 100]) * 1e-12
    return offsets, np.where(offsets < lock, below, above) * (offsets - lock)


def test_the_static_offset_is_where_the_curve_rises_through_zero():
    offsets, charges = curve(-32e-12, 30e-6, 30e-6)
    assert rising_zero(offsets, charges) == pytest.approx(-32e-12, abs=1e-15)
    assert rising_zero(offsets, curve(12e-12, 30e-6, 30e-6)[1]) == pytest.approx(12e-12, abs=1e-15)
    # linear between the measured points on either side
    assert rising_zero(*curve(-32e-12)) == pytest.approx(-40e-12 + 10e-12 * 264 / 314, abs=1e-15)
    # two rising crossings: the one nearer zero offset
    charges[:2] = -1e-15, 1e-15
    assert rising_zero(offsets, charges) == pytest.approx(-32e-12, abs=1e-15)


def test_a_curve_that_never_rises_through_zero_fails():
    offsets, charges = curve(-32e-12)
    with pytest.raises(ParameterError):
        rising_zero(offsets, -charges)
    with pytest.raises(ParameterError):
        rising_zero(offsets, np.abs(charges) + 1e-18)


def test_the_detector_gain_is_the_slope_about_the_lock_offset():
    parameters = Parameters.load(TYPICAL)
    for lock, slope in ((-40e-12, 33e-6), (40e-12, 25e-6)):
        parameters.offset_s, parameters.charge_c = (values.tolist() for values in curve(lock, 33e-6, 33e-6))
        assert parameters.detector_gain() == pytest.approx(33e-6, rel=1e-6)
        offsets, charges = curve(lock, slope, slope)
        parameters.offset_s, parameters.charge_c = offsets.tolist(), charges.tolist()
        assert parameters.lock_offset() == pytest.approx(lock, abs=1e-15)
        assert parameters.detector_gain() == pytest.approx(slope, rel=1e-6)
    # too few points near a lock offset far out
    offsets, charges = curve(-150e-12)
    parameters.offset_s, parameters.charge_c = offsets.tolist(), charges.tolist()
    with pytest.raises(ParameterError):
        parameters.detector_gain()
