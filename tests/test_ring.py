import numpy as np
import pytest

from teamclock.measure import MeasurementError
from teamclock.ring import sampler_spacing

PS = 1e-12
PERIOD = 2e-9


def samplers(late=0.0, cycles=14):
    """Ten phases at 500 MHz with 50 ps ramps; phase 4 comes `late` after its place."""
    time = np.arange(0, cycles * PERIOD, 1 * PS)
    signals = {}
    for k in range(10):
        delay = k * PERIOD / 10 + (late if k == 4 else 0.0)
        where = np.mod(time - delay, PERIOD)
        rise = np.clip(where / (50 * PS), 0, 1)
        fall = np.clip((where - PERIOD / 2) / (50 * PS), 0, 1)
        signals[f"v(s{k})"] = 1.2 * (rise - fall)
    return time, signals


def test_spacing_of_a_late_phase():
    time, signals = samplers(late=12 * PS)
    worst, spacings = sampler_spacing(time, signals, 0.6, 3 * PERIOD)

    expected = np.full(10, 200.0)
    expected[3], expected[4] = 212, 188
    assert worst == pytest.approx(12 * PS, abs=0.1 * PS)
    assert spacings == pytest.approx(expected * PS, abs=0.1 * PS)


def test_even_phases_have_no_error():
    time, signals = samplers()
    assert sampler_spacing(time, signals, 0.6, 3 * PERIOD)[0] == pytest.approx(0, abs=0.1 * PS)


def test_missing_sampler_fails():
    time, signals = samplers()
    del signals["v(s3)"]
    with pytest.raises(MeasurementError, match="s3"):
        sampler_spacing(time, signals, 0.6, 3 * PERIOD)


def test_garbled_sampler_fails():
    time, signals = samplers()
    signals["v(s7)"][500] = np.nan
    with pytest.raises(MeasurementError):
        sampler_spacing(time, signals, 0.6, 3 * PERIOD)


def test_stalled_sampler_fails():
    time, signals = samplers()
    signals["v(s2)"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        sampler_spacing(time, signals, 0.6, 3 * PERIOD)


def test_too_few_cycles_after_start_fail():
    time, signals = samplers()
    with pytest.raises(MeasurementError):
        sampler_spacing(time, signals, 0.6, 8 * PERIOD)
