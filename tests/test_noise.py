import copy
from pathlib import Path

import numpy as np
import pytest

from teamclock import noise
from teamclock.noise import NoiseError
from teamclock.parameters import Parameters

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 2e-9


def synthetic_runs(steps):
    """Ten edges a cycle; the kicked run's edges move by each kick's step from the kick on."""
    plain = np.arange(10 * 120) * PERIOD / 10 + 0.37e-12
    rising = plain[::10]
    times, charges, phases, doubled = noise.kick_schedule(rising, PERIOD, 8)
    kicked = plain.copy()
    for time, step in zip(times, steps(phases, charges)):
        kicked[plain > time] += step
    return times, charges, phases, doubled, plain, kicked


def sensitivity(phases):
    return 1.2e3 * np.cos(2 * np.pi * phases) + 0.3e3 * np.sin(4 * np.pi * phases)


# impulse sensitivity

def test_isf_is_read_from_synthetic_edges():
    times, charges, phases, doubled, plain, kicked = synthetic_runs(lambda phases, charges: sensitivity(phases) * charges)
    steps = noise.kick_steps(times, plain, kicked, PERIOD)
    found_phases, h, linearity = noise.isf(steps, charges, phases, doubled)
    assert len(found_phases) == noise.KICK_PHASES
    assert h == pytest.approx(sensitivity(found_phases), rel=1e-6, abs=1e-3)
    assert linearity == pytest.approx(0, abs=1e-6)


def test_a_kick_that_grows_faster_than_its_charge_shows_in_linearity():
    def steps(phases, charges):
        return sensitivity(phases) * charges * np.where(charges > noise.KICK_CHARGE, 1.25, 1)
    times, charges, phases, doubled, plain, kicked = synthetic_runs(steps)
    *_, linearity = noise.isf(noise.kick_steps(times, plain, kicked, PERIOD), charges, phases, doubled)
    assert linearity == pytest.approx(0.25, rel=1e-6)


def test_unequal_edge_counts_fail():
    times, charges, phases, doubled, plain, kicked = synthetic_runs(lambda phases, charges: sensitivity(phases) * charges)
    with pytest.raises(NoiseError):
        noise.kick_steps(times, plain, kicked[:-1], PERIOD)


def test_kicks_follow_each_other_by_two_cycles_at_least():
    phases, charges, cycles, doubled = noise.kick_plan()
    starts = cycles + phases
    assert np.all(np.diff(starts) >= noise.KICK_CYCLES)
    assert 20 <= len(phases) <= 50
    assert np.all(charges[doubled] == 2 * noise.KICK_CHARGE)


# phase noise of the ring

def ring(h_values, white, flicker):
    phase = np.arange(20) / 20
    return dict(carrier_hz=500e6, stages=5, phase=phase.tolist(), isf_s_per_c=h_values(phase).tolist(),
                point_phase=phase.tolist(), white_a2_hz=(white * np.ones(20)).tolist(),
                flicker_a2=[(flicker * np.ones(20)).tolist()])


def test_white_current_noise_gives_minus_20_db_a_decade_at_the_textbook_level():
    record = ring(lambda phase: 1e3 * np.ones_like(phase), 1e-22, 0)
    white, flicker = noise.ring_psd(record, np.array([1e6, 1e7]))
    # 5 stages, (500 MHz / 1 MHz)^2, h^2 S = 1e-16: S_phi = 1.25e-10 rad^2/Hz at 1 MHz
    assert noise.dbc(white) == pytest.approx([-102.0412, -122.0412], abs=1e-3)
    assert np.all(flicker == 0)


def test_flicker_follows_the_mean_of_the_sensitivity():
    constant = noise.ring_psd(ring(lambda phase: 1e3 * np.ones_like(phase), 0, 1e-14), np.array([1e6, 1e7]))[1]
    assert noise.dbc(constant[0]) - noise.dbc(constant[1]) == pytest.approx(30, abs=1e-9)
    assert constant[0] == pytest.approx(5 * (2 * np.pi * 500e6) ** 2 * 1e6 * 1e-14 / (1e6 * (2 * np.pi * 1e6) ** 2))
    odd = noise.ring_psd(ring(lambda phase: 1e3 * np.sign(np.sin(2 * np.pi * phase + 0.1)), 0, 1e-14), np.array([1e6]))[1]
    assert odd[0] < 1e-3 * constant[0]


# spectra and edges

def test_a_noise_file_splits_into_white_and_flicker():
    frequency, columns = noise.read_noise(CASES / "noise_point.raw")
    devices = noise.device_spectra(columns)
    assert sorted(devices) == ["n.xa.nsg13_lv_nmos", "n.xr.nr1"]
    white, flicker = noise.split_spectrum(frequency, np.array([devices["n.xa.nsg13_lv_nmos"], devices["n.xr.nr1"]]))
    assert white == pytest.approx([1e-24, 3e-24], rel=1e-4)
    assert flicker[0] == pytest.approx(1e-20, rel=1e-4)
    assert flicker[1] == pytest.approx(0, abs=1e-26)


@pytest.mark.parametrize("name", ["noise_garbled.raw", "noise_truncated.raw", "absent.raw"])
def test_a_garbled_or_missing_noise_file_fails(name):
    with pytest.raises(NoiseError):
        noise.read_noise(CASES / name)


def test_edge_jitter_of_a_known_crossing():
    # tau = 0.6 V / 12 V/ns = 50 ps, so sigma^2 = 4e-24 * 50e-12 / (2 * (100 uA)^2) = 1e-26 s^2
    white, flicker = noise.edge_jitter(4e-24, 1e-20, -1e-4, 1.2e10, 1.2)
    assert white == pytest.approx(1e-26)
    assert flicker == pytest.approx((50e-12 / 1e-4) ** 2 * 1e-20)
    with pytest.raises(NoiseError):
        noise.edge_jitter(4e-24, 0, 0, 1.2e10, 1.2)


def test_the_worse_buffer_path_is_kept_in_either_order():
    low, high = dict(white_s2=1e-28, flicker_s2=0), dict(white_s2=4e-28, flicker_s2=0)
    assert noise.worst_path({"ph0": low, "ph5": high}) == "ph5"
    assert noise.worst_path({"ph0": high, "ph5": low}) == "ph0"


# integration and sum

def test_a_flat_spectrum_integrates_to_its_rms():
    frequency = np.geomspace(*noise.BAND_HZ, 50)
    # 1e-12 rad^2/Hz over 15.59 MHz is 3.948 mrad, 1.2568 ps at 500 MHz
    assert noise.integrated_jitter(frequency, np.full(50, 1e-12), 500e6) == pytest.approx(1.2568e-12, rel=1e-4)


@pytest.mark.parametrize("values", [(3.0, 4.0), (4.0, 3.0)])
def test_sources_add_as_root_sum_square(values):
    assert noise.root_sum_square(values) == pytest.approx(5.0)


def typical():
    return Parameters.load(CASES / "parameters_typical.json")


def sources():
    frequency = np.geomspace(1e3, 1e9, 25).tolist()
    return dict(
        corner="tt", band=7, vctrl_v=0.58, carrier_hz=500e6,
        ring=ring(lambda phase: 1e3 * np.sin(2 * np.pi * phase), 1e-22, 1e-15),
        bias=dict(frequency_hz=frequency, nbias_a2_hz=[1e-24] * 25, pbias_a2_hz=[1e-25] * 25,
                  gain_nbias_hz_per_a=5e12, gain_pbias_hz_per_a=-2e12),
        switches=dict(frequency_hz=frequency, current_a=5e-6, lines=[
            dict(line="xvco.ngate2", units=4, ohm=800, tau_s=0.25e-9, gain_hz_per_a=7e11, a2_hz=[2e-23] * 25),
            dict(line="xvco.pgate2", units=4, ohm=1600, tau_s=1.2e-9, gain_hz_per_a=-9e11, a2_hz=[1e-23] * 25)]),
        pump=dict(frequency_hz=frequency, on_a2_hz=[1e-23] * 25, duty=0.006),
        resistor=dict(r_ohm=20e3, temperature_k=300.15),
        divider=dict(white_s2=1e-26, flicker_s2=0, rate_hz=31.25e6),
        buffers=dict(white_s2=1e-27, flicker_s2=0, rate_hz=500e6))


def test_the_total_is_the_root_sum_square_of_the_shares_in_either_order(tmp_path):
    record = sources()
    swapped = copy.deepcopy(record)
    swapped["pump"]["on_a2_hz"], swapped["bias"]["nbias_a2_hz"] = [4e-23] * 25, [4e-24] * 25
    for case in (record, swapped):
        figures = noise.jitter(typical(), case, tmp_path)
        shares = [figures[f"jitter_{name}_ps"] for name in noise.SOURCES]
        assert len(set(np.round(shares, 9))) == len(shares)
        assert figures["jitter_ps"] == pytest.approx(np.sqrt(np.sum(np.square(shares))))
    assert (tmp_path / "noise.json").is_file()


def test_pump_noise_reaches_the_output_as_n_over_the_detector_gain_in_band():
    record = sources()
    spectra, _ = noise.output_psd(typical(), record, np.array([1e3]))
    detector = typical().detector_gain() / (2 * np.pi)
    expected = noise.pump_psd(record["pump"], np.array([1e3])) * (16 / detector) ** 2
    assert spectra["pump"] == pytest.approx(expected, rel=0.02)


def test_a_current_step_gives_its_frequency_step_once_settled():
    period = 2e-9
    start = 40 * period
    intervals = np.where(np.arange(80) < 40, period, period * (0.99 + 0.01 * np.exp(-np.arange(80) / 2.0)))
    rising = np.cumsum(intervals)
    assert noise.gain_step(rising, start + 0.5 * period, period) == pytest.approx(1 / (0.99 * period) - 1 / period, rel=1e-3)
    with pytest.raises(NoiseError):
        noise.gain_step(rising[:46], start + 0.5 * period, period)
    slow = np.cumsum(np.where(np.arange(80) < 40, period, period * (0.99 + 0.01 * np.exp(-np.arange(80) / 20.0))))
    with pytest.raises(NoiseError):
        noise.gain_step(slow, start + 0.5 * period, period)


def test_a_settled_period_creeping_by_a_thousandth_of_the_step_gives_its_step():
    period = 2e-9
    start = 40 * period
    creep = 1e-3 * 0.01 * period * np.arange(80) / 80
    intervals = np.where(np.arange(80) < 40, period, 0.99 * period - creep * (np.arange(80) >= 60))
    rising = np.cumsum(intervals)
    assert noise.gain_step(rising, start + 0.5 * period, period) == pytest.approx(1 / (0.99 * period) - 1 / period, rel=2e-3)


def test_blocks_that_drift_by_hundredths_of_a_ps_have_settled():
    # the last periods of the nbias step at slow (extracted vco), typed in from its run: a 9.3 ps
    # step, then blocks that move by 0.010 and 0.019 ps, away from the step
    baseline = 1992.10e-12
    after = np.array([1990.0, 1986.5, 1984.1, 1983.0] + [1982.79] * 5 + [1982.80] * 5 + [1982.82] * 5) * 1e-12
    rising = np.cumsum(np.concatenate([np.full(40, baseline), after]))
    start = rising[39] + baseline / 2
    expected = 1 / 1982.81e-12 - 1 / baseline
    assert noise.gain_step(rising, start, baseline) == pytest.approx(expected, rel=2e-3)
    # the same blocks ten times further apart still fail
    wide = np.array([1990.0, 1986.5, 1984.1, 1983.0] + [1982.7] * 5 + [1982.8] * 5 + [1983.0] * 5) * 1e-12
    rising = np.cumsum(np.concatenate([np.full(40, baseline), wide]))
    with pytest.raises(NoiseError):
        noise.gain_step(rising, start, baseline)

def test_a_settled_period_with_scatter_gives_its_step_and_a_large_swing_fails():
    period = 2e-9
    start = 40 * period
    scatter = np.where(np.arange(80) % 10 < 5, 1, -1) * 0.002 * 0.01 * period
    intervals = np.where(np.arange(80) < 40, period, 0.99 * period + scatter * (np.arange(80) >= 60))
    rising = np.cumsum(intervals)
    assert noise.gain_step(rising, start + 0.5 * period, period) == pytest.approx(1 / (0.99 * period) - 1 / period, rel=1e-3)
    swing = np.where(np.arange(80) % 10 < 5, 1, -1) * 0.05 * 0.01 * period
    rising = np.cumsum(np.where(np.arange(80) < 40, period, 0.99 * period + swing * (np.arange(80) >= 60)))
    with pytest.raises(NoiseError):
        noise.gain_step(rising, start + 0.5 * period, period)


def test_missing_sources_fail():
    record = sources()
    del record["ring"]
    with pytest.raises(NoiseError):
        noise.jitter(typical(), record)


@pytest.mark.parametrize("part, key, value", [("ring", "isf_s_per_c", "abc"), ("bias", "nbias_a2_hz", [-1e-24] * 25),
                                              ("pump", "frequency_hz", [1e3] * 25)])
def test_garbled_sources_fail(part, key, value):
    record = sources()
    record[part][key] = value
    with pytest.raises(NoiseError):
        noise.jitter(typical(), record)


def test_a_freed_gate_line_is_held_again_at_the_next_point():
    freed = noise.setting({"xvco.ring0": 0.6}, ("xvco.ngate0",), ("xvco.ngate0",))
    held = noise.setting({"xvco.ring0": 0.6}, ("xvco.ngate0",))
    assert "alter vhold_xvco_ring0 dc=0.600000" in freed
    assert "alter rhold_xvco_ngate0 1e12" in freed
    assert "alter rhold_xvco_ngate0 1e-3" in held


def test_edges_pair_across_the_window_end_and_a_missing_edge_fails():
    plain = np.arange(10) * 200e-12
    kicked = np.concatenate([[-190e-12], plain + 3e-12, [2.01e-9]])
    assert noise.pair_edges(plain, kicked, 25e-12) == pytest.approx(plain + 3e-12)
    with pytest.raises(NoiseError):
        noise.pair_edges(plain, np.delete(kicked, 5), 25e-12)
    with pytest.raises(NoiseError):
        noise.pair_edges(plain, np.array([]), 25e-12)


# band switches

def test_only_the_lines_whose_bit_is_on_are_counted():
    lines = noise.switch_lines(5)
    assert lines["n"] == [("xvco.ngate0", "xvco.nbias", 1), ("xvco.ngate2", "xvco.nbias", 4)]
    assert lines["p"] == [("xvco.pgate0", "xvco.pbias", 1), ("xvco.pgate2", "xvco.pbias", 4)]
    assert noise.switch_lines(0) == {"n": [], "p": []}
    assert [units for *_, units in noise.switch_lines(15)["p"]] == [1, 2, 4, 8]


def test_switch_noise_is_the_gain_squared_times_the_line_noise_over_f_squared():
    # (5e12)^2 * 4e-23 + (-2e12)^2 * 1e-23 = 1040 Hz^2/Hz, so S_phi is 1.04e-9 rad^2/Hz at 1 MHz
    frequency = np.geomspace(1e3, 1e9, 19).tolist()
    switches = dict(frequency_hz=frequency, lines=[dict(gain_hz_per_a=5e12, a2_hz=[4e-23] * 19),
                                                   dict(gain_hz_per_a=-2e12, a2_hz=[1e-23] * 19)])
    psd = noise.switch_psd(switches, np.array([1e6, 1e7]))
    assert psd == pytest.approx([1.04e-9, 1.04e-11], rel=1e-9)
    assert noise.dbc(psd[0]) == pytest.approx(-92.840, abs=1e-3)


def test_the_switches_gain_is_per_unit_and_volt_times_units_and_resistance_and_keeps_its_sign():
    # -4 MHz over 2 * 2 mV + 8 * 2.5 mV is -1.6667e11 Hz per unit and volt
    gains = noise.switch_gains(-4e6, [2, 8], [2e-3, 2.5e-3], [800, 900])
    assert gains == pytest.approx([-4e6 / 0.024 * 2 * 800, -4e6 / 0.024 * 8 * 900], rel=1e-12)
    with pytest.raises(NoiseError):
        noise.switch_gains(-4e6, [2, 8], [2e-3, -2.5e-3], [800, 900])
    with pytest.raises(NoiseError):
        noise.switch_gains(-4e6, [], [], [])


def test_the_switch_resistance_comes_from_the_probed_current():
    # 5 mV more on the line pushes 6.25 uA more out of its holding source, through 800 Ohm
    assert noise.switch_resistance(-1e-9, -1e-9 - 6.25e-6) == pytest.approx(800)
    with pytest.raises(NoiseError):
        noise.switch_resistance(-1e-9 - 6.25e-6, -1e-9)


def stepped_edges(settled, ratio, start=20.7e-9):
    """Rising edges of a 2 ns ring whose period moves to `settled` after `start`, by `ratio` a cycle."""
    edges = [0.0]
    change = 0.0
    while edges[-1] < start + 30e-9:
        if edges[-1] > start:
            change = settled - PERIOD + (change - (settled - PERIOD)) * ratio
        edges.append(edges[-1] + PERIOD + change)
    return np.array(edges), start


@pytest.mark.parametrize("settled", [1.99e-9, 2.01e-9])
def test_a_switch_step_gives_its_frequency_change_with_its_sign(settled):
    rising, start = stepped_edges(settled, 0.01)
    assert noise.switch_step(rising, start) == pytest.approx(1 / settled - 1 / PERIOD, rel=1e-4)


def test_a_switch_step_that_has_not_settled_or_is_cut_short_fails():
    rising, start = stepped_edges(1.99e-9, 0.8)
    with pytest.raises(NoiseError):
        noise.switch_step(rising, start)
    rising, start = stepped_edges(1.99e-9, 0.01)
    with pytest.raises(NoiseError):
        noise.switch_step(rising[rising < start + 8e-9], start)


def line_waveform(tau, rise, start, time):
    """A first-order line's response to the current step's ramp, under a ripple that repeats every cycle."""
    edge = noise.SWITCH_EDGE
    after = np.maximum(time - start, 0)
    ramp = np.where(after < edge, (after - tau * (1 - np.exp(-after / tau))) / edge,
                    1 - tau / edge * np.expm1(edge / tau) * np.exp(-np.maximum(after, edge) / tau))
    ripple = 1.5e-3 * np.sin(2 * np.pi * 5 * time / PERIOD) + 0.7e-3 * np.sin(2 * np.pi * 10 * time / PERIOD + 0.3)
    return 0.5 + rise * ramp + ripple


@pytest.mark.parametrize("tau", [0.25e-9, 1.2e-9, 2.4e-9])
def test_a_line_step_gives_the_line_time_constant_through_the_ripple(tau):
    time = np.arange(0, 34e-9, 1e-12)
    rising = np.arange(1, 17) * PERIOD
    rise, integral, span = noise.line_response(time, line_waveform(tau, 5e-3, 20.7e-9, time), rising, 20.7e-9)
    # read over the third and fourth cycles after the step, 5.3 to 9.3 ns after it
    assert span == pytest.approx(9.3e-9)
    assert rise == pytest.approx(5e-3 * (1 - tau / 4e-9 * (np.exp(-5.3e-9 / tau) - np.exp(-9.3e-9 / tau))), rel=2e-3)
    assert noise.line_time_constant(5e-3, integral, span) == pytest.approx(tau, rel=0.01)


def test_a_line_that_falls_under_the_step_or_has_not_settled_fails():
    time = np.arange(0, 34e-9, 1e-12)
    rising = np.arange(1, 17) * PERIOD
    with pytest.raises(NoiseError):
        noise.line_response(time, line_waveform(0.25e-9, -5e-3, 20.7e-9, time), rising, 20.7e-9)
    _, integral, span = noise.line_response(time, line_waveform(6e-9, 5e-3, 20.7e-9, time), rising, 20.7e-9)
    with pytest.raises(NoiseError):
        noise.line_time_constant(5e-3, integral, span)


def test_missing_switches_fail():
    record = sources()
    del record["switches"]
    with pytest.raises(NoiseError):
        noise.jitter(typical(), record)
    record = sources()
    del record["switches"]["lines"][0]["a2_hz"]
    with pytest.raises(NoiseError):
        noise.jitter(typical(), record)


@pytest.mark.parametrize("key, value", [("gain_hz_per_a", "abc"), ("gain_hz_per_a", float("nan")),
                                        ("a2_hz", [-1e-23] * 25), ("a2_hz", [1e-23] * 3)])
def test_garbled_switches_fail(key, value):
    record = sources()
    record["switches"]["lines"][1][key] = value
    with pytest.raises(NoiseError):
        noise.jitter(typical(), record)


def test_a_band_with_no_switch_on_gives_no_switch_noise(tmp_path):
    record = sources()
    record["switches"]["lines"] = []
    figures = noise.jitter(typical(), record, tmp_path)
    assert figures["jitter_switches_ps"] == 0
    assert figures["pn_switches_dbc_hz"] == -np.inf
    assert noise.switch_figures(record["switches"]) == {}
