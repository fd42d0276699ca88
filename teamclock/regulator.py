"""Regulator bench: reg fed by the bias cell, vdd through its package, the ring as a current with its own capacitance."""

import math
import re
import sys

import numpy as np

from teamclock import measure
from teamclock.blocks import CONTROL
from teamclock.measure import MeasurementError
from teamclock.ngspice import Context, command, cpu_minutes, figure, run, side_by_side

# the ring draws (6 + band) units: band 0 at 0.35 V, the lock band near 500 MHz, band 15 at 0.80 V at slow
# the ring's draw from vreg in band 0 at 0.35 V, the band nearest 500 MHz at 0.575 V and band 15 at
# 0.80 V (extracted vco on a bench supply, runs recorded in the vco's design failures); a corner not
# listed (the crossings) takes the smallest and largest of all three
DRAWS = {"tt": (3.43e-3, 4.29e-3, 5.60e-3), "slow": (2.91e-3, 3.89e-3, 4.48e-3), "fast": (4.10e-3, 4.90e-3, 7.02e-3)}
WIDEST = (2.91e-3, 4.29e-3, 7.02e-3)
LOCK_BAND = 8
STEP_BAND = 12
# vreg follows vdd at this ratio at dc, through the reference divider
RATIO = 0.875

# the elements through which feedback leaves vreg
FEEDBACK = {"rppd", "cap_cmim"}

FREQUENCIES = {"1mhz": 1e6, "4mhz": 4e6, "15p6mhz": 15.6e6}
PERIOD = 32e-9

# dropout: vdd swept down with the largest current until vreg has fallen this far
DROPOUT_FALL = 10e-3
DROPOUT_STOP = 0.9
# the sweep starts above the corner's vdd, so that it passes 1.14 V at the pin at slow too
DROPOUT_ABOVE = 0.05
HEADROOM_SUPPLY = 1.14

# recovery: a band step at STEP_AT and back at BACK_AT, each judged against the last FINAL of its span
STEP_AT = 1e-6
BACK_AT = 2.5e-6
RECOVERY_STOP = 4e-6
RECOVERY_BAND = 2e-3
EDGE = 1e-9
FINAL = 100e-9

# settling from en: the bias cell starts with it
ENABLE_AT = 50e-9
SETTLE_STOP = 3e-6
SETTLE_BAND = 5e-3

# package and grid of the analog supply
SUPPLY = """vsupply{tag} supply{tag} 0 dc {{vdd}}{ac}
rpackage{tag} supply{tag} package{tag} 1
lpackage{tag} package{tag} vdd{tag} 1n"""

# the ring's own device capacitance, about 20 pF behind a few ohms of rppd; below 0.5 V its current
# falls with vreg, as a starved ring's does, so that the start-up run begins from a real load
RING = """vsense_ring{tag} vreg{tag} draw{tag} 0
bring{tag} draw{tag} 0 i = {current:.6g}*min(1, max(v(vreg{tag}), 0)/0.5)
xrring{tag} vreg{tag} ring{tag} 0 rppd w=20e-6 l=0.5e-6 b=0 m=1
xcring{tag} ring{tag} 0 cap_cmim w={side:.4g} l={side:.4g} m=1"""
RING_SIDE = 115e-6

# the rejection and loop runs give the ring only its switched capacitance over a cycle, about 10 pF,
# so that the decoupling they judge is the cell's own
RING_SMALL_SIGNAL_SIDE = 81e-6

CELLS = """vsense_vdd{tag} vdd{tag} vddreg{tag} 0
vsense_ib{tag} ib{tag} ib_reg{tag} 0
xbias{tag} vdd{tag} 0 {enable} ib_vco{tag} ib_cp{tag} ib_ugb{tag} ib_reg{tag} bias
vvco{tag} ib_vco{tag} 0 0
vcp{tag} ib_cp{tag} 0 0
vugb{tag} ib_ugb{tag} 0 0"""


def supply(tag="", ac=False):
    return SUPPLY.format(tag=tag, ac=" ac 1" if ac else "")


def cells(tag="", enable=None):
    return CELLS.format(tag=tag, enable=enable or f"vdd{tag}")


def ring(current, tag="", side=RING_SIDE):
    return RING.format(tag=tag, current=current, side=side)


def open_loop_cell(netlist):
    """The reg subcircuit as reg_open, every rppd or cap_cmim from vreg to a node other than vss moved to a port of its own.

    The loop is broken where the feedback leaves vreg, at each resistor or capacitor that joins vreg
    to another node of the cell (the sense divider and its lead capacitor), so that the bench can
    drive the sense node through a large capacitor and feed it vreg's DC through a large inductor.
    """
    found = re.search(r"(?ims)^\.subckt\s+reg\s+(.*?)$(.*?)^\.ends\b", netlist)
    if not found:
        raise MeasurementError("the netlist holds no subcircuit reg")
    ports, body = found.group(1).split(), found.group(2)
    if "vreg" not in ports:
        raise MeasurementError("reg has no vreg port")
    lines, moved = [], 0
    for line in body.splitlines():
        words = line.split()
        models = {word.lower() for word in words[3:5]}
        if words and words[0][0] in "xX" and models & FEEDBACK and "vreg" in words[1:3] and "vss" not in words[1:3]:
            words[words.index("vreg", 1)] = "sense"
            line, moved = " ".join(words), moved + 1
        lines.append(line)
    if moved == 0:
        raise MeasurementError("no resistor or capacitor on vreg in reg to break the loop at")
    return "\n".join([f".subckt reg_open {' '.join(ports)} sense", *lines, ".ends reg_open"]) + "\n"


def small_signal_deck(context, current, save, cell):
    """vdd to vreg at the block's pins, and the loop gain of a second copy broken at its sense resistor."""
    return f"""* teamclock regulator at {1e3 * current:g} mA, supply rejection and loop gain at {context.corner}
{context.includes(cell)}
{context.temperature_line()}
{supply(ac=True)}
{cells()}
xreg vddreg 0 vdd ib vreg reg
{ring(current, side=RING_SMALL_SIGNAL_SIDE)}
{supply("_open")}
{cells("_open")}
xreg_open vddreg_open 0 vdd_open ib_open vreg_open sense reg_open
lbreak vreg_open sense 1e6
cbreak sense drive 1
vdrive drive 0 dc 0 ac 1
{ring(current, "_open", RING_SMALL_SIGNAL_SIDE)}
""" + CONTROL.format(analyses=f"""dc vsupply {context.vdd - 1e-3:g} {context.vdd:g} 1m
let iload = i(vsense_ring)
wrdata {save}_op.dat v(vreg) v(vddreg) i(vsense_vdd) i(vsense_ib) iload
ac dec 40 1e4 1e9
let pin_re = real(v(vddreg))
let pin_im = imag(v(vddreg))
let out_re = real(v(vreg))
let out_im = imag(v(vreg))
let loop = -v(vreg_open)/v(sense)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata {save}_ac.dat pin_re pin_im out_re out_im loop_re loop_im""")


def currents(corner):
    """The ring's smallest, lock-band and largest draw at the corner, by name."""
    return dict(zip(("smallest", "lock", "largest"), DRAWS.get(corner, WIDEST)))


def dropout_deck(context, save):
    return f"""* teamclock regulator dropout with the largest current at {context.corner}
{context.includes()}
{context.temperature_line()}
{supply()}
{cells()}
xreg vddreg 0 vdd ib vreg reg
{ring(currents(context.corner)["largest"])}
""" + CONTROL.format(analyses=f"""dc vsupply {DROPOUT_STOP} {context.vdd + DROPOUT_ABOVE:g} 2m
wrdata {save} v(vddreg) v(vreg)""")


def recovery_deck(context, save):
    """The lock band's current stepped to band 12's and back, with 1 ns edges."""
    low = currents(context.corner)["lock"]
    high = low * (6 + STEP_BAND) / (6 + LOCK_BAND)
    points = [(0, low), (STEP_AT, low), (STEP_AT + EDGE, high), (BACK_AT, high), (BACK_AT + EDGE, low)]
    wave = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"""* teamclock regulator after a band step at {context.corner}
{context.includes()}
{context.temperature_line()}
{supply()}
{cells()}
xreg vddreg 0 vdd ib vreg reg
iring vreg 0 pwl({wave})
xrring vreg ring 0 rppd w=20e-6 l=0.5e-6 b=0 m=1
xcring ring 0 cap_cmim w={RING_SIDE:.4g} l={RING_SIDE:.4g} m=1
""" + CONTROL.format(analyses=f"""tran 1n {RECOVERY_STOP:.6g} 0 2n
wrdata {save} v(vreg)""")


def settle_deck(context, save):
    """bias_en rising with a 1 ns edge through 50 Ohm into the bias cell and reg, the ring at its lock current."""
    return f"""* teamclock regulator from en at {context.corner}
{context.includes()}
{context.temperature_line()}
{supply()}
venable enable_source 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + EDGE:.6g} {{vdd}})
renable enable_source en 50
{cells(enable="en")}
xreg vddreg 0 en ib vreg reg
{ring(currents(context.corner)["lock"])}
""" + CONTROL.format(analyses=f"""tran 1n {SETTLE_STOP:.6g} 0 2n
wrdata {save} v(vreg) v(en)""")


def _finite(*arrays):
    for array in arrays:
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise MeasurementError("empty or not finite input")


def rejection_db(frequency, vout, vin, at):
    """-20 log10 |vout / vin| at the frequency `at`, interpolated in log frequency."""
    frequency = np.asarray(frequency, float)
    ratio = np.asarray(vout, complex) / np.asarray(vin, complex)
    _finite(frequency, ratio)
    if frequency.ndim != 1 or frequency.shape != ratio.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise and match the transfer's length")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the run's {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(-np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(np.abs(ratio))))


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain that starts above 1 and falls through it once."""
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    _finite(frequency, gain)
    if frequency.shape != gain.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise and match the gain's length")
    magnitude = 20 * np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise MeasurementError("the loop gain starts below 1")
    below = np.flatnonzero(magnitude <= 0)
    if below.size == 0:
        raise MeasurementError("the loop gain never falls to 1")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    crossing = 10 ** (np.log10(frequency[index - 1]) + share * np.log10(frequency[index] / frequency[index - 1]))
    at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(crossing), float(180 + at)


def settle_cycles(time, signal, start, band, period=PERIOD, final=FINAL, stop=None):
    """Whole reference cycles after `start` until signal stays within `band` of its final value.

    The final value is the mean over the last `final` seconds before `stop` (the record's end by
    default). A signal that leaves the band within that last stretch, or drifts there by more than
    a quarter of the band, has not settled, which fails.
    """
    time, signal = measure._trace(time, signal)
    stop = time[-1] if stop is None else stop
    if not (time[0] <= start < stop - final and stop <= time[-1]):
        raise MeasurementError(f"{start:.4g} to {stop:.4g} s does not fit the record with {final:.4g} s to spare")
    span = (time >= start) & (time <= stop)
    tail = span & (time >= stop - final)
    settled = float(signal[tail].mean())
    drift = abs(float(np.interp(stop, time, signal) - np.interp(stop - final, time, signal)))
    if drift > band / 4:
        raise MeasurementError(f"the signal still drifts {1e3 * drift:.3g} mV over the last {1e9 * final:.3g} ns")
    outside = np.flatnonzero(span & (np.abs(signal - settled) > band))
    if outside.size == 0:
        return 0, settled
    last = time[outside[-1]]
    if last >= stop - final:
        raise MeasurementError(f"the signal is still {1e3 * abs(signal[outside[-1]] - settled):.3g} mV from its final value at {last:.4g} s")
    return math.ceil((last - start) / period), settled


def dropout_mv(vdd, vreg, fall=DROPOUT_FALL):
    """vdd - vreg where vreg has first fallen `fall` below its regulated value, in mV.

    The regulated value follows vdd in proportion from the sweep's start, as the reference divider
    makes it. Returns the dropout and vreg at HEADROOM_SUPPLY.
    """
    vdd, vreg = np.asarray(vdd, float), np.asarray(vreg, float)
    _finite(vdd, vreg)
    if vdd.shape != vreg.shape or vdd.size < 2 or np.any(np.diff(vdd) >= 0):
        raise MeasurementError("the sweep must run down in vdd, with vreg beside each point")
    if not vdd[-1] <= HEADROOM_SUPPLY <= vdd[0]:
        raise MeasurementError(f"the sweep does not pass {HEADROOM_SUPPLY:g} V")
    short = vreg[0] * vdd / vdd[0] - fall - vreg
    below = np.flatnonzero(short > 0)
    if below.size == 0:
        raise MeasurementError(f"vreg never fell {1e3 * fall:g} mV below its regulated value within the sweep")
    index = below[0]
    share = -short[index - 1] / (short[index] - short[index - 1])
    supply_at = vdd[index - 1] + share * (vdd[index] - vdd[index - 1])
    vreg_at = vreg[index - 1] + share * (vreg[index] - vreg[index - 1])
    return 1e3 * (supply_at - vreg_at), float(np.interp(HEADROOM_SUPPLY, vdd[::-1], vreg[::-1]))


def farthest(values, nominal=RATIO):
    """The value farthest from nominal, either side."""
    values = np.asarray(list(values), float)
    _finite(values)
    return float(values[np.argmax(np.abs(values - nominal))])


def worst(figures):
    """The smallest of a {name: value} mapping, with its name."""
    if not figures:
        raise MeasurementError("nothing to pick the worst of")
    values = {name: float(value) for name, value in figures.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError("a figure is not finite")
    name = min(values, key=values.get)
    return name, values[name]


def read_small_signal(stem):
    """Operating point and the ac table of one small-signal run."""
    _, point = measure.read_waveforms(f"{stem}_op.dat", "v-sweep")
    frequency, columns = measure.read_waveforms(f"{stem}_ac.dat", "frequency")
    names = ("v(vreg)", "v(vddreg)", "i(vsense_vdd)", "i(vsense_ib)", "iload")
    missing = [name for name in names if name not in point]
    missing += [name for name in ("pin_re", "pin_im", "out_re", "out_im", "loop_re", "loop_im") if name not in columns]
    if missing:
        raise MeasurementError(f"{stem}: {', '.join(missing)} missing")
    operating = {name: float(point[name][-1]) for name in names}
    pin = columns["pin_re"] + 1j * columns["pin_im"]
    out = columns["out_re"] + 1j * columns["out_im"]
    loop = columns["loop_re"] + 1j * columns["loop_im"]
    return operating, frequency, pin, out, loop


def small_signal(context, name, current, cell):
    stem = context.folder / name
    run(context, name, small_signal_deck(context, current, stem.name, cell))
    operating, frequency, pin, out, loop = read_small_signal(stem)
    rejection = {key: rejection_db(frequency, out, pin, at) for key, at in FREQUENCIES.items()}
    try:
        crossing, margin = phase_margin(frequency, loop)
    except MeasurementError as error:
        crossing, margin = None, error
    quiescent = operating["i(vsense_vdd)"] - operating["iload"]
    return dict(vreg=operating["v(vreg)"], vdd=operating["v(vddreg)"], quiescent=quiescent, ib=operating["i(vsense_ib)"],
                rejection=rejection, crossing=crossing, margin=margin)


def main():
    context = Context.from_environment()
    context.sample()
    cell = context.folder / "reg_open.spice"
    cell.write_text(open_loop_cell(context.netlist.read_text()))

    def point(name, current):
        return lambda inner: small_signal(inner, name, current, cell)

    def sweep(inner):
        run(inner, "dropout", dropout_deck(inner, "dropout.dat"))
        supply_pin, signals = measure.read_waveforms(inner.folder / "dropout.dat", "v-sweep")
        if "v(vddreg)" not in signals or "v(vreg)" not in signals:
            raise MeasurementError("dropout.dat: v(vddreg) or v(vreg) missing")
        try:
            return dropout_mv(signals["v(vddreg)"][::-1], signals["v(vreg)"][::-1])
        except MeasurementError as error:
            if "never fell" not in str(error):
                raise
            return error

    def recovery(inner):
        run(inner, "recovery", recovery_deck(inner, "recovery.dat"))
        time, signals = measure.read_waveforms(inner.folder / "recovery.dat")
        try:
            up, _ = settle_cycles(time, signals["v(vreg)"], STEP_AT, RECOVERY_BAND, stop=BACK_AT)
            down, _ = settle_cycles(time, signals["v(vreg)"], BACK_AT, RECOVERY_BAND)
        except MeasurementError as error:
            return error
        return up, down

    def settle(inner):
        run(inner, "settle", settle_deck(inner, "settle.dat"))
        time, signals = measure.read_waveforms(inner.folder / "settle.dat")
        try:
            return settle_cycles(time, signals["v(vreg)"], ENABLE_AT, SETTLE_BAND)
        except MeasurementError as error:
            return error

    # the operating points first, so that vreg is out even where a later run fails
    draws = currents(context.corner)
    points = dict(zip(draws, side_by_side(context, [(name, point(name, current)) for name, current in draws.items()])))
    for name, result in points.items():
        figure(f"vreg_{name}_v", result["vreg"])
    ratios = [result["vreg"] / result["vdd"] for result in points.values()]
    figure("vreg_v", points["lock"]["vreg"])
    figure("vreg_ratio", farthest(ratios))

    dropout, recovery, settling = side_by_side(context, [("dropout", sweep), ("recovery", recovery), ("settle", settle)])
    # a sweep in which vreg never leaves its share prints no dropout, so the headroom row reads as not measured
    if isinstance(dropout, MeasurementError):
        print(f"regulator: no dropout, {dropout}", file=sys.stderr)
    else:
        dropout, low_supply = dropout
        figure("dropout_mv", dropout)
        figure("vreg_low_supply_v", low_supply)
        figure("headroom_mv", 1e3 * (HEADROOM_SUPPLY - low_supply) - dropout)
    for key in FREQUENCIES:
        for name, result in points.items():
            figure(f"rejection_{key}_{name}_db", result["rejection"][key])
        figure(f"rejection_{key}_db", worst({name: result["rejection"][key] for name, result in points.items()})[1])
    figure("rejection_db", worst({f"{key} {name}": result["rejection"][key]
                                  for key in FREQUENCIES for name, result in points.items()})[1])
    for name, result in (("recovery", recovery), ("settling", settling)):
        if isinstance(result, MeasurementError):
            print(f"regulator: no {name}, {result}", file=sys.stderr)
    if not isinstance(recovery, MeasurementError):
        figure("recovery_up_cycles", recovery[0])
        figure("recovery_down_cycles", recovery[1])
        figure("recovery_cycles", max(recovery))
    if not isinstance(settling, MeasurementError):
        figure("settle_cycles", settling[0])
        figure("settled_v", settling[1])
    figure("ib_ua", 1e6 * points["lock"]["ib"])
    figure("quiescent_ua", 1e6 * points["lock"]["quiescent"])
    figure("quiescent_largest_ua", 1e6 * points["largest"]["quiescent"])

    figure("cpu_min", cpu_minutes())

    # a loop that cannot be judged prints no margin, so its row reads as not measured and fails
    broken = [f"{name}: {result['margin']}" for name, result in points.items() if result["crossing"] is None]
    if broken:
        print(f"regulator: no phase margin at {'; '.join(broken)}", file=sys.stderr)
        return
    for name, result in points.items():
        figure(f"loop_unity_{name}_mhz", result["crossing"] / 1e6)
        figure(f"loop_phase_margin_{name}_deg", result["margin"])
    figure("loop_phase_margin_deg", worst({name: result["margin"] for name, result in points.items()})[1])


if __name__ == "__main__":
    command(main, "regulator")
