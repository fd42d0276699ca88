from pathlib import Path

import numpy as np
import pytest

from teamclock import window
from teamclock.measure import MeasurementError
from teamclock.window import (capacitance, judge_ramp, kickback, largest_average, largest_input, margin, ramp_points,
                              threshold)

CASES = Path(__file__).parent / "cases" / "window"
VDD = 1.2
SLOPE = 2e3


def ramp(start=0.2, stop=20e-6, samples=2001):
    time = np.linspace(0, stop, samples)
    return time, start + SLOPE * time


def step(time, at, rising=True, edge=1e-9):
    """Output switching rail to rail at `at`, its 50 % point exactly there."""
    level = np.clip((time - at) / edge + 0.5, 0, 1) * VDD
    return level if rising else VDD - level


# threshold of a ramp

def test_threshold_reads_the_ramp_at_the_rising_edge():
    time, vin = ramp()
    value, edge = threshold(time, vin, step(time, 7.3e-6), VDD / 2, "rise", 0, time[-1])
    assert edge == pytest.approx(7.3e-6, abs=1e-12)
    assert value == pytest.approx(0.2 + SLOPE * 7.3e-6, abs=1e-9)


def test_threshold_reads_the_ramp_at_the_falling_edge():
    time, vin = ramp()
    value, _ = threshold(time, vin, step(time, 12.1e-6, rising=False), VDD / 2, "fall", 0, time[-1])
    assert value == pytest.approx(0.2 + SLOPE * 12.1e-6, abs=1e-9)


def test_threshold_of_the_wrong_edge_fails():
    time, vin = ramp()
    with pytest.raises(MeasurementError, match="0 fall edges"):
        threshold(time, vin, step(time, 7.3e-6), VDD / 2, "fall", 0, time[-1])


def test_a_chattering_output_fails():
    time, vin = ramp()
    output = step(time, 7.3e-6) - step(time, 7.5e-6) + step(time, 7.7e-6)
    with pytest.raises(MeasurementError, match="2 rise edges"):
        threshold(time, vin, output, VDD / 2, "rise", 0, time[-1])


def test_an_edge_outside_the_span_is_not_taken():
    time, vin = ramp()
    with pytest.raises(MeasurementError, match="0 rise edges"):
        threshold(time, vin, step(time, 7.3e-6), VDD / 2, "rise", 8e-6, time[-1])


def test_a_stuck_output_has_no_threshold():
    time, vin = ramp()
    with pytest.raises(MeasurementError):
        threshold(time, vin, np.zeros_like(time), VDD / 2, "rise", 0, time[-1])


def test_threshold_of_a_garbled_ramp_fails():
    time, vin = ramp()
    output = step(time, 7.3e-6)
    broken = vin.copy()
    broken[50] = np.nan
    with pytest.raises(MeasurementError):
        threshold(time, broken, output, VDD / 2, "rise", 0, time[-1])
    with pytest.raises(MeasurementError):
        threshold(time[::-1], vin, output, VDD / 2, "rise", 0, time[-1])
    with pytest.raises(MeasurementError):
        threshold(time[:-1], vin, output, VDD / 2, "rise", 0, time[-1])


# kickback on a ramp

def kicked(amount, at=10e-6, decay=5e-9):
    """A ramp sampled coarsely away from the edge and finely around it, with a decaying step at `at`."""
    time = np.unique(np.concatenate([np.linspace(0, 20e-6, 101), at + np.linspace(-60e-9, 400e-9, 461)]))
    vin = 0.3 + SLOPE * time + amount * np.where(time >= at, np.exp(-np.maximum(time - at, 0) / decay), 0)
    return time, vin


def test_kickback_of_a_known_step_with_the_ramp_removed():
    time, vin = kicked(50e-6)
    assert kickback(time, vin, 10e-6) == pytest.approx(50e-6, rel=1e-3)


def test_kickback_scales_with_the_step_and_ignores_its_sign():
    time, vin = kicked(-100e-6)
    assert kickback(time, vin, 10e-6) == pytest.approx(100e-6, rel=1e-3)


def test_a_ramp_alone_has_no_kickback():
    time, vin = kicked(0)
    assert kickback(time, vin, 10e-6) < 1e-9


def test_kickback_needs_the_ramp_before_the_edge():
    time, vin = kicked(50e-6)
    keep = time > 10e-6 - 100e-9
    with pytest.raises(MeasurementError, match="to fit the ramp"):
        kickback(time[keep], vin[keep], 10e-6)


def test_kickback_needs_the_record_after_the_edge():
    time, vin = kicked(50e-6)
    keep = time < 10e-6 + 100e-9
    with pytest.raises(MeasurementError, match="ends before"):
        kickback(time[keep], vin[keep], 10e-6)


def test_kickback_of_a_garbled_ramp_fails():
    time, vin = kicked(50e-6)
    vin[300] = np.inf
    with pytest.raises(MeasurementError):
        kickback(time, vin, 10e-6)


# input capacitance

def test_capacitance_of_a_known_current():
    frequency = np.array([1e5, 1e6, 1e7])
    current = 1e-12 - 2j * np.pi * frequency * 3e-15
    assert capacitance(frequency, current) == pytest.approx([3e-15] * 3, rel=1e-9)


def test_an_inductive_current_fails():
    frequency = np.array([1e5, 1e6])
    with pytest.raises(MeasurementError, match="capacitive"):
        capacitance(frequency, 2j * np.pi * frequency * 3e-15)


def test_capacitance_of_garbled_arrays_fails():
    with pytest.raises(MeasurementError):
        capacitance(np.array([1e5, 1e6]), np.array([-1j, np.nan]))
    with pytest.raises(MeasurementError):
        capacitance(np.array([1e5, 1e6]), np.array([-1j]))
    with pytest.raises(MeasurementError):
        capacitance(np.array([0.0, 1e6]), np.array([-1j, -1j]))


def test_largest_input_in_either_order():
    small, large = CASES / "capacitance_3ff.dat", CASES / "capacitance_4ff.dat"
    for paths in ([small, large], [large, small]):
        largest, each = largest_input(paths)
        assert largest == pytest.approx(4e-15, rel=1e-5)
    assert largest_input([small, large])[1] == pytest.approx([3e-15, 4e-15], rel=1e-5)


def test_largest_input_of_a_garbled_missing_or_partial_table_fails():
    with pytest.raises(MeasurementError):
        largest_input([CASES / "capacitance_3ff.dat", CASES / "capacitance_garbled.dat"])
    with pytest.raises(MeasurementError):
        largest_input([CASES / "capacitance_3ff.dat", CASES / "capacitance_none.dat"])
    with pytest.raises(MeasurementError, match="i_im"):
        largest_input([CASES / "capacitance_no_imag.dat"])
    with pytest.raises(MeasurementError):
        largest_input([])


# supply current

def test_largest_average_of_a_short_spike():
    time = np.linspace(0, 10e-6, 10001)
    current = 5e-6 + np.where((time >= 4e-6) & (time < 4.1e-6), 50e-6, 0)
    assert largest_average(time, current, 1e-6, 0, 10e-6) == pytest.approx(10e-6, rel=1e-3)


def test_largest_average_of_two_plateaus_in_either_order():
    time = np.linspace(0, 10e-6, 1001)
    low_first = np.where(time < 5e-6, 8e-6, 12e-6)
    high_first = np.where(time < 5e-6, 12e-6, 8e-6)
    assert largest_average(time, low_first, 1e-6, 0, 10e-6) == pytest.approx(12e-6, rel=1e-6)
    assert largest_average(time, high_first, 1e-6, 0, 10e-6) == pytest.approx(12e-6, rel=1e-6)


def test_largest_average_keeps_to_its_span():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 2e-6, 30e-6, 5e-6)
    assert largest_average(time, current, 1e-6, 3e-6, 10e-6) == pytest.approx(5e-6, rel=1e-6)


def test_largest_average_beyond_the_record_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        largest_average(time, np.ones_like(time), 1e-6, 0, 11e-6)
    with pytest.raises(MeasurementError):
        largest_average(time, np.ones_like(time), 20e-6, 0, 10e-6)


# the ramp and its record

def test_ramp_runs_up_and_back_slow_across_each_threshold():
    points = np.array(ramp_points(VDD))
    time, level = points[:, 0], points[:, 1]
    assert level[0] == 0 and level[-1] == 0 and level.max() == VDD
    assert np.all(np.diff(time) > 0)
    turn = int(np.argmax(level))
    assert np.all(np.diff(level[1:turn + 1]) >= 0) and np.all(np.diff(level[turn + 1:]) <= 0)
    rates = np.abs(np.diff(level)) / np.diff(time)
    middles = (level[1:] + level[:-1]) / 2
    for target in (0.30, 0.31, 0.86, 0.87):
        near = np.abs(middles - target) < 0.03
        assert near.any() and np.allclose(rates[near], window.SLOW)


def ramp_record(path, low_at=(0.31, 0.30), high_at=(0.87, 0.86), missing=None):
    """A record of the bench's ramp with ideal comparators switching at the given levels."""
    points = np.array(ramp_points(VDD))
    time = np.unique(np.concatenate([np.linspace(0, points[-1, 0], 20001), points[:, 0]]))
    vin = np.interp(time, points[:, 0], points[:, 1])
    turn = points[np.argmax(points[:, 1]), 0]
    up = time <= turn

    def crossing(level, rising):
        span = np.flatnonzero(up if rising else ~up)
        values = vin[span] if rising else -vin[span]
        index = span[np.searchsorted(values, level if rising else -level)]
        return np.interp(level, sorted(vin[index - 1:index + 1]), sorted(time[index - 1:index + 1], reverse=not rising))

    low = VDD - step(time, crossing(low_at[0], True), edge=1e-7) + step(time, crossing(low_at[1], False), edge=1e-7)
    high = step(time, crossing(high_at[0], True), edge=1e-7) - step(time, crossing(high_at[1], False), edge=1e-7)
    columns = {"v(vctrl)": vin, "v(en)": np.full_like(time, VDD), "v(low)": low, "v(high)": high,
               "i(vddmon)": np.full_like(time, -8e-6)}
    if missing:
        del columns[missing]
    rows = [" ".join(["time", *columns])]
    rows += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text("\n".join(rows) + "\n")
    return turn


def test_judge_ramp_gives_each_threshold_from_its_own_direction(tmp_path):
    path = tmp_path / "ramp.dat"
    turn = ramp_record(path, low_at=(0.312, 0.297), high_at=(0.873, 0.858))
    thresholds, kick, _, _ = judge_ramp(path, VDD, turn)
    assert thresholds["low_rise_v"] == pytest.approx(0.312, abs=2e-5)
    assert thresholds["low_fall_v"] == pytest.approx(0.297, abs=2e-5)
    assert thresholds["high_rise_v"] == pytest.approx(0.873, abs=2e-5)
    assert thresholds["high_fall_v"] == pytest.approx(0.858, abs=2e-5)
    assert margin(thresholds) == pytest.approx(0.038, abs=3e-5)
    assert kick < 1e-7


def test_judge_ramp_with_a_column_missing_fails(tmp_path):
    path = tmp_path / "ramp.dat"
    turn = ramp_record(path, missing="v(high)")
    with pytest.raises(MeasurementError, match="v\\(high\\)"):
        judge_ramp(path, VDD, turn)


def test_judge_ramp_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        judge_ramp(tmp_path / "none.dat", VDD, 100e-6)


# margin to the control window

PLACED = {"low_fall_v": 0.300, "low_rise_v": 0.310, "high_rise_v": 0.870, "high_fall_v": 0.860}


def test_margin_is_the_nearest_threshold_to_its_end_of_the_window():
    assert margin(PLACED) == pytest.approx(0.040, abs=1e-12)
    assert margin(PLACED, window=(0.33, 0.85)) == pytest.approx(0.010, abs=1e-12)


def test_margin_picks_the_worse_side_in_either_order():
    low_worse = dict(PLACED, low_rise_v=0.335, high_fall_v=0.825)
    high_worse = dict(PLACED, low_rise_v=0.325, high_fall_v=0.815)
    assert margin(low_worse) == pytest.approx(0.015, abs=1e-12)
    assert margin(high_worse) == pytest.approx(0.015, abs=1e-12)
    assert margin(dict(PLACED, low_rise_v=0.345)) == pytest.approx(0.005, abs=1e-12)
    assert margin(dict(PLACED, high_fall_v=0.805)) == pytest.approx(0.005, abs=1e-12)


def test_a_threshold_inside_the_window_gives_a_negative_margin():
    assert margin(dict(PLACED, high_fall_v=0.790)) == pytest.approx(-0.010, abs=1e-12)
    assert margin(dict(PLACED, low_fall_v=0.380)) == pytest.approx(-0.030, abs=1e-12)


def test_a_threshold_beyond_the_far_end_gives_a_negative_margin():
    assert margin(dict(PLACED, low_rise_v=0.850)) == pytest.approx(-0.500, abs=1e-12)


def test_margin_with_a_threshold_missing_fails():
    for name in PLACED:
        with pytest.raises(MeasurementError, match=name):
            margin({key: value for key, value in PLACED.items() if key != name})


def test_margin_of_a_threshold_that_is_not_finite_fails():
    with pytest.raises(MeasurementError, match="not finite"):
        margin(dict(PLACED, high_rise_v=float("nan")))
    with pytest.raises(MeasurementError, match="not a number"):
        margin(dict(PLACED, high_rise_v="0.8x7"))
