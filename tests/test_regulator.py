import math
from pathlib import Path

import numpy as np
import pytest

from teamclock.measure import MeasurementError
from teamclock.regulator import (dropout_mv, farthest, open_loop_cell, phase_margin, read_small_signal, rejection_db,
                                 settle_cycles, worst)

CASES = Path(__file__).parent / "cases" / "regulator"
FREQUENCY = np.logspace(4, 9, 201)


# supply rejection of a known transfer

def test_rejection_of_a_flat_transfer():
    vin = np.ones_like(FREQUENCY, complex)
    assert rejection_db(FREQUENCY, 0.1 * vin, vin, 1e6) == pytest.approx(20.0, abs=1e-9)


def test_rejection_of_a_single_pole():
    vin = np.full_like(FREQUENCY, 2.0, complex)
    vout = 2.0 * 0.5 / (1 + 1j * FREQUENCY / 2e6)
    expected = -20 * math.log10(0.5 / math.sqrt(1 + 0.25))
    assert rejection_db(FREQUENCY, vout, vin, 1e6) == pytest.approx(expected, abs=0.01)
    assert rejection_db(FREQUENCY, vout, vin, 15.6e6) == pytest.approx(-20 * math.log10(0.5 / math.hypot(1, 7.8)), abs=0.02)


def test_rejection_reads_output_over_input_not_the_inverse():
    vin = np.ones_like(FREQUENCY, complex)
    assert rejection_db(FREQUENCY, 0.05 * vin, vin, 4e6) > 0
    assert rejection_db(FREQUENCY, vin, 0.05 * vin, 4e6) < 0


def test_rejection_outside_the_run_or_of_garbled_arrays_fails():
    vin = np.ones_like(FREQUENCY, complex)
    with pytest.raises(MeasurementError, match="outside"):
        rejection_db(FREQUENCY, vin, vin, 2e9)
    broken = vin.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        rejection_db(FREQUENCY, broken, vin, 1e6)
    with pytest.raises(MeasurementError):
        rejection_db(FREQUENCY[::-1], vin, vin, 1e6)
    with pytest.raises(MeasurementError):
        rejection_db(FREQUENCY[:-1], vin, vin, 1e6)


# loop gain

def test_phase_margin_of_a_single_pole_loop():
    gain = 100 / (1 + 1j * FREQUENCY / 1e5)
    crossing, margin = phase_margin(FREQUENCY, gain)
    assert crossing == pytest.approx(1e5 * math.sqrt(100 ** 2 - 1), rel=2e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), abs=0.1)


def test_phase_margin_of_a_double_pole_loop():
    gain = 10 / (1 + 1j * FREQUENCY / 1e6) ** 2
    crossing, margin = phase_margin(FREQUENCY, gain)
    assert crossing == pytest.approx(3e6, rel=2e-3)
    assert margin == pytest.approx(180 - 2 * math.degrees(math.atan(3)), abs=0.2)


def test_a_loop_that_never_crosses_or_starts_below_one_fails():
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(FREQUENCY, 1e6 / (1 + 1j * FREQUENCY / 1e7))
    with pytest.raises(MeasurementError, match="starts below"):
        phase_margin(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e5))


# settling counts

def settling(start, tau, step=0.05, final=1.0, stop=4e-6, points=40001):
    time = np.linspace(0, stop, points)
    signal = np.where(time < start, final - step, final - step * np.exp(-np.maximum(time - start, 0) / tau))
    return time, signal


def test_settle_cycles_of_a_known_exponential():
    # 50 mV decaying with 100 ns reaches 2 mV after 100 ns * ln(25) = 321.9 ns, in the eleventh cycle
    time, signal = settling(1e-6, 100e-9)
    cycles, final = settle_cycles(time, signal, 1e-6, 2e-3)
    assert cycles == math.ceil(100e-9 * math.log(25) / 32e-9) == 11
    assert final == pytest.approx(1.0, abs=1e-6)


def test_settle_cycles_scale_with_the_time_constant_and_the_band():
    time, signal = settling(1e-6, 200e-9)
    assert settle_cycles(time, signal, 1e-6, 2e-3)[0] == math.ceil(200e-9 * math.log(25) / 32e-9)
    assert settle_cycles(time, signal, 1e-6, 5e-3)[0] == math.ceil(200e-9 * math.log(10) / 32e-9)


def test_settle_cycles_keep_to_their_span():
    time, signal = settling(1e-6, 100e-9)
    later = np.where(time > 3e-6, signal - 0.05, signal)
    cycles, final = settle_cycles(time, later, 1e-6, 2e-3, stop=2.9e-6)
    assert cycles == 11 and final == pytest.approx(1.0, abs=1e-6)


def test_a_signal_still_moving_at_the_end_fails():
    time, signal = settling(1e-6, 2e-6)
    with pytest.raises(MeasurementError, match="still"):
        settle_cycles(time, signal, 1e-6, 2e-3)


def test_settle_cycles_of_a_garbled_record_fail():
    time, signal = settling(1e-6, 100e-9)
    signal[500] = np.inf
    with pytest.raises(MeasurementError):
        settle_cycles(time, signal, 1e-6, 2e-3)
    with pytest.raises(MeasurementError):
        settle_cycles(time[:100], signal[:100], 1e-6, 2e-3)


# dropout

def test_dropout_of_a_known_sweep():
    # regulated at 0.85 of vdd until vdd - 0.12 V takes over at 0.8 V
    vdd = np.linspace(1.2, 0.7, 501)
    vreg = np.minimum(0.85 * vdd, vdd - 0.12)
    dropout, at_low_supply = dropout_mv(vdd, vreg)
    # 0.85 v - 0.01 = v - 0.12 at v = 0.7333 V, where vdd - vreg = 0.12 V
    assert dropout == pytest.approx(120.0, abs=1e-3)
    assert at_low_supply == pytest.approx(0.85 * 1.14, abs=1e-9)


def test_dropout_of_a_sloped_line():
    vdd = np.linspace(1.2, 0.7, 501)
    # a load line 0.1 of vdd steeper than the reference leaves part of the 10 mV fall to the slope
    vreg = np.minimum(0.85 * vdd + 0.1 * (vdd - 1.2), vdd - 0.12)
    dropout, _ = dropout_mv(vdd, vreg)
    # 0.95 v - 0.12 = 0.85 v - 0.01 at v = 1.1 V, above the point where vdd - 0.12 takes over
    assert dropout == pytest.approx(1e3 * (1.1 - (0.95 * 1.1 - 0.12)), abs=1e-3)


def test_dropout_of_a_rising_or_regulated_sweep_fails():
    vdd = np.linspace(0.7, 1.2, 501)
    with pytest.raises(MeasurementError):
        dropout_mv(vdd, np.minimum(0.85 * vdd, vdd - 0.12))
    with pytest.raises(MeasurementError, match="never fell"):
        dropout_mv(vdd[::-1], 0.85 * vdd[::-1])
    with pytest.raises(MeasurementError, match="does not pass"):
        dropout_mv(np.linspace(1.26, 1.15, 12), np.linspace(1.07, 0.98, 12))


# worst picks

def test_farthest_from_nominal_in_either_order():
    assert farthest([0.855, 0.885, 0.88]) == pytest.approx(0.855)
    assert farthest([0.88, 0.885, 0.855]) == pytest.approx(0.855)
    assert farthest([0.87, 0.895]) == pytest.approx(0.895)
    assert farthest([0.895, 0.87]) == pytest.approx(0.895)


def test_worst_is_the_smallest_in_either_order():
    assert worst({"smallest": 26.0, "largest": 21.5}) == ("largest", 21.5)
    assert worst({"largest": 21.5, "smallest": 26.0}) == ("largest", 21.5)


def test_worst_of_nothing_or_of_a_garbled_figure_fails():
    with pytest.raises(MeasurementError):
        worst({})
    with pytest.raises(MeasurementError):
        worst({"lock": float("nan")})
    with pytest.raises(MeasurementError):
        farthest([1.0, float("inf")])


# the run's tables

def write_small_signal(stem, garble=None):
    rows = ["v-sweep v(vreg) v(vddreg) i(vsense_vdd) i(vsense_ib) iload",
            "1.199 1.0101 1.1970 2.0701e-03 9.9e-06 2.0e-03",
            "1.200 1.0102 1.1980 2.0802e-03 9.9e-06 2.0e-03"]
    Path(f"{stem}_op.dat").write_text("\n".join(rows) + "\n")
    lines = ["frequency pin_re pin_im out_re out_im loop_re loop_im"]
    for frequency in FREQUENCY:
        out = 0.1 / (1 + 1j * frequency / 1e7)
        loop = 100 / (1 + 1j * frequency / 1e5)
        lines.append(f"{frequency:.9e} 1 0 {out.real:.9e} {out.imag:.9e} {loop.real:.9e} {loop.imag:.9e}")
    if garble:
        lines[garble] = lines[garble].replace("e", "x", 1)
    Path(f"{stem}_ac.dat").write_text("\n".join(lines) + "\n")


def test_read_small_signal_takes_the_last_operating_point(tmp_path):
    write_small_signal(tmp_path / "lock")
    operating, frequency, pin, out, loop = read_small_signal(tmp_path / "lock")
    assert operating["v(vreg)"] == pytest.approx(1.0102)
    assert operating["i(vsense_vdd)"] - operating["iload"] == pytest.approx(80.2e-6)
    assert rejection_db(frequency, out, pin, 1e6) == pytest.approx(20.0, abs=0.05)
    assert phase_margin(frequency, loop)[1] == pytest.approx(90.6, abs=0.1)


def test_read_small_signal_of_a_garbled_missing_or_short_table_fails(tmp_path):
    write_small_signal(tmp_path / "garbled", garble=7)
    with pytest.raises(MeasurementError):
        read_small_signal(tmp_path / "garbled")
    with pytest.raises(MeasurementError):
        read_small_signal(tmp_path / "none")
    with pytest.raises(MeasurementError, match="loop_im"):
        read_small_signal(CASES / "no_loop")


# loop break

NETLIST = """.subckt bias vdd vss en ib_vco ib_cp ib_ugb ib_reg
XR1 ns vss vss rppd w=1e-6 l=21.3e-6 m=1 b=0
.ends
.subckt reg vdd vss en ib vreg
XM14 vreg g vdd vdd sg13_lv_pmos w=2000u l=0.26u ng=200 m=1
XR3 vreg fbn vss rppd w=0.5e-6 l=300e-6 m=1 b=0
XR4 fbn vss vss rppd w=0.5e-6 l=125e-6 m=1 b=0
XC3 vreg vss cap_cmim w=258e-6 l=258e-6 m=1
.ends
"""


def test_open_loop_cell_moves_the_sense_resistor_alone():
    cell = open_loop_cell(NETLIST)
    assert cell.startswith(".subckt reg_open vdd vss en ib vreg sense\n")
    assert "XR3 sense fbn vss rppd" in cell
    assert "XM14 vreg g vdd vdd" in cell and "XC3 vreg vss" in cell
    assert "XR1" not in cell


def test_open_loop_cell_moves_every_resistor_on_vreg():
    cell = open_loop_cell(NETLIST.replace("XR4 fbn vss", "XR4 fbn vreg"))
    assert "XR3 sense fbn vss rppd" in cell and "XR4 fbn sense vss rppd" in cell


def test_open_loop_cell_moves_a_lead_capacitor_but_not_the_decoupling():
    cell = open_loop_cell(NETLIST.replace("XR4 fbn vss", "XC9 vreg fbn cap_cmim w=10e-6 l=10e-6 m=1\nXR4 fbn vss"))
    assert "XC9 sense fbn cap_cmim" in cell and "XC3 vreg vss" in cell


def test_open_loop_cell_without_a_sense_resistor_fails():
    with pytest.raises(MeasurementError, match="no resistor or capacitor on vreg"):
        open_loop_cell(NETLIST.replace("XR3 vreg fbn", "XR3 out fbn"))
    with pytest.raises(MeasurementError, match="no subcircuit"):
        open_loop_cell(NETLIST.replace(".subckt reg ", ".subckt ldo "))
