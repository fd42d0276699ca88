from pathlib import Path

import numpy as np
import pytest

from teamclock.divider import judge, judge_file, lowest_clock, margins, toggle_limit
from teamclock.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
PERIOD = 250e-12
VDD = 1.2


def clock_edges(cycles=16):
    return 100e-12 + np.arange(cycles) * PERIOD


def divided(ratio, cycles=16, delay=30e-12):
    return clock_edges(cycles)[::ratio] + delay


def waveform(path, output_ratio, cycles=16, samples=40, output_high=VDD):
    """Square clock and output sampled `samples` times a clock period, written as ngspice's wrdata."""
    time = np.arange(cycles * samples) * PERIOD / samples
    clock = np.where(time % PERIOD < PERIOD / 2, VDD, 0.0)
    output = np.zeros_like(time)
    if output_ratio:
        late = np.maximum(time - PERIOD / 8, 0)
        output = np.where(late % (output_ratio * PERIOD) < output_ratio * PERIOD / 2, output_high, 0.0)
    rows = "\n".join(f"{t:.6e} {c:.6e} {o:.6e}" for t, c, o in zip(time, clock, output))
    path.write_text("time v(clk) v(q)\n" + rows + "\n")
    return path


# judge on edges

def test_a_divide_by_two_passes():
    assert judge(clock_edges(), divided(2))


def test_a_divide_by_two_rising_late_in_the_period_passes():
    assert judge(clock_edges(), divided(2, delay=0.9 * PERIOD))


def test_a_divide_by_three_or_four_fails():
    assert not judge(clock_edges(), divided(3))
    assert not judge(clock_edges(), divided(4))


def test_an_output_at_the_clock_rate_fails():
    assert not judge(clock_edges(), divided(1))


def test_a_stuck_output_fails():
    assert not judge(clock_edges(), np.array([]))


def test_one_missing_output_edge_fails():
    output = np.delete(divided(2), 6)
    assert not judge(clock_edges(), output)


def test_an_extra_output_edge_fails():
    output = np.sort(np.append(divided(2), clock_edges()[11] + 30e-12))
    assert not judge(clock_edges(), output)


def test_a_divider_that_stops_halfway_fails():
    output = divided(2)
    assert not judge(clock_edges(), output[output < clock_edges()[9]])


def test_too_few_clock_edges_fail():
    with pytest.raises(MeasurementError):
        judge(clock_edges(6), divided(2, 6))


def test_edges_out_of_order_fail():
    with pytest.raises(MeasurementError):
        judge(clock_edges()[::-1], divided(2))
    with pytest.raises(MeasurementError):
        judge(clock_edges(), np.array([1e-9, np.nan, 2e-9]))


# judge on waveforms

def test_a_divided_waveform_passes(tmp_path):
    assert judge_file(waveform(tmp_path / "two.txt", 2), VDD)


def test_a_waveform_divided_by_three_fails(tmp_path):
    assert not judge_file(waveform(tmp_path / "three.txt", 3), VDD)


def test_a_stuck_waveform_fails(tmp_path):
    assert not judge_file(waveform(tmp_path / "stuck.txt", 0), VDD)


def test_an_output_of_half_swing_fails(tmp_path):
    assert not judge_file(waveform(tmp_path / "half.txt", 2, output_high=VDD / 2 + 0.1), VDD)


def test_a_missing_waveform_fails():
    with pytest.raises(MeasurementError):
        judge_file(CASES / "divider_missing.txt", VDD)


def test_a_garbled_waveform_fails():
    with pytest.raises(MeasurementError):
        judge_file(CASES / "garbled_token.txt", VDD)


def test_a_waveform_without_the_output_column_fails():
    with pytest.raises(MeasurementError):
        judge_file(CASES / "clock.txt", VDD)


# searches on a known threshold

def threshold(limit_hz, record):
    def divides(clock_hz):
        record.append(clock_hz)
        return clock_hz <= limit_hz
    return divides


def test_the_toggle_limit_lies_just_below_the_threshold():
    tried = []
    limit, bounded = toggle_limit(threshold(3.3e9, tried), 1.0e9)
    assert 3.3e9 / 1.02 < limit <= 3.3e9
    assert not bounded
    assert len(tried) <= 10


def test_a_toggle_limit_below_the_floor_is_found():
    limit, bounded = toggle_limit(threshold(0.6e9, []), 1.0e9)
    assert 0.6e9 / 1.03 < limit <= 0.6e9
    assert not bounded


def test_a_divider_failing_everywhere_has_no_toggle_limit():
    assert toggle_limit(lambda clock_hz: False, 1.0e9) == (0.0, False)


def test_a_toggle_limit_above_the_search_is_a_bound():
    assert toggle_limit(lambda clock_hz: True, 1.0e9) == (8.0e9, True)


def test_the_lowest_clock_lies_just_above_the_threshold():
    tried = []
    lowest, bounded = lowest_clock(lambda clock_hz: tried.append(clock_hz) or clock_hz >= 2.1e6, 20e6)
    assert 2.1e6 <= lowest < 2.1e6 * 1.02
    assert not bounded
    assert len(tried) <= 11


def test_a_lowest_clock_above_the_ceiling_is_found():
    lowest, bounded = lowest_clock(lambda clock_hz: clock_hz >= 30e6, 20e6)
    assert 30e6 <= lowest < 30e6 * 1.03
    assert not bounded


def test_a_divider_that_divides_down_to_the_bound_says_so():
    assert lowest_clock(lambda clock_hz: True, 16e6) == (1e6, True)


def test_a_divider_failing_everywhere_has_no_lowest_clock():
    lowest, bounded = lowest_clock(lambda clock_hz: False, 20e6)
    assert lowest == float("inf") and not bounded


# margin

def test_the_margin_is_the_worse_of_the_two_in_either_order():
    assert margins(2.2e9, 1e6, 1e9, 160e6) == pytest.approx((2.2, 20, 2.2))
    assert margins(30e9, 10e6, 1e9, 160e6) == pytest.approx((30, 2, 2))


def test_a_divider_failing_everywhere_has_no_margin():
    assert margins(0.0, float("inf"), 1e9, 160e6) == (0.0, 0.0, 0.0)
