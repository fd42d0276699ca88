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
