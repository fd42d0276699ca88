import importlib.util
from pathlib import Path

import numpy as np
import pytest

from teamclock import divider
from teamclock.crossings import (
    PERIOD,
    START_FLOOR,
    divider_margins,
    errors_at,
    mean_error,
    pump_window,
    read_reset,
    read_start,
    read_step,
    reset_pulses,
    start_time,
    started,
    worst,
)
from teamclock.measure import MeasurementError
from teamclock.ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


def test_cases_match_their_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, case in module.CASES.items():
        assert (CASES / name).read_text() == case(), name


def test_worst_keeps_the_sign_in_either_order():
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([-1.0, 3.0, -2.0]) == 3.0
    assert worst([2.0, -0.5]) == 2.0
    assert worst([-0.5, 2.0]) == 2.0
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([1.0, np.nan])


# divider

def fake_divider(lowest, highest, aborts=()):
    def divides(context, clock_hz):
        if any(abs(clock_hz / abort - 1) < 0.2 for abort in aborts):
            raise SimulationError("timestep too small")
        return lowest <= clock_hz <= highest
    return divides


def test_divider_margins_at_both_ends(monkeypatch):
    monkeypatch.setattr(divider, "divides", fake_divider(5e6, 3e9))
    fastest, lowest, fast, slow, aborted = divider_margins(None, 1e9, 160e6)
    assert fastest == pytest.approx(3e9, rel=0.03) and fast == pytest.approx(3.0, rel=0.03)
    assert lowest == pytest.approx(5e6, rel=0.03) and slow == pytest.approx(4.0, rel=0.03)
    assert aborted == []


def test_an_aborted_divider_run_lowers_the_margin_and_is_counted(monkeypatch):
    monkeypatch.setattr(divider, "divides", fake_divider(5e6, 3e9, aborts=(2e6 * 4,)))
    fastest, lowest, fast, slow, aborted = divider_margins(None, 1e9, 160e6)
    assert fast == pytest.approx(3.0, rel=0.03)
    assert slow < 2.6 and len(aborted) >= 1


def test_a_divider_that_stops_short_of_the_ring_has_no_margin(monkeypatch):
    monkeypatch.setattr(divider, "divides", fake_divider(30e6, 800e6))
    fastest, lowest, fast, slow, aborted = divider_margins(None, 1e9, 160e6)
    assert fast < 1 and slow < 1


# detector

def square(time, start, width, vdd=1.2):
    return np.where((time >= start) & (time < start + width), vdd, 0.0)


def test_reset_pulse_is_the_overlap_not_either_width():
    time = np.arange(0, 3 * PERIOD, 1e-12)
    edges = np.array([1, 2]) * PERIOD + 2e-9
    up = square(time, edges[0] + 20e-12, 210e-12) + square(time, edges[1] + 20e-12, 210e-12)
    down = square(time, edges[0] + 60e-12, 170e-12) + square(time, edges[1] + 120e-12, 110e-12)
    pulses = reset_pulses(time, up, down, 0.6, edges)
    assert pulses == pytest.approx([170e-12, 110e-12], abs=1.5e-12)
    assert reset_pulses(time, down, up, 0.6, edges) == pytest.approx(pulses, abs=1e-15)


def test_reset_pulse_is_zero_when_one_side_never_rises():
    time = np.arange(0, 2 * PERIOD, 1e-12)
    edge = PERIOD + 2e-9
    pulses = reset_pulses(time, square(time, edge, 200e-12), np.zeros_like(time), 0.6, [edge])
    assert pulses == pytest.approx([0.0], abs=1e-15)


def test_reset_windows_must_not_overlap():
    time = np.arange(0, 2 * PERIOD, 1e-12)
    with pytest.raises(MeasurementError):
        reset_pulses(time, time * 0, time * 0, 0.6, [10e-9, 20e-9])


def test_reset_from_a_record():
    assert read_reset(CASES / "reset.dat", 1.2, 3) == pytest.approx([150e-12, 180e-12], abs=1.5e-12)


def test_reset_record_with_too_few_edges_fails():
    with pytest.raises(MeasurementError):
        read_reset(CASES / "reset.dat", 1.2, 5)


def test_reset_record_missing_or_garbled_fails():
    with pytest.raises(MeasurementError):
        read_reset(CASES / "missing.dat", 1.2, 3)
    with pytest.raises(MeasurementError):
        read_reset(CASES / "reset_truncated.dat", 1.2, 3)


# pump

def test_pump_window_reads_the_window_ends():
    voltage = np.linspace(0, 1.2, 61)
    up = 30e-6 + 10e-6 * voltage
    down = np.full_like(voltage, 35e-6)
    window = pump_window(voltage, up, down)
    assert window["up_min"] == pytest.approx(33.5e-6, rel=1e-9)
    assert window["up_max"] == pytest.approx(38e-6, rel=1e-9)
    assert window["down_min"] == pytest.approx(35e-6, rel=1e-9)
    assert window["mismatch_pct"] == pytest.approx(200 * 3e-6 / 73e-6, rel=1e-9)


def test_pump_mismatch_keeps_its_sign_in_either_order():
    voltage = np.linspace(0, 1.2, 241)
    down = np.full_like(voltage, 35e-6)
    for ends, expected in (((1, -2), -2), ((-2, 1), -2), ((2, -1), 2), ((-1, 2), 2)):
        up = 35e-6 * (1 + 0.01 * np.interp(voltage, [0.35, 0.8], ends))
        share = 0.01 * expected
        assert pump_window(voltage, up, down)["mismatch_pct"] == pytest.approx(200 * share / (2 + share), rel=1e-6)
        assert pump_window(voltage, down, up)["mismatch_pct"] == pytest.approx(-200 * share / (2 + share), rel=1e-6)


def test_pump_window_refuses_bad_sweeps():
    voltage = np.linspace(0, 1.2, 61)
    current = np.full_like(voltage, 35e-6)
    with pytest.raises(MeasurementError):
        pump_window(voltage[:20], current[:20], current[:20])
    with pytest.raises(MeasurementError):
        pump_window(voltage, current, np.where(voltage > 0.5, np.nan, current))
    with pytest.raises(MeasurementError):
        pump_window(voltage, current, -current)
    with pytest.raises(MeasurementError):
        pump_window(voltage[::-1], current, current)
    with pytest.raises(MeasurementError):
        pump_window(voltage, current, current[:-1])


# buffer

def test_errors_of_a_lagging_follower():
    time = np.linspace(0, 200e-9, 20001)
    source = np.where(time < 50e-9, 0.35, 0.80)
    follower = source - 0.45 * np.exp(-(time - 50e-9) / 5e-9) * (time >= 50e-9) + 0.004
    after = errors_at(time, source, follower, [50e-9 + PERIOD])
    assert after == pytest.approx([0.004 - 0.45 * np.exp(-6.4)], rel=1e-3)
    assert mean_error(time, source, follower, 160e-9, 200e-9) == pytest.approx(0.004, abs=1e-6)
    assert mean_error(time, follower, source, 160e-9, 200e-9) == pytest.approx(-0.004, abs=1e-6)
    with pytest.raises(MeasurementError):
        errors_at(time, source, follower, [250e-9])
    with pytest.raises(MeasurementError):
        mean_error(time, source, follower, 180e-9, 170e-9)


def test_step_from_a_record():
    after, settled = read_step(CASES / "step.dat")
    assert after == pytest.approx([0.005, -0.010], abs=1e-9)
    assert settled == pytest.approx([-0.002, 0.003, -0.001], abs=1e-9)


def test_step_record_missing_or_garbled_fails():
    with pytest.raises(MeasurementError):
        read_step(CASES / "missing.dat")
    with pytest.raises(MeasurementError):
        read_step(CASES / "step_garbled.dat")
    with pytest.raises(MeasurementError):
        read_step(CASES / "start.dat")


# bias

def test_start_time_of_a_ramp():
    time = np.linspace(0, 100e-9, 1001)
    current = np.interp(time, [0, 10e-9, 30e-9, 100e-9], [0, 0, 20e-6, 20e-6])
    delay, final = start_time(time, current, 2e-9)
    assert delay == pytest.approx(28e-9 - 2e-9, abs=1e-12)
    assert final == pytest.approx(20e-6, rel=1e-9)


def test_start_time_of_a_current_that_never_flows():
    time = np.linspace(0, 100e-9, 1001)
    delay, final = start_time(time, np.full_like(time, -1e-12), 2e-9)
    assert delay == float("inf")
    with pytest.raises(MeasurementError):
        start_time(time, time * 0, 90e-9)


def test_start_from_a_record():
    outputs = read_start(CASES / "start.dat", 2e-9)
    assert outputs["vco"] == pytest.approx((26e-9, 20e-6), rel=1e-6)
    assert outputs["cp"] == pytest.approx((36e-9, 10e-6), rel=1e-6)
    assert outputs["ugb"][1] == pytest.approx(1e-9, rel=1e-6)
    assert not started(outputs)
    assert started({name: outputs[name] for name in ("vco", "cp")})


def test_started_needs_every_output_above_the_floor():
    assert started({"vco": (20e-9, 20e-6), "cp": (30e-9, 10e-6)})
    assert not started({"vco": (20e-9, 20e-6), "cp": (30e-9, START_FLOOR / 2)})
    assert not started({"vco": (float("inf"), 20e-6), "cp": (30e-9, 10e-6)})
    assert not started({})


def test_start_record_missing_or_garbled_fails():
    with pytest.raises(MeasurementError):
        read_start(CASES / "missing.dat", 2e-9)
    with pytest.raises(MeasurementError):
        read_start(CASES / "start_no_ugb.dat", 2e-9)
    with pytest.raises(MeasurementError):
        read_start(CASES / "step_garbled.dat", 2e-9)
