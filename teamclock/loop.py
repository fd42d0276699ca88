"""Loop bench: the whole transistor PLL, preset near lock, answering a 2 ns reference phase step.

TEAMCLOCK_LOOP=split runs the two shorter runs that serve where one 3 us run would take over
30 CPU minutes at a corner: a settling run with the oscillator and divider fitted to the corner's
own vco runs, and 40 reference cycles with every block on transistors, started in lock.
"""

import os
import re
from dataclasses import dataclass

import numpy as np

from teamclock import measure, oscillator
from teamclock.ngspice import ROOT, STDCELLS, Context, SimulationError, band_sources, command, cpu_minutes, figure, run
from teamclock.netlist import foreign_elements

REFERENCE_HZ = 31.25e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 16
STEP = 2e-9
STOP = 3e-6
JUDGED = 1e-6
HOLD_CYCLES = 40
NUDGE = 100e-12
FIRST_FEEDBACK = 10e-9
FILTER_NODE = "xpll.xlpf.c1"
PLL = ROOT / "spice/pll.spice"
FITTED = ROOT / "bench/fitted.spice"


@dataclass
class Outcome:
    locked: bool
    phase_error: float
    spread: float
    frequency: float
    offsets: np.ndarray
    ref_edges: np.ndarray
    fb_edges: np.ndarray
    time: np.ndarray
    signals: dict


def reference(first_edge, clear=None, stop=None, vdd=None):
    """The reference source: a 50 Ohm source with 100 ps edges; the kit inverter after it inverts.

    A clearing edge at `clear`, before the first, pairs with a feedback edge that the divider gave
    while it started, so that the detector holds no edge when the loop closes.
    """
    if first_edge is None:
        return "vsource source 0 {vdd}"
    if clear is None:
        return f"vsource source 0 pulse({{vdd}} 0 {first_edge:.6g} 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})"
    edge, high = 100e-12, f"{vdd:g}"
    points = [(0, high), (clear, high), (clear + edge, 0), (clear + 2e-9, 0), (clear + 2e-9 + edge, high)]
    for cycle in range(int((stop - first_edge) / PERIOD) + 2):
        start = first_edge + cycle * PERIOD
        points += [(start, high), (start + edge, 0), (start + PERIOD / 2, 0), (start + PERIOD / 2 + edge, high)]
    return "vsource source 0 pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def surroundings(context, band, source, pump_on=None):
    """Supplies, the reference driver and the control inputs around the pll instance.

    The pump is enabled at pump_on, the first edge of the reference train, as the sequencer does
    when it closes the loop, so that no charge reaches vctrl while the detector starts up.
    """
    enable = "0" if pump_on is None else f"pwl(0 0 {pump_on - 50e-12:.6g} 0 {pump_on:.6g} {context.vdd})"
    return f"""vdd vdd 0 {{vdd}}
vddref vddref 0 {{vdd}}
{source}
rsource source drive 50
xdriver ref drive vddref 0 sg13g2_inv_2
{band_sources(band)}
vcp_en cp_en 0 {enable}
vpreset preset 0 0
vbias_en bias_en 0 {{vdd}}"""


def analysis(stop, save, nodes, listing=False):
    return f"""{f'.meas tran supply avg i(vdd) from={stop - JUDGED:.6g} to={stop:.6g}' if stop > JUDGED else ''}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{'listing e' if listing else ''}
tran 20p {stop:.6g}
wrdata {save} {' '.join(f'v({node})' for node in nodes)}
.endc
.end
"""


def transistor_deck(context, band, vctrl, source, stop, save, listing=False, pump_on=None):
    """The whole pll on transistors, with spine and sampler loads on the ten phases."""
    dividers = ("xpll.xdivider.d1", "xpll.xdivider.d2", "xpll.xdivider.d3", "xpll.up", "xpll.dn")
    return f"""* teamclock loop at {context.corner}, band {band}, vctrl preset {vctrl:.4f} V
{context.includes(STDCELLS, ROOT / "spice/divider.spice", PLL)}
{oscillator.SPINE}
{surroundings(context, band, source, pump_on)}
xpll vdd 0 ref {' '.join(oscillator.PHASES)} fb band3 band2 band1 band0 cp_en preset bias_en pll
{oscillator.loads()}
.ic v(xpll.vctrl)={vctrl:.5f} v({FILTER_NODE})={vctrl:.5f}
{oscillator.kick(context, "xpll.xvco", dividers, ("fb",))}
{analysis(stop, save, ["ref", "fb", "xpll.vctrl", FILTER_NODE, "ph0"], listing)}"""


def fitted_pll(f0, v0, kvco):
    """The top cell with its oscillator and divider replaced by the fitted model."""
    text = PLL.read_text()
    header = re.search(r"(?m)^\.subckt pll .*$", text)
    vco = re.search(r"(?m)^xvco .*$", text)
    divider = re.search(r"(?m)^xdivider .*$", text)
    tap = re.search(r"(?m)^cw_tap .*$", text)
    if not (header and vco and divider and tap):
        raise SimulationError(f"{PLL} no longer has the lines that the settling run replaces")
    text = text.replace(header.group(0), ".subckt pll_fitted vdd vss ref fb band3 band2 band1 band0 cp_en preset bias_en")
    text = text.replace(vco.group(0), f"xfit vdd vss vctrl fb vco_divider_fit f0={f0:.6g} v0={v0:.6g} kvco={kvco:.6g}")
    text = text.replace(divider.group(0) + "\n", "").replace(tap.group(0) + "\n", "")
    return text.replace(".ends pll", ".ends pll_fitted")


def settling_deck(context, band, f0, v0, kvco, stop, save, driver):
    """Transistor pump, detector, buffer, filter and bias around the fitted oscillator and divider."""
    angle = -2 * np.pi * f0 / DIVIDE * FIRST_FEEDBACK
    fitted = context.folder / "pll_fitted.spice"
    fitted.write_text(fitted_pll(f0, v0, kvco))
    return f"""* teamclock settling run at {context.corner}, oscillator fitted at {f0 / 1e6:.2f} MHz, {kvco / 1e6:.0f} MHz/V
{context.includes(STDCELLS, FITTED, fitted)}
{surroundings(context, band, reference(FIRST_FEEDBACK - STEP - driver), FIRST_FEEDBACK - STEP - driver)}
xpll vdd 0 ref fb band3 band2 band1 band0 cp_en preset bias_en pll_fitted
.ic v(xpll.vctrl)={v0:.5f} v({FILTER_NODE})={v0:.5f} v(xpll.up)=0 v(xpll.dn)=0
.ic v(xpll.xfit.x)={np.cos(angle):.6f} v(xpll.xfit.y)={np.sin(angle):.6f}
{analysis(stop, save, ["ref", "fb", "xpll.vctrl", FILTER_NODE])}"""


def judge(context, path, start, stop):
    time, signals = measure.read_waveforms(path)
    level = context.vdd / 2
    ref_edges = measure.edge_times(time, signals["v(ref)"], level, "rise")
    fb_edges = measure.edge_times(time, signals["v(fb)"], level, "rise")
    state = measure.lock_state(ref_edges, fb_edges, start, stop, target_hz=REFERENCE_HZ)
    offsets = measure.edge_offsets(ref_edges, fb_edges, ref_edges[0], stop)
    return Outcome(state["locked"], state["phase_error_s"], state["spread_s"], state["frequency_hz"],
                   offsets, ref_edges, fb_edges, time, signals)


def first_feedback(context, band, vctrl, found):
    """First feedback edge after the start-up, the reference driver's delay, and the last rising
    edge that the divider gave while it started, if any; with the pump off.
    """
    probe = 1e-9
    run(context, "loop_idle", transistor_deck(context, band, vctrl, reference(probe), 2.5 * DIVIDE / found,
                                              "loop_idle.dat"))
    time, signals = measure.read_waveforms(context.folder / "loop_idle.dat")
    level = context.vdd / 2
    edges = measure.edge_times(time, signals["v(fb)"], level, "rise")
    edges = edges[edges > STEP + 1e-9]
    driven = measure.edge_times(time, signals["v(ref)"], level, "rise")
    if not len(edges) or not len(driven):
        raise SimulationError("the idle run gave no feedback or reference edge")
    starting = measure.edge_times(time, signals["v(fb)"], level, "rise")
    starting = starting[starting < edges[0]]
    return edges[0], driven[0] - probe, starting[-1] if len(starting) else None


def transistor_run(context, band, vctrl, lead, stop, idle):
    """Every block on transistors, the reference at the detector leading the first feedback edge by `lead`."""
    feedback, driver, starting = idle
    start = feedback - lead - driver
    clear = None if starting is None else starting + 1e-9 - driver
    if clear is not None and clear + 3e-9 > start:
        raise SimulationError(f"a feedback edge at {starting * 1e9:.2f} ns leaves no room to clear the detector")
    before = cpu_minutes()
    log = run(context, "loop", transistor_deck(context, band, vctrl, reference(start, clear, start + stop, context.vdd),
                                               start + stop, "loop.dat", listing=True, pump_on=start))
    spent = cpu_minutes() - before
    foreign, count = foreign_elements(log)
    if foreign and not context.standins:
        raise SimulationError(f"{len(foreign)} of {count} elements in the pll are not kit devices: {', '.join(foreign[:5])}")
    supply = re.search(r"(?m)^supply\s*=\s*(\S+)", log)
    if not supply:
        raise SimulationError("the loop run gave no supply current")
    end = start + stop
    outcome = judge(context, context.folder / "loop.dat", end - JUDGED, end)
    oscillator_edges = measure.edge_times(outcome.time, outcome.signals["v(ph0)"], context.vdd / 2, "rise")
    spur = measure.spur_dbc(oscillator_edges, REFERENCE_HZ, end - JUDGED, end)
    return outcome, spur, -float(supply.group(1)) * context.vdd, spent, count, len(foreign), start


def window_count(ref, fb):
    """Feedback edges counted over the last complete 32-cycle reference window."""
    if len(ref) < 33:
        raise measure.MeasurementError(f"{len(ref)} reference edges, fewer than a 32-cycle window")
    return int(np.sum((fb >= ref[-33]) & (fb < ref[-1])))


def main():
    context = Context.from_environment()

    # preset and fit from this corner's own oscillator
    band, middle, estimate = oscillator.middle_band(context)
    guess = middle + (oscillator.TARGET_HZ - estimate) / 300e6
    vctrl, found, kvco = oscillator.find_vctrl(context, band, guess=guess)
    figure("band", band)
    figure("vctrl_preset_v", vctrl)
    figure("kvco_mhz_per_v", kvco / 1e6)

    idle = first_feedback(context, band, vctrl, found)
    figure("driver_delay_ps", idle[1] * 1e12)

    if os.environ.get("TEAMCLOCK_LOOP") != "split":
        outcome, spur, power, spent, count, foreign, start = transistor_run(context, band, vctrl, STEP, STOP, idle)
        figure("step_applied_ps", measure.edge_offsets(outcome.ref_edges, outcome.fb_edges, start, start + PERIOD)[0] * 1e12)
        locked = outcome.locked
    else:
        # settling run
        before = cpu_minutes()
        run(context, "settling", settling_deck(context, band, found, vctrl, kvco, STOP, "settling.dat", idle[1]))
        figure("settling_cpu_min", cpu_minutes() - before)
        settling = judge(context, context.folder / "settling.dat", STOP - JUDGED, STOP)
        lock_voltage = float(np.mean(settling.signals[f"v({FILTER_NODE})"][settling.time > STOP - JUDGED]))
        figure("settling_step_applied_ps", settling.offsets[0] * 1e12)
        figure("settling_locked", int(settling.locked))
        figure("settling_phase_error_ps", abs(settling.phase_error) * 1e12)
        figure("settling_spread_ps", settling.spread * 1e12)
        figure("settling_vctrl_v", lock_voltage)

        # transistor run, started in lock with the reference nudged ahead
        if abs(lock_voltage - vctrl) > 0.5e-3:
            idle = first_feedback(context, band, lock_voltage, found)
        outcome, spur, power, spent, count, foreign, start = transistor_run(
            context, band, lock_voltage, settling.phase_error + NUDGE, HOLD_CYCLES * PERIOD, idle)
        # the first detector pulse must move vctrl the way that shortens the first offset
        first = (outcome.time >= start) & (outcome.time <= start + 2e-9)
        excursion = outcome.signals["v(xpll.vctrl)"][first] - outcome.signals["v(xpll.vctrl)"][first][0]
        correction = excursion[np.argmax(np.abs(excursion))]
        first_offset = measure.edge_offsets(outcome.ref_edges, outcome.fb_edges, start, start + PERIOD)[0]
        figure("transistor_first_offset_ps", first_offset * 1e12)
        fb_count = window_count(outcome.ref_edges, outcome.fb_edges)
        figure("transistor_count", fb_count)
        figure("transistor_correction_mv", correction * 1e3)
        locked = settling.locked and outcome.locked and fb_count == 32 and correction * first_offset > 0

    figure("fb_mhz", outcome.frequency / 1e6)
    figure("spread_ps", outcome.spread * 1e12)
    figure("locked", int(locked))
    figure("phase_error_ps", abs(outcome.phase_error) * 1e12)
    figure("spur_dbc", spur)
    figure("power_mw", power * 1e3)
    figure("elements", count)
    figure("foreign_elements", foreign)
    figure("transistor_cpu_min", spent)
    figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    command(main, "loop")
