#!/usr/bin/env python3
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
VDD = 1.2
NS = 1e-9
PS = 1e-12
PERIOD = 32 * NS


def table(scale, columns):
    """Piecewise-linear columns written on the union of their corner times."""
    grid = sorted({time for corners in columns.values() for time, _ in corners})
    values = [np.interp(grid, *zip(*corners)) for corners in columns.values()]
    lines = [" ".join([scale, *columns])]
    for row, time in enumerate(grid):
        lines.append(" ".join([f"{time:.10e}", *(f"{column[row]:.9g}" for column in values)]))
    return "\n".join(lines) + "\n"


def pulses(starts, widths, stop, ramp=1 * PS):
    corners = [(0.0, 0.0)]
    for start, width in zip(starts, widths):
        corners += [(start, 0.0), (start + ramp, VDD), (start + width, VDD), (start + width + ramp, 0.0)]
    return corners + [(stop, 0.0)]


# detector: reference edges 32 ns apart; up and dn overlap by 150 ps and 180 ps after the first edge
def reset_case():
    edges = [5 * NS, 5 * NS + PERIOD, 5 * NS + 2 * PERIOD]
    stop = edges[-1] + PERIOD / 2 + NS
    up = pulses([edge + 30 * PS for edge in edges], [200 * PS, 200 * PS, 230 * PS], stop)
    down = pulses([edges[0] + 40 * PS, edges[1] + 80 * PS, edges[2] + 80 * PS], [190 * PS, 150 * PS, 180 * PS], stop)
    reference = pulses([edge - 10 * PS for edge in edges], [PERIOD / 2] * 3, stop, ramp=20 * PS)
    return table("time", {"v(ref)": reference, "v(fb)": reference, "v(up)": up, "v(dn)": down})


# buffer: steps at 32 ns and 128 ns, errors of +5 mV and -10 mV one cycle after, settled -2, +3 and -1 mV
def step_case():
    up, down, stop = PERIOD, 4 * PERIOD, 7 * PERIOD
    vctrl = [(0.0, 0.35), (up, 0.35), (up + NS, 0.80), (down, 0.80), (down + NS, 0.35), (stop, 0.35)]
    error = [(0.0, -0.002), (up, -0.002), (up + NS, -0.45), (up + PERIOD, 0.005), (down - PERIOD, 0.003),
             (down, 0.003), (down + NS, 0.45), (down + PERIOD, -0.010), (stop - PERIOD, -0.001), (stop, -0.001)]
    grid = sorted({time for time, _ in vctrl + error})
    source = np.interp(grid, *zip(*vctrl))
    follower = source + np.interp(grid, *zip(*error))
    return table("time", {"v(vctrl)": list(zip(grid, source)), "v(dump)": list(zip(grid, follower))})


# bias: vco reaches 90% of 20 uA at 28 ns, cp 90% of 10 uA at 38 ns, ugb stays at 1 nA
def start_case():
    stop = 100 * NS
    return table("time", {
        "i(vsense_vco)": [(0.0, 0.0), (10 * NS, 0.0), (30 * NS, 20e-6), (stop, 20e-6)],
        "i(vsense_cp)": [(0.0, 0.0), (20 * NS, 0.0), (40 * NS, 10e-6), (stop, 10e-6)],
        "i(vsense_ugb)": [(0.0, 1e-9), (stop, 1e-9)],
    })


CASES = {"reset.dat": reset_case, "step.dat": step_case, "start.dat": start_case}

if __name__ == "__main__":
    for name, case in CASES.items():
        (FOLDER / name).write_text(case())
