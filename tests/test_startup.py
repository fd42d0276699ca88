from pathlib import Path

import numpy as np
import pytest

from teamclock.measure import MeasurementError, read_waveforms
from teamclock.startup import drive, ring_frequency, settle_error

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def chirp(first_hz, last_hz, stop=1.2e-6, samples=400_000):
    """A ring whose frequency moves linearly from first_hz to last_hz, as a sine about vdd/2."""
    time = np.linspace(0, stop, samples)
    phase = 2 * np.pi * (first_hz * time + (last_hz - first_hz) * time ** 2 / (2 * stop))
    return time, {"v(ph0)": VDD / 2 * (1 + np.sin(phase))}


# frequency over a window

def test_a_steady_ring_reads_its_frequency():
    time, signals = chirp(586e6, 586e6)
    assert ring_frequency(time, signals, VDD, 1.0e-6, 1.1e-6, "steady") == pytest.approx(586e6, rel=1e-4)


def test_a_settling_ring_reads_the_frequency_of_its_window_not_its_end():
    time, signals = chirp(400e6, 600e6)
    middle = 400e6 + 200e6 * 1.05e-6 / 1.2e-6
    assert ring_frequency(time, signals, VDD, 1.0e-6, 1.1e-6, "chirp") == pytest.approx(middle, rel=2e-3)


def test_a_window_with_no_edges_fails():
    time, signals = chirp(586e6, 586e6, stop=0.5e-6, samples=100_000)
    with pytest.raises(MeasurementError, match="start-up"):
        ring_frequency(time, signals, VDD, 1.0e-6, 1.1e-6, "start-up run")


def test_a_missing_waveform_fails():
    with pytest.raises(MeasurementError):
        read_waveforms(CASES / "no_such_startup.dat")


def test_a_garbled_waveform_fails():
    with pytest.raises(MeasurementError):
        read_waveforms(CASES / "garbled_token.txt")


# error against the settled value

def test_the_error_is_a_share_of_the_settled_frequency():
    assert settle_error(500e6, 495e6) == pytest.approx(1.0)
    assert settle_error(588e6, 431e6) == pytest.approx(26.70, abs=0.01)


def test_a_fast_or_slow_ring_gives_the_same_positive_error():
    assert settle_error(500e6, 505e6) == pytest.approx(settle_error(500e6, 495e6))
    assert settle_error(500e6, 505e6) > 0


def test_the_settled_value_is_the_reference_not_the_early_one():
    assert settle_error(400e6, 500e6) == pytest.approx(25.0)
    assert settle_error(500e6, 400e6) == pytest.approx(20.0)


def test_a_frequency_that_is_not_positive_fails():
    with pytest.raises(MeasurementError):
        settle_error(0.0, 500e6)
    with pytest.raises(MeasurementError):
        settle_error(500e6, float("nan"))


# logic drives

def test_an_output_that_rises_comes_from_an_input_that_falls():
    assert drive(1.2, rise_at=20e-9) == "pwl(0 1.2 2e-08 1.2 2.005e-08 0)"


def test_an_output_that_falls_comes_from_an_input_that_rises():
    assert drive(1.2, fall_at=30e-9) == "pwl(0 0 3e-08 0 3.005e-08 1.2)"


def test_an_output_high_throughout_has_its_input_at_ground():
    assert drive(1.2) == "0"
