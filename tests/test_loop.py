import re
from pathlib import Path

import numpy as np
import pytest

from teamclock.loop import reference as reference_source
from teamclock.loop import (MONITOR_SOURCES, PERIOD, fitted_pll, monitor_error, monitor_records, settled, settled_offset,
                            step_error, window_count)
from teamclock.measure import MeasurementError
from teamclock.parameters import Parameters
from teamclock.rtl import simulate

CASES = Path(__file__).parent / "cases/loop"
MONITOR_TESTBENCH = Path(__file__).parent / "cases/rtl/monitor_cosim_tb.sv"
JITTER = 22e-12


def reference(cycles):
    return np.arange(cycles) * PERIOD


def test_a_locked_window_counts_32():
    ref = reference(40)
    assert window_count(ref, ref + 50e-12) == 32
    assert window_count(ref, ref - 50e-12) == 32


def test_a_fast_feedback_counts_33_and_a_slow_one_31():
    ref = reference(40)
    assert window_count(ref, np.arange(45) * PERIOD * 32 / 33) == 33
    assert window_count(ref, np.arange(40) * PERIOD * 32 / 31 + 1e-12) == 31


def test_too_short_a_run_fails():
    with pytest.raises(MeasurementError):
        window_count(reference(32), reference(32))


# monitor against the waveform: rst_n rises between edges 2 and 3, records come at edges 37, 69, 101
def monitor_case(cycles=104):
    ref = 1e-9 + reference(cycles)
    return ref, ref + 50e-12, ref[2] + PERIOD / 2


def record(ref, edge, count):
    return (ref[edge] + 15e-12, count)


def test_records_are_read_from_the_log():
    records = monitor_records((CASES / "monitor.log").read_text())
    assert records == [(pytest.approx(1185.015e-9), 29), (pytest.approx(2209.015e-9), 33)]


def test_the_first_window_after_reset_is_incomplete_and_skipped():
    ref, fb, release = monitor_case(72)
    assert monitor_error([record(ref, 37, 29), record(ref, 69, 32)], ref, fb, release, JITTER) == (0, 1, 0)


def test_a_record_off_by_one_and_by_two():
    ref, fb, release = monitor_case(72)
    assert monitor_error([record(ref, 37, 29), record(ref, 69, 33)], ref, fb, release, JITTER)[0] == 1
    assert monitor_error([record(ref, 37, 29), record(ref, 69, 30)], ref, fb, release, JITTER)[0] == 2


def test_the_window_is_the_one_three_edges_before_the_record():
    # the window of the record at edge 69 runs from edge 34 to edge 66: an edge missing there counts
    ref, fb, release = monitor_case(72)
    inside = np.delete(fb, 40)
    outside = np.delete(fb, 67)
    assert monitor_error([record(ref, 37, 29), record(ref, 69, 31)], ref, inside, release, JITTER)[0] == 0
    assert monitor_error([record(ref, 37, 29), record(ref, 69, 31)], ref, outside, release, JITTER)[0] == 1


@pytest.mark.parametrize("lag", [50e-12, -50e-12])
def test_the_window_runs_between_falling_edges(lag):
    # falling edges after rising edges 34 and 66 bound it: the feedback edges near rising edges 35 to 66
    ref, _, release = monitor_case(72)
    fb = ref + lag
    records = [record(ref, 37, 29), record(ref, 69, 31)]
    assert monitor_error(records, ref, np.delete(fb, 66), release, JITTER)[0] == 0
    assert monitor_error(records, ref, np.delete(fb, 35), release, JITTER)[0] == 0
    assert monitor_error(records, ref, np.delete(fb, 34), release, JITTER)[0] == 1
    assert monitor_error(records, ref, np.delete(fb, 67), release, JITTER)[0] == 1


def test_an_edge_on_a_window_boundary_may_fall_either_side():
    ref, fb, release = monitor_case(72)
    fb[67] = ref[66] + PERIOD / 2 - 5e-12
    for count, error in ((31, 1), (32, 0), (33, 0), (34, 1)):
        result = monitor_error([record(ref, 37, 29), record(ref, 69, count)], ref, fb, release, JITTER)
        assert result == (error, 1, 1)


# the monitor's wrapper in Icarus: rst_n rises 1 ns before edge 3, records come at edges 40 and 72
@pytest.mark.parametrize("lag, missing", [(0.05, -1), (-0.05, -1), (0.05, 5), (0.05, 6), (0.05, 37), (0.05, 38),
                                          (-0.05, 37), (-0.05, 38), (0.05, 69)])
def test_the_monitor_in_icarus_counts_the_windows_assumed(tmp_path, lag, missing):
    text = simulate(MONITOR_TESTBENCH, tmp_path, sources=MONITOR_SOURCES, plusargs=(f"+offset={lag}", f"+missing={missing}"))
    ref = 10e-9 + reference(104)
    fb = ref + lag * 1e-9
    if missing >= 0:
        fb = np.delete(fb, missing)
    records = monitor_records(text)
    assert [time for time, _ in records] == [pytest.approx(ref[40], abs=1e-12), pytest.approx(ref[72], abs=1e-12)]
    assert sum(count for _, count in records) == 64 - (missing in range(6, 70))
    assert monitor_error(records, ref, fb, ref[3] - 1e-9, JITTER) == (0, 2, 0)


def test_the_worst_of_unequal_windows_is_picked_in_either_order():
    ref, fb, release = monitor_case()
    first = [record(ref, 37, 29), record(ref, 69, 33), record(ref, 101, 30)]
    second = [record(ref, 37, 29), record(ref, 69, 30), record(ref, 101, 33)]
    assert monitor_error(first, ref, fb, release, JITTER) == (2, 2, 0)
    assert monitor_error(second, ref, fb, release, JITTER) == (2, 2, 0)


def test_a_missing_record_fails():
    ref, fb, release = monitor_case()
    with pytest.raises(MeasurementError):
        monitor_error([record(ref, 37, 29), record(ref, 101, 32)], ref, fb, release, JITTER)
    with pytest.raises(MeasurementError):
        monitor_error([record(ref, 37, 29), record(ref, 69, 32)], ref, fb, release, JITTER)


def test_a_monitor_with_no_complete_window_fails():
    ref, fb, release = monitor_case(40)
    with pytest.raises(MeasurementError):
        monitor_error([record(ref, 37, 29)], ref, fb, release, JITTER)
    with pytest.raises(MeasurementError):
        monitor_error(monitor_records((CASES / "monitor_none.log").read_text()), ref, fb, release, JITTER)


def test_a_garbled_record_fails():
    with pytest.raises(MeasurementError):
        monitor_records((CASES / "monitor_garbled.log").read_text())


def test_a_record_between_reference_edges_fails():
    ref, fb, release = monitor_case(72)
    with pytest.raises(MeasurementError):
        monitor_error([record(ref, 37, 29), (ref[69] + PERIOD / 2, 32)], ref, fb, release, JITTER)


# step comparison
def response(cycles, step, locked):
    n = np.arange(cycles)
    return locked + step * np.exp(-n / 6) * np.cos(n / 5)


def test_a_known_gap_as_a_share_of_the_step():
    model = response(40, 100e-12, 0.0)
    measured = response(40, 100e-12, 30e-12)
    measured[4] += 15e-12
    assert step_error(measured, model, 100e-12) == pytest.approx(0.15, abs=1e-3)
    assert step_error(model, measured - 30e-12, 100e-12) == pytest.approx(0.15, abs=1e-3)


def test_the_larger_of_two_gaps_in_either_order():
    model = response(40, 100e-12, 0.0)
    measured = model.copy()
    measured[3] += 12e-12
    measured[9] -= 25e-12
    assert step_error(measured, model, 100e-12) == pytest.approx(0.25, abs=1e-3)
    measured[3], measured[9] = model[3] - 25e-12, model[9] + 12e-12
    assert step_error(measured, model, 100e-12) == pytest.approx(0.25, abs=1e-3)


def test_a_short_or_broken_response_fails():
    model = response(40, 100e-12, 0.0)
    with pytest.raises(MeasurementError):
        step_error(model[:10], model[:10], 100e-12)
    broken = model.copy()
    broken[5] = np.nan
    with pytest.raises(MeasurementError):
        step_error(broken, model, 100e-12)


# settling of the transistor run's offset after the 100 ps nudge

def nudged(cycles=40, locked=-36e-12, step=114e-12, tau=3.0):
    n = np.arange(cycles)
    return locked + step * np.exp(-n / tau) * np.cos(0.3 * n)


def test_a_settled_response_passes():
    ok, slope, moved = settled(nudged())
    assert ok and abs(slope) < 1e-13 and abs(moved - 114e-12) < 2e-12


def test_a_free_running_ring_trimmed_to_100_ppm_fails_on_its_drift():
    # 100 ppm of a 32 ns reference period: 3.2 ps a cycle, the offset falling as a corrected one would
    drift = 60e-12 - 3.2e-12 * np.arange(40)
    ok, slope, moved = settled(drift)
    assert not ok and abs(slope + 3.2e-12) < 1e-14 and moved > 70e-12


def test_a_ring_trimmed_exactly_fails_on_its_travel():
    ok, slope, moved = settled(np.full(40, 60e-12))
    assert not ok and slope == pytest.approx(0, abs=1e-18) and moved == pytest.approx(0, abs=1e-18)


def test_a_response_that_moves_the_wrong_way_fails():
    ok, _, moved = settled(nudged(step=-114e-12))
    assert not ok and moved < -100e-12


def test_the_slope_bound_is_one_ps_a_cycle_on_either_side():
    base = nudged()
    tail = np.arange(40) - 32.0
    for rate, expected in ((0.9e-12, True), (1.1e-12, False), (-0.9e-12, True), (-1.1e-12, False)):
        ramp = base + np.where(tail > 0, rate * tail, 0)
        assert settled(ramp)[0] is expected


def test_a_short_or_broken_response_fails_to_be_judged():
    with pytest.raises(MeasurementError):
        settled(nudged(cycles=8))
    broken = nudged()
    broken[20] = np.nan
    with pytest.raises(MeasurementError):
        settled(broken)


def test_the_reference_keeps_its_edges_to_the_femtosecond_past_a_microsecond():
    first = 33.123456e-9
    text = reference_source(first, clear=20.5e-9, stop=1.4e-6, vdd=1.2)
    values = [float(value) for value in text[text.index("pwl(") + 4:-1].split()]
    times = np.array(values[0::2])
    falls = times[(times >= first) & (np.arange(times.size) % 4 == 1)]
    expected = first + PERIOD * np.round((falls - first) / PERIOD)
    assert falls.max() > 1.3e-6
    assert np.max(np.abs(falls - expected)) < 1e-15


# static phase error over the last cycles
def test_the_settled_offset_is_the_mean_of_the_tail_with_its_slope():
    offsets = np.concatenate([np.linspace(100e-12, -20e-12, 40), -30e-12 + 0.2e-12 * np.arange(31)])
    mean, slope = settled_offset(offsets, 31)
    assert mean == pytest.approx(-27e-12, abs=1e-15)
    assert slope == pytest.approx(0.2e-12, rel=1e-9)
    mean, slope = settled_offset(-offsets, 31)
    assert mean == pytest.approx(27e-12, abs=1e-15) and slope == pytest.approx(-0.2e-12, rel=1e-9)


def test_a_short_or_broken_tail_fails():
    with pytest.raises(MeasurementError):
        settled_offset(np.zeros(10), 31)
    with pytest.raises(MeasurementError):
        settled_offset(np.append(np.zeros(40), np.nan), 31)


# settling run
def test_the_settling_run_keeps_the_last_div2_on_a_kit_inverter():
    parameters = Parameters.load(Path(__file__).parent / "cases/parameters_typical.json")
    parameters.notes.update(vco_load_f=250e-15, vco_load_s=2e-9)
    text = fitted_pll(parameters, 6)
    assert re.search(r"(?m)^xfit vdd vss vctrl d3b curve vco_divider_fit$", text)
    assert re.search(r"(?m)^xclock d3 d3b vdd vss sg13g2_inv_1$", text)
    assert re.search(r"(?m)^x4 vdd vss d3 fb outb div2$", text)
    assert re.search(r"(?m)^cw_d3 d3 vss 2f$", text) and re.search(r"(?m)^cw_fb fb vss ", text)
    assert not re.search(r"(?m)^(xvco|xdivider|cw_tap) ", text)
