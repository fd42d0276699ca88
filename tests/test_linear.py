import threading
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from teamclock.linear import LinearLoop
from teamclock.parameters import ParameterError, Parameters, rising_zero

TYPICAL = Path(__file__).parent / "cases/parameters_typical.json"

KD = 35e-6 / (2 * np.pi)
KVCO = 300e6
R = 20e3
C1 = 24e-12
DIVIDE = 16


def second_order(kd=KD, kvco=KVCO, delay=0.0):
    return LinearLoop(kd=kd, kvco=kvco, r=R, c1=C1, c2=0.0, divide=DIVIDE, delay=delay)


def closed_form(kd=KD, kvco=KVCO):
    """G = K (1 + s tau) / s^2, so w^4 = K^2 (1 + w^2 tau^2) at unity gain and the margin is atan(w tau)."""
    gain = kd * 2 * np.pi * kvco / (DIVIDE * C1)
    tau = R * C1
    omega = np.sqrt((gain ** 2 * tau ** 2 + np.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    return omega / (2 * np.pi), np.degrees(np.arctan(omega * tau))


def test_second_order_loop_matches_its_closed_form():
    loop = second_order()
    bandwidth, margin = closed_form()
    assert loop.bandwidth() == pytest.approx(bandwidth, rel=0.01)
    assert loop.phase_margin() == pytest.approx(margin, rel=0.01)
    assert 1.5e6 < bandwidth < 2.5e6


@pytest.mark.parametrize("name", ["kd", "kvco"])
def test_doubling_either_gain_moves_the_crossing_as_the_closed_form(name):
    base = second_order()
    doubled = second_order(**{name: 2 * {"kd": KD, "kvco": KVCO}[name]})
    bandwidth, margin = closed_form(**{name: 2 * {"kd": KD, "kvco": KVCO}[name]})
    assert doubled.bandwidth() == pytest.approx(bandwidth, rel=0.01)
    assert doubled.phase_margin() == pytest.approx(margin, rel=0.01)
    assert doubled.bandwidth() > 1.6 * base.bandwidth()
    assert doubled.phase_margin() > base.phase_margin()


def test_halving_the_detector_gain_lowers_the_crossing():
    base = second_order()
    halved = second_order(kd=KD / 2)
    assert halved.bandwidth() == pytest.approx(closed_form(kd=KD / 2)[0], rel=0.01)
    assert halved.bandwidth() < 0.65 * base.bandwidth()


def test_sampling_delay_lowers_the_margin_by_its_phase_at_the_crossing():
    delay = 16e-9
    plain = second_order()
    delayed = second_order(delay=delay)
    assert delayed.bandwidth() == pytest.approx(plain.bandwidth(), rel=1e-6)
    expected = plain.phase_margin() - 360 * plain.bandwidth() * delay
    assert delayed.phase_margin() == pytest.approx(expected, rel=0.01)
    assert delayed.phase_margin() < plain.phase_margin() - 5


def test_phase_agrees_with_the_angle_of_the_open_loop_gain():
    loop = LinearLoop(kd=KD, kvco=KVCO, r=R, c1=C1, c2=0.5e-12, divide=DIVIDE, delay=16e-9)
    frequency = np.array([1e5, 1e6, 3e6])
    wrapped = np.degrees(np.angle(loop.open_loop(frequency)))
    assert np.allclose(np.mod(loop.phase(frequency) - wrapped + 180, 360) - 180, 0, atol=1e-6)


def test_closed_loop_transfers_at_their_limits():
    loop = LinearLoop(kd=KD, kvco=KVCO, r=R, c1=C1, c2=0.5e-12, divide=DIVIDE, delay=16e-9)
    low, high = 1e3, 3e8
    assert abs(loop.oscillator(low)) < 1e-3
    assert abs(loop.oscillator(high)) == pytest.approx(1, rel=0.01)
    assert abs(loop.reference(low)) == pytest.approx(DIVIDE, rel=1e-3)
    assert abs(loop.reference(high)) < 0.01 * DIVIDE
    # well inside the loop a pump current is cancelled by the detector: phase = current / Kd
    assert abs(loop.pump(low)) == pytest.approx(DIVIDE / KD, rel=1e-3)
    # the loop holds the phase against a slow resistor voltage
    assert abs(loop.resistor(low)) < abs(loop.resistor(loop.bandwidth()))


def test_from_figures_takes_the_detector_gain_per_radian():
    charge_per_second = 32e-6
    loop = LinearLoop.from_figures(charge_per_second, KVCO, R, C1, 0.5e-12)
    assert loop.kd == pytest.approx(charge_per_second / (2 * np.pi), rel=1e-12)
    assert loop.delay == pytest.approx(16e-9, rel=1e-12)
    assert loop.divide == DIVIDE


def test_from_figures_agrees_with_the_parameter_record():
    from pathlib import Path

    from teamclock.linear import lock_point
    from teamclock.parameters import Parameters

    parameters = Parameters.load(Path(__file__).resolve().parent / "cases" / "parameters_typical.json")
    band, vctrl = lock_point(parameters)
    stored = LinearLoop.from_parameters(parameters, band, vctrl)
    direct = LinearLoop.from_figures(parameters.detector_gain(), float(parameters.gain(band, vctrl)),
                                     parameters.r_ohm, parameters.c1_f, parameters.c2_f)
    assert direct == stored


# the linear bench's measurements on a ring and a detector written here

class BentRing:
    """Bands of (offset + band) units, bent in vctrl, so that a cubic through a few points is not exact.

    Static runs are exact, and each run's folder is kept.
    """

    def __init__(self, offset=6.0, unit=41.5e6, bend=0.15):
        self.offset, self.unit, self.bend = offset, unit, bend
        self.folders = []
        self.runs = []

    def hz(self, band, vctrl):
        vctrl = np.asarray(vctrl, float)
        return (self.offset + band) * self.unit * (0.72 + 0.5 * vctrl - self.bend * (vctrl - 0.575) ** 2)

    def static_frequency(self, context, band, vctrl, guess_hz):
        self.folders.append(context.folder)
        self.runs.append((context.folder, vctrl))
        return float(self.hz(band, vctrl))

    def coarse_band(self, context, band, grid, guess_hz):
        return self.hz(band, grid) * 1.02, 1e-9, 0.01


DETECTOR_GAIN = 32e-6
PULSES = (190e-12, 200e-12, 210e-12, 240e-12)


LOCK_OFFSET = -35e-12
CLOCK_DELAY = 42e-12


def pulse(offset):
    return PULSES[int(offset > 0) + 2 * int(abs(offset) > 10e-12)]


def near_charge(context, vctrl, offsets, delay):
    """Charge of a detector with a fixed gain that locks with fb 35 ps early, and reset pulses within
    30 ps of zero offset that tell the offsets apart."""
    assert delay == CLOCK_DELAY
    offsets = np.asarray(offsets, float)
    return offsets, DETECTOR_GAIN * (offsets - LOCK_OFFSET), [pulse(offset) for offset in offsets
                                                             if abs(offset) <= 30.5e-12]


def fake_blocks(monkeypatch, tmp_path, ring, workers="4"):
    from types import SimpleNamespace

    from teamclock import blocks

    monkeypatch.setenv("TEAMCLOCK_WORKERS", workers)
    monkeypatch.setattr(blocks, "static_frequency", ring.static_frequency)
    monkeypatch.setattr(blocks, "coarse_band", ring.coarse_band)
    monkeypatch.setattr(blocks, "near_charge", near_charge)
    monkeypatch.setattr(blocks, "measure_delay", lambda context, vctrl: CLOCK_DELAY if vctrl == 0.576 else None)
    monkeypatch.setattr(blocks, "measure_preset", lambda context: (0.576, 4.4e3))
    monkeypatch.setattr(blocks, "measure_loads", lambda context, vctrl: dict(r_ohm=R, c1_f=C1, c2_f=0.56e-12))
    return blocks, SimpleNamespace(vdd=1.2, folder=tmp_path, corner="tt")


@pytest.mark.parametrize("offset, unit", [(6.0, 41.5e6), (8.9, 41e6), (4.0, 62e6), (3.0, 80e6)])
def test_the_linear_figures_are_those_of_the_whole_curve(monkeypatch, tmp_path, offset, unit):
    from teamclock.parameters import curve_gain

    ring = BentRing(offset, unit)
    blocks, context = fake_blocks(monkeypatch, tmp_path, ring)
    found = blocks.measure_linear(context)

    grid = blocks.vctrl_grid(context)
    curves, band, notes = blocks.measure_tuning(context, grid, 0.576)
    vctrl = blocks.lock_vctrl(curves[band], grid)
    assert found["band"] == band
    assert found["vctrl_v"] == pytest.approx(vctrl, abs=1e-12)
    assert found["kvco_hz_per_v"] == pytest.approx(curve_gain(grid, curves[band], vctrl), rel=1e-12)
    # the cubic between the static points is not the ring, but close to it
    assert found["vctrl_v"] == pytest.approx(brentq(lambda v: ring.hz(band, v) - 500e6, 0.3, 0.9), abs=2e-3)


def test_the_detector_gain_and_reset_pulse_come_from_every_charge_run(monkeypatch, tmp_path):
    blocks, context = fake_blocks(monkeypatch, tmp_path, BentRing())
    found = blocks.measure_linear(context)
    assert found["detector_gain_a"] == pytest.approx(DETECTOR_GAIN, rel=1e-9)
    # every offset within 30 ps of zero gives one pulse: 0, 2, 5 and 10 ps each side, then 15 to 30 ps
    near = [0, -2, -5, -10, 2, 5, 10, -15, -20, -30, 15, 20, 30]
    expected = np.mean([pulse(offset * 1e-12) for offset in near])
    assert found["reset_pulse_s"] == pytest.approx(expected, rel=1e-12)
    assert (found["r_ohm"], found["c1_f"], found["c2_f"]) == (R, C1, 0.56e-12)


def test_one_worker_gives_the_same_figures_in_folders_of_their_own(monkeypatch, tmp_path):
    figures = []
    for workers in ("1", "4"):
        ring = BentRing(8.9, 41e6)
        blocks, context = fake_blocks(monkeypatch, tmp_path / workers, ring, workers)
        figures.append(blocks.measure_linear(context))
        # the runs across the window, side by side, each in a folder of its own
        aside = [folder for folder, vctrl in ring.runs if abs(vctrl - 0.576) > 1e-9]
        assert len(aside) == 4
        assert len(set(aside)) == 4 and not set(aside) & {folder for folder, vctrl in ring.runs if vctrl == 0.576}
    assert figures[0] == figures[1]


def test_a_lock_point_beyond_the_window_points_fails(monkeypatch, tmp_path):
    from teamclock.measure import MeasurementError

    # bands 40% apart with a flat curve: the kept band, 4% short at the preset, reaches 500 MHz near 1.03 V
    ring = BentRing()
    ring.hz = lambda band, vctrl: (0.5 + band) * 190e6 * (0.95 + 0.1 * np.asarray(vctrl, float))
    blocks, context = fake_blocks(monkeypatch, tmp_path, ring)
    with pytest.raises(MeasurementError, match="outside"):
        blocks.measure_linear(context)


def test_a_failed_run_fails_the_bench(monkeypatch, tmp_path):
    from teamclock.ngspice import SimulationError

    ring = BentRing()

    def broken(context, band, vctrl, guess_hz):
        if abs(vctrl - 0.7) < 1e-9:
            raise SimulationError("the ring gave 0 edges")
        return ring.static_frequency(context, band, vctrl, guess_hz)

    blocks, context = fake_blocks(monkeypatch, tmp_path, ring)
    monkeypatch.setattr(blocks, "static_frequency", broken)
    with pytest.raises(SimulationError):
        blocks.measure_linear(context)


# runs side by side

@pytest.mark.parametrize("setting, cores, expected", [("4", 8, 4), ("9", 8, 8), ("9", 16, 8), ("9", 6, 6), ("2", 8, 2), ("1", 8, 1),
                                                      ("4", 1, 1), ("4", None, 1)])
def test_workers_follow_the_setting_and_the_cores(monkeypatch, setting, cores, expected):
    from teamclock import ngspice

    monkeypatch.setenv("TEAMCLOCK_WORKERS", setting)
    monkeypatch.setattr(ngspice.os, "cpu_count", lambda: cores)
    assert ngspice.workers() == expected


@pytest.mark.parametrize("setting", ["0", "four", ""])
def test_a_garbled_worker_setting_fails(monkeypatch, setting):
    from teamclock.ngspice import SimulationError, workers

    monkeypatch.setenv("TEAMCLOCK_WORKERS", setting)
    with pytest.raises(SimulationError):
        workers()


def crowd(monkeypatch, tmp_path, setting, count=6):
    """The largest number of tasks that held a slot at once, and the folders and results in order."""
    from types import SimpleNamespace

    from teamclock.ngspice import side_by_side, slot

    monkeypatch.setenv("TEAMCLOCK_WORKERS", setting)
    lock = threading.Lock()
    holding = [0]
    most = [0]

    def task(context, index):
        with slot():
            with lock:
                holding[0] += 1
                most[0] = max(most[0], holding[0])
            # later tasks end sooner, so results in the order of ending would show
            time.sleep(0.02 * (count - index))
            with lock:
                holding[0] -= 1
        return index, context.folder

    results = side_by_side(SimpleNamespace(folder=tmp_path),
                           [(f"task{index}", lambda context, index=index: task(context, index)) for index in range(count)])
    return most[0], results


@pytest.mark.parametrize("setting", ["1", "2"])
def test_no_more_runs_than_workers_at_once(monkeypatch, tmp_path, setting):
    most, results = crowd(monkeypatch, tmp_path, setting)
    assert 1 <= most <= int(setting)
    assert [index for index, _ in results] == list(range(6))
    assert [folder for _, folder in results] == [tmp_path / f"task{index}" for index in range(6)]
    assert all(folder.is_dir() for _, folder in results)


def test_runs_overlap_where_workers_allow(monkeypatch, tmp_path):
    from types import SimpleNamespace

    from teamclock.ngspice import side_by_side, slot

    # each task holds its slot until the other has one too, which one worker could never give
    monkeypatch.setenv("TEAMCLOCK_WORKERS", "2")
    barrier = threading.Barrier(2, timeout=10)

    def task(context):
        with slot():
            return barrier.wait()

    assert sorted(side_by_side(SimpleNamespace(folder=tmp_path), [("a", task), ("b", task)])) == [0, 1]


def test_a_failed_task_fails_after_the_others_end(monkeypatch, tmp_path):
    from types import SimpleNamespace

    from teamclock.ngspice import SimulationError, side_by_side

    monkeypatch.setenv("TEAMCLOCK_WORKERS", "2")
    ended = []

    def good(context):
        time.sleep(0.1)
        ended.append(context.folder.name)

    def bad(context):
        raise SimulationError("ngspice exited 1")

    with pytest.raises(SimulationError):
        side_by_side(SimpleNamespace(folder=tmp_path), [("bad", bad), ("good", good)])
    assert ended == ["good"]
# the lock offset and the detector gain about it

def curve(lock, below=33e-6, above=25e-6):
    """A charge curve through zero at `lock`, with a steeper slope below it than above."""
    offsets = np.array([-200, -100, -75, -50, -40, -30, -20, -15, -10, -5, -2, 0, 2, 5, 10, 20, 50, 100]) * 1e-12
    return offsets, np.where(offsets < lock, below, above) * (offsets - lock)


def test_the_static_offset_is_where_the_curve_rises_through_zero():
    offsets, charges = curve(-32e-12, 30e-6, 30e-6)
    assert rising_zero(offsets, charges) == pytest.approx(-32e-12, abs=1e-15)
    assert rising_zero(offsets, curve(12e-12, 30e-6, 30e-6)[1]) == pytest.approx(12e-12, abs=1e-15)
    # linear between the measured points on either side
    assert rising_zero(*curve(-32e-12)) == pytest.approx(-40e-12 + 10e-12 * 264 / 314, abs=1e-15)
    # two rising crossings: the one nearer zero offset
    charges[:2] = -1e-15, 1e-15
    assert rising_zero(offsets, charges) == pytest.approx(-32e-12, abs=1e-15)


def test_a_curve_that_never_rises_through_zero_fails():
    offsets, charges = curve(-32e-12)
    with pytest.raises(ParameterError):
        rising_zero(offsets, -charges)
    with pytest.raises(ParameterError):
        rising_zero(offsets, np.abs(charges) + 1e-18)


def test_the_detector_gain_is_the_slope_about_the_lock_offset():
    parameters = Parameters.load(TYPICAL)
    for lock, slope in ((-40e-12, 33e-6), (40e-12, 25e-6)):
        parameters.offset_s, parameters.charge_c = (values.tolist() for values in curve(lock, 33e-6, 33e-6))
        assert parameters.detector_gain() == pytest.approx(33e-6, rel=1e-6)
        offsets, charges = curve(lock, slope, slope)
        parameters.offset_s, parameters.charge_c = offsets.tolist(), charges.tolist()
        assert parameters.lock_offset() == pytest.approx(lock, abs=1e-15)
        assert parameters.detector_gain() == pytest.approx(slope, rel=1e-6)
    # too few points near a lock offset far out
    offsets, charges = curve(-150e-12)
    parameters.offset_s, parameters.charge_c = offsets.tolist(), charges.tolist()
    with pytest.raises(ParameterError):
        parameters.detector_gain()
