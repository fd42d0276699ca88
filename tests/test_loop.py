import numpy as np
import pytest

from teamclock.loop import PERIOD, window_count
from teamclock.measure import MeasurementError


def reference(cycles):
    return np.arange(cycles) * PERIOD


def test_a_locked_window_counts_32():
    ref = reference(40)
    assert window_count(ref, ref + 50e-12) == 32
    assert window_count(ref, ref - 50e-12) == 32


def test_a_fast_feedback_counts_33_and_a_slow_one_31():
    ref = reference(40)
    assert window_count(ref, np.arange(45) * PERIOD * 32 / 33) == 33
    assert window_count(ref, np.arange(40) * PERIOD * 32 / 31 + 1e-12) == 31


def test_too_short_a_run_fails():
    with pytest.raises(MeasurementError):
        window_count(reference(32), reference(32))
