import dataclasses
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, signal

from teamclock.acquisition import Loop, phase_errors, settling_time, step_response
from teamclock.cosim import FAIL, LOCKED, LOCKING, LOST, PRESET, SEARCH, Bench
from teamclock.logic import LogicError, load_case, runs, variant
from teamclock.parameters import ParameterError, Parameters

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = CASES / "parameters_typical.json"


@pytest.fixture
def typical():
    return Parameters.load(TYPICAL)


def quiet(parameters, band=7, vctrl=0.575, vc1=None):
    """A loop whose fb edges never reach the detector within the run."""
    loop = Loop(parameters, band, vctrl, vc1)
    loop.frequency_scale = 0
    return loop


# filter
def test_a_charge_packet_jumps_by_q_over_c2_and_settles_at_q_over_c1_plus_c2(typical):
    loop = quiet(typical)
    charge = 30e-15
    loop.inject(charge)
    assert loop.vctrl - 0.575 == pytest.approx(charge / typical.c2_f, rel=1e-9)

    tau = typical.r_ohm * typical.c1_f * typical.c2_f / (typical.c1_f + typical.c2_f)
    loop.advance(tau, 7, False, False)
    final = charge / (typical.c1_f + typical.c2_f)
    jump = charge / typical.c2_f
    assert loop.vctrl - 0.575 == pytest.approx(final + (jump - final) / math.e, rel=1e-6)
    loop.advance(20 * tau, 7, False, False)
    assert loop.vctrl - 0.575 == pytest.approx(final, rel=1e-6)
    assert loop.vc1 - 0.575 == pytest.approx(final, rel=1e-6)


def test_the_preset_charges_c1_through_r_and_the_switch(typical):
    loop = quiet(typical, vctrl=0.0)
    tau = (typical.r_ohm + typical.switch_ohm) * typical.c1_f
    loop.advance(tau, 7, False, True)
    assert loop.vc1 == pytest.approx(typical.preset_v * (1 - 1 / math.e), rel=0.03)
    loop.advance(5 * tau, 7, False, True)
    assert loop.vc1 == pytest.approx(typical.preset_v * (1 - math.exp(-5)), rel=0.03)
    loop.advance(30 * tau, 7, False, True)
    assert loop.vctrl == pytest.approx(typical.preset_v, abs=1e-9)


def test_no_charge_reaches_vctrl_with_the_pump_off(typical):
    loop = Loop(typical, 7, 0.5)
    loop.advance(20 * typical.period_s, 7, False, False)
    assert loop.vctrl == pytest.approx(0.5, abs=1e-12)
    assert len(loop.events) >= 19


def test_the_pump_stops_vctrl_short_of_the_rails(typical):
    up = Loop(typical, 0, 0.6)
    up.advance(300 * typical.period_s, 0, True, False)
    down = Loop(typical, 15, 0.6)
    down.advance(300 * typical.period_s, 15, True, False)
    assert 1.1 < up.vctrl < typical.vdd
    assert 0 < down.vctrl < 0.1


# rail monitor
def test_a_pinned_loop_runs_past_the_rail_monitor_thresholds(typical):
    up = Loop(typical, 0, 0.6)
    up.advance(300 * typical.period_s, 0, True, False, monitor=True)
    down = Loop(typical, 15, 0.6)
    down.advance(300 * typical.period_s, 15, True, False, monitor=True)
    assert up.high and not up.low
    assert down.low and not down.high


def test_a_locked_loop_trips_neither_comparator(typical):
    loop = Loop(typical, 7, 0.575)
    loop.phase = typical.divide - loop.frequency() * typical.period_s
    loop.advance(300 * typical.period_s, 7, True, False, monitor=True)
    assert not (loop.low or loop.high)
    assert loop.rail_edges == []


@pytest.mark.parametrize("side, path, levels", [
    ("low", (0.32, 0.305, 0.299, 0.305, 0.309, 0.311, 0.305), (0, 0, 1, 1, 1, 0, 0)),
    ("low", (0.299, 0.311, 0.305, 0.299), (1, 0, 0, 1)),
    ("high", (0.80, 0.865, 0.871, 0.865, 0.861, 0.859, 0.865), (0, 0, 1, 1, 1, 0, 0)),
    ("high", (0.871, 0.859, 0.865, 0.871), (1, 0, 0, 1)),
])
def test_each_comparator_asserts_at_one_threshold_and_releases_at_the_other(typical, side, path, levels):
    loop = quiet(typical)
    other = "high" if side == "low" else "low"
    seen = []
    for vctrl in path:
        loop.vctrl = vctrl
        loop.watch(True)
        seen.append(int(getattr(loop, side)))
        assert not getattr(loop, other)
    assert tuple(seen) == levels


def test_the_rail_monitor_is_low_while_disabled_and_records_each_change(typical):
    loop = quiet(typical, vctrl=0.1)
    loop.advance(2 * typical.period_s, 7, False, False)
    assert not loop.low and loop.rail_edges == []
    loop.advance(3 * typical.period_s, 7, False, False, monitor=True)
    assert loop.low and loop.rail_edges == [(pytest.approx(2 * typical.period_s), "low", 1)]
    loop.advance(4 * typical.period_s, 7, False, False)
    assert not loop.low and loop.rail_edges == [(pytest.approx(3 * typical.period_s), "low", 0)]


def test_thresholds_out_of_order_fail(typical):
    with pytest.raises(ParameterError):
        dataclasses.replace(typical, low_rise_v=0.29)
    with pytest.raises(ParameterError):
        dataclasses.replace(typical, high_fall_v=0.88)
    with pytest.raises(ParameterError):
        dataclasses.replace(typical, high_rise_v=typical.vdd)
    with pytest.raises(ParameterError):
        dataclasses.replace(typical, low_fall_v=float("nan"))


def test_measured_thresholds_replace_the_design_values(typical):
    moved = dataclasses.replace(typical, high_fall_v=0.88, high_rise_v=0.89)
    loop = quiet(moved)
    loop.vctrl = 0.88
    loop.watch(True)
    assert not loop.high
    loop.vctrl = 0.891
    loop.watch(True)
    assert loop.high


# detector
def test_a_late_feedback_raises_vctrl_and_an_early_one_lowers_it(typical):
    slow = Loop(typical, 7, 0.55)
    slow.advance(3 * typical.period_s, 7, True, False)
    fast = Loop(typical, 7, 0.60)
    fast.advance(3 * typical.period_s, 7, True, False)
    assert slow.events[-1][1] > 0 and slow.vctrl > 0.55
    assert fast.events[-1][1] < 0 and fast.vctrl < 0.60


def test_a_side_left_on_for_periods_stays_on(typical):
    loop = Loop(typical, 0, 0.6)
    loop.advance(66e-9, 0, False, False)
    assert loop.up_since == pytest.approx(typical.period_s)
    assert loop.down_since is None
    loop.advance(3 * typical.period_s, 0, False, False)
    feedback = typical.divide / typical.frequency(0, 0.6)
    assert loop.events == [(pytest.approx(typical.period_s), pytest.approx(feedback - typical.period_s))]


# drift of the tuning curves
def test_a_drift_moves_every_curve_linearly_over_its_duration(typical):
    loop = Loop(typical, 7, 0.575)
    loop.drift(-0.03, 300e-6)
    assert loop.scale(0.0) == 1
    assert loop.scale(100e-6) == pytest.approx(0.99, rel=1e-12)
    assert loop.scale(300e-6) == pytest.approx(0.97, rel=1e-12)
    assert loop.scale(1e-3) == pytest.approx(0.97, rel=1e-12)
    assert loop.frequency(0.7, 150e-6) == pytest.approx(0.985 * typical.frequency(7, 0.7), rel=1e-12)


def test_a_later_drift_starts_from_the_scale_reached(typical):
    loop = Loop(typical, 7, 0.575)
    loop.frequency_scale = 1.02
    loop.drift(0.1, 10e-6, start_s=-5e-6)
    loop.drift(-0.5, 1e-6)
    assert loop.scale(0.0) == pytest.approx(1.02 * 1.05, rel=1e-12)
    assert loop.scale(2e-6) == pytest.approx(1.02 * 1.05 * 0.5, rel=1e-12)


def test_a_drift_needs_a_positive_duration(typical):
    with pytest.raises(ParameterError):
        Loop(typical, 7, 0.575).drift(-0.03, 0.0)


def test_a_drifting_ring_gives_the_edges_of_its_mean_frequency(typical):
    loop = Loop(typical, 7, 0.575)
    loop.drift(-0.06, 20e-6)
    rises = loop.advance(20e-6, 7, False, False)
    expected = typical.frequency(7, 0.575) * 20e-6 * (1 - 0.03) / typical.divide
    assert abs(len(rises) - expected) <= 1


# fb aligned at a reference edge
def test_an_aligned_fb_rises_with_the_reference_and_pairs_at_zero(typical):
    loop = Loop(typical, 7, 0.575)
    loop.advance(10 * typical.period_s, 7, False, False)
    loop.align(0.0)
    first = len(loop.events)
    rises = loop.advance(11 * typical.period_s, 7, True, False)
    assert rises[0] == pytest.approx(10 * typical.period_s, abs=1e-15)
    assert loop.events[first] == (pytest.approx(10 * typical.period_s), pytest.approx(0.0, abs=1e-15))


def test_an_aligned_fb_lags_the_reference_by_the_given_time(typical):
    loop = Loop(typical, 7, 0.575)
    loop.advance(10 * typical.period_s, 7, False, False)
    loop.align(0.25 * typical.period_s)
    first = len(loop.events)
    loop.advance(11 * typical.period_s, 7, False, False)
    assert loop.events[first][1] == pytest.approx(0.25 * typical.period_s, rel=1e-3)


def test_fb_is_aligned_only_at_a_reference_edge_and_within_a_period(typical):
    loop = Loop(typical, 7, 0.575)
    loop.advance(10.5 * typical.period_s, 7, False, False)
    with pytest.raises(ParameterError):
        loop.align(0.0)
    loop.advance(11 * typical.period_s, 7, False, False)
    with pytest.raises(ParameterError):
        loop.align(typical.period_s)


# loop
def slow_loop(typical):
    """A weak linear detector and a small R, so the loop rings well below the reference."""
    pump = 10e-6
    return dataclasses.replace(
        typical, r_ohm=5e3,
        up_a=list(np.asarray(typical.up_a) * pump / 35e-6), down_a=list(np.asarray(typical.down_a) * pump / 35e-6),
        charge_c=list(pump * np.asarray(typical.offset_s)))


def linear_error(parameters, natural, cycles, vctrl=0.575):
    """Phase error after a unit reference step for a loop of this natural frequency, in continuous time."""
    r, c1, c2 = parameters.r_ohm, parameters.c1_f, parameters.c2_f
    capacitance = c1 + c2
    series = c1 * c2 / capacitance
    gain = natural ** 2 * capacitance
    loop_denominator = np.polymul([capacitance * r * series, capacitance], [1, 0, 0])
    times = np.arange(cycles) * parameters.period_s
    _, error = signal.step((loop_denominator, np.polyadd(loop_denominator, gain * np.array([r * c1, 1]))), T=times)
    return error


def test_a_small_phase_step_rings_at_the_natural_frequency(typical):
    parameters = slow_loop(typical)
    kvco = parameters.gain(7, 0.575) / parameters.frequency(7, 0.575)
    natural = math.sqrt(kvco * parameters.detector_gain() * parameters.reference_hz / (parameters.c1_f + parameters.c2_f))
    cycles = 150
    response = step_response(parameters, 7, 0.575, 20e-12, cycles) / 20e-12
    assert response[0] == pytest.approx(1, abs=0.02)
    fit = optimize.minimize_scalar(lambda trial: np.sum((linear_error(parameters, trial, cycles) - response) ** 2),
                                   bounds=(0.2 * natural, 5 * natural), method="bounded")
    assert fit.x == pytest.approx(natural, rel=0.1)


def test_halving_the_substep_moves_the_step_response_by_less_than_one_percent(typical):
    coarse = step_response(typical, 7, 0.575, 100e-12, 64)
    fine = step_response(typical, 7, 0.575, 100e-12, 64, steps=64)
    assert np.max(np.abs(fine - coarse)) < 1e-12


def test_the_step_response_starts_at_the_step_and_settles(typical):
    response = step_response(typical, 7, 0.575, 100e-12, 128)
    assert response[0] == pytest.approx(100e-12, abs=2e-12)
    assert abs(response[-1]) < 2e-12
    assert response[1] < response[0]


# phase error
def test_the_nearest_feedback_edge_is_taken_on_either_side():
    reference = np.arange(5) * 32e-9
    feedback = reference + np.array([300, -200, 40, -40, 10]) * 1e-12
    assert phase_errors(reference, feedback) * 1e12 == pytest.approx([300, -200, 40, -40, 10])
    assert phase_errors([0.0], np.array([-10, 20]) * 1e-12) * 1e12 == pytest.approx([-10])
    assert phase_errors([0.0], np.array([-20, 10]) * 1e-12) * 1e12 == pytest.approx([10])


def test_settling_is_taken_after_the_last_error_outside_the_limit():
    reference = np.arange(6) * 32e-9
    assert settling_time(reference, np.array([500, 150, 80, -120, 90, 20]) * 1e-12) == pytest.approx(4 * 32e-9)
    assert settling_time(reference, np.array([-120, 150, 80, 500, 90, 20]) * 1e-12) == pytest.approx(4 * 32e-9)
    with pytest.raises(ParameterError):
        settling_time(reference, np.array([20, 30, 40, 50, 60, 150]) * 1e-12)


def test_no_feedback_edges_fail():
    with pytest.raises(ParameterError):
        phase_errors(np.arange(4) * 32e-9, [])


# parameter files
def test_the_typical_file_matches_its_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("make_parameters", CASES / "make_parameters.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.typical().save(tmp_path / "typical.json")
    assert (tmp_path / "typical.json").read_text() == TYPICAL.read_text()


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "absent.json")


def test_a_garbled_parameter_file_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(TYPICAL.read_text()[:5000])
    with pytest.raises(ParameterError):
        Parameters.load(garbled)
    data = json.loads(TYPICAL.read_text())
    data["frequency_hz"] = data["frequency_hz"][:15]
    garbled.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(garbled)


# logic cases
def test_a_case_sets_the_reach_of_the_ring(typical):
    slow = variant(typical, {"name": "slow", "highest_hz": 490e6})
    fast = variant(typical, {"name": "fast", "lowest_hz": 650e6})
    capped = variant(typical, {"name": "capped", "ceiling_hz": {"7": 480e6}})
    floored = variant(typical, {"name": "floored", "floor_hz": {"8": 520e6}})
    assert slow.frequency(15, typical.vdd) == pytest.approx(490e6)
    assert fast.frequency(0, 0.0) == pytest.approx(650e6)
    assert capped.frequency(7, typical.vdd) == pytest.approx(480e6)
    assert capped.frequency(8, 0.575) == pytest.approx(typical.frequency(8, 0.575))
    assert floored.frequency(8, 0.0) == pytest.approx(520e6)
    assert floored.frequency(8, 0.7) == pytest.approx(typical.frequency(8, 0.7))
    assert floored.frequency(7, 0.0) == pytest.approx(typical.frequency(7, 0.0))


def test_a_case_runs_once_for_each_starting_phase(tmp_path):
    path = tmp_path / "pinned.json"
    path.write_text('{"scenario": "calibration_fails", "limit": 10, "phases": [0.0, 0.25, 0.5]}')
    case = load_case(path)
    assert [(run["name"], run["phase"]) for run in runs(case)] == [
        ("pinned_phase0", 0.0), ("pinned_phase1", 0.25), ("pinned_phase2", 0.5)]
    path.write_text('{"scenario": "calibration_fails", "limit": 10}')
    assert [(run["name"], run["phase"]) for run in runs(load_case(path))] == [("pinned", 0.0)]


@pytest.mark.parametrize("phases", ['[]', '[0.5, 1.0]', '[-0.1]', '"0.5"', '[0.1, "x"]'])
def test_a_garbled_list_of_phases_fails(tmp_path, phases):
    path = tmp_path / "garbled.json"
    path.write_text(f'{{"scenario": "cold_start", "limit": 10, "phases": {phases}}}')
    with pytest.raises(LogicError):
        load_case(path)


def test_a_missing_or_garbled_case_fails(tmp_path):
    with pytest.raises(LogicError):
        load_case(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"scenario": "cold_start", "limit": ')
    with pytest.raises(LogicError):
        load_case(garbled)
    garbled.write_text('{"scenario": "cold_start"}')
    with pytest.raises(LogicError):
        load_case(garbled)


# the logic bench's record
def record(typical, states):
    """A bench whose trace holds one row a reference cycle for each (state, band) given."""
    bench = Bench(None, typical, 100)
    bench.trace = [(index * typical.period_s, state, band, 0, 0, state == LOCKED, state == LOST, False, False)
                   for index, (state, band) in enumerate(states)]
    return bench


def test_the_path_starts_at_locking_and_names_each_visit_once(typical):
    bench = record(typical, [(SEARCH, 8), (SEARCH, 7), (LOCKING, 7), (LOCKING, 7), (LOCKED, 7), (LOST, 7),
                             (PRESET, 7), (PRESET, 8), (LOCKING, 8), (LOCKED, 8), (LOCKED, 8)])
    assert bench.path() == "LOCKING 7, LOCKED 7, LOST 7, PRESET, LOCKING 8, LOCKED 8"
    assert record(typical, [(SEARCH, 7), (PRESET, 7)]).path() == ""


def test_visits_end_at_the_first_row_after_them(typical):
    bench = record(typical, [(LOCKING, 7), (LOCKED, 7), (LOCKED, 7), (LOST, 7), (LOCKED, 7)])
    period = typical.period_s
    assert bench.visits(LOCKED) == [(pytest.approx(period), pytest.approx(3 * period)), (pytest.approx(4 * period), None)]
    assert bench.visits(FAIL) == []


def test_counts_are_taken_over_every_run_of_reference_cycles(typical):
    bench = Bench(None, typical, 100)
    period = typical.period_s
    bench.reference_edges = [index * period for index in range(6)]
    bench.fb_edges = [0.5 * period, 1.2 * period, 1.7 * period, 4.5 * period]
    assert list(bench.counts(2)) == [3, 2, 0, 1]
    assert list(bench.counts(2, first=2)) == [0, 1]
    assert bench.counts(8).size == 0
