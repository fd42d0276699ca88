"""Tuning bench: every band at both ends of the control window, and the ring's pushing by vdd.

The 500 MHz point, its band and its gain at each corner come from the phases bench, which searches for it.
"""

import os

from teamclock import oscillator, supply
from teamclock.ngspice import Context, SimulationError, command, cpu_minutes, figure

LOW, HIGH = oscillator.WINDOW

# the band ends at 60 steps a cycle read 0.13% below those at 100 (tt, extracted vco), against
# margins of 30% on the range and overlap rows, in 72% of the CPU time (3.2 against 4.5 minutes)
STEPS = 60


def curves(context, session):
    """Frequency of every band at both ends of the window; each guess follows the (6 + band) law.

    The runs go to one ngspice process, which parses the netlist once: 4.7 CPU minutes against 5.3
    for a deck a band, the two run side by side at tt on this machine, with every band end within
    0.03% of the other's.
    """
    curve = {}
    guess = {LOW: 210e6, HIGH: 290e6}
    for band in range(16):
        points = [(vctrl, guess[vctrl]) for vctrl in (LOW, HIGH)]
        found = oscillator.frequencies(context, band, points, steps=STEPS, session=session)
        for vctrl, frequency in zip((LOW, HIGH), found):
            curve[band, vctrl] = frequency
            guess[vctrl] = frequency * (7 + band) / (6 + band)
    return curve


def pushing_band(curve):
    """The band whose frequency at mid-window lies nearest 500 MHz, and that frequency.

    Mid-window is the mean of the window's ends, and the mean of a band's end frequencies stands in
    for a run there, so that the pushing adds only its own two runs.
    """
    middle = {band: (curve[band, LOW] + curve[band, HIGH]) / 2 for band in range(16)}
    band = min(middle, key=lambda k: abs(middle[k] - oscillator.TARGET_HZ))
    return band, middle[band]


def extremes(context):
    """Band 15 with vctrl at vdd and band 0 with vctrl at 0 V, the ring's whole range."""
    fastest = oscillator.frequency(context, 15, context.vdd, 700e6)
    slowest = oscillator.frequency(context, 0, 0.0, 150e6)
    figure("band15_vdd_mhz", fastest / 1e6)
    figure("band0_zero_mhz", slowest / 1e6)
    figure("cpu_min", cpu_minutes())


def main():
    context = Context.from_environment()
    if os.environ.get("TEAMCLOCK_TUNING") == "extremes":
        return extremes(context)

    with oscillator.Session(context, "curves") as session:
        curve = curves(context, session)
        pushed_band, guess = pushing_band(curve)
        supplies, pushed = oscillator.supply_runs(context, pushed_band, (LOW + HIGH) / 2, guess, session)
    fmin = curve[0, LOW]
    fmax = curve[15, HIGH]
    overlaps = []
    for band in range(15):
        width = min(curve[band, HIGH] - curve[band, LOW], curve[band + 1, HIGH] - curve[band + 1, LOW])
        if width <= 0:
            raise SimulationError(f"band {band} does not tune upward across the window")
        overlaps.append(100 * (curve[band, HIGH] - curve[band + 1, LOW]) / width)

    for band_number in range(16):
        figure(f"f_band{band_number}_low_mhz", curve[band_number, LOW] / 1e6)
        figure(f"f_band{band_number}_high_mhz", curve[band_number, HIGH] / 1e6)
    figure("fmin_mhz", fmin / 1e6)
    figure("fmax_mhz", fmax / 1e6)
    figure("overlap_pct", min(overlaps))
    figure("reach_band15_high_mhz", fmax / 1e6)
    figure("reach_band0_low_mhz", fmin / 1e6)
    figure("pushing_band", pushed_band)
    figure("pushing_low_supply_mhz", pushed[0] / 1e6)
    figure("pushing_high_supply_mhz", pushed[1] / 1e6)
    figure("pushing_mhz_per_v", supply.pushing(supplies, pushed) / 1e6)
    figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    command(main, "tuning")
