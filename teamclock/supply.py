"""Supply noise at vdd, turned into output jitter through the ring's pushing.

With Kp the pushing (Hz/V) from two runs at supplies v_low and v_high, and white supply noise of
v_rms from f_a to f_b:

    Kp = (f_high - f_low) / (v_high - v_low)
    S_v = v_rms^2 / (f_b - f_a)                     one-sided, V^2/Hz
    S_phi(f) = Kp^2 S_v / f^2                       free-running ring, rad^2/Hz
    sigma = sqrt(integral of S_phi |1/(1 + G)|^2 df) / (2 pi f0)

where the integral runs over the jitter band, and over the noise band where that is narrower.
"""

import math
import numbers

import numpy as np

from teamclock.measure import MeasurementError
from teamclock.noise import BAND_HZ, integrated_jitter

NOISE_RMS_V = 1e-3
NOISE_BAND_HZ = (10e3, 100e6)


class SupplyError(MeasurementError):
    """Supply runs or a stated supply noise that cannot give a figure."""


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SupplyError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def pair(values, name):
    try:
        count = len(values)
    except TypeError:
        raise SupplyError(f"{name} must be two numbers, not {values!r}") from None
    if count != 2:
        raise SupplyError(f"{name} must be two numbers, not {count}")
    return [finite(value, name) for value in values]


def pushing(supplies, frequencies):
    """Kp in Hz/V from the frequencies (Hz) of two runs at supplies v_low < v_high (V)."""
    v_low, v_high = pair(supplies, "the supplies")
    f_low, f_high = pair(frequencies, "the frequencies")
    if not v_high > v_low > 0:
        raise SupplyError(f"the supplies must rise from a positive value, not {v_low:g} and {v_high:g} V")
    if min(f_low, f_high) <= 0:
        raise SupplyError("a run gave no positive frequency")
    return (f_high - f_low) / (v_high - v_low)


def density(rms=NOISE_RMS_V, band=NOISE_BAND_HZ):
    """One-sided density S_v in V^2/Hz of white noise with rms volts spread evenly over band."""
    rms = finite(rms, "the supply noise")
    low, high = pair(band, "the noise band")
    if rms <= 0 or not high > low > 0:
        raise SupplyError(f"a supply noise of {rms:g} V rms over {low:g} to {high:g} Hz gives no density")
    return rms ** 2 / (high - low)


def phase_noise(kp, density_v2_hz, frequency):
    """Free-running phase noise S_phi = Kp^2 S_v / f^2 in rad^2/Hz."""
    return finite(kp, "the pushing") ** 2 * density_v2_hz / np.asarray(frequency, float) ** 2


def jitter(kp, carrier, highpass, rms=NOISE_RMS_V, band=NOISE_BAND_HZ, points=600):
    """rms output jitter in s from supply noise, through the loop's high-pass 1/(1 + G).

    highpass gives the closed-loop transfer of the oscillator's own phase at an array of
    frequencies (LinearLoop.oscillator).
    """
    carrier = finite(carrier, "the carrier")
    supply_density = density(rms, band)
    low, high = max(band[0], BAND_HZ[0]), min(band[1], BAND_HZ[1])
    if carrier <= 0 or not high > low:
        raise SupplyError("the supply noise has no part in the jitter band, or the carrier is not positive")
    if not callable(highpass):
        raise SupplyError(f"the loop's high-pass must be a transfer, not {highpass!r}")

    frequency = np.geomspace(low, high, points)
    transfer = np.abs(np.asarray(highpass(frequency), complex)) ** 2
    if transfer.shape != frequency.shape or not np.all(np.isfinite(transfer)):
        raise SupplyError("the loop's high-pass gives no finite value at every frequency")
    return integrated_jitter(frequency, phase_noise(kp, supply_density, frequency) * transfer, carrier)
