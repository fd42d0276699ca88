"""Detector bench: the pfd alone, ref and fb each from a 50 Ohm source through a kit inverter, every output
loaded by the pump's transistors whose gates it drives.

reset_ps is the reset pulse: the width at vdd/2 of the wider of the up and dn pulses when the ref and fb
edges arrive together, the worst over the cycles measured. up_ps and dn_ps are the two widths at zero
offset, and fb_ahead_* and fb_behind_* the widths with the fb edge 50 ps before or after the ref edge.
"""

import re

import numpy as np

from teamclock import blocks, measure
from teamclock.measure import MeasurementError
from teamclock.ngspice import ROOT, STDCELLS, Context, SimulationError, command, cpu_minutes, figure, run
from teamclock.parameters import REFERENCE_HZ

PERIOD = 1 / REFERENCE_HZ
PUMP = ROOT / "build/xschem/cp.spice"
PUMP_SCHEMATIC = ROOT / "xschem/cp.sch"
OUTPUTS = ("up", "upb", "dn", "dnb")
TRANSISTOR = re.compile(r"^sg13_lv_[np]mos$", re.I)

# step, source edges and each cycle's window as fractions of the reference period (4 ps, 100 ps, and
# from 0.5 ns before the ref edge to 4 ns after it)
STEPS = 8000
EDGE = PERIOD / 320
LEAD = PERIOD / 64
SPAN = PERIOD / 8
START = PERIOD / 16

# fb edge minus ref edge in each cycle; the first cycle starts from the operating point and is not measured
OFFSET = 50e-12
TOGETHER, AHEAD, BEHIND = (1, 2), 3, 4
OFFSETS = np.array([0.0, 0.0, 0.0, -OFFSET, OFFSET])
EDGES = START + PERIOD * np.arange(OFFSETS.size)


def pump_loads(netlist=PUMP, schematic=PUMP_SCHEMATIC):
    """A kit transistor for each of the pump's devices with its gate on a detector output, of the same
    size, its drain, source and bulk on its own rail."""
    if not netlist.is_file() or netlist.stat().st_mtime < schematic.stat().st_mtime:
        raise SimulationError(f"{netlist} is missing or older than {schematic}; make netlist writes it")
    loads, driven = [], set()
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx" or words[2] not in OUTPUTS:
            continue
        if not TRANSISTOR.match(words[5]):
            raise SimulationError(f"{netlist}: {words[0]} on {words[2]} is no kit transistor")
        rail = "vdd" if "pmos" in words[5].lower() else "0"
        sizes = " ".join(word for word in words[6:] if "=" in word)
        loads.append(f"xload_{words[0][1:].lower()} {rail} {words[2]} {rail} {rail} {words[5]} {sizes}")
        driven.add(words[2])
    if missing := [net for net in OUTPUTS if net not in driven]:
        raise SimulationError(f"{netlist}: no pump gate on {', '.join(missing)}")
    return loads


def deck(context, loads, save):
    stop = EDGES[-1] + SPAN + LEAD
    step = PERIOD / STEPS
    return f"""* pfd reset pulse at {context.corner}
{context.includes(STDCELLS)}
vdd vdd 0 {{vdd}}
vddcells vddcells 0 {{vdd}}
{blocks.source("ref", EDGES, context.vdd, EDGE)}
{blocks.source("fb", EDGES + OFFSETS, context.vdd, EDGE)}
rref source_ref drive_ref 50
rfb source_fb drive_fb 50
xdriver_ref ref drive_ref vddcells 0 sg13g2_inv_2
xdriver_fb fb drive_fb vddcells 0 sg13g2_inv_2
xpfd vdd 0 ref fb up upb dn dnb pfd
{chr(10).join(loads)}
.options method=trap
.control
set num_threads=1 wr_singlescale wr_vecnames
option numdgt=12
tran {step:.6g} {stop:.12g} 0 {step:.6g}
wrdata {save} v(ref) v(fb) v(up) v(dn)
.endc
.end
"""


def pulse_width(time, signal, vdd, start, stop):
    """Width at vdd/2 of the one pulse of signal between start and stop.

    The signal must lie below a tenth of vdd at both ends of the window and pass nine tenths of vdd
    inside it. No pulse, a second one, or one that is still high at stop leaves the width undecided.
    """
    time, signal = measure._trace(time, signal)
    if not (vdd > 0 and stop > start):
        raise MeasurementError(f"vdd {vdd} and the window {start:.6g} to {stop:.6g} s must be positive")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the record does not span {start:.6g} to {stop:.6g} s")
    if np.any(np.interp([start, stop], time, signal) > 0.1 * vdd):
        raise MeasurementError(f"the output is not low at {start:.6g} and {stop:.6g} s")
    inside = (time > start) & (time < stop)
    if not np.any(signal[inside] > 0.9 * vdd):
        raise MeasurementError(f"no full pulse between {start:.6g} and {stop:.6g} s")
    rises = measure.edge_times(time, signal, vdd / 2, "rise")
    falls = measure.edge_times(time, signal, vdd / 2, "fall")
    rises = rises[(rises > start) & (rises < stop)]
    falls = falls[(falls > start) & (falls < stop)]
    if rises.size != 1 or falls.size != 1 or not falls[0] > rises[0]:
        raise MeasurementError(f"{rises.size} rising and {falls.size} falling edges between {start:.6g} and "
                               f"{stop:.6g} s, one pulse expected")
    return float(falls[0] - rises[0])


def reset_pulse(up_widths, dn_widths):
    """The wider of the up and dn pulses, the worst over the cycles given."""
    widths = np.concatenate([np.atleast_1d(np.asarray(up_widths, float)), np.atleast_1d(np.asarray(dn_widths, float))])
    if widths.size == 0 or not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise MeasurementError("reset pulse from no width, or from one that is not positive")
    return float(widths.max())


def cycle_widths(path, vdd, edges=EDGES):
    """Widths of the up and dn pulses in each cycle of a run's record, as two arrays."""
    time, signals = measure.read_waveforms(path)
    missing = [name for name in ("v(up)", "v(dn)") if name not in signals]
    if missing:
        raise MeasurementError(f"{path}: {', '.join(missing)} missing")
    return [np.array([pulse_width(time, signals[name], vdd, edge - LEAD, edge + SPAN) for edge in edges])
            for name in ("v(up)", "v(dn)")]


def main():
    context = Context.from_environment()
    path = context.folder / "detector.dat"
    run(context, "detector", deck(context, pump_loads(), path.name))
    up, dn = cycle_widths(path, context.vdd)
    together = list(TOGETHER)

    figure("reset_ps", reset_pulse(up[together], dn[together]) * 1e12)
    figure("up_ps", up[together].max() * 1e12)
    figure("dn_ps", dn[together].max() * 1e12)
    figure("fb_ahead_up_ps", up[AHEAD] * 1e12)
    figure("fb_ahead_dn_ps", dn[AHEAD] * 1e12)
    figure("fb_behind_up_ps", up[BEHIND] * 1e12)
    figure("fb_behind_dn_ps", dn[BEHIND] * 1e12)
    figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    command(main, "detector")
