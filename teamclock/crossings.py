"""Crossings bench: each block's shortest run at one corner, for the crossings of the ranges."""

import sys

import numpy as np

from teamclock import blocks, divider, measure, oscillator
from teamclock.measure import MeasurementError
from teamclock.ngspice import (STDCELLS, Context, SimulationError, band_sources, command, cpu_minutes,
                               figure, run)
from teamclock.parameters import REFERENCE_HZ

PERIOD = 1 / REFERENCE_HZ
LOW, HIGH = oscillator.WINDOW
MIDDLE = sum(oscillator.WINDOW) / 2
BANDS = (0, 5, 10, 15)
RESET_CYCLES = 5
STEP_HOLD = 3
START_CYCLES = 8
START_FRACTION = 0.9

# a bias that has not started carries leakage only, orders of magnitude below this
START_FLOOR = 1e-6

CONTROL = blocks.CONTROL

# edges from a 50 Ohm source into a kit inverter, as the logic's cells would give them
CLOCK_EDGE = 100e-12


def read_columns(path, *names):
    """A run's record, which must hold the named columns."""
    time, signals = measure.read_waveforms(path)
    missing = [name for name in names if name not in signals]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    return time, signals


def worst(values):
    """The value of largest magnitude, its sign kept."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("value not finite")
    return float(values[np.argmax(np.abs(values))])


# oscillator

def band_points(context, band):
    """The window's ends, with the ring's extremes added in the lowest and highest band."""
    points = [LOW, HIGH]
    if band == BANDS[0]:
        points.append(0.0)
    if band == BANDS[-1]:
        points.append(context.vdd)
    return points


def tuning(context):
    """Frequencies of a few bands at both ends of the window; each guess follows the (6 + band) law."""
    found = {}
    unit = {LOW: 210e6 / 6, HIGH: 290e6 / 6, 0.0: 150e6 / 6, context.vdd: 700e6 / 21}
    for band in BANDS:
        points = band_points(context, band)
        guesses = [(vctrl, unit.get(vctrl, unit[HIGH]) * (6 + band) * 1.05) for vctrl in points]
        for vctrl, frequency in zip(points, oscillator.frequencies(context, band, guesses)):
            found[band, vctrl] = frequency
            unit[vctrl] = frequency / (6 + band)
    return found


# divider

def divider_margins(context, top_hz, bottom_hz):
    """Toggle limit over the ring's top, the last stage's slowest clock over the lowest clock divided,
    and the clocks whose runs aborted."""
    aborted = []

    # an aborted run counts as a failure to divide, so a margin that it bounds is a lower bound
    def check(clock_hz):
        try:
            return divider.divides(context, clock_hz)
        except SimulationError as error:
            print(f"crossings: div2 at {clock_hz / 1e6:.4g} MHz aborted: {error}", file=sys.stderr)
            aborted.append(clock_hz)
            return False

    fastest, _ = divider.toggle_limit(check, 1.1 * top_hz)
    lowest, _ = divider.lowest_clock(check, bottom_hz / divider.LAST_STAGE / 1.1)
    fast, slow, _ = divider.margins(fastest, lowest, top_hz, bottom_hz)
    return fastest, lowest, fast, slow, aborted


# detector

def pulse(rises, falls, start, stop, name):
    """(rise, fall) of the one pulse that rises between start and stop, or None where none rises."""
    rise = rises[(rises >= start) & (rises <= stop)]
    if rise.size == 0:
        return None
    if rise.size > 1:
        raise MeasurementError(f"{name} rises {rise.size} times between {start:.4g} s and {stop:.4g} s")
    fall = falls[(falls > rise[0]) & (falls <= stop)]
    if fall.size == 0:
        raise MeasurementError(f"{name} stays high after {rise[0]:.4g} s")
    return rise[0], fall[0]


def reset_pulses(time, up, down, level, edges, lead=0.5e-9, span=PERIOD / 2):
    """Time for which up and down are both above level, from lead before each edge to span after it.

    The crossings of level are interpolated, because a step of 20 to 40 ps between samples
    would give the overlap of the sampled levels an error of that order.
    """
    edges = measure._edges(edges, "reference edges")
    if edges.size == 0:
        raise MeasurementError("no reference edge")
    if edges.size > 1 and np.min(np.diff(edges)) <= lead + span:
        raise MeasurementError("reference edges closer than one window")
    crossings = {name: (measure.edge_times(time, signal, level, "rise"), measure.edge_times(time, signal, level, "fall"))
                 for name, signal in (("up", up), ("dn", down))}
    overlaps = []
    for edge in edges:
        found = [pulse(*crossings[name], edge - lead, edge + span, name) for name in ("up", "dn")]
        if None in found:
            overlaps.append(0.0)
            continue
        (up_rise, up_fall), (down_rise, down_fall) = found
        overlaps.append(max(0.0, min(up_fall, down_fall) - max(up_rise, down_rise)))
    return np.array(overlaps)


def reset_deck(context, edges, stop, save):
    """The pfd with matched inputs, loaded by the pump, the pump by the lpf and the buffer."""
    return f"""* teamclock pfd reset pulse at {context.corner}
{context.includes(STDCELLS)}
{blocks.detector_and_pump(context, edges, edges, "vctrl", CLOCK_EDGE)}
vlow low 0 0
xlpf vdd 0 vctrl low lpf
cw_vctrl vctrl 0 {blocks.VCTRL_WIRE}
.ic v(up)=0 v(dn)=0 v(vctrl)={MIDDLE:.4f} v(xlpf.c1)={MIDDLE:.4f}
.options trtol=1
""" + CONTROL.format(analyses=f"""tran 2p {stop:.6g} 0 200p
wrdata {save} v(ref) v(fb) v(up) v(dn)""")


def detector(context):
    """Reset pulses at zero offset, the first cycle left out."""
    edges = 2e-9 + PERIOD * np.arange(1, RESET_CYCLES + 1)
    stop = edges[-1] + PERIOD / 2 + 1e-9
    run(context, "reset", reset_deck(context, edges, stop, "reset.dat"))
    return read_reset(context.folder / "reset.dat", context.vdd, RESET_CYCLES)


def read_reset(path, vdd, cycles):
    """Reset pulses of a reset run's record, one for each reference edge after the first."""
    time, signals = read_columns(path, "v(ref)", "v(up)", "v(dn)")
    level = vdd / 2
    found = measure.edge_times(time, signals["v(ref)"], level, "rise")
    if found.size != cycles:
        raise MeasurementError(f"{path}: {found.size} reference edges, {cycles} expected")
    return reset_pulses(time, signals["v(up)"], signals["v(dn)"], level, found[1:])


# pump

def pump_window(voltage, up, down, window=oscillator.WINDOW):
    """Least and greatest up and down currents over the window, and the worst mismatch there.

    Mismatch is (up - down) over their mean, in percent, with its sign. The window's ends are
    interpolated from the sweep.
    """
    voltage = np.asarray(voltage, float)
    up = np.asarray(up, float)
    down = np.asarray(down, float)
    if voltage.ndim != 1 or voltage.shape != up.shape or voltage.shape != down.shape:
        raise MeasurementError("voltage, up and down must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasurementError("pump sample not finite")
    if np.any(np.diff(voltage) <= 0):
        raise MeasurementError("the pump sweep does not rise")
    low, high = window
    if voltage[0] > low or voltage[-1] < high:
        raise MeasurementError(f"the pump sweep does not span {low} to {high} V")
    inside = (voltage > low) & (voltage < high)
    points = np.concatenate([[low], voltage[inside], [high]])
    up = np.interp(points, voltage, up)
    down = np.interp(points, voltage, down)
    if not (np.all(up > 0) and np.all(down > 0)):
        raise MeasurementError("a pump source gives no current inside the window")
    mismatch = 200 * (up - down) / (up + down)
    return dict(up_min=up.min(), up_max=up.max(), down_min=down.min(), down_max=down.max(),
                mismatch_pct=worst(mismatch))


# buffer

def errors_at(time, source, follower, instants):
    """follower - source at each instant, interpolated."""
    time, source = measure._trace(time, source)
    _, follower = measure._trace(time, follower)
    instants = np.asarray(instants, float)
    if instants.ndim != 1 or instants.size == 0:
        raise MeasurementError("no instant to read the error at")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("an instant lies outside the record")
    return np.interp(instants, time, follower - source)


def mean_error(time, source, follower, start, stop):
    """Mean of follower - source from start to stop."""
    time, source = measure._trace(time, source)
    _, follower = measure._trace(time, follower)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the window {start} to {stop} is empty or outside the record")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, follower - source)))


def step_times():
    """Steps of vctrl from the window's low end to its high end and back, STEP_HOLD cycles apart."""
    return PERIOD * np.array([1, 1 + STEP_HOLD]), PERIOD * (1 + 2 * STEP_HOLD)


def step_deck(context, save):
    """The buffer holding the idle pump's dump node while vctrl, from a 50 Ohm source, steps across the window."""
    (up, down), stop = step_times()
    edge = 1e-9
    points = [(0, LOW), (up, LOW), (up + edge, HIGH), (down, HIGH), (down + edge, LOW)]
    drive = " ".join(f"{time:.6g} {level:.4f}" for time, level in points)
    return f"""* teamclock ugb step at {context.corner}
{context.includes()}
vdd vdd 0 {{vdd}}
vlow low 0 0
vhigh high 0 {{vdd}}
vstep source 0 pwl({drive})
rsource source vctrl 50
xbias vdd 0 vdd ib_vco ib_cp ib_ugb 0 bias
vvco ib_vco vdd 0
xcp vdd 0 ib_cp low high low high vdd vctrl dump cp
xugb vdd 0 ib_ugb vctrl dump ugb
cw_vctrl vctrl 0 {blocks.VCTRL_WIRE}
cw_dump dump 0 6f
""" + CONTROL.format(analyses=f"""tran 10p {stop:.6g} 0 100p
wrdata {save} v(vctrl) v(dump)""")


def buffer(context):
    """Error one reference cycle after each step, and the settled error over the last cycle of each hold."""
    run(context, "step", step_deck(context, "step.dat"))
    return read_step(context.folder / "step.dat")


def read_step(path):
    """Errors of a step run's record: one cycle after each step, and the mean over the last cycle of each hold."""
    (up, down), stop = step_times()
    time, signals = read_columns(path, "v(vctrl)", "v(dump)")
    vctrl, dump = signals["v(vctrl)"], signals["v(dump)"]

    # the record ends at the last time point, which may fall a rounding error short of stop
    if time[-1] < stop - 1e-12:
        raise MeasurementError(f"{path}: the record ends at {time[-1]:.4g} s, before {stop:.4g} s")
    stop = time[-1]
    after = errors_at(time, vctrl, dump, [up + PERIOD, down + PERIOD])
    settled = [mean_error(time, vctrl, dump, end - PERIOD, end) for end in (up, down, stop)]
    return after, settled


# bias

def start_time(time, current, enable, fraction=START_FRACTION, tail=PERIOD):
    """Time from enable until current first reaches fraction of its final value, and that final value.

    The final value is the mean over the last `tail` of the record. A current that never reaches
    the fraction gives an infinite time.
    """
    time, current = measure._trace(time, current)
    if not time[0] <= enable < time[-1] - tail:
        raise MeasurementError("the enable lies outside the record or inside its last stretch")
    grid = np.linspace(time[-1] - tail, time[-1], 201)
    final = float(np.mean(np.interp(grid, time, current)))
    after = time >= enable
    reached = np.flatnonzero(current[after] >= fraction * final) if final > 0 else np.array([], int)
    if reached.size == 0:
        return float("inf"), final
    index = int(np.flatnonzero(after)[reached[0]])
    if index == 0 or time[index - 1] < enable:
        return float(time[index] - enable), final
    crossing = measure._crossing(time, current, index - 1, fraction * final)
    return float(crossing - enable), final


def start_deck(context, enable, stop, save):
    """The bias cell enabled by a kit inverter with the supply up, feeding the vco, the pump and the buffer."""
    return f"""* teamclock bias start-up at {context.corner}
{context.includes(STDCELLS)}
{oscillator.SPINE}
vdd vdd 0 {{vdd}}
vlow low 0 0
vhigh high 0 {{vdd}}
vctrl vctrl 0 {MIDDLE:.4f}
{band_sources(0)}
vsource_en source_en 0 pwl(0 {context.vdd:g} {enable:.6g} {context.vdd:g} {enable + CLOCK_EDGE:.6g} 0)
ren source_en drive_en 50
xdriver_en en drive_en vdd 0 sg13g2_inv_2
xbias vdd 0 en ib_vco ib_cp ib_ugb 0 bias
vsense_vco ib_vco_load ib_vco 0
vsense_cp ib_cp_load ib_cp 0
vsense_ugb ib_ugb_load ib_ugb 0
xvco vdd 0 vctrl ib_vco_load band0 band1 band2 band3 {' '.join(oscillator.PHASES)} tap high vco
xdiv vdd 0 tap q qb div2
xnext vdd 0 q q2 q2b div2
{oscillator.loads()}
xcp vdd 0 ib_cp_load low high low high vdd vctrl dump cp
xugb vdd 0 ib_ugb_load vctrl dump ugb
cw_dump dump 0 6f
{oscillator.kick(context, "xvco", ("q", "q2"))}
.options trtol={oscillator.TRUNCATION}
""" + CONTROL.format(analyses=f"""tran 20p {stop:.6g} 0 50p
wrdata {save} i(vsense_vco) i(vsense_cp) i(vsense_ugb)""")


def started(outputs):
    """True when every output, as (start time, final current), reaches its final current and that is above the floor."""
    return bool(outputs) and all(np.isfinite(delay) and final > START_FLOOR for delay, final in outputs.values())


def bias(context):
    """Start-up time and final current of each output after en rises."""
    enable = 2e-9
    stop = enable + START_CYCLES * PERIOD
    run(context, "start", start_deck(context, enable, stop, "start.dat"))
    return read_start(context.folder / "start.dat", enable + CLOCK_EDGE)


def read_start(path, enable):
    """(start time, final current) of each bias output in a start-up run's record."""
    names = ("vco", "cp", "ugb")
    time, signals = read_columns(path, *(f"i(vsense_{name})" for name in names))
    return {name: start_time(time, signals[f"i(vsense_{name})"], enable) for name in names}


# all blocks

def report_tuning(context):
    found = tuning(context)
    for band in BANDS:
        figure(f"f_band{band}_low_mhz", found[band, LOW] / 1e6)
        figure(f"f_band{band}_high_mhz", found[band, HIGH] / 1e6)
    figure("fmin_mhz", found[BANDS[0], LOW] / 1e6)
    figure("fmax_mhz", found[BANDS[-1], HIGH] / 1e6)
    top, bottom = found[BANDS[-1], context.vdd], found[BANDS[0], 0.0]
    figure("ring_top_mhz", top / 1e6)
    figure("ring_bottom_mhz", bottom / 1e6)
    return top, bottom


def report_divider(context, top, bottom):
    fastest, lowest, fast, slow, aborted = divider_margins(context, top, bottom)
    figure("div2_toggle_mhz", fastest / 1e6)
    if np.isfinite(lowest):
        figure("div2_lowest_clock_mhz", lowest / 1e6)
    figure("div2_top_ok", int(fastest >= top))
    figure("div2_bottom_ok", int(lowest <= bottom / divider.LAST_STAGE))
    figure("div2_top_margin", fast)
    figure("div2_bottom_margin", slow)
    figure("div2_aborted_runs", len(aborted))


def report_detector(context):
    pulses = detector(context)
    figure("pfd_reset_ps", np.mean(pulses) * 1e12)
    figure("pfd_reset_spread_ps", np.ptp(pulses) * 1e12)


def report_pump(context):
    voltage, up, down = blocks.measure_pump(context)
    window = pump_window(voltage, up, down)
    figure("cp_up_min_ua", window["up_min"] * 1e6)
    figure("cp_up_max_ua", window["up_max"] * 1e6)
    figure("cp_down_min_ua", window["down_min"] * 1e6)
    figure("cp_down_max_ua", window["down_max"] * 1e6)
    figure("cp_mismatch_pct", window["mismatch_pct"])


def report_buffer(context):
    after, settled = buffer(context)
    figure("ugb_rise_error_mv", after[0] * 1e3)
    figure("ugb_fall_error_mv", after[1] * 1e3)
    figure("ugb_step_mv", worst(after) * 1e3)
    figure("ugb_offset_low_mv", worst([settled[0], settled[2]]) * 1e3)
    figure("ugb_offset_high_mv", settled[1] * 1e3)


def report_bias(context):
    outputs = bias(context)
    figure("bias_start", int(started(outputs)))
    if started(outputs):
        figure("bias_start_ns", max(delay for delay, _ in outputs.values()) * 1e9)
    for name, (_, final) in outputs.items():
        figure(f"bias_{name}_ua", final * 1e6)


def main():
    """Every block's run in turn; a block whose run fails leaves the others to run, and the bench fails."""
    context = Context.from_environment()
    failures = []

    def attempt(name, report, *arguments):
        try:
            return report(context, *arguments)
        except (SimulationError, MeasurementError) as error:
            print(f"crossings: {name} failed: {error}", file=sys.stderr)
            failures.append(name)
            return None

    extremes = attempt("vco", report_tuning)
    if extremes:
        attempt("div2", report_divider, *extremes)
    else:
        failures.append("div2")
    attempt("pfd", report_detector)
    attempt("cp", report_pump)
    attempt("ugb", report_buffer)
    attempt("bias", report_bias)
    figure("cpu_min", cpu_minutes())
    if failures:
        raise SimulationError(f"no figure from {', '.join(failures)}")


if __name__ == "__main__":
    command(main, "crossings")
