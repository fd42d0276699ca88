from pathlib import Path

import numpy as np
import pytest

from teamclock.detector import cycle_widths, pulse_width, pump_loads, reset_pulse
from teamclock.measure import MeasurementError
from teamclock.ngspice import SimulationError

CASES = Path(__file__).parent / "cases" / "detector"
VDD = 1.2
STEP = 1e-12


def trapezoid(rise_at, width, edge=20e-12, stop=3e-9, low=0.0, high=VDD):
    """A pulse from low to high whose edges cross the middle at rise_at and rise_at + width."""
    time = np.arange(0, stop, STEP)
    up = np.clip((time - rise_at) / edge + 0.5, 0, 1)
    down = np.clip((time - rise_at - width) / edge + 0.5, 0, 1)
    return time, low + (high - low) * (up - down)


# pulse width

def test_a_known_width_is_read_within_a_picosecond():
    time, signal = trapezoid(1e-9, 180e-12)
    assert pulse_width(time, signal, VDD, 0.5e-9, 2e-9) == pytest.approx(180e-12, abs=1e-12)


def test_the_width_does_not_depend_on_the_edge_time():
    time, signal = trapezoid(1e-9, 180e-12, edge=80e-12)
    assert pulse_width(time, signal, VDD, 0.5e-9, 2e-9) == pytest.approx(180e-12, abs=1e-12)


def test_twice_the_width_reads_twice():
    time, signal = trapezoid(1e-9, 360e-12)
    assert pulse_width(time, signal, VDD, 0.5e-9, 2e-9) == pytest.approx(360e-12, abs=1e-12)


def test_an_inverted_pulse_fails():
    time, signal = trapezoid(1e-9, 180e-12)
    with pytest.raises(MeasurementError):
        pulse_width(time, VDD - signal, VDD, 0.5e-9, 2e-9)


def test_no_pulse_fails():
    time = np.arange(0, 3e-9, STEP)
    with pytest.raises(MeasurementError):
        pulse_width(time, np.zeros_like(time), VDD, 0.5e-9, 2e-9)


def test_two_pulses_in_one_window_fail():
    time, first = trapezoid(1e-9, 100e-12)
    _, second = trapezoid(1.5e-9, 100e-12)
    with pytest.raises(MeasurementError):
        pulse_width(time, first + second, VDD, 0.5e-9, 2e-9)


def test_a_pulse_still_high_at_the_window_end_fails():
    time, signal = trapezoid(1e-9, 1.5e-9)
    with pytest.raises(MeasurementError):
        pulse_width(time, signal, VDD, 0.5e-9, 2e-9)


def test_a_runt_pulse_fails():
    time, signal = trapezoid(1e-9, 180e-12, high=0.7)
    with pytest.raises(MeasurementError):
        pulse_width(time, signal, VDD, 0.5e-9, 2e-9)


def test_a_window_outside_the_record_fails():
    time, signal = trapezoid(1e-9, 180e-12)
    with pytest.raises(MeasurementError):
        pulse_width(time, signal, VDD, 0.5e-9, 4e-9)


def test_a_sample_that_is_not_finite_fails():
    time, signal = trapezoid(1e-9, 180e-12)
    signal[1100] = np.nan
    with pytest.raises(MeasurementError):
        pulse_width(time, signal, VDD, 0.5e-9, 2e-9)


# reset pulse

def test_the_wider_dn_pulse_is_the_reset_pulse():
    assert reset_pulse([200e-12, 201e-12], [190e-12, 230e-12]) == pytest.approx(230e-12)


def test_the_wider_up_pulse_is_the_reset_pulse():
    assert reset_pulse([190e-12, 230e-12], [200e-12, 201e-12]) == pytest.approx(230e-12)


def test_no_width_or_one_not_positive_fails():
    with pytest.raises(MeasurementError):
        reset_pulse([], [])
    with pytest.raises(MeasurementError):
        reset_pulse([200e-12], [-10e-12])


# records and the pump's gates

def test_a_record_gives_both_widths():
    up, dn = cycle_widths(CASES / "together.txt", VDD, edges=[1e-9])
    assert up[0] == pytest.approx(200e-12, abs=0.1e-12)
    assert dn[0] == pytest.approx(240e-12, abs=0.1e-12)
    assert reset_pulse(up, dn) == pytest.approx(240e-12, abs=0.1e-12)


def test_a_record_without_dn_fails():
    with pytest.raises(MeasurementError):
        cycle_widths(CASES / "no_dn.txt", VDD, edges=[1e-9])


def test_a_garbled_record_fails():
    with pytest.raises(MeasurementError):
        cycle_widths(CASES / "garbled.txt", VDD, edges=[1e-9])


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        cycle_widths(tmp_path / "detector.dat", VDD, edges=[1e-9])


def test_every_gate_on_an_output_becomes_a_load():
    pump = CASES / "pump.spice"
    loads = pump_loads(pump, pump)
    assert [line.split()[:6] for line in loads] == [
        ["xload_m23", "vdd", "up", "vdd", "vdd", "sg13_lv_pmos"],
        ["xload_m25", "0", "up", "0", "0", "sg13_lv_nmos"],
        ["xload_m28", "vdd", "upb", "vdd", "vdd", "sg13_lv_pmos"],
        ["xload_m33", "0", "dnb", "0", "0", "sg13_lv_nmos"],
        ["xload_m35", "vdd", "dn", "vdd", "vdd", "sg13_lv_pmos"]]
    assert loads[-1].endswith("w=1u l=0.13u ng=1 m=2")


def test_a_missing_pump_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        pump_loads(tmp_path / "cp.spice", CASES / "pump.spice")
