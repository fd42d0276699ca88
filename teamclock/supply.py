"""Supply noise at vdd, turned into output jitter through the ring's pushing.

With Kp the pushing (Hz/V) from two runs at supplies v_low and v_high, and white supply noise of
v_rms from f_a to f_b:

    Kp = (f_high - f_low) / (v_high - v_low)
    S_v = v_rms^2 / (f_b - f_a)                     one-sided, V^2/Hz
    S_phi(f) = Kp^2 S_v / f^2                       free-running ring, rad^2/Hz
    sigma = sqrt(integral of S_phi |1/(1 + G)|^2 df) / (2 pi f0)

where the integral runs over the jitter band, and over the noise band where that is narrower.

With the ring on the regulated rail, vdd reaches the ring's frequency along several paths at once:
through the regulator to vreg, through the bias cell and the V-to-I to the starving lines nbias and
pbias, and directly through the load of the phase buffers and taps on the ring's nodes. With S_k the
ring's static sensitivity to node k (Hz/V, the other nodes held) and H_k(f) the transfer from vdd
to node k (.ac), the pushing becomes a transfer of its own:

    Kp(f) = S_vdd + sum over k of S_k H_k(f)

and the paths, being correlated, add before the square.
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
    """Free-running phase noise S_phi = |Kp|^2 S_v / f^2 in rad^2/Hz; kp is a number or a transfer of frequency."""
    frequency = np.asarray(frequency, float)
    if callable(kp):
        magnitude = np.abs(np.asarray(kp(frequency), complex))
        if magnitude.shape != frequency.shape or not np.all(np.isfinite(magnitude)):
            raise SupplyError("the pushing gives no finite value at every frequency")
    else:
        magnitude = abs(finite(kp, "the pushing"))
    return magnitude ** 2 * density_v2_hz / frequency ** 2


def jitter(kp, carrier, highpass, rms=NOISE_RMS_V, band=NOISE_BAND_HZ, points=600):
    """rms output jitter in s from supply noise, through the loop's high-pass 1/(1 + G).

    kp is the pushing in Hz/V, a number or a transfer of frequency (path_pushing). highpass gives the closed-loop transfer of the oscillator's own phase at an array of
    frequencies (LinearLoop.oscillator).
    """
    carrier = finite(carrier, "the carrier")
    if not callable(kp):
        finite(kp, "the pushing")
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


# paths from vdd to the ring's frequency

PATHS = ("vreg", "nbias", "pbias")
LINES = {"nbias": "xvco.nbias", "pbias": "xvco.pbias"}
# half spans of the sensitivity runs: 10 mV on the rails, 5 mV on the lines, whose step in the ring's
# current is about twice as large for the same volts
SPANS = {"vdd": 0.01, "vreg": 0.01, "nbias": 0.005, "pbias": 0.005}


def sensitivity(low, high, span):
    """S = (f_high - f_low) / (2 span) in Hz/V, from runs at the node's value -span and +span."""
    low, high, span = finite(low, "a run's frequency"), finite(high, "a run's frequency"), finite(span, "the span")
    if min(low, high) <= 0 or span <= 0:
        raise SupplyError("a sensitivity needs two positive frequencies and a positive span")
    return (high - low) / (2 * span)


def transfer_table(frequency, columns):
    """Transfers H_k(f) per volt of vdd from .ac columns named re_NODE and im_NODE, as complex arrays."""
    frequency = np.asarray(frequency, float)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SupplyError("the transfers need two or more rising positive frequencies")
    table = {}
    for path in PATHS:
        parts = [columns.get(f"{part}_{path}") for part in ("re", "im")]
        if any(part is None for part in parts):
            raise SupplyError(f"the .ac run gives no transfer to {path}")
        values = np.asarray(parts[0], float) + 1j * np.asarray(parts[1], float)
        if values.shape != frequency.shape or not np.all(np.isfinite(values)):
            raise SupplyError(f"the transfer to {path} is not finite at every frequency")
        table[path] = values
    return frequency, table


def interpolate(frequency, values, at):
    """A complex transfer at other frequencies, linear in log frequency, held beyond both ends."""
    grid = np.log(frequency)
    points = np.log(np.clip(np.asarray(at, float), frequency[0], frequency[-1]))
    return np.interp(points, grid, values.real) + 1j * np.interp(points, grid, values.imag)


def path_pushing(sensitivities, frequency, table, paths=None):
    """Kp(f) as a transfer: S_vdd plus S_k H_k(f) for each path k in paths (every path by default)."""
    missing = [name for name in ("vdd", *PATHS) if name not in sensitivities]
    if missing:
        raise SupplyError(f"no sensitivity to {', '.join(missing)}")
    chosen = ("vdd", *PATHS) if paths is None else tuple(paths)
    unknown = [name for name in chosen if name not in ("vdd", *PATHS)]
    if unknown:
        raise SupplyError(f"no path {', '.join(unknown)}")
    gains = {name: finite(sensitivities[name], f"the sensitivity to {name}") for name in chosen}

    def kp(at):
        at = np.asarray(at, float)
        total = np.full(at.shape, gains.get("vdd", 0.0), complex)
        for path in chosen:
            if path != "vdd":
                total = total + gains[path] * interpolate(frequency, table[path], at)
        return total
    return kp


def held_lines(values):
    """A bench source on each starving line, named after the line, at the values given."""
    return "\n".join(f"vhold_{name} {LINES[name]} 0 dc {values[name]:.6f}" for name in LINES)


# runs at the lock band

FREE_CYCLES = 12
AC_SWEEP = "dec 20 1e4 1e8"
WATCHED = ("vreg", *LINES.values())


def cycle_means(time, signals, edges, nodes):
    """Mean of each node over the whole cycles between the first and last of the rising edges given."""
    if len(edges) < 2:
        raise SupplyError("fewer than two rising edges to average the lines over")
    inside = (time >= edges[0]) & (time <= edges[-1])
    span = edges[-1] - edges[0]
    means = {}
    for node in nodes:
        column = signals.get(f"v({node})")
        if column is None:
            raise SupplyError(f"the run gives no waveform of {node}")
        values, times = column[inside], time[inside]
        means[node] = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / span)
    return means


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                      *lines, ".endc", ".end", ""])


def free_run(context, band, vctrl, guess):
    """The ring on its regulator at the lock band: its frequency and the cycle means of vreg and the lines."""
    from teamclock import measure, oscillator
    from teamclock.ngspice import TRANSIENT_OPTIONS, run

    step = 1 / guess / oscillator.SUPPLY_STEPS
    stop = oscillator.SETTLE + FREE_CYCLES / guess
    nodes = " ".join(f"v({node})" for node in ("ph0", *WATCHED))
    text = f"""* teamclock ring on its regulator, band {band}
{oscillator.circuit(context, band, vctrl)}
{oscillator.kick(context, "xvco", ("q", "q2"))}
{TRANSIENT_OPTIONS}
""" + control([f"tran {step:.4g} {stop:.4g}", f"wrdata supply_free.dat {nodes}"])
    run(context, "supply_free", text)
    time, signals = measure.read_waveforms(context.folder / "supply_free.dat")
    edges = measure.edge_times(time, signals["v(ph0)"], context.vdd / 2, "rise")
    edges = edges[edges > oscillator.SETTLE]
    if len(edges) < 5:
        raise SupplyError(f"the ring on its regulator gave {len(edges)} edges, too few")
    means = cycle_means(time, signals, edges[2:], WATCHED)
    return measure.frequency(edges[2:]), means


def held_runs(context, band, vctrl, guess, means):
    """Sensitivities in Hz/V to vdd, vreg, nbias and pbias, each with the other three held by bench sources.

    vreg comes from a bench supply at its mean on the regulator and the lines from sources at their
    cycle means, so that each run moves one node alone. Each node's pair of runs is a deck of its own,
    the four side by side. Returns the sensitivities and the held ring's frequency at the means.
    """
    from teamclock import measure, oscillator
    from teamclock.ngspice import TRANSIENT_OPTIONS, run, side_by_side

    values = {"vdd": context.vdd, "vreg": means["vreg"], **{name: means[line] for name, line in LINES.items()}}
    sources = {"vdd": "vdd", "vreg": "vregulated", **{name: f"vhold_{name}" for name in LINES}}
    step = 1 / guess / oscillator.SUPPLY_STEPS
    stop = oscillator.SETTLE + oscillator.CYCLES / guess

    def pair(name, centre):
        def task(inner):
            runs = ([("centre", 0.0)] if centre else []) + [("low", -SPANS[name]), ("high", SPANS[name])]
            lines = []
            for tag, offset in runs:
                lines += [f"alter {sources[name]} dc={values[name] + offset:.6f}", f"tran {step:.4g} {stop:.4g}",
                          f"wrdata supply_{name}_{tag}.dat v(ph0)", "destroy all"]
            text = f"""* teamclock ring with vreg and its starving lines held, {name} moved, band {band}
{oscillator.circuit(inner, band, vctrl, vreg=values["vreg"])}
{held_lines(values)}
{oscillator.kick(inner, "xvco", ("q", "q2"))}
{TRANSIENT_OPTIONS}
""" + control(lines)
            run(inner, f"supply_{name}", text)
            found = {}
            for tag, _ in runs:
                time, signals = measure.read_waveforms(inner.folder / f"supply_{name}_{tag}.dat")
                found[tag] = oscillator.ring_frequency(time, signals, context.vdd, f"supply_{name}_{tag}")
            return found
        return task

    results = side_by_side(context, [(f"held_{name}", pair(name, index == 0)) for index, name in enumerate(SPANS)])
    sensitivities = {name: sensitivity(found["low"], found["high"], SPANS[name]) for name, found in zip(SPANS, results)}
    return sensitivities, results[0]["centre"]


def transfers(context, band, vctrl):
    """H_k(f) from vdd to vreg and to the starving lines, at the ring's operating point in an .ac run.

    The ring sits at its metastable point, where the starving devices carry about the current of the
    running ring, so the regulator and the bias lines see about their running load.
    """
    from teamclock import measure, oscillator
    from teamclock.ngspice import run

    circuit = oscillator.circuit(context, band, vctrl)
    supply_line = "vdd vdd 0 {vdd}\n"
    if circuit.count(supply_line) != 1:
        raise SupplyError("the vco's circuit has no single vdd source to drive")
    circuit = circuit.replace(supply_line, "vdd vdd 0 dc {vdd} ac 1\n")
    names = {"vreg": "vreg", **LINES}
    lets = [f"let {part}_{path} = {function}(v({node}))"
            for path, node in names.items() for part, function in (("re", "real"), ("im", "imag"))]
    columns = " ".join(f"{part}_{path}" for path in names for part in ("re", "im"))
    text = f"""* teamclock transfers from vdd to the ring's supply and lines, band {band}
{circuit}
""" + control([f"ac {AC_SWEEP}", *lets, f"wrdata supply_ac.dat {columns}"])
    run(context, "supply_ac", text)
    frequency, columns = measure.read_waveforms(context.folder / "supply_ac.dat", "frequency")
    return transfer_table(frequency, columns)
