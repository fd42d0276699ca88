import importlib.util
from pathlib import Path

import numpy as np
import pytest

from teamclock.measure import (
    MeasurementError,
    edge_offsets,
    edge_rate,
    edge_times,
    frequency,
    lock_state,
    phase_error,
    read_state,
    read_waveforms,
    spacing_error,
    spur_dbc,
)

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


def rises(name):
    time, signals = read_waveforms(CASES / name)
    return {key: edge_times(time, signal, 0.6) for key, signal in signals.items()}


def test_generator_reproduces_cases():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    expected = generator.cases()
    assert {path.name for path in CASES.glob("*.txt")} == set(expected)
    for name, text in expected.items():
        assert (CASES / name).read_text() == text, name


# reading

def test_read_waveforms():
    time, signals = read_waveforms(CASES / "delay.txt")
    assert list(signals) == ["v(ref)", "v(late)", "v(early)"]
    assert time[0] == 0 and time[-1] == pytest.approx(641e-9, rel=1e-12)
    assert all(signal.shape == time.shape for signal in signals.values())


def test_missing_file_raises():
    with pytest.raises(MeasurementError):
        read_waveforms(CASES / "absent.txt")


@pytest.mark.parametrize("name", [
    "empty.txt",
    "no_header.txt",
    "one_row.txt",
    "garbled_token.txt",
    "garbled_ragged.txt",
    "not_finite.txt",
    "time_backwards.txt",
    "repeated_name.txt",
])
def test_broken_file_raises(name):
    with pytest.raises(MeasurementError):
        read_waveforms(CASES / name)


def test_read_state_takes_the_last_row():
    state = read_state(CASES / "state" / "end.dat")
    assert list(state) == ["time", "xvco.ring0", "n.xvco.x0.nsg13_lv_pmos#GP", "vdd", "q", "vdd#branch"]
    assert state["time"] == 15e-9
    assert state["xvco.ring0"] == 0.425 and state["q"] == 1.175
    assert state["vdd#branch"] == -3.25e-3


@pytest.mark.parametrize("name", ["absent.dat", "garbled.dat", "short.dat", "no_header.dat", "no_rows.dat",
                                  "not_finite.dat"])
def test_broken_state_raises(name):
    with pytest.raises(MeasurementError):
        read_state(CASES / "state" / name)


# edges and frequency

def test_clock_edges_and_frequency():
    time, signals = read_waveforms(CASES / "clock.txt")
    clock = signals["v(clk)"]
    rising = edge_times(time, clock, 0.6)
    falling = edge_times(time, clock, 0.6, edge="fall")

    assert rising.size == 50 and falling.size == 50
    assert rising[0] == pytest.approx((100 + 20 * 0.6 / 0.63) * PS, abs=1e-3 * PS)
    assert falling[0] == pytest.approx(1015 * PS, abs=1e-3 * PS)
    assert frequency(rising) == pytest.approx(500e6, rel=1e-9)
    assert frequency(falling) == pytest.approx(500e6, rel=1e-9)
    assert frequency(rising, 10e-9, 30e-9) == pytest.approx(500e6, rel=1e-9)


def test_hysteresis_merges_stalled_edge():
    time, signals = read_waveforms(CASES / "clock.txt")
    clock = signals["v(clk)"]
    assert edge_times(time, clock, 0.6, hysteresis=0).size == 100
    assert edge_times(time, clock, 0.6, edge="fall", hysteresis=0).size == 100


def test_edge_times_checks_its_inputs():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        edge_times(time, np.sin(time * 1e10), 0, edge="both")
    with pytest.raises(MeasurementError):
        edge_times(time, np.sin(time * 1e10), 0, hysteresis=-0.1)
    with pytest.raises(MeasurementError):
        edge_times(time, np.zeros(10), 0)
    with pytest.raises(MeasurementError):
        edge_times(time[::-1], np.zeros(11), 0)


def test_frequency_needs_two_edges():
    with pytest.raises(MeasurementError):
        frequency([1e-9])
    with pytest.raises(MeasurementError):
        frequency([1e-9, 3e-9, 5e-9], start=2e-9, stop=4e-9)
    with pytest.raises(MeasurementError):
        frequency([3e-9, 1e-9])


# phase and lock

def test_phase_error_sign():
    edges = rises("delay.txt")
    assert phase_error(edges["v(ref)"], edges["v(late)"], 0, 1) == pytest.approx(37 * PS, abs=0.01 * PS)
    assert phase_error(edges["v(ref)"], edges["v(early)"], 0, 1) == pytest.approx(-37 * PS, abs=0.01 * PS)


def test_edge_offsets_window():
    edges = rises("delay.txt")
    offsets = edge_offsets(edges["v(ref)"], edges["v(late)"], 100e-9, 300e-9)
    assert offsets == pytest.approx(np.full(6, 37 * PS), abs=0.01 * PS)
    with pytest.raises(MeasurementError):
        edge_offsets(edges["v(ref)"], edges["v(late)"], 2e-9, 30e-9)
    with pytest.raises(MeasurementError):
        edge_offsets(edges["v(ref)"], [], 0, 1)


def test_lock_locked():
    edges = rises("lock.txt")
    state = lock_state(edges["v(ref)"], edges["v(fb_locked)"], 0, 1)
    assert state["locked"] is True
    assert state["frequency_hz"] == pytest.approx(31.25e6, rel=1e-4)
    assert state["phase_error_s"] == pytest.approx(37 * PS, abs=0.01 * PS)
    assert state["spread_s"] == pytest.approx(20 * PS, abs=0.01 * PS)


def test_lock_frequency_off():
    edges = rises("lock.txt")

    # three edges, so the phase stays inside the window and the frequency alone fails
    state = lock_state(edges["v(ref)"], edges["v(fb_fast)"], 0, 66e-9)
    assert state["locked"] is False
    assert state["frequency_hz"] == pytest.approx(31.3125e6, rel=1e-6)
    assert state["spread_s"] < 100 * PS
    assert lock_state(edges["v(ref)"], edges["v(fb_fast)"], 0, 66e-9, frequency_tolerance=3e-3)["locked"] is True


def test_lock_spread_too_large():
    edges = rises("lock.txt")
    state = lock_state(edges["v(ref)"], edges["v(fb_glitch)"], 0, 1)
    assert state["locked"] is False
    assert state["frequency_hz"] == pytest.approx(31.25e6, rel=1e-9)
    assert state["phase_error_s"] == pytest.approx(49.5 * PS, abs=0.01 * PS)
    assert state["spread_s"] == pytest.approx(237.5 * PS, abs=0.01 * PS)
    assert lock_state(edges["v(ref)"], edges["v(fb_glitch)"], 0, 1, window=300 * PS)["locked"] is True


def test_lock_without_feedback_raises():
    edges = rises("lock.txt")
    with pytest.raises(MeasurementError):
        lock_state(edges["v(ref)"], edges["v(fb_locked)"][:1], 0, 1)


# spur

def test_spur_modulated_and_clean():
    edges = rises("spur.txt")
    assert spur_dbc(edges["v(mod)"], 31.25e6, None, None) == pytest.approx(-40, abs=0.25)
    assert spur_dbc(edges["v(mod)"], 31.25e6, 0, 200e-9) == pytest.approx(-40, abs=0.25)
    assert spur_dbc(edges["v(mod)"], 62.5e6, None, None) < -70
    assert spur_dbc(edges["v(clean)"], 31.25e6, None, None) < -80


def test_spur_needs_whole_clean_record():
    edges = rises("spur.txt")["v(mod)"]
    with pytest.raises(MeasurementError):
        spur_dbc(edges, 31.25e6, 0, 120e-9)
    with pytest.raises(MeasurementError):
        spur_dbc(np.delete(edges, 40), 31.25e6, None, None)
    with pytest.raises(MeasurementError):
        spur_dbc(edges, 300e6, None, None)


# phase spacing

@pytest.mark.parametrize("name, third, seventh", [
    ("phases_a.txt", 215, 191),
    ("phases_b.txt", 191, 215),
])
def test_spacing_error(name, third, seventh):
    edges = rises(name)
    phases = [edges[f"v(ph{index})"] for index in range(10)]
    worst, spacings = spacing_error(phases)

    expected = np.full(10, 200.0)
    expected[3], expected[7] = third, seventh
    assert worst == pytest.approx(15 * PS, abs=0.01 * PS)
    assert spacings == pytest.approx(expected * PS, abs=0.01 * PS)
    assert spacing_error(phases, nominal=190 * PS)[0] == pytest.approx(25 * PS, abs=0.01 * PS)


def test_spacing_error_refuses_short_or_incomplete_sets():
    edges = rises("phases_a.txt")
    phases = [edges[f"v(ph{index})"] for index in range(10)]
    with pytest.raises(MeasurementError):
        spacing_error(phases, min_cycles=10)
    with pytest.raises(MeasurementError):
        spacing_error(phases[:9])
    with pytest.raises(MeasurementError):
        spacing_error(phases[:9] + [np.array([])])


# edge rate

def test_edge_rate_slowest_either_direction():
    time, signals = read_waveforms(CASES / "edge_rate.txt")
    assert edge_rate(time, signals["v(slow_rise)"], 0, 1.2) == pytest.approx(60 * PS, abs=0.01 * PS)
    assert edge_rate(time, signals["v(slow_fall)"], 0, 1.2) == pytest.approx(90 * PS, abs=0.01 * PS)


def test_edge_rate_needs_a_complete_transition():
    time, signals = read_waveforms(CASES / "edge_rate.txt")
    with pytest.raises(MeasurementError):
        edge_rate(time, signals["v(slow_rise)"], 0, 2.4)
    with pytest.raises(MeasurementError):
        edge_rate(time, np.full(time.size, 0.6), 0, 1.2)
    with pytest.raises(MeasurementError):
        edge_rate(time, signals["v(slow_rise)"], 1.2, 0)


def test_repeated_times_keep_the_last_row():
    time, signals = read_waveforms(CASES / "repeated_time.txt")
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert list(signals["v(a)"]) == [0.0, 0.4, 1.2]
