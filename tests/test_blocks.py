from pathlib import Path

import numpy as np
import pytest

from teamclock.blocks import (
    DIVIDER,
    PARTS,
    PERIOD,
    charge_parts,
    charge_per_cycle,
    clock_delay,
    clock_edges,
    filter_elements,
    fine_curve,
    lagged,
    input_load,
    last_stage,
    last_stage_start,
    load_capacitance,
    mismatch_header,
    offset_schedule,
    overlap_width,
    preset_drive,
    ramp_frequency,
    read_table,
    search_band,
    triangle_curve,
    tuning_curve,
    wire,
)
from teamclock.measure import MeasurementError
from teamclock.ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "blocks"


def impedance(frequency, r, c1, c2):
    s = 2j * np.pi * frequency
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


# filter

def test_filter_elements_from_an_impedance():
    frequency = np.logspace(3, 9, 61)
    r, c1, c2 = filter_elements(frequency, impedance(frequency, 19.8e3, 24.1e-12, 0.52e-12))
    assert r == pytest.approx(19.8e3, rel=1e-4)
    assert c1 == pytest.approx(24.1e-12, rel=1e-4)
    assert c2 == pytest.approx(0.52e-12, rel=1e-4)


def test_filter_elements_tell_c1_from_c2():
    frequency = np.logspace(3, 9, 61)
    r, c1, c2 = filter_elements(frequency, impedance(frequency, 10e3, 1e-12, 20e-12))
    assert (c1, c2) == (pytest.approx(1e-12, rel=1e-4), pytest.approx(20e-12, rel=1e-4))


def test_a_plain_capacitor_is_not_a_filter():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasurementError):
        filter_elements(frequency, 1 / (2j * np.pi * frequency * 1e-12))


def test_load_capacitance_is_the_difference_of_admittances():
    frequency = np.logspace(3, 9, 61)
    alone = impedance(frequency, 20e3, 24e-12, 0.5e-12)
    node = 1 / (1 / alone + 2j * np.pi * frequency * 56e-15)
    assert load_capacitance(frequency, node, alone) == pytest.approx(56e-15, rel=1e-6)
    with pytest.raises(MeasurementError):
        load_capacitance(frequency, alone, node)


def test_preset_drive_from_a_forced_sweep():
    voltage = np.linspace(0, 1.2, 241)
    current = (0.576 - voltage) / 4.4e3
    preset, resistance = preset_drive(voltage, current)
    assert preset == pytest.approx(0.576, abs=1e-6)
    assert resistance == pytest.approx(4.4e3, rel=1e-6)
    with pytest.raises(MeasurementError):
        preset_drive(voltage, -current)
    with pytest.raises(MeasurementError):
        preset_drive(voltage, np.abs(current) + 1e-9)


# oscillator

def ramp_edges(curve, drive, stop, step=1e-12):
    """Rising-edge times of ten phases of an oscillator whose frequency follows curve(drive(t))."""
    time = np.arange(0, stop, step)
    phase = np.cumsum(curve(drive(time))) * step
    edges = []
    for k in range(10):
        cycles = phase - k / 10
        edges.append(time[np.flatnonzero(np.diff(np.floor(cycles)) > 0) + 1])
    return time, edges


def test_frequency_against_a_ramp():
    def curve(vctrl):
        return 400e6 + 300e6 * vctrl

    def drive(time):
        return np.clip(time / 200e-9, 0, 1.2)

    time, edges = ramp_edges(curve, drive, 240e-9)
    vctrl, frequency = ramp_frequency(time, drive(time), edges)
    assert np.all(np.diff(vctrl) >= 0)
    grid = np.arange(0, 1.2001, 0.025)
    assert np.allclose(tuning_curve(vctrl, frequency, grid), curve(grid), rtol=2e-3)


def test_a_lag_is_read_back_from_a_rise_and_a_fall():
    def curve(vctrl):
        return 380e6 + 330e6 * np.clip(vctrl - 0.2, 0, 0.8)

    ramp, tau = 60e-9, 4e-9
    points = np.array([0, 5e-9, 5e-9 + ramp, 9e-9 + ramp, 9e-9 + 2 * ramp])
    levels = np.array([0, 0, 1.2, 1.2, 0])

    def drive(time):
        return np.interp(time, points, levels)

    time = np.arange(0, points[-1], 1e-12)
    effective = lagged(time, drive(time), tau)
    phase = np.cumsum(curve(effective)) * 1e-12
    edges = [time[np.flatnonzero(np.diff(np.floor(phase - k / 10)) > 0) + 1] for k in range(10)]
    grid = np.arange(0, 1.2001, 0.025)
    measured, found, mismatch = triangle_curve(time, drive(time), edges, points[3], grid)
    assert found == pytest.approx(tau, abs=0.3e-9)
    inside = (grid > 0.3) & (grid < 0.9)
    assert np.allclose(measured[inside], curve(grid[inside]), rtol=5e-3)


def test_lag_of_a_ramp_settles_to_rate_times_tau():
    time = np.linspace(0, 100e-9, 2001)
    out = lagged(time, 1e7 * time, 5e-9)
    assert out[-1] == pytest.approx(1e7 * (100e-9 - 5e-9), rel=1e-6)


def test_tuning_curve_needs_points_near_every_node():
    with pytest.raises(MeasurementError):
        tuning_curve(np.array([0.0, 0.01, 0.02]), np.ones(3), np.array([0.0, 0.6]))
    with pytest.raises(MeasurementError):
        ramp_frequency(np.linspace(0, 1, 5), np.linspace(0, 1, 5), [np.array([0.5])])


def test_search_keeps_the_nearer_band_in_either_order():
    grid = np.array([0.0, 1.2])
    curves = np.array([[band * 50e6 + 300e6] * 2 for band in range(16)])
    # at the preset band 3 gives 450 MHz and band 4 gives 500 MHz
    assert search_band(curves, 0.576, grid) == 4
    shifted = curves + 30e6
    assert search_band(shifted, 0.576, grid) == 3
    nearer_above = curves + 10e6
    assert search_band(nearer_above, 0.576, grid) == 4
    nearer_below = curves - 10e6
    assert search_band(nearer_below, 0.576, grid) == 4
    tie = curves - 25e6
    assert search_band(tie, 0.576, grid) == 4


def test_fine_curve_passes_through_every_static_point():
    grid = np.arange(0, 1.2001, 0.025)
    true = 380e6 + 330e6 * np.clip(grid - 0.2, 0, 0.8)
    coarse = true * (1.03 - 0.05 * grid)
    points = {vctrl: float(np.interp(vctrl, grid, true)) for vctrl in (0, 0.35, 0.45, 0.576, 0.7, 0.8, 1.2)}
    fine = fine_curve(points, coarse, grid)
    assert np.allclose(fine, true, rtol=1e-3)
    for vctrl, value in points.items():
        assert np.interp(vctrl, grid, fine) == pytest.approx(value, rel=1e-3)
    with pytest.raises(MeasurementError):
        fine_curve({0.35: 4e8, 0.45: 4.3e8, 0.7: 5e8, 0.8: 5.5e8}, coarse, grid)



class FakeRing:
    """A ring whose bands follow (offset + band) units, far from the (6 + band) law when offset is not 6.

    The ramps read 2% high and the static runs exactly, and every run is counted.
    """

    def __init__(self, offset, unit):
        self.offset, self.unit = offset, unit
        self.ramps, self.statics = [], []

    def hz(self, band, vctrl):
        return (self.offset + band) * self.unit * (0.6 + 0.8 * np.asarray(vctrl, float))

    def coarse_band(self, context, band, grid, guess_hz):
        self.ramps.append(band)
        return self.hz(band, grid) * 1.02, 1e-9, 0.01

    def static_frequency(self, context, band, vctrl, guess_hz):
        self.statics.append((band, vctrl))
        return float(self.hz(band, vctrl))


@pytest.mark.parametrize("offset, unit", [(6, 51e6), (8.9, 41e6), (4, 62e6), (3, 80e6)])
def test_the_search_keeps_the_band_nearest_500_mhz_at_the_preset(monkeypatch, offset, unit):
    from types import SimpleNamespace

    from teamclock import blocks

    ring = FakeRing(offset, unit)
    monkeypatch.setattr(blocks, "coarse_band", ring.coarse_band)
    monkeypatch.setattr(blocks, "static_frequency", ring.static_frequency)
    grid = np.arange(0, 1.2001, 0.025)
    curves, band, notes = blocks.measure_tuning(SimpleNamespace(vdd=1.2), grid, 0.576)
    nearest = min(range(16), key=lambda key: abs(ring.hz(key, 0.576) - 500e6))
    assert band == nearest
    assert search_band(curves, 0.576, grid) == band
    assert ring.ramps == [band]
    # the kept band's curve is exact at every static point, and the measured bands at the preset
    for vctrl in (0, 0.35, 0.45, 0.576, 0.7, 0.8, 1.2):
        assert np.interp(vctrl, grid, curves[band]) == pytest.approx(ring.hz(band, vctrl), rel=1e-6)
    for key in range(16):
        if key not in notes["law_bands"]:
            assert np.interp(0.576, grid, curves[key]) == pytest.approx(ring.hz(key, 0.576), rel=1e-9)
    assert band - 1 not in notes["law_bands"] and band + 1 not in notes["law_bands"]
    # every band below the kept pair runs below 500 MHz at the preset, every band above it above
    at_preset = np.array([np.interp(0.576, grid, curve) for curve in curves])
    assert np.all(np.diff(at_preset) > 0)
    assert np.all((at_preset < 500e6) == (np.array([ring.hz(key, 0.576) for key in range(16)]) < 500e6))


def test_static_runs_that_fall_with_the_band_fail(monkeypatch):
    from types import SimpleNamespace

    from teamclock import blocks

    ring = FakeRing(6, 51e6)
    hz = ring.hz
    # band 2, the kept band's lower neighbour, runs faster than band 3: a bank leg wired the wrong way
    ring.hz = lambda band, vctrl: hz(band, vctrl) * (1.25 if band == 2 else 1.0)
    monkeypatch.setattr(blocks, "coarse_band", ring.coarse_band)
    monkeypatch.setattr(blocks, "static_frequency", ring.static_frequency)
    with pytest.raises(MeasurementError):
        blocks.measure_tuning(SimpleNamespace(vdd=1.2), np.arange(0, 1.2001, 0.025), 0.576)


# detector and pump

def test_charge_per_cycle_of_a_pulse_train():
    time = np.arange(0, 4 * PERIOD, 1e-12)
    starts = np.arange(5) * PERIOD
    width = np.array([100e-12, 200e-12, 300e-12, 50e-12])
    current = np.zeros_like(time)
    for start, on in zip(starts, width):
        current[(time >= start + 1e-9) & (time < start + 1e-9 + on)] = 40e-6
    charges = charge_per_cycle(time, current, starts[:-1] + 0.5e-9, np.array([0, 2]))
    assert charges == pytest.approx([40e-6 * 100e-12, 40e-6 * 300e-12], rel=1e-3)


def test_charge_per_cycle_needs_the_whole_record():
    time = np.linspace(0, PERIOD, 1001)
    with pytest.raises(MeasurementError):
        charge_per_cycle(time, np.zeros_like(time), np.array([0, PERIOD / 2, 2 * PERIOD]), np.array([1]))


def test_offset_schedule_runs_through_zero_in_order():
    reference, feedback, groups = offset_schedule(np.array([-1e-9, 0, 2e-9]), settle=1, kept=2, far=5e-9)
    assert len(reference) == 9 and [list(group) for group in groups] == [[1, 2], [4, 5], [7, 8]]
    assert np.allclose((feedback - reference)[[1, 4, 7]], [-1e-9, 0, 2e-9])
    assert np.all(np.diff(feedback) > 0) and feedback[0] > 0
    with pytest.raises(MeasurementError):
        offset_schedule(np.array([2e-9, -1e-9]))


def test_offsets_far_from_zero_keep_one_cycle():
    reference, feedback, groups = offset_schedule(np.array([-10e-9, 0, 10e-9]), settle=1, kept=2, far=1e-9)
    assert [list(group) for group in groups] == [[1], [3, 4], [6]]
    assert np.allclose((feedback - reference)[[1, 3, 4, 6]], [-10e-9, 0, 0, 10e-9])


def test_overlap_of_up_and_down():
    time = np.arange(0, 2e-9, 1e-12)
    up = np.where((time > 0.2e-9) & (time < 0.6e-9), 1.2, 0)
    down = np.where((time > 0.4e-9) & (time < 0.6e-9), 1.2, 0)
    assert overlap_width(time, up, down, 0.6, 0, 2e-9) == pytest.approx(200e-12, abs=2e-12)


# files

def test_mismatch_header_switches_the_kit_libraries():
    header = mismatch_header(CASES / "header_slow.spice", 3)
    assert "mos_ss_mismatch" in header and "res_wcs_mismatch" in header and "cap_wcs_mismatch" in header
    assert ".option seed=3" in header and "dio_ss_mismatch" not in header and "seed=1" not in header


def test_a_header_without_kit_corners_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* nokit\n.lib /opt/nokit/models.lib typical\n")
    with pytest.raises(SimulationError):
        mismatch_header(path, 1)


def test_read_table():
    table = read_table(CASES / "pump.dat", "v-sweep")
    assert table["v-sweep"] == pytest.approx([0, 0.6, 1.2])
    assert table["i(vsense_up)"][1] == pytest.approx(-34.6e-6)


@pytest.mark.parametrize("name", ["missing.dat", "pump_garbled.dat", "pump_ragged.dat", "pump_no_header.dat"])
def test_a_missing_or_garbled_table_fails(name):
    with pytest.raises(MeasurementError):
        read_table(CASES / name, "v-sweep")


def test_input_load_reads_capacitance_and_conductance():
    frequency = np.logspace(3, 9, 61)
    admittance = 2e-9 + 2j * np.pi * frequency * 250e-15
    capacitance, conductance = input_load(frequency, admittance)
    assert capacitance == pytest.approx(250e-15, rel=1e-9)
    assert conductance == pytest.approx(2e-9, rel=1e-9)


def test_input_load_averages_only_the_loop_band():
    # a capacitance that doubles above 10 MHz is read as the one inside 0.1 to 10 MHz
    frequency = np.logspace(3, 9, 61)
    admittance = 2j * np.pi * frequency * np.where(frequency > 1.01e7, 500e-15, 250e-15)
    assert input_load(frequency, admittance)[0] == pytest.approx(250e-15, rel=1e-9)


def test_input_load_fails_on_an_inductive_broken_or_missing_sweep():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasurementError):
        input_load(frequency, -2j * np.pi * frequency * 250e-15)
    broken = 2j * np.pi * frequency * 250e-15
    broken[30] = np.nan
    with pytest.raises(MeasurementError):
        input_load(frequency, broken)
    with pytest.raises(MeasurementError):
        input_load(frequency[:5], broken[:5])


# the loop's inputs to the detector

def square(time, rises, width, vdd=1.2, edge=20e-12):
    """A trace that rises at each time in `rises` for `width`, with linear edges centred on the times."""
    signal = np.zeros_like(time)
    for rise in rises:
        signal += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return vdd * signal


def test_the_last_stage_clock_rises_at_each_feedback_edge_and_half_way():
    feedback = np.array([40e-9, 72.01e-9, 104.03e-9])
    clock = clock_edges(feedback, 130e-12)
    assert clock == pytest.approx(np.sort(np.concatenate([feedback, feedback + PERIOD / 2])) - 130e-12, abs=1e-18)
    assert clock[::2] == pytest.approx(feedback - 130e-12, abs=1e-18)


def clock_run(lag, reference_delay=25e-12, cycles=3, skip=0):
    reference = 2e-9 + PERIOD * np.arange(1, cycles + 1)
    clock = clock_edges(reference, 0)
    time = np.arange(0, reference[-1] + PERIOD / 2, 1e-12)
    fb = square(time, clock[skip::2][:cycles] + lag, PERIOD / 2)
    return time, {"v(ref)": square(time, reference + reference_delay, PERIOD / 2), "v(fb)": fb}, reference, clock


def test_the_clock_delay_is_the_fb_path_less_the_reference_path():
    time, signals, reference, clock = clock_run(155e-12)
    assert clock_delay(time, signals, 0.6, reference, clock) == pytest.approx(130e-12, abs=1e-13)
    time, signals, reference, clock = clock_run(5e-12, reference_delay=40e-12)
    assert clock_delay(time, signals, 0.6, reference, clock) == pytest.approx(-35e-12, abs=1e-13)


def test_feedback_on_the_falling_phase_of_the_clock_or_missing_fails():
    time, signals, reference, clock = clock_run(155e-12, skip=1)
    with pytest.raises(MeasurementError):
        clock_delay(time, signals, 0.6, reference, clock)
    time, signals, reference, clock = clock_run(155e-12)
    signals["v(fb)"][time > reference[-1] - 1e-9] = 0
    with pytest.raises(MeasurementError):
        clock_delay(time, signals, 0.6, reference, clock)


def test_wire_loads_are_read_from_the_cells(tmp_path):
    assert wire("fb") == "8f" and wire("d3", DIVIDER) == "2f"
    text, instance = last_stage("fb", "_")
    assert "x4_ vdd vss _d3 fb _outb div2" in text and instance == "x4_"
    path = tmp_path / "pll.spice"
    path.write_text("* nokit\ncw_ref ref vss 4f\n")
    with pytest.raises(SimulationError):
        wire("fb", path)


# the charge at zero offset and its parts

def parts_run(charges, widths=(220e-12, 200e-12), buffer=3e-3, cycles=4, level=0.6):
    """Two copies at zero offset whose cycles each move the given net charge in a 100 ps pulse."""
    reference = 2e-9 + PERIOD * np.arange(1, cycles + 1)
    time = np.arange(0, reference[-1] + PERIOD, 1e-12)
    signals = {"v(up)": square(time, reference + 30e-12, widths[0]), "v(dn)": square(time, reference + 30e-12, widths[1]),
               "v(vctrl)": np.full_like(time, 0.5), "v(dump)": np.full_like(time, 0.5 + buffer)}
    for copy, charge in zip(PARTS, charges):
        signals[f"v(ref{copy})"] = square(time, reference, PERIOD / 2)
        signals[f"v(fb{copy})"] = square(time, reference, PERIOD / 2)
        current = np.zeros_like(time)
        for edge in reference:
            current[(time >= edge + 50e-12) & (time < edge + 150e-12)] = charge / 100e-12
        signals[f"i(vsense{copy})"] = current
    return time, signals


def test_the_parts_of_the_zero_offset_charge():
    # loop 1.0 fC, sources off 0.3 fC
    time, signals = parts_run((1.0e-15, 0.3e-15))
    parts = charge_parts(time, signals, 0.6)
    assert parts["total_c"] == pytest.approx(1.0e-15, rel=1e-3)
    assert parts["injection_c"] == pytest.approx(0.3e-15, rel=1e-3)
    assert parts["pulses_c"] == pytest.approx(0.7e-15, rel=1e-3)
    assert parts["up_width_s"] == pytest.approx(220e-12, abs=1e-12)
    assert parts["down_width_s"] == pytest.approx(200e-12, abs=1e-12)
    assert parts["buffer_offset_v"] == pytest.approx(3e-3, rel=1e-6)
    assert parts["offset_s"] == pytest.approx(0, abs=1e-13)
    swapped = charge_parts(*parts_run((0.3e-15, 1.0e-15), widths=(200e-12, 220e-12), buffer=-3e-3), 0.6)
    assert swapped["injection_c"] == pytest.approx(1.0e-15, rel=1e-3)
    assert swapped["pulses_c"] == pytest.approx(-0.7e-15, rel=1e-3)
    assert swapped["up_width_s"] < swapped["down_width_s"] and swapped["buffer_offset_v"] < 0


def test_a_split_run_missing_a_copy_or_a_pulse_fails():
    time, signals = parts_run((1.0e-15, 0.3e-15))
    del signals["i(vsense_off)"]
    with pytest.raises(MeasurementError):
        charge_parts(time, signals, 0.6)
    time, signals = parts_run((1.0e-15, 0.3e-15))
    signals["v(up)"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        charge_parts(time, signals, 0.6)


def test_the_last_stage_starts_with_its_output_low_in_either_clock_phase():
    high = last_stage_start("xpll.x4", True, 1.2)
    low = last_stage_start("x4_", False, 1.08)
    assert high == "v(xpll.x4.first)=0 v(xpll.x4.second)=0 v(xpll.x4.third)=1.2"
    assert low == "v(x4_.first)=0 v(x4_.second)=1.08 v(x4_.third)=1.08"
