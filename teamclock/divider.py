"""Divider bench: one div2, clocked through a kit inverter and loaded by the next div2, over the ring's whole range."""

from functools import partial

import numpy as np

from teamclock import measure
from teamclock.measure import MeasurementError
from teamclock.ngspice import STDCELLS, Context, command, cpu_minutes, figure, run

# the ring's whole range, because acquisition can take vctrl to either rail, from the extracted vco in
# TEAMCLOCK_TUNING=extremes signoff sim signoff/teamclock.toml tuning at all five corners (make extremes):
# band 15 at vctrl = vdd is fastest at fast, band 0 at vctrl = 0 V is slowest at slow
RING_FASTEST_HZ = 1109.2e6
RING_SLOWEST_HZ = 194.7e6

# the fourth div2 sees the ring divided by 8
LAST_STAGE = 8
CYCLES = 16
STEPS = 200
SEARCH_STEPS = 6
SLOW_BOUND = 16


def deck(context, clock_hz, save):
    """A div2 clocked through a kit inverter from a 50 Ohm source, loaded by the next div2."""
    period = 1 / clock_hz
    edge = min(max(period / 10, 20e-12), 100e-12)
    return f"""* div2 at {clock_hz / 1e6:.4g} MHz
{context.includes(STDCELLS)}
vdd vdd 0 {{vdd}}
vsource source 0 pulse({{vdd}} 0 {period / 4:.4g} {edge:.4g} {edge:.4g} {period / 2 - edge:.4g} {period:.6g})
rsource source drive 50
xdrive clk drive vdd 0 sg13g2_inv_2
xdiv vdd 0 clk q qb div2
xnext vdd 0 q q2 q2b div2
.ic v(q)=0 v(q2)=0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran {period / STEPS:.4g} {CYCLES * period:.6g}
wrdata {save} v(clk) v(q)
.endc
.end
"""


def judge(clock, output):
    """True when the output rises on every second rising clock edge over the last half of the run.

    Edges are rising-edge times. Each pair of consecutive output edges must enclose exactly two clock
    edges, and at least three output edges must fall in the judged half.
    """
    clock = np.asarray(clock, dtype=float)
    output = np.asarray(output, dtype=float)
    for name, edges in (("clock", clock), ("output", output)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasurementError(f"{name} edges must be finite and increasing")
    if clock.size < 8:
        raise MeasurementError(f"{clock.size} clock edges, 8 needed")
    start, stop = clock[clock.size // 2], clock[-1]
    judged = output[(output > start) & (output <= stop)]
    if judged.size < 3:
        return False
    enclosed = np.diff(np.searchsorted(clock, judged))
    return bool(np.all(enclosed == 2))


def judge_file(path, vdd):
    """judge() on a run's waveform; clock and output must also swing to within 20% of each rail in its second half."""
    time, signals = measure.read_waveforms(path)
    if "v(clk)" not in signals or "v(q)" not in signals:
        raise MeasurementError(f"{path}: v(clk) and v(q) are needed")
    late = time >= time[-1] / 2

    # a clock that the kit inverter cannot drive to the rails is beyond the bench's reach
    if not full_swing(signals["v(clk)"][late], vdd):
        return False
    level = vdd / 2
    clock = measure.edge_times(time, signals["v(clk)"], level, "rise")
    output = measure.edge_times(time, signals["v(q)"], level, "rise")
    return judge(clock, output) and full_swing(signals["v(q)"][late], vdd)


def full_swing(signal, vdd):
    return bool(signal.size > 0 and signal.min() < 0.2 * vdd and signal.max() > 0.8 * vdd)


def divides(context, clock_hz):
    name = f"div2_{clock_hz / 1e6:.4g}mhz".replace(".", "p")
    path = context.folder / f"{name}.dat"
    run(context, name, deck(context, clock_hz, path.name))
    return judge_file(path, context.vdd)


def toggle_limit(divides, floor_hz, steps=SEARCH_STEPS):
    """Highest clock divided, by geometric bisection, as (limit, bounded).

    The search starts at floor_hz and doubles until the divider fails. A divider that fails at
    floor_hz is bisected downward to a quarter of it and gives 0 below that. bounded is True when the
    divider still divides at the top of the search (eight times floor_hz).
    """
    if divides(floor_hz):
        low, high = floor_hz, None
        for factor in (2, 4, 8):
            if not divides(floor_hz * factor):
                high = floor_hz * factor
                break
            low = floor_hz * factor
        if high is None:
            return low, True
    else:
        low, high = floor_hz / 4, floor_hz
        if not divides(low):
            return 0.0, False
    for _ in range(steps):
        middle = (low * high) ** 0.5
        low, high = (middle, high) if divides(middle) else (low, middle)
    return low, False


def lowest_clock(divides, ceiling_hz, steps=SEARCH_STEPS, bound=SLOW_BOUND):
    """Lowest clock divided, by geometric bisection below ceiling_hz, as (lowest, bounded).

    The search halves the clock from ceiling_hz until the divider fails or the clock is ceiling_hz / bound,
    where it stops with bounded True. A divider that fails at ceiling_hz is bisected upward to four times it
    and gives infinity above that.
    """
    if divides(ceiling_hz):
        low, high = None, ceiling_hz
        factor = 2
        while factor <= bound:
            if not divides(ceiling_hz / factor):
                low = ceiling_hz / factor
                break
            high = ceiling_hz / factor
            factor *= 2
        if low is None:
            return high, True
    else:
        low, high = ceiling_hz, ceiling_hz * 4
        if not divides(high):
            return float("inf"), False
    for _ in range(steps):
        middle = (low * high) ** 0.5
        low, high = (low, middle) if divides(middle) else (middle, high)
    return high, False


def margins(toggle_hz, lowest_hz, fastest_hz=RING_FASTEST_HZ, slowest_hz=RING_SLOWEST_HZ):
    """Toggle limit over the fastest ring and the last stage's slowest clock over the lowest clock divided."""
    fast = toggle_hz / fastest_hz
    slow = slowest_hz / LAST_STAGE / lowest_hz
    return fast, slow, min(fast, slow)


def main():
    context = Context.from_environment()
    check = partial(divides, context)
    fastest, fast_bounded = toggle_limit(check, 1.1 * RING_FASTEST_HZ)
    slowest_clock = RING_SLOWEST_HZ / LAST_STAGE
    lowest, slow_bounded = lowest_clock(check, slowest_clock / 1.1)

    figure("ring_fastest_mhz", RING_FASTEST_HZ / 1e6)
    figure("last_stage_slowest_mhz", slowest_clock / 1e6)
    figure("toggle_mhz", fastest / 1e6)
    figure("toggle_bounded", int(fast_bounded))
    if np.isfinite(lowest):
        figure("lowest_clock_mhz", lowest / 1e6)
    figure("lowest_bounded", int(slow_bounded))
    fast, slow, worst = margins(fastest, lowest)
    figure("fast_margin", fast)
    figure("slow_margin", slow)
    figure("margin", worst)
    figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    command(main, "divider")
