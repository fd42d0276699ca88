"""Phase noise and jitter of the locked loop, estimated from simulated sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here combines two kinds of run: transients that give a sensitivity (the ring's impulse
sensitivity function, the oscillator's frequency per ampere on its current lines and across its
band switches, the edge rate at each switching node) and .noise runs at bias points taken from
those transients, with the circuit's nodes held by sources so that the device noise reads as a
current into each node.
The reference's own noise is outside the IP and is left out.
"""

import bisect
import json
import re
from pathlib import Path

import numpy as np

from teamclock import linear, oscillator
from teamclock import measure as timing
from teamclock.measure import MeasurementError
from teamclock.ngspice import ROOT, STDCELLS, TRANSIENT_OPTIONS, SimulationError, command, figure, run

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 15.6e6)
OFFSET_HZ = 1e6
SOURCES = ("ring", "bias", "switches", "pump", "resistor", "divider", "buffers")
NAMES = {"ring": "ring", "bias": "bias, V-to-I and replica", "switches": "band switches", "pump": "pump",
         "resistor": "filter resistor", "divider": "divider and detector", "buffers": "phase buffers"}

STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 6
KICK_PHASES = 20
DOUBLED = (9, 19)
KICK_CYCLES = 2
KICK_CHARGE = 4e-15
KICK_EDGE = 5e-12
KICK_FLAT = 10e-12
LINEARITY = 0.10
BIAS_POINTS = 12
GAIN_CURRENT = 10e-6
GAIN_CYCLES = 19
GAIN_BLOCK = 5
GAIN_RATIO = 0.7
# blocks that alternate within 1% of the step are the period's numerical scatter, not a slow approach,
# and blocks that move within 0.2% of it, either way, have settled
GAIN_SCATTER = 0.01
GAIN_SETTLED = 0.002
# block means that move by less than 0.05 ps have settled, whatever the step: single periods of a
# settled ring scatter by about 0.03 ps at 200 steps a cycle (extracted vco at slow)
GAIN_FLOOR = 0.05e-12
NOISE_SWEEP = "dec 3 1k 1g"
LEG_UNITS = (1, 2, 4, 8)
SWITCH_CURRENT = 5e-6
SWITCH_EDGE = 50e-12
SWITCH_PROBE = 5e-3
SWITCH_CYCLES = 6
SWITCH_SETTLE = 2
SWITCH_BLOCK = 2
SWITCH_SETTLED = 0.1
STAGES = 5

RING = [f"xvco.ring{side}{k}" for side in ("", "b") for k in range(STAGES)]
GATE_LINES = ["xvco.nbias", "xvco.pbias"] + [f"xvco.{side}gate{bit}" for side in "np" for bit in range(4)]
BUFFER_PATHS = {"ph0": ["xvco.ph0_1", "xvco.ph0_2", "xvco.ph0_3", "ph0"],
                "ph5": ["xvco.ph5_1", "xvco.ph5_2", "xvco.ph5_3", "ph5"]}
BUFFERS = [f"xvco.ph{k}_{stage}" for k in range(10) for stage in (1, 2, 3)] + oscillator.PHASES
TAPS = [f"xvco.tap{side}{k}" for side in ("", "b") for k in range(STAGES)] + ["tap"]
TAP_PATH = ["xvco.tap0", "tap"]
LOADS = [f"{name}.{node}" for name in ("xdiv", "xnext") for node in ("first", "second", "third")] + ["q", "qb", "q2", "q2b"]
OSCILLATOR_FREE = (["xbias.nb", "xbias.pb", "xbias.nc", "xbias.st", "ib_vco", "xvco.ib_filt", "xvco.fixed", "xvco.fixed_src",
                    "xvco.fixed_out_src", "xvco.ctat_out", "xvco.tune_src", "xvco.ctat_gate", "xvco.ctat_mid", "xvco.ctat_src"]
                   + [f"xvco.{side}tail{k}" for side in "pn" for k in range(STAGES)])
OSCILLATOR_HELD = RING + GATE_LINES + BUFFERS + TAPS + LOADS

DIVIDER_NODES = ([f"xdivider.x{stage}.{node}" for stage in range(1, 5) for node in ("first", "second", "third")]
                 + ["xdivider.d1", "xdivider.d1b", "xdivider.d2", "xdivider.d2b", "xdivider.d3", "xdivider.d3b",
                    "fb", "xdivider.outb"])
DIVIDER_PATH = [f"xdivider.x{stage}.third" for stage in range(1, 5)] + ["xdivider.d1", "xdivider.d2", "xdivider.d3", "fb"]
DETECTOR_NODES = [f"xpfd.{side}_{node}" for side in ("ref", "fb") for node in ("first", "hold", "sense", "true", "mid", "pass")]
DETECTOR_NODES += ["up", "upb", "dn", "dnb", "xpfd.reset_n", "xpfd.reset_fast", "xpfd.reset"]
PUMP_GATES = ["xcp.up_out", "xcp.up_dump", "xcp.dn_out", "xcp.dn_dump"]
FB_PATH = ["xpfd.fb_hold", "xpfd.fb_true", "xpfd.fb_pass", "dnb", "xpfd.fb_mid", "dn", "xcp.dn_out"]
REF_PATH = ["xpfd.ref_hold", "xpfd.ref_true", "xpfd.ref_pass", "upb", "xpfd.ref_mid", "up", "xcp.up_out"]
PATH_FREE = (["xbias.nb", "xbias.pb", "xbias.nc", "xbias.st"]
             + [f"xcp.{node}" for node in ("vcn", "vcp", "vbn", "vcn_x", "vcp_x", "vcp_y", "rep_p", "rep_n",
                                           "pa", "pc", "nc", "na", "enb")]
             + [f"xugb.{node}" for node in ("vbn", "tail", "mirror", "stage", "comp")] + ["dump"])
PATH_HELD = ["tap", "ref"] + DIVIDER_NODES + DETECTOR_NODES + PUMP_GATES
PUMP_ON = {"up": 1, "upb": 0, "dn": 1, "dnb": 0, "xcp.up_out": 0, "xcp.up_dump": 1, "xcp.dn_out": 1, "xcp.dn_dump": 0}


class NoiseError(MeasurementError):
    """Noise data that cannot give a trustworthy figure."""


def label(node):
    return re.sub(r"\W", "_", node)


def corner_temperature(context):
    if context.temperature is not None:
        return context.temperature
    match = re.search(r"(?im)^\s*\.temp\s+(\S+)", context.header.read_text())
    if not match:
        raise SimulationError(f"{context.header} gives no temperature")
    return float(match.group(1))


# ring impulse sensitivity

def kick_source(kicks, node):
    """Trapezoidal current pulses into node, one a kick, each carrying its charge."""
    points = [(0.0, 0.0)]
    for time, charge in kicks:
        current = charge / (KICK_FLAT + KICK_EDGE)
        points += [(time, 0.0), (time + KICK_EDGE, current), (time + KICK_EDGE + KICK_FLAT, current),
                   (time + 2 * KICK_EDGE + KICK_FLAT, 0.0)]
    return f"ikick 0 {node} pwl(" + " ".join(f"{time:.6e} {current:.6e}" for time, current in points) + ")"


def gain_source(node, start, current=GAIN_CURRENT):
    """A step of current into one of the vco's current lines, held to the end of the run."""
    return f"igain 0 {node} pwl(0 0 {start:.6e} 0 {start + 50e-12:.6e} {current:.3e})"


def gain_step(rising, start, baseline):
    """Frequency change in Hz from the period `baseline` before a current step to its settled value.

    The period after the step is averaged in three blocks of GAIN_BLOCK cycles at the end of the
    run, and the settled value is extrapolated from them as a geometric approach (Aitken's
    delta-squared). A ratio of successive block changes of GAIN_RATIO or more fails, because the
    line has not settled far enough for the extrapolation to hold. Blocks that alternate by less
    than GAIN_SCATTER of the step, or move by less than GAIN_SETTLED of it or GAIN_FLOOR, are taken
    as settled, at the mean of the last two.
    """
    after = rising[rising > start]
    if after.size < 3 * GAIN_BLOCK + 2:
        raise NoiseError("too few cycles after the current step")
    first, second, third = np.diff(after[-3 * GAIN_BLOCK - 1:]).reshape(3, GAIN_BLOCK).mean(axis=1)
    settled = third
    if abs(third - second) > 1e-3 * abs(third - baseline):
        ratio = (third - second) / (second - first)
        if abs(third - second) <= max(GAIN_SETTLED * abs(third - baseline), GAIN_FLOOR):
            settled = (second + third) / 2
        elif 0 <= ratio < GAIN_RATIO:
            settled = third + (third - second) * ratio / (1 - ratio)
        elif ratio < 0 and abs(third - second) <= GAIN_SCATTER * abs(third - baseline):
            settled = (second + third) / 2
        else:
            raise NoiseError(f"the period after the step does not settle (ratio {ratio:.2f} between blocks)")
    return 1 / settled - 1 / baseline


# band switches

def switch_lines(band):
    """Gate lines whose band bit is on, by side, each as (line, bias line, units of its leg)."""
    lines = {}
    for side in "np":
        # a line whose bit is off sits at its rail through the off switch and carries no leg
        # current, so its switch's noise reaches no stage and the line is skipped
        lines[side] = [(f"xvco.{side}gate{bit}", f"xvco.{side}bias", LEG_UNITS[bit]) for bit in range(4) if band >> bit & 1]
    return lines


def switch_source(bias, line, start, current=SWITCH_CURRENT):
    """A step of current from a bias line into one of its gate lines, across the band switch between them."""
    name = label(line)
    return f"iswitch_{name} {bias} {line} pwl(0 0 {start:.6e} 0 {start + SWITCH_EDGE:.6e} {current:.3e})"


def switch_windows(rising, start):
    """Edges around a step at `start`: the last edge before it, SWITCH_BLOCK cycles before that, and
    the SWITCH_BLOCK cycles read after it, from SWITCH_SETTLE cycles after the first edge that follows."""
    rising = increasing(rising, "the rising edges")
    before, after = rising[rising <= start], rising[rising > start]
    if before.size < SWITCH_BLOCK + 1 or after.size < SWITCH_SETTLE + SWITCH_BLOCK + 1:
        raise NoiseError("too few cycles around the band switches' current step")
    return before[-SWITCH_BLOCK - 1:], after[SWITCH_SETTLE:SWITCH_SETTLE + SWITCH_BLOCK + 1]


def switch_step(rising, start):
    """Frequency change in Hz across a current step at `start` through the band switches of one side.

    The cycles read after the step must differ by no more than SWITCH_SETTLED of the change, or
    GAIN_FLOOR.
    """
    before, after = switch_windows(rising, start)
    periods = np.diff(after)
    baseline, settled = np.diff(before).mean(), periods.mean()
    spread = periods.max() - periods.min()
    if spread > max(SWITCH_SETTLED * abs(settled - baseline), GAIN_FLOOR):
        raise NoiseError(f"the period after the switches' step still moves by {spread * 1e12:.3f} ps")
    return 1 / settled - 1 / baseline


def cycle_integral(time, values, first, last):
    grid = np.linspace(first, last, 4001)
    return float(np.trapezoid(np.interp(grid, time, values), grid))


def line_response(time, difference, rising, start):
    """A gate line's rise under a current step through its switch: its mean over the cycles that
    switch_step reads, the integral of the rise from the step to their end, and that span.

    `difference` is the line's voltage less its bias line's. The integral starts at the last edge
    before the step, so that the ring's ripple on the line spans whole cycles and drops out.
    """
    before, after = switch_windows(rising, start)
    baseline = cycle_integral(time, difference, before[0], before[-1]) / (before[-1] - before[0])
    rise = cycle_integral(time, difference, after[0], after[-1]) / (after[-1] - after[0]) - baseline
    if not rise > 0:
        raise NoiseError(f"the line fell by {-rise * 1e3:.3f} mV under a current into it")
    return rise, cycle_integral(time, difference - baseline, before[-1], after[-1]), after[-1] - start


def line_time_constant(final, integral, span):
    """Time constant of a line that settles as one RC towards `final` after the step's ramp, from the
    integral of its rise over `span`: the area above the normalised response, with its tail beyond
    the span, less half the ramp."""
    area = span - integral / final
    if not 0 < area - SWITCH_EDGE / 2 < span / 3:
        raise NoiseError(f"a line that settles over {area * 1e12:.0f} ps of a {span * 1e12:.0f} ps span is not one RC")
    tau = area - SWITCH_EDGE / 2
    for _ in range(50):
        tau = area - SWITCH_EDGE / 2 + tau * np.exp(-(span - SWITCH_EDGE / 2) / tau)
    return float(tau)


def switch_resistance(held, probed, probe=SWITCH_PROBE):
    """On-resistance from the held line's current at its bias point and with the line `probe` higher."""
    if not (np.isfinite(held) and np.isfinite(probed) and held - probed > 0):
        raise NoiseError(f"the held line's current moves from {held:g} to {probed:g} A under a {probe * 1e3:g} mV probe")
    return probe / (held - probed)


def switch_gains(frequency_step, units, rises, ohms):
    """Hz per ampere of noise current across each switch of one side, from one step through them all.

    A line's legs are units of one device with their gates at the same voltage, so the frequency
    moves by the same amount per unit and volt on every line, frequency_step over the sum of units
    times each line's rise over the same cycles. A noise current across a switch moves its line by
    the current times the on-resistance.
    """
    units, rises, ohms = (np.asarray(values, float) for values in (units, rises, ohms))
    if (units.ndim != 1 or units.size == 0 or rises.shape != units.shape or ohms.shape != units.shape
            or not all(np.all(np.isfinite(values)) and np.all(values > 0) for values in (units, rises, ohms))):
        raise NoiseError("every line needs positive units, rise and on-resistance")
    if not np.isfinite(frequency_step):
        raise NoiseError("the switches' step gives no finite frequency change")
    return frequency_step / np.sum(units * rises) * units * ohms


def transient(step, stop, save, nodes):
    return f"""{TRANSIENT_OPTIONS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {save} {' '.join(f'v({node})' for node in nodes)}
.endc
.end
"""


def ring_run(context, name, band, vctrl, stop, step, nodes, extra=""):
    deck = f"""* teamclock ring noise run {name} at {context.corner}, band {band}, vctrl {vctrl:.4f} V
{oscillator.circuit(context, band, vctrl)}
{extra}
{oscillator.kick(context, "xvco", ("q", "q2"))}
{transient(step, stop, f"{name}.dat", nodes)}"""
    run(context, name, deck)
    return timing.read_waveforms(context.folder / f"{name}.dat")


def ring_edges(time, signals, level, start=None, stop=None):
    """Crossings of every node of the true ring at level, both ways, sorted.

    Each complement node crosses within a picosecond or so of its true node, the other way, so its
    edges would pair with the wrong edge of the kicked run; they carry the same timing and are left out.
    """
    edges = np.sort(np.concatenate([timing.edge_times(time, signals[f"v({node})"], level, edge)
                                    for node in RING[:STAGES] for edge in ("rise", "fall")]))
    keep = np.ones(edges.size, bool)
    if start is not None:
        keep &= edges >= start
    if stop is not None:
        keep &= edges <= stop
    return edges[keep]


def pair_edges(plain, kicked, tolerance):
    """The kicked run's edge nearest each edge of the plain run, within tolerance.

    The kicked edges are taken over a window a little wider than the plain ones, so that an edge
    which a kick moves across the window's end is still found.
    """
    plain, kicked = np.asarray(plain, float), np.asarray(kicked, float)
    if plain.size == 0 or kicked.size == 0:
        raise NoiseError("no edges to pair")
    index = np.zeros(plain.size, int)
    if kicked.size > 1:
        after = np.clip(np.searchsorted(kicked, plain), 1, kicked.size - 1)
        nearer = np.abs(kicked[after - 1] - plain) <= np.abs(kicked[after] - plain)
        index = np.where(nearer, after - 1, after)
    paired = kicked[index]
    if np.any(np.abs(paired - plain) > tolerance) or np.unique(index).size != index.size:
        raise NoiseError("an edge of the plain run has no edge of the kicked run near it")
    return paired


def increasing(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise NoiseError(f"{name} must be finite and strictly increasing")
    return values


def kick_steps(kick_times, plain, kicked, period, settle=0.9):
    """Step in s of the later edges' timing that each kick leaves.

    plain and kicked are the same edges of a run without and with the kicks, paired by index.
    The offset kicked - plain is averaged over the edges from `settle` periods after a kick up to
    the next kick (the last kick's window is one period long), and each kick's step is the change
    of that average from the window before it, which for the first kick ends at the kick.
    """
    kick_times, plain, kicked = (increasing(values, name) for values, name in
                                 ((kick_times, "kick times"), (plain, "plain edges"), (kicked, "kicked edges")))
    if kick_times.size == 0:
        raise NoiseError("no kicks")
    if plain.size != kicked.size:
        raise NoiseError(f"the runs give {plain.size} and {kicked.size} edges; a kick added or removed one")
    offsets = kicked - plain
    if np.max(np.abs(offsets)) > period / 8:
        raise NoiseError(f"an edge moved by {np.max(np.abs(offsets)) * 1e12:.1f} ps, too far to pair")
    if np.any(np.diff(kick_times) < (settle + 0.1) * period):
        raise NoiseError("kicks closer than the settling window")

    ends = np.append(kick_times[1:], kick_times[-1] + (settle + 1) * period)
    windows = [(kick_times[0] - period, kick_times[0])] + [(time + settle * period, end) for time, end in zip(kick_times, ends)]
    means = []
    for start, stop in windows:
        inside = (plain >= start) & (plain < stop)
        if inside.sum() < 2:
            raise NoiseError(f"fewer than 2 edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        means.append(offsets[inside].mean())
    return np.diff(means)


def kick_plan():
    """Phase, charge and cycle of every kick, each at least KICK_CYCLES periods after the one before.

    The single kicks step through the cycle in KICK_PHASES steps from ring0's rising crossing; the
    doubled kicks repeat, with twice the charge, the phases just before ring0's two crossings,
    where the sensitivity is largest.
    """
    phases = [index / KICK_PHASES for index in range(KICK_PHASES)] + [index / KICK_PHASES for index in DOUBLED]
    charges = [KICK_CHARGE] * KICK_PHASES + [2 * KICK_CHARGE] * len(DOUBLED)
    cycles = [0]
    for before, after in zip(phases, phases[1:]):
        cycles.append(cycles[-1] + KICK_CYCLES + (after < before + 0.5 / KICK_PHASES))
    return np.array(phases), np.array(charges), np.array(cycles), np.arange(len(phases)) >= KICK_PHASES


def kick_schedule(rising, period, first_cycle):
    """Kick times at exact phases of the plain run's cycles. Returns (times, charges, phases, doubled)."""
    phases, charges, cycles, doubled = kick_plan()
    cycles = first_cycle + cycles
    if cycles[-1] + 2 >= rising.size:
        raise NoiseError("the plain run is too short for the kicks")
    return rising[cycles] + phases * period, charges, phases, doubled


def isf(steps, charges, phases, doubled):
    """Sensitivity h in s/C at each single kick's phase, and the worst linearity error.

    The linearity error compares each doubled kick's step with twice the single kick's at the
    same phase, where that single step is at least half the largest.
    """
    steps, charges, phases = (np.asarray(value, float) for value in (steps, charges, phases))
    doubled = np.asarray(doubled, bool)
    single = ~doubled
    h = steps[single] / charges[single]
    errors = []
    for index in np.flatnonzero(doubled):
        match = np.flatnonzero(single & np.isclose(phases, phases[index]))
        if match.size != 1:
            raise NoiseError(f"no single kick at the doubled kick's phase {phases[index]:.3f}")
        reference = steps[match[0]] * charges[index] / charges[match[0]]
        if abs(steps[match[0]]) >= 0.5 * np.max(np.abs(steps[single])):
            errors.append(abs(steps[index] / reference - 1))
    if not errors:
        raise NoiseError("no doubled kick falls where the sensitivity is large enough to judge linearity")
    return phases[single], h, max(errors)


def periodic(phases, values, grid):
    """Linear interpolation of samples over one cycle, wrapping at the ends; values may hold one a row."""
    phases = np.asarray(phases, float) % 1
    order = np.argsort(phases)
    wrapped = np.concatenate([phases[order] - 1, phases[order], phases[order] + 1])
    rows = np.atleast_2d(np.asarray(values, float))[:, order]
    if rows.shape[1] != phases.size:
        raise NoiseError("a cycle's samples and their phases differ in number")
    result = np.array([np.interp(grid, wrapped, np.tile(row, 3)) for row in rows])
    return result[0] if np.ndim(values) == 1 else result


def ring_psd(ring, frequency):
    """Free-running phase noise of the ring, S_phi in rad^2/Hz (one-sided), white and flicker.

    With h(t) the sensitivity of the edge timing to charge into one ring node (s/C), S(t) the
    white current noise into that node at each point of the cycle (A^2/Hz) and K_d(t) / f the
    flicker part of each device d (A^2):

        S_phi(f) = n w0^2 mean(h^2 S) / (2 pi f)^2 + n w0^2 sum_d mean(h sqrt(K_d))^2 / (f (2 pi f)^2)

    where n is the number of stages, each with its own uncorrelated devices, and the means run
    over one cycle.
    """
    grid = (np.arange(400) + 0.5) / 400
    h = periodic(ring["phase"], ring["isf_s_per_c"], grid)
    white = periodic(ring["point_phase"], ring["white_a2_hz"], grid)
    flicker = np.atleast_2d(periodic(ring["point_phase"], np.asarray(ring["flicker_a2"], float), grid))
    omega = 2 * np.pi * ring["carrier_hz"]
    white_part = ring["stages"] * omega ** 2 * np.mean(h ** 2 * white)
    flicker_part = ring["stages"] * omega ** 2 * np.sum(np.mean(h * np.sqrt(np.maximum(flicker, 0)), axis=1) ** 2)
    frequency = np.asarray(frequency, float)
    return white_part / (2 * np.pi * frequency) ** 2, flicker_part / (frequency * (2 * np.pi * frequency) ** 2)


# device noise as current into held nodes

def split_spectrum(frequency, psd):
    """White floor W and flicker coefficient K of psd = W + K / f, fitted to relative error.

    psd may hold one spectrum or one a row.
    """
    frequency = np.asarray(frequency, float)
    psd = np.atleast_2d(np.asarray(psd, float))
    if frequency.ndim != 1 or frequency.size < 3 or psd.shape[1] != frequency.size or np.any(np.diff(frequency) <= 0):
        raise NoiseError("a spectrum needs three or more increasing frequencies and one value at each")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise NoiseError("a noise density is negative or not finite")
    scale = np.where(psd > 0, psd, 1.0)
    white, flicker = np.empty(len(psd)), np.empty(len(psd))
    for row, (values, weight) in enumerate(zip(psd, scale)):
        design = np.column_stack([np.ones_like(frequency), 1 / frequency]) / weight[:, None]
        (white[row], flicker[row]), *_ = np.linalg.lstsq(design, values / weight, rcond=None)
    return np.maximum(white, 0), np.maximum(flicker, 0)


def read_noise(path):
    """Frequency and every onoise column of ngspice's noise spectrum plot, written as an ASCII rawfile.

    A rawfile is read because device contributions have names with spaces in them.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: cannot read ({error})") from error
    header, _, values = text.partition("\nValues:\n")
    variables = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", header)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", header)
    if not (variables and points and values):
        raise NoiseError(f"{path}: not an ASCII rawfile")
    count, length = int(variables.group(1)), int(points.group(1))
    names = re.findall(r"(?m)^\t(\d+)\t([^\t]+)\t", header.partition("\nVariables:\n")[2])
    if [int(index) for index, _ in names] != list(range(count)) or count < 2 or names[0][1] != "frequency":
        raise NoiseError(f"{path}: the variables are not numbered from 0 to {count - 1} from frequency")
    if length < 3:
        raise NoiseError(f"{path}: fewer than 3 frequencies")
    tokens = values.split()
    if len(tokens) != length * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} values where {length} points of {count} variables need {length * (count + 1)}")
    try:
        data = np.array(tokens, dtype=float).reshape(length, count + 1)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] != np.arange(length)):
        raise NoiseError(f"{path}: a value is not finite or a point is out of order")
    frequency = data[:, 1]
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency not increasing")
    columns = {}
    for index, name in names:
        if name.startswith("onoise_") and name not in columns:
            columns[name] = data[:, int(index) + 1]
    if "onoise_spectrum" not in columns:
        raise NoiseError(f"{path}: no onoise_spectrum column")
    return frequency, columns


def device_spectra(columns):
    """Each device's total output noise (onoise_NAME where onoise_NAME_part also exists), squared."""
    names = sorted(name for name in columns if name != "onoise_spectrum")
    devices = []
    for name in names:
        index = bisect.bisect_left(names, name + "_")
        if index < len(names) and names[index].startswith(name + "_"):
            devices.append(name)
    if not devices:
        raise NoiseError("the spectrum holds no per-device columns")
    return {name[len("onoise_"):]: columns[name] ** 2 for name in devices}


def holding(nodes, free_lines=()):
    """A held source on each node, each with a 1 Ohm current sense; free_lines go through a switchable resistor."""
    lines = []
    for node in nodes:
        name = label(node)
        if node in free_lines:
            lines.append(f"rhold_{name} {node} held_{name} 1e-3 noisy=0")
            lines.append(f"vhold_{name} held_{name} 0 dc 0")
        else:
            lines.append(f"vhold_{name} {node} 0 dc 0")
        lines.append(f"hsense_{name} sense_{name} 0 vhold_{name} 1")
    return "\n".join(lines)


def setting(values, free_lines=(), free=()):
    """alter lines that move every holding source to a bias point and free the lines in `free`."""
    lines = [f"alter vhold_{label(node)} dc={value:.6f}" for node, value in values.items()]
    lines += [f"alter rhold_{label(node)} {'1e12' if node in free else '1e-3'}" for node in free_lines]
    return "\n".join(lines)


class NoiseDeck:
    """One ngspice deck of .noise runs, each at its own bias point, read back in order."""

    def __init__(self, context, name, circuit, held, free_lines=(), nodeset=None):
        self.context, self.name, self.circuit, self.held = context, name, circuit, list(held)
        self.free_lines = tuple(free_lines)
        self.nodeset = nodeset or {}
        self.steps, self.outputs = [], []

    def add(self, tag, values, node, devices=False, free=(), source=None):
        missing = [held for held in self.held if held not in values]
        if missing:
            raise NoiseError(f"bias point {tag} gives no value for {', '.join(missing[:4])}")
        count = len(self.outputs) + 1
        self.steps.append(f"""{setting({held: values[held] for held in self.held}, self.free_lines, free)}
op
let held = i({source or 'vhold_' + label(node)})
echo "held {tag} = $&held"
noise v(sense_{label(node)}) vnoise {NOISE_SWEEP}{' 1' if devices else ''}
setplot noise{2 * count - 1}
write {self.name}_{tag}.raw{'' if devices else ' onoise_spectrum'}""")
        self.outputs.append(tag)

    def run(self):
        nodeset = " ".join(f"v({node})={value:.5f}" for node, value in self.nodeset.items())
        deck = f"""* teamclock noise at held bias points, {self.name} at {self.context.corner}
{self.circuit}
vnoise noise_in 0 dc 0 ac 1
{holding(self.held, self.free_lines)}
{'.nodeset ' + nodeset if nodeset else ''}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
option numdgt=10
{chr(10).join(self.steps)}
.endc
.end
"""
        log = run(self.context, self.name, deck)
        currents = dict(re.findall(r"(?m)^held (\S+) = (\S+)", log))
        results = {}
        for tag in self.outputs:
            if tag not in currents:
                raise NoiseError(f"{self.name}: no operating point for {tag}")
            frequency, columns = read_noise(self.context.folder / f"{self.name}_{tag}.raw")
            results[tag] = dict(frequency=frequency, columns=columns, held_a=float(currents[tag]))
        return results


def values_at(time, signals, instant, nodes):
    return {node: float(np.interp(instant, time, signals[f"v({node})"])) for node in nodes}


def crossing(time, signal, level, after=None, before=None):
    """Time and slew rate of the first crossing after `after`, or the last one before `before`."""
    rising = timing.edge_times(time, signal, level, "rise")
    falling = timing.edge_times(time, signal, level, "fall")
    edges = np.sort(np.concatenate([rising, falling]))
    if after is not None:
        edges = edges[edges >= after]
        if edges.size == 0:
            raise NoiseError(f"no crossing after {after * 1e9:.3f} ns")
        edge = edges[0]
    else:
        edges = edges[edges <= before]
        if edges.size == 0:
            raise NoiseError(f"no crossing before {before * 1e9:.3f} ns")
        edge = edges[-1]
    index = int(np.clip(np.searchsorted(time, edge), 1, time.size - 1))
    slew = (signal[index] - signal[index - 1]) / (time[index] - time[index - 1])
    return float(edge), float(abs(slew))


def edge_jitter(white, flicker, held_a, slew, vdd):
    """Timing noise of one crossing: white variance in s^2 and flicker coefficient in s^2.

    A charge q into the node in the last half swing before the crossing moves it by q / I, with
    I the net device current into the node there (the held source's current), over a window of
    tau = (vdd / 2) / slew, so that the per-edge variance is S tau / (2 I^2) for a white current
    noise S (A^2/Hz, one-sided) and the slow timing noise is (tau / I)^2 K / f for flicker K / f.
    """
    current = abs(held_a)
    if not (current > 0 and slew > 0):
        raise NoiseError(f"a crossing with current {held_a:g} A and slew {slew:g} V/s gives no timing")
    tau = vdd / 2 / slew
    return white * tau / (2 * current ** 2), (tau / current) ** 2 * flicker


def path_jitter(results, crossings, vdd):
    """Sum over the nodes of a path of each crossing's timing noise."""
    white = flicker = 0.0
    nodes = {}
    for node, (instant, slew) in crossings.items():
        result = results[label(node)]
        w, k = split_spectrum(result["frequency"], result["columns"]["onoise_spectrum"] ** 2)
        edge_white, edge_flicker = edge_jitter(w[0], k[0], result["held_a"], slew, vdd)
        white += edge_white
        flicker += edge_flicker
        nodes[node] = dict(white_s2=edge_white, flicker_s2=edge_flicker, slew_v_per_s=slew, held_a=result["held_a"])
    return dict(white_s2=white, flicker_s2=flicker, nodes=nodes)


# measurement

def measure_ring(context, band, vctrl, carrier):
    """The ring's sensitivity, its device noise at bias points, the bias lines' noise and gains, the
    band switches' noise and gains, and the buffers' edges."""
    period = 1 / carrier
    step = period / STEPS_PER_CYCLE
    level = context.vdd / 2
    gain_start = (SETTLE_CYCLES + kick_plan()[2][-1] + 4) * period
    switch_start = gain_start + GAIN_CYCLES * period
    lines = switch_lines(band)
    stop = switch_start + (SWITCH_CYCLES * period if any(lines.values()) else 0)
    saved = OSCILLATOR_HELD + OSCILLATOR_FREE
    switch_currents = {side: "\n".join(switch_source(bias, line, switch_start) for line, bias, _ in lines[side]) for side in "np"}

    # the plain run ends with a current step into nbias and then one through each switch on the n
    # side, the kicked run with the same on pbias and the p side
    time, signals = ring_run(context, "ring_plain", band, vctrl, stop, step, saved,
                             gain_source("xvco.nbias", gain_start) + "\n" + switch_currents["n"])
    rising = timing.edge_times(time, signals["v(xvco.ring0)"], level, "rise")
    settled = rising[rising > SETTLE_CYCLES * period / 2]
    before = settled[settled < gain_start]
    if before.size < 4:
        raise NoiseError("the ring gave too few edges before the current step")
    period = float(np.median(np.diff(before[-6:])))

    # kicks at exact phases of the plain run's cycles
    first = int(np.searchsorted(settled, SETTLE_CYCLES * period))
    times, charges, phases, doubled = kick_schedule(settled, period, first)
    kicked_time, kicked = ring_run(context, "ring_kicked", band, vctrl, stop, step,
                                   RING + ["xvco.pbias"] + [line for line, _, _ in lines["p"]],
                                   kick_source(zip(times, charges), "xvco.ring0") + "\n" + gain_source("xvco.pbias", gain_start)
                                   + "\n" + switch_currents["p"])
    window = (settled[0], gain_start - period / 4)
    plain_edges = ring_edges(time, signals, level, *window)
    margin = period / (4 * STAGES)
    kicked_edges = pair_edges(plain_edges, ring_edges(kicked_time, kicked, level, window[0] - margin, window[1] + margin),
                              period / 8)
    steps = kick_steps(times, plain_edges, kicked_edges, period)
    kick_phase, h, linearity = isf(steps, charges, phases, doubled)
    if linearity > LINEARITY:
        raise NoiseError(f"a doubled kick gives {linearity:.1%} off twice the single step; the kick is too large")

    # frequency per ampere on the two current lines, both from the plain run's period before the steps
    baseline = float(np.diff(before[-GAIN_BLOCK - 1:]).mean())
    gain_n = gain_step(rising[rising < switch_start], gain_start, baseline) / GAIN_CURRENT
    kicked_rising = timing.edge_times(kicked_time, kicked["v(xvco.ring0)"], level, "rise")
    gain_p = gain_step(kicked_rising[kicked_rising < switch_start], gain_start, baseline) / GAIN_CURRENT

    # the switches' steps, read on each side's lines
    readings = {}
    for side, run_time, run_signals, run_rising in (("n", time, signals, rising), ("p", kicked_time, kicked, kicked_rising)):
        if lines[side]:
            readings[side] = (switch_step(run_rising, switch_start),
                              [line_response(run_time, run_signals[f"v({line})"] - run_signals[f"v({bias})"], run_rising,
                                             switch_start) for line, bias, _ in lines[side]])

    # bias points of one settled cycle, the last before the gain steps
    start = before[-2]
    point_phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    deck = NoiseDeck(context, "ring_noise", oscillator.circuit(context, band, vctrl), OSCILLATOR_HELD,
                     free_lines=GATE_LINES, nodeset=values_at(time, signals, start, OSCILLATOR_FREE))
    for index, phase in enumerate(point_phase):
        deck.add(f"point{index}", values_at(time, signals, start + phase * period, OSCILLATOR_HELD), "xvco.ring0", devices=True)
    middle = values_at(time, signals, start, OSCILLATOR_HELD)
    for line in ("xvco.nbias", "xvco.pbias"):
        deck.add(label(line), middle, line, free=[node for node in GATE_LINES if node not in ("xvco.nbias", "xvco.pbias")])
    for line, _, _ in lines["n"] + lines["p"]:
        deck.add("switch_" + label(line), middle, line)
        deck.add("probe_" + label(line), {**middle, line: middle[line] + SWITCH_PROBE}, line)

    # buffers and tap: the last crossing of each node before the path's rising output edge
    crossings = {}
    for output, path in list(BUFFER_PATHS.items()) + [("tap", TAP_PATH)]:
        out = timing.edge_times(time, signals[f"v({path[-1]})"], level, "rise")
        out = out[out < start][-1]
        for node in path:
            instant, slew = crossing(time, signals[f"v({node})"], level, before=out + 1e-15)
            crossings[node] = (instant, slew)
            deck.add(label(node), values_at(time, signals, instant, OSCILLATOR_HELD), node)
    results = deck.run()

    # ring device noise at each bias point, white floor and each device's flicker apart
    white, flicker, devices = [], [], None
    for index in range(BIAS_POINTS):
        result = results[f"point{index}"]
        spectra = device_spectra(result["columns"])
        if devices is None:
            devices = sorted(spectra)
        absent = np.zeros_like(result["frequency"])
        _, k = split_spectrum(result["frequency"], np.array([spectra.get(name, absent) for name in devices]))
        total_w, _ = split_spectrum(result["frequency"], result["columns"]["onoise_spectrum"] ** 2)
        white.append(float(total_w[0]))
        flicker.append(k)
    flicker = np.array(flicker).T
    kept = np.flatnonzero(flicker.max(axis=1) > 0)

    ring = dict(carrier_hz=carrier, stages=STAGES, period_s=period, band=band, vctrl_v=vctrl,
                phase=kick_phase.tolist(), isf_s_per_c=h.tolist(), kick_c=KICK_CHARGE, linearity=linearity,
                point_phase=point_phase.tolist(), white_a2_hz=white,
                flicker_a2=flicker[kept].tolist(), flicker_devices=[devices[index] for index in kept])
    bias = dict(frequency_hz=results["xvco_nbias"]["frequency"].tolist(),
                nbias_a2_hz=(results["xvco_nbias"]["columns"]["onoise_spectrum"] ** 2).tolist(),
                pbias_a2_hz=(results["xvco_pbias"]["columns"]["onoise_spectrum"] ** 2).tolist(),
                gain_nbias_hz_per_a=gain_n, gain_pbias_hz_per_a=gain_p)

    # band switches: each line's noise, on-resistance and RC, and its frequency per ampere
    switched = []
    for side, (frequency_step, responses) in readings.items():
        ohms = [switch_resistance(results[f"switch_{label(line)}"]["held_a"], results[f"probe_{label(line)}"]["held_a"])
                for line, _, _ in lines[side]]
        gains = switch_gains(frequency_step, [units for *_, units in lines[side]], [rise for rise, _, _ in responses], ohms)
        for (line, _, units), (_, integral, span), ohm, gain in zip(lines[side], responses, ohms, gains):
            switched.append(dict(line=line, units=units, ohm=ohm, gain_hz_per_a=float(gain),
                                 tau_s=line_time_constant(SWITCH_CURRENT * ohm, integral, span),
                                 a2_hz=(results[f"switch_{label(line)}"]["columns"]["onoise_spectrum"] ** 2).tolist()))
    switches = dict(frequency_hz=bias["frequency_hz"], lines=switched)
    buffers = {output: path_jitter(results, {node: crossings[node] for node in path}, context.vdd)
               for output, path in BUFFER_PATHS.items()}
    tap = path_jitter(results, {node: crossings[node] for node in TAP_PATH}, context.vdd)
    return ring, bias, switches, buffers, tap


def path_circuit(context, vctrl, carrier, reference, first_reference):
    """Divider, detector and pump with the bias cell and buffer, the tap and the reference from kit inverters."""
    period = 1 / carrier
    return f"""{context.includes(STDCELLS, ROOT / "spice/divider.spice")}
{context.temperature_line()}
vdd vdd 0 {{vdd}}
vddref vddref 0 {{vdd}}
vtap tap_source 0 pulse({{vdd}} 0 0.2n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})
rtap tap_source tap_drive 50
xtap tap tap_drive vddref 0 sg13g2_inv_1
vref ref_source 0 pulse({{vdd}} 0 {first_reference:.6e} 100p 100p {reference / 2 - 100e-12:.6e} {reference:.6e})
rref ref_source ref_drive 50
xref ref ref_drive vddref 0 sg13g2_inv_2
xbias vdd 0 vdd ib_vco ib_cp ib_ugb 0 bias
vvco ib_vco vdd 0
xdivider vdd 0 tap fb divider
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 ib_cp up upb dn dnb vdd vctrl dump cp
xugb vdd 0 ib_ugb vctrl dump ugb
vctrl vctrl 0 {vctrl:.6f}
hsense_vctrl sense_vctrl 0 vctrl 1
cw_tap tap 0 8f
cw_fb fb 0 8f
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_dump dump 0 6f"""


def measure_path(context, vctrl, carrier, reference):
    """Edge noise of the divider and detector paths, and the pump's output noise with both sources on.

    The reference period is `reference`; the run holds one whole period after the first edge.
    """
    first_reference = 2e-9
    stop = first_reference + reference + 2e-9
    step = 1 / (carrier * STEPS_PER_CYCLE)
    circuit = path_circuit(context, vctrl, carrier, reference, first_reference)
    saved = PATH_HELD + PATH_FREE
    run(context, "path", f"""* teamclock divider, detector and pump noise run at {context.corner}
{circuit}
.ic v(xdivider.d1)=0 v(xdivider.d2)=0 v(xdivider.d3)=0 v(fb)={context.vdd} v(up)=0 v(dn)=0
{transient(step, stop, "path.dat", saved)}""")
    time, signals = timing.read_waveforms(context.folder / "path.dat")
    level = context.vdd / 2

    fb_edges = timing.edge_times(time, signals["v(fb)"], level, "rise")
    ref_edges = timing.edge_times(time, signals["v(ref)"], level, "rise")
    fb_edges, ref_edges = fb_edges[fb_edges > reference / 4], ref_edges[ref_edges > reference / 4]
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise NoiseError("the path run gave no feedback or reference edge after the divider started")
    fb_edge, ref_edge = fb_edges[-1], ref_edges[-1]

    crossings = {}
    for node in DIVIDER_PATH:
        crossings[node] = crossing(time, signals[f"v({node})"], level, before=fb_edge + 1e-15)
    for node in FB_PATH:
        crossings[node] = crossing(time, signals[f"v({node})"], level, after=fb_edge - 1e-15)
    for node in REF_PATH:
        crossings[node] = crossing(time, signals[f"v({node})"], level, after=ref_edge - 1e-15)

    deck = NoiseDeck(context, "path_noise", circuit, PATH_HELD, nodeset=values_at(time, signals, fb_edge, PATH_FREE))
    for node, (instant, _) in crossings.items():
        deck.add(label(node), values_at(time, signals, instant, PATH_HELD), node)
    on = values_at(time, signals, fb_edge, PATH_HELD)
    on.update({node: context.vdd * value for node, value in PUMP_ON.items()})
    deck.add("pump_on", on, "vctrl", source="vctrl")
    results = deck.run()

    divider = path_jitter(results, {node: crossings[node] for node in DIVIDER_PATH}, context.vdd)
    feedback = path_jitter(results, {node: crossings[node] for node in FB_PATH}, context.vdd)
    reference_path = path_jitter(results, {node: crossings[node] for node in REF_PATH}, context.vdd)
    pump = dict(frequency_hz=results["pump_on"]["frequency"].tolist(),
                on_a2_hz=(results["pump_on"]["columns"]["onoise_spectrum"] ** 2).tolist())
    return divider, feedback, reference_path, pump


def worst_path(paths):
    """The path whose edges carry the most white timing noise."""
    return max(paths, key=lambda name: paths[name]["white_s2"])


def measure(context, parameters):
    """Every noise source of the locked loop at the corner, from short runs on the corner's netlist."""
    band, vctrl = linear.lock_point(parameters)
    carrier = parameters.reference_hz * parameters.divide
    ring, bias, switches, buffers, tap = measure_ring(context, band, vctrl, carrier)
    divider, feedback, reference_path, pump = measure_path(context, vctrl, carrier, parameters.period_s)
    pump["duty"] = parameters.reset_pulse_s * parameters.reference_hz
    edges = dict(white_s2=divider["white_s2"] + tap["white_s2"] + feedback["white_s2"] + reference_path["white_s2"],
                 flicker_s2=divider["flicker_s2"] + tap["flicker_s2"] + feedback["flicker_s2"] + reference_path["flicker_s2"],
                 rate_hz=parameters.reference_hz,
                 parts=dict(tap=tap, divider=divider, feedback=feedback, reference=reference_path))
    worst = worst_path(buffers)
    return dict(corner=context.corner, folder=str(context.folder), band=band, vctrl_v=vctrl, carrier_hz=carrier,
                ring=ring, bias=bias, switches=switches, pump=pump,
                resistor=dict(r_ohm=parameters.r_ohm, temperature_k=corner_temperature(context) + 273.15),
                divider=edges,
                buffers=dict(white_s2=buffers[worst]["white_s2"], flicker_s2=buffers[worst]["flicker_s2"],
                             rate_hz=carrier, worst=worst, paths=buffers))


# through the closed loop

def loglog(frequency, points, values):
    """A spectrum given at `points`, read at `frequency` by interpolation in log-log."""
    points, values = np.asarray(points, float), np.asarray(values, float)
    if points.ndim != 1 or points.size < 2 or values.shape != points.shape or np.any(np.diff(points) <= 0):
        raise NoiseError("a spectrum needs two or more increasing frequencies and one value at each")
    if np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise NoiseError("a spectrum holds a value that is not positive and finite")
    return np.exp(np.interp(np.log(frequency), np.log(points), np.log(values)))


def edge_psd(source, frequency):
    """One-sided PSD in s^2/Hz of an edge's timing noise: white 2 sigma^2 / rate plus flicker K / f."""
    return 2 * source["white_s2"] / source["rate_hz"] + source["flicker_s2"] / np.asarray(frequency, float)


def bias_psd(bias, frequency):
    """Free-running phase noise from the current lines: S_phi = (Kn^2 Sn + Kp^2 Sp) / f^2."""
    points = bias["frequency_hz"]
    frequency_noise = (bias["gain_nbias_hz_per_a"] ** 2 * loglog(frequency, points, bias["nbias_a2_hz"])
                       + bias["gain_pbias_hz_per_a"] ** 2 * loglog(frequency, points, bias["pbias_a2_hz"]))
    return frequency_noise / np.asarray(frequency, float) ** 2


def switch_psd(switches, frequency):
    """Free-running phase noise from the band switches: S_phi = sum over the lines that are on of K^2 S / f^2."""
    frequency = np.asarray(frequency, float)
    frequency_noise = np.zeros_like(frequency)
    for line in switches["lines"]:
        frequency_noise = frequency_noise + line["gain_hz_per_a"] ** 2 * loglog(frequency, switches["frequency_hz"], line["a2_hz"])
    return frequency_noise / frequency ** 2


def switch_figures(switches):
    """The largest on-resistance and the slowest line of the switches that are on, for information."""
    lines = switches["lines"]
    if not lines:
        return {}
    return dict(band_switch_kohm=max(line["ohm"] for line in lines) / 1e3,
                switch_line_ns=max(line["tau_s"] for line in lines) * 1e9)


def pump_psd(pump, frequency):
    """Average output current noise: d W + d^2 K / f for an on-state noise W + K / f and a duty d.

    The sources' own white noise reaches the output only while both are on, and their flicker,
    slow beside the reference period, is sampled as d times its value.
    """
    white, flicker = split_spectrum(pump["frequency_hz"], pump["on_a2_hz"])
    duty = pump["duty"]
    return duty * white[0] + duty ** 2 * flicker[0] / np.asarray(frequency, float)


def output_psd(parameters, sources, frequency):
    """One-sided phase noise S_phi (rad^2/Hz) at the output from each source, and the free ring's.

    The ring, the current lines and the band switches pass the loop's high-pass, the pump's
    current and the filter resistor's voltage pass their own transfers, and an edge's timing noise
    x (s) at the detector is 2 pi f_ref x radians of reference phase, which reaches the output
    through N G / (1 + G).
    """
    frequency = np.asarray(frequency, float)
    loop = linear.LinearLoop.from_parameters(parameters, sources["band"], sources["vctrl_v"])
    oscillator_path = np.abs(loop.oscillator(frequency)) ** 2
    edge_path = np.abs(loop.reference(frequency) * 2 * np.pi * parameters.reference_hz) ** 2
    resistor = sources["resistor"]

    white, flicker = ring_psd(sources["ring"], frequency)
    free = white + flicker
    return dict(
        ring=free * oscillator_path,
        bias=bias_psd(sources["bias"], frequency) * oscillator_path,
        switches=switch_psd(sources["switches"], frequency) * oscillator_path,
        pump=pump_psd(sources["pump"], frequency) * np.abs(loop.pump(frequency)) ** 2,
        resistor=4 * BOLTZMANN * resistor["temperature_k"] * resistor["r_ohm"] * np.abs(loop.resistor(frequency)) ** 2,
        divider=edge_psd(sources["divider"], frequency) * edge_path,
        buffers=(2 * np.pi * sources["carrier_hz"]) ** 2 * edge_psd(sources["buffers"], frequency),
    ), free


def integrated_jitter(frequency, psd, carrier):
    """rms jitter in s of a one-sided phase noise S_phi (rad^2/Hz): sqrt(integral of S_phi df) / (2 pi f0)."""
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    if frequency.ndim != 1 or frequency.size < 2 or psd.shape != frequency.shape or np.any(np.diff(frequency) <= 0):
        raise NoiseError("integration needs two or more increasing frequencies and one density at each")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise NoiseError("a phase noise density is negative or not finite")
    return float(np.sqrt(np.sum((psd[1:] + psd[:-1]) / 2 * np.diff(frequency)))) / (2 * np.pi * carrier)


def root_sum_square(values):
    values = np.asarray(list(values), float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise NoiseError("a root-sum-square needs one or more finite, non-negative terms")
    return float(np.sqrt(np.sum(values ** 2)))


def dbc(psd):
    """Single-sideband phase noise L = S_phi / 2 in dBc/Hz; a source that is absent (no switch on) gives -inf."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(psd, float) / 2)


def check_sources(sources):
    if not isinstance(sources, dict):
        raise NoiseError("the noise sources must be a record")
    missing = [name for name in (*SOURCES, "band", "vctrl_v", "carrier_hz") if name not in sources]
    if missing:
        raise NoiseError(f"the noise sources lack {', '.join(missing)}")


def jitter(parameters, sources, folder=None, points=600):
    """Integrated jitter from 10 kHz to 15.6 MHz at the output, every source's share and its phase
    noise at 1 MHz, from the model's loop and the measured sources; the reference is left out.

    The spectra go to noise.json in `folder`, or else in the folder where the sources were
    measured, for the datasheet plot.
    """
    check_sources(sources)
    folder = folder or sources.get("folder")
    frequency = np.geomspace(*BAND_HZ, points)
    carrier = sources["carrier_hz"]
    try:
        spectra, free = output_psd(parameters, sources, frequency)
        at_offset, free_at_offset = output_psd(parameters, sources, np.array([OFFSET_HZ]))
    except (KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"the noise sources are garbled: {error!r}") from None

    figures = {}
    shares = {name: integrated_jitter(frequency, spectra[name], carrier) for name in SOURCES}
    figures["jitter_ps"] = root_sum_square(shares.values()) * 1e12
    for name in SOURCES:
        figures[f"jitter_{name}_ps"] = shares[name] * 1e12
    for name in SOURCES:
        figures[f"pn_{name}_dbc_hz"] = float(dbc(at_offset[name])[0])
    figures["pn_total_dbc_hz"] = float(dbc(sum(at_offset.values()))[0])
    figures["pn_ring_free_dbc_hz"] = float(dbc(free_at_offset)[0])

    if folder is not None:
        record = dict(corner=sources.get("corner"), carrier_hz=carrier, frequency_hz=frequency.tolist(),
                      dbc_hz={name: dbc(spectra[name]).tolist() for name in SOURCES},
                      total_dbc_hz=dbc(sum(spectra.values())).tolist(), ring_free_dbc_hz=dbc(free).tolist(),
                      figures=figures)
        Path(folder, "noise.json").write_text(json.dumps(record) + "\n")
    return figures


def main():
    import sys

    from teamclock.ngspice import Context
    from teamclock.parameters import Parameters

    if len(sys.argv) != 2:
        raise NoiseError("usage: python3 -m teamclock.noise PARAMETERS.json")
    context = Context.from_environment()
    parameters = Parameters.load(sys.argv[1])
    sources = measure(context, parameters)
    (context.folder / "noise_sources.json").write_text(json.dumps(sources, default=float) + "\n")
    for name, value in jitter(parameters, sources, context.folder).items():
        figure(name, value)
    for name, value in switch_figures(sources["switches"]).items():
        figure(name, value)


if __name__ == "__main__":
    command(main, "noise")
