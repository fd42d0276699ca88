#!/usr/bin/env python3
import math
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
VDD = 1.2
PS = 1000
NS = 1000 * PS


# Corner times are whole femtoseconds, so the piecewise-linear waveforms are
# written exactly and every 50 % crossing is known to well below 1 fs.
def trapezoid(edges, stop):
    edges = sorted(edges)
    corners = [(0, VDD - edges[0][2])]
    for crossing, ramp, level in edges:
        corners += [(crossing - ramp // 2, VDD - level), (crossing + ramp // 2, level)]
    return corners + [(stop, edges[-1][2])]


def clock(rises, falls, rise_ramp, fall_ramp, stop):
    return trapezoid([(time, rise_ramp, VDD) for time in rises] + [(time, fall_ramp, 0.0) for time in falls], stop)


def table(columns):
    grid = sorted({time for corners in columns.values() for time, _ in corners})
    values = [np.interp(grid, *zip(*corners)) for corners in columns.values()]
    lines = [" ".join(["time", *columns])]
    for row, time in enumerate(grid):
        lines.append(" ".join([f"{time * 1e-15:.10e}", *(f"{column[row]:.7g}" for column in values)]))
    return "\n".join(lines) + "\n"


def modulated(nominal, deviation, offset_hz):
    time = nominal
    for _ in range(8):
        time = nominal - deviation * math.sin(2 * math.pi * offset_hz * time)
    return round(time / 1e-15)


# 500 MHz clock
def clock_case():
    period, first, stop = 2 * NS, 100 * PS, 100 * NS + 100 * PS

    # every rise stalls above mid-rail and dips back below it, which hysteresis must merge into one edge
    corners = [(0, 0.0)]
    for cycle in range(50):
        start = first + cycle * period
        corners += [(start, 0.0), (start + 20 * PS, 0.63), (start + 25 * PS, 0.57), (start + 45 * PS, VDD)]
        corners += [(start + 900 * PS, VDD), (start + 930 * PS, 0.0)]
    corners.append((stop, 0.0))
    return table({"v(clk)": corners})


# reference and feedback at 31.25 MHz
def reference(cycles, shift=0):
    period, first = 32 * NS, 1 * NS
    rises = [first + cycle * period + shift for cycle in range(cycles)]
    return rises, [rise + period // 2 for rise in rises]


def delay_case():
    stop = 641 * NS
    return table({
        "v(ref)": clock(*reference(20), 100 * PS, 100 * PS, stop),
        "v(late)": clock(*reference(20, 37 * PS), 100 * PS, 100 * PS, stop),
        "v(early)": clock(*reference(20, -37 * PS), 100 * PS, 100 * PS, stop),
    })


def lock_case():
    stop = 641 * NS
    ref_rises, _ = reference(20)

    # locked, 37 ps late with 20 ps of alternating jitter
    locked = [rise + 37 * PS + 20 * PS * (-1) ** cycle for cycle, rise in enumerate(ref_rises)]

    # 0.2 % fast
    fast_period = 32 * NS / 1.002
    fast = [1 * NS + 37 * PS + round(cycle * fast_period) for cycle in range(20)]

    # on frequency, one edge 250 ps late
    glitch = [rise + 37 * PS + (250 * PS if cycle == 10 else 0) for cycle, rise in enumerate(ref_rises)]

    return table({
        "v(ref)": clock(*reference(20), 100 * PS, 100 * PS, stop),
        "v(fb_locked)": clock(locked, [rise + 16 * NS for rise in locked], 100 * PS, 100 * PS, stop),
        "v(fb_fast)": clock(fast, [rise + round(fast_period / 2) for rise in fast], 100 * PS, 100 * PS, stop),
        "v(fb_glitch)": clock(glitch, [rise + 16 * NS for rise in glitch], 100 * PS, 100 * PS, stop),
    })


# 500 MHz with 0.02 rad of phase modulation at 31.25 MHz, a -40 dBc sideband
def spur_case():
    period, first, cycles, stop = 2e-9, 0.5e-9, 130, 261 * NS
    deviation = 0.02 * period / (2 * math.pi)
    mod_rises = [modulated(first + cycle * period, deviation, 31.25e6) for cycle in range(cycles)]
    mod_falls = [modulated(first + (cycle + 0.5) * period, deviation, 31.25e6) for cycle in range(cycles)]
    clean_rises = [round((first + cycle * period) / 1e-15) for cycle in range(cycles)]
    return table({
        "v(mod)": clock(mod_rises, mod_falls, 40 * PS, 40 * PS, stop),
        "v(clean)": clock(clean_rises, [rise + 1 * NS for rise in clean_rises], 40 * PS, 40 * PS, stop),
    })


# ten phases at 2006 ps with two spacings off nominal
def phases_case(errors):
    spacings = [200 * PS + errors.get(index, 0) for index in range(10)]
    period, first, cycles = sum(spacings), 100 * PS, 10
    stop = first + (cycles + 1) * period
    columns = {}
    for index in range(10):
        crossing = first + sum(spacings[:index])
        rises = [crossing + cycle * period for cycle in range(cycles)]
        columns[f"v(ph{index})"] = clock(rises, [rise + period // 2 for rise in rises], 30 * PS, 30 * PS, stop)
    return table(columns)


# ramps of several lengths, the slowest 100 ps rising and 150 ps falling
def edge_rate_case():
    period, stop = 2 * NS, 8 * NS
    rises = [500 * PS + cycle * period for cycle in range(4)]
    falls = [rise + 1 * NS for rise in rises]

    slow_rise = [(time, length * PS, VDD) for time, length in zip(rises, [80, 100, 90, 70])]
    slow_fall = [(time, length * PS, 0.0) for time, length in zip(falls, [120, 150, 100, 130])]
    fast_rise = [(time, 30 * PS, VDD) for time in rises]
    fast_fall = [(time, 30 * PS, 0.0) for time in falls]

    return table({
        "v(slow_rise)": trapezoid(slow_rise + fast_fall, stop),
        "v(slow_fall)": trapezoid(fast_rise + slow_fall, stop),
    })


# inputs that must be refused
BROKEN = {
    "empty.txt": "",
    "no_header.txt": "0.0000000000e+00 0\n1.0000000000e-12 0.6\n2.0000000000e-12 1.2\n",
    "one_row.txt": "time v(a)\n0.0000000000e+00 0\n",
    "garbled_token.txt": "time v(a) v(b)\n0.0000000000e+00 0 1.2\n1.0000000000e-12 0.6x 0.6\n2.0000000000e-12 1.2 0\n",
    "garbled_ragged.txt": "time v(a) v(b)\n0.0000000000e+00 0 1.2\n1.0000000000e-12 0.6\n2.0000000000e-12 1.2 0\n",
    "not_finite.txt": "time v(a)\n0.0000000000e+00 0\n1.0000000000e-12 nan\n2.0000000000e-12 1.2\n",
    "time_backwards.txt": "time v(a)\n0.0000000000e+00 0\n2.0000000000e-12 0.6\n1.0000000000e-12 1.2\n",
    "repeated_name.txt": "time v(a) time v(b)\n0.0000000000e+00 0 0.0000000000e+00 1.2\n"
    "1.0000000000e-12 0.6 1.0000000000e-12 0.6\n",
}


# ngspice prints steps finer than its digits at a breakpoint as repeated times
REPEATED_TIME = ("time v(a)\n0.0000000000e+00 0\n1.0000000000e-12 0.2\n1.0000000000e-12 0.3\n"
                 "1.0000000000e-12 0.4\n2.0000000000e-12 1.2\n")


def cases():
    return {
        "repeated_time.txt": REPEATED_TIME,
        "clock.txt": clock_case(),
        "delay.txt": delay_case(),
        "lock.txt": lock_case(),
        "spur.txt": spur_case(),
        "phases_a.txt": phases_case({3: 15 * PS, 7: -9 * PS}),
        "phases_b.txt": phases_case({3: -9 * PS, 7: 15 * PS}),
        "edge_rate.txt": edge_rate_case(),
        **BROKEN,
    }


if __name__ == "__main__":
    for name, text in cases().items():
        (FOLDER / name).write_text(text)
