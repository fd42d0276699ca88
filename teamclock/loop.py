"""Loop bench: the settling run, the transistor run with its frequency monitor, and the model's step response beside both."""

import os
import re
import subprocess
from dataclasses import dataclass

import numpy as np

from teamclock import blocks, measure, oscillator
from teamclock.acquisition import step_response
from teamclock.linear import lock_point, report
from teamclock.netlist import foreign_elements
from teamclock.ngspice import ROOT, STDCELLS, TRANSIENT_OPTIONS, SimulationError, band_sources, command, cpu_minutes, figure
from teamclock.ngspice import run as simulate
from teamclock.parameters import ParameterError

REFERENCE_HZ = 31.25e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 16
STEP = 2e-9
STOP = 3e-6
JUDGED = 1e-6
HOLD_CYCLES = 40
NUDGE = 100e-12
FIRST_FEEDBACK = 10e-9
# The transistor runs take at most 20 ps a step, and the truncation-error estimate is relaxed
# (trtol 25, as in the frequency runs) so that the step limit sets the accuracy. Against the default
# trtol, loop runs side by side at tt on the extracted vco gave 13.3 against 17.0 CPU minutes for
# the transistor run, a phase error of 44.7 against 41.6 ps, a spur of -64.8 against -67.4 dBc and a
# step error of 5.8 against 3.4%; at slow the phase error read 58.0 ps against 57.9 ps in the CI run of
# the default. A 40 ps limit on top took 7.9 CPU minutes but gave a step error of 12.0%, and was dropped.
TIME_STEP = 20e-12
SETTLING_STEP = 50e-12
TAIL = 8
# the static phase error is the mean offset over the judged microsecond
STATIC_CYCLES = int(JUDGED / PERIOD)
# the transistor run's offset has settled when it moves by less than 1 ps a cycle over the last TAIL
# cycles, after moving by at least 70 ps the way that corrects the 100 ps nudge
SETTLED_RATE = 1e-12
SETTLED_TRAVEL = 70e-12
TRIM = 1e-4
SETTLED = 30e-9
TRIMS = 2
FILTER_NODE = "xpll.xlpf.c1"
PLL = ROOT / "spice/pll.spice"
FITTED = ROOT / "bench/fitted.spice"
# the fitted part stops before the divider's last stage, which stays on transistors
FITTED_DIVIDE = DIVIDE // 2

# frequency monitor in d_cosim
MONITOR_SOURCES = (ROOT / "bench/monitor_cosim.sv", ROOT / "rtl/freq_monitor.sv", ROOT / "rtl/reset_sync.sv")
WINDOW = 32
# rst_n of the monitor is released 1 ns before the first pumped reference edge, after the clearing edge
RELEASE = -1e-9
MONITOR_RECORD = re.compile(r"freq_monitor window (\S+) ns count (\S+)")
MONITOR_LINE = re.compile(r"freq_monitor window\b.*")

# the count is sampled on the falling reference edge, so the record of a window that ends at the
# falling edge after rising edge k is printed at rising edge k + LATENCY: the second synchroniser
# flip-flop, the count register, and the print at the edge that sees count_valid
LATENCY = 3
# a window that starts at the falling edge after one of the first two rising edges after the
# release of rst_n is incomplete
FIRST_WINDOW = 2
# the pump's enable leads the first reference edge; the clearing edge comes at least 3 ns earlier
ENABLE_LEAD = 1.5e-9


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
    # twelve digits: six would round every edge after 1 us to 10 ps, a step of up to 5 ps in the reference
    return "vsource source 0 pwl(" + " ".join(f"{time:.12g} {level}" for time, level in points) + ")"


def surroundings(context, band, source, pump_on=None):
    """Supplies, the reference driver, the control inputs and the logic's input cells on ref, fb, low and high.

    The pump is enabled ENABLE_LEAD before pump_on, the first edge of the reference train, once
    the detector holds no edge, so that no charge reaches vctrl while the detector starts up and the
    first pulse is not cut short by the enable gates, as in a loop that is already locked.
    """
    enabled = None if pump_on is None else pump_on - ENABLE_LEAD
    enable = "0" if pump_on is None else f"pwl(0 0 {enabled - 50e-12:.6g} 0 {enabled:.6g} {context.vdd})"
    return f"""vdd vdd 0 {{vdd}}
vddref vddref 0 {{vdd}}
vddlogic vddlogic 0 {{vdd}}
{source}
rsource source drive 50
xdriver ref drive vddref 0 sg13g2_inv_2
xlogicref logic_ref ref vddlogic 0 sg13g2_buf_1
xlogicfb logic_fb fb vddlogic 0 sg13g2_buf_1
xlogiclow logic_low low vddlogic 0 sg13g2_buf_1
xlogichigh logic_high high vddlogic 0 sg13g2_buf_1
{band_sources(band)}
vcp_en cp_en 0 {enable}
vpreset preset 0 0
vbias_en bias_en 0 {{vdd}}"""


def monitor_deck(context, start, stop):
    """freq_monitor in Icarus through d_cosim, fed with the logic inputs that the transistor run recorded.

    The monitor drives nothing in the loop, so it runs on the recorded waveforms after the
    transistor run: any adc_bridge in the transistor deck more than doubles its time points.
    rst_n is released just before the first pumped reference edge.
    """
    release = start + RELEASE
    level = context.vdd / 2
    return f"""* frequency monitor on the logic inputs of the transistor run at {context.corner}
.model recorded filesource file="logic_inputs.txt" amploffset=[0 0] amplscale=[1 1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false
arecorded %vd([logic_ref 0 logic_fb 0]) recorded
rlogic_ref logic_ref 0 1meg
rlogic_fb logic_fb 0 1meg
vrst_n rst_n 0 pwl(0 0 {release:.6g} 0 {release + 100e-12:.6g} {context.vdd})
.model logic_input adc_bridge in_low={level:.4g} in_high={level:.4g} rise_delay=1p fall_delay=1p
alogic_in [logic_ref rst_n logic_fb] [clk_ref_d rst_n_d fb_d] logic_input
.model freq_monitor d_cosim simulation="ivlng" sim_args=["monitor.vvp"]
amonitor [clk_ref_d rst_n_d fb_d] [count_valid_d out_of_limits_d] freq_monitor
.control
set num_threads=1
tran {TIME_STEP:.3g} {stop:.6g} 0 {TIME_STEP:.3g}
.endc
.end
"""


def compile_monitor(context):
    """The monitor and its wrapper, compiled for ivlng in the run folder."""
    missing = [str(path) for path in MONITOR_SOURCES if not path.is_file()]
    if missing:
        raise SimulationError(f"the frequency monitor cannot be built: {', '.join(missing)} missing")
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", "monitor.vvp", *map(str, MONITOR_SOURCES)],
                              cwd=context.folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("iverilog is not installed") from None
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed on the frequency monitor: {(done.stdout + done.stderr).strip()}")


def analysis(stop, save, nodes, listing=False, largest_step=TIME_STEP, options=""):
    return f"""{f'.meas tran supply avg i(vdd) from={stop - JUDGED:.6g} to={stop:.6g}' if stop > JUDGED else ''}
{TRANSIENT_OPTIONS} {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{'listing e' if listing else ''}
tran {TIME_STEP:.3g} {stop:.6g} 0 {largest_step:.3g}
wrdata {save} {' '.join(f'v({node})' for node in nodes)}
.endc
.end
"""


def transistor_deck(context, band, vctrl, source, stop, save, listing=False, pump_on=None):
    """The whole pll on transistors, with spine and sampler loads on the ten phases."""
    dividers = ("xpll.xdivider.d1", "xpll.xdivider.d2", "xpll.xdivider.d3", "xpll.up", "xpll.dn")
    nodes = ["ref", "fb", "xpll.vctrl", FILTER_NODE, "ph0", "logic_ref", "logic_fb"]
    return f"""* teamclock loop at {context.corner}, band {band}, vctrl preset {vctrl:.4f} V
{context.includes(STDCELLS, ROOT / "spice/divider.spice", PLL)}
{oscillator.SPINE}
{surroundings(context, band, source, pump_on)}
xpll vdd 0 ref {' '.join(oscillator.PHASES)} fb band3 band2 band1 band0 cp_en preset bias_en low high pll
{oscillator.loads()}
.ic v(xpll.vctrl)={vctrl:.5f} v({FILTER_NODE})={vctrl:.5f}
{oscillator.kick(context, "xpll.xvco", dividers, ("fb",))}
{analysis(stop, save, nodes, listing, options=f"trtol={oscillator.TRUNCATION}")}"""


def fitted_pll(parameters, band):
    """The top cell with its oscillator and first three divider stages replaced by the model fitted to
    the band's measured curve; the last div2 stays on transistors, so fb reaches the detector with its
    real edge."""
    text = PLL.read_text()
    header = re.search(r"(?m)^\.subckt pll .*$", text)
    vco = re.search(r"(?m)^xvco .*$", text)
    divider = re.search(r"(?m)^xdivider .*$", text)
    tap = re.search(r"(?m)^cw_tap .*$", text)
    if not (header and vco and divider and tap):
        raise SimulationError(f"{PLL} no longer has the lines that the settling run replaces")
    grid = np.asarray(parameters.vctrl_v, float)
    curve = np.asarray(parameters.frequency_hz[band], float)
    table = ", ".join(f"{vctrl:.6g}, {hz / 1e9:.8g}" for vctrl, hz in zip(grid, curve))
    # the oscillator's own load on vctrl, measured on its transistors at the corner, stays with its stand-in
    load = (f"cvco_load vctrl vss {parameters.notes['vco_load_f']:.6g}\n"
            f"gvco_load vctrl vss vctrl vss {parameters.notes['vco_load_s']:.6g}")
    clock = blocks.LAST_CLOCK
    fit = (f"bcurve curve vss v=pwl(v(vctrl), {table})\nxfit vdd vss vctrl {clock}b curve vco_divider_fit\n"
           f"xclock {clock} {clock}b vdd vss sg13g2_inv_1\n{blocks.last_stage('fb')[0]}\n{load}")
    text = text.replace(header.group(0), ".subckt pll_fitted vdd vss ref fb band3 band2 band1 band0 cp_en preset bias_en low high")
    text = text.replace(vco.group(0), fit)
    text = text.replace(divider.group(0) + "\n", "").replace(tap.group(0) + "\n", "")
    return text.replace(".ends pll", ".ends pll_fitted")


def settling_deck(context, parameters, band, vctrl, stop, save, largest_step=SETTLING_STEP):
    """Transistor pump, detector, buffer, filter, bias and last div2 around the fitted oscillator and divider.

    The fitted clock of the last div2 starts high and rises at FIRST_FEEDBACK, with fb low, so the
    div2 toggles fb high there, a little after.
    """
    f0 = float(parameters.frequency(band, vctrl))
    fitted = context.folder / "pll_fitted.spice"
    fitted.write_text(fitted_pll(parameters, band))
    first_edge = FIRST_FEEDBACK - STEP
    return f"""* teamclock settling run at {context.corner}, band {band} fitted to its measured curve
{context.includes(STDCELLS, FITTED, fitted)}
{surroundings(context, band, reference(first_edge), first_edge)}
xpll vdd 0 ref fb band3 band2 band1 band0 cp_en preset bias_en low high pll_fitted
.ic v(xpll.vctrl)={vctrl:.5f} v({FILTER_NODE})={vctrl:.5f} v(xpll.up)=0 v(xpll.dn)=0
.ic v(xpll.xfit.cycles)={-FIRST_FEEDBACK * f0 / FITTED_DIVIDE:.6f} v(xpll.{blocks.LAST_CLOCK})={context.vdd} v(fb)=0
.ic {blocks.last_stage_start("xpll." + blocks.last_stage("fb")[1], True, context.vdd)}
{analysis(stop, save, ["ref", "fb", "xpll.vctrl", FILTER_NODE], largest_step=largest_step)}"""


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
    """First feedback edge after the start-up, the reference driver's delay, the last rising edge
    that the divider gave while it started (if any), and the oscillator frequency over the last
    SETTLED seconds; with the pump off.
    """
    probe = 1e-9
    # the divider, cleared by the start conditions, gives its first rising edge about DIVIDE ring
    # cycles in (33.1 ns at tt), and the ring settles within two cycles of its kick, so the run
    # stops half a feedback period after that edge
    stop = 1.5 * DIVIDE / found
    simulate(context, "loop_idle", transistor_deck(context, band, vctrl, reference(probe), stop, "loop_idle.dat"))
    time, signals = measure.read_waveforms(context.folder / "loop_idle.dat")
    level = context.vdd / 2
    edges = measure.edge_times(time, signals["v(fb)"], level, "rise")
    edges = edges[edges > STEP + 1e-9]
    driven = measure.edge_times(time, signals["v(ref)"], level, "rise")
    if not len(edges) or not len(driven):
        raise SimulationError("the idle run gave no feedback or reference edge")
    starting = measure.edge_times(time, signals["v(fb)"], level, "rise")
    starting = starting[starting < edges[0]]
    ring = measure.edge_times(time, signals["v(ph0)"], level, "rise")
    return edges[0], driven[0] - probe, starting[-1] if len(starting) else None, measure.frequency(ring, stop - SETTLED)


def trimmed(context, parameters, band, vctrl, found):
    """vctrl moved by the measured gain until the idle run gives 500 MHz within TRIM, and that run's edges.

    The tuning curve in the parameters fits the oscillator to about 0.1%, and a 0.1% error drifts
    the feedback 32 ps a reference cycle, which would swamp the 100 ps step.
    """
    target = REFERENCE_HZ * DIVIDE
    idle = first_feedback(context, band, vctrl, found)
    for _ in range(TRIMS):
        if abs(idle[3] / target - 1) <= TRIM:
            break
        vctrl -= (idle[3] - target) / parameters.gain(band, vctrl)
        idle = first_feedback(context, band, vctrl, found)
    return vctrl, idle


@dataclass
class TransistorRun:
    outcome: Outcome
    spur: float
    power: float
    cpu: float
    elements: int
    foreign: int
    start: float


def transistor_run(context, band, vctrl, lead, stop, idle):
    """Every block on transistors, the reference at the detector leading the first feedback edge by `lead`."""
    feedback, driver, starting, _ = idle
    start = feedback - lead - driver
    clear = None if starting is None else starting + 1e-9 - driver
    if clear is not None and clear + 3e-9 > start:
        raise SimulationError(f"a feedback edge at {starting * 1e9:.2f} ns leaves no room to clear the detector")
    before = cpu_minutes()
    source = reference(start, clear, start + stop, context.vdd)
    log = simulate(context, "loop", transistor_deck(context, band, vctrl, source, start + stop, "loop.dat",
                                                    listing=True, pump_on=start))
    spent = cpu_minutes() - before
    foreign, count = foreign_elements(log)
    if foreign and not context.standins:
        raise SimulationError(f"{len(foreign)} of {count} elements in the pll are not kit devices: {', '.join(foreign[:5])}")
    supply = re.search(r"(?m)^supply\s*=\s*(\S+)", log)
    if not supply:
        raise SimulationError("the loop run gave no supply current")
    end = start + stop
    outcome = judge(context, context.folder / "loop.dat", max(end - JUDGED, start), end)
    oscillator_edges = measure.edge_times(outcome.time, outcome.signals["v(ph0)"], context.vdd / 2, "rise")
    spur = measure.spur_dbc(oscillator_edges, REFERENCE_HZ, max(end - JUDGED, start), end)
    return TransistorRun(outcome, spur, -float(supply.group(1)) * context.vdd, spent, count, len(foreign), start)


def window_count(ref, fb):
    """Feedback edges counted over the last complete 32-cycle reference window."""
    if len(ref) < WINDOW + 1:
        raise measure.MeasurementError(f"{len(ref)} reference edges, fewer than a 32-cycle window")
    return int(np.sum((fb >= ref[-WINDOW - 1]) & (fb < ref[-1])))


def monitor_records(log):
    """(time in s, count) of every window that the monitor printed; a line it garbled fails."""
    records = []
    for line in MONITOR_LINE.findall(log):
        match = MONITOR_RECORD.fullmatch(line.strip())
        try:
            records.append((float(match.group(1)) * 1e-9, int(match.group(2))))
        except (AttributeError, ValueError):
            raise measure.MeasurementError(f"unreadable monitor record: {line.strip()!r}") from None
    return records


def monitor_error(records, ref, fb, release, jitter, window=WINDOW, latency=LATENCY, first=FIRST_WINDOW):
    """Largest difference between the monitor's counts and the feedback edges counted in the same windows.

    A record printed at rising reference edge k covers the edges between the falling edges that follow
    rising edges k - latency - window and k - latency, each taken half way to the next rising edge.
    Windows that start fewer than `first` reference edges after rst_n is released are incomplete and
    skipped. A feedback edge within `jitter` of either boundary may fall on either side, so the
    count it allows is a range, and a record inside that range has no error.
    Returns (worst error, complete windows compared, boundary edges met).
    """
    ref = np.asarray(ref, float)
    fb = np.asarray(fb, float)
    released = int(np.searchsorted(ref, release))
    edges = []
    for time, _ in records:
        edge = int(np.argmin(np.abs(ref - time)))
        if abs(ref[edge] - time) > PERIOD / 4:
            raise measure.MeasurementError(f"monitor record at {time * 1e9:.3f} ns lies on no reference edge")
        edges.append(edge)
    if edges and (np.any(np.diff(edges) != window) or edges[-1] + window < ref.size - 1):
        raise measure.MeasurementError(f"monitor records at reference edges {edges} are not every {window} edges to the end")
    falling = (ref[:-1] + ref[1:]) / 2

    worst, windows, ambiguous = 0, 0, 0
    for edge, (_, count) in zip(edges, records):
        end = edge - latency
        begin = end - window
        if begin < released + first:
            continue
        start, stop = falling[begin], falling[end]
        surely = np.sum((fb >= start + jitter) & (fb < stop - jitter))
        boundary = np.sum(np.abs(fb - start) < jitter) + np.sum(np.abs(fb - stop) < jitter)
        error = max(0, count - (surely + boundary), surely - count)
        worst, windows, ambiguous = max(worst, error), windows + 1, ambiguous + boundary
    if not windows:
        raise measure.MeasurementError(f"the monitor gave no complete window in {len(records)} records")
    return int(worst), windows, int(ambiguous)


def settled(offsets, nudge=NUDGE, tail=TAIL, rate=SETTLED_RATE, travel=SETTLED_TRAVEL):
    """Whether a response to the reference nudged `nudge` ahead has settled, and its figures.

    fb - ref rises by the nudge when the reference is moved ahead, so the correction moves the
    offset down. The offset must have moved by at least `travel` that way, from the first offset to
    the mean of the last `tail`, and the least-squares slope of the last `tail` offsets must be under
    `rate` a cycle. A free-running ring trimmed to 100 ppm drifts by 3.2 ps a cycle and fails the
    rate; one trimmed exactly never moves and fails the travel. Returns (settled, slope in s a cycle,
    travel in s, positive towards the correction).
    """
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size < tail + 1:
        raise measure.MeasurementError(f"{offsets.size} offsets, {tail + 1} needed to judge settling")
    if not np.all(np.isfinite(offsets)):
        raise measure.MeasurementError("an offset is not finite")
    if not nudge:
        raise measure.MeasurementError("the nudge must not be zero")
    last = offsets[-tail:]
    slope = float(np.polyfit(np.arange(tail), last, 1)[0])
    moved = float((offsets[0] - last.mean()) * np.sign(nudge))
    return bool(abs(slope) < rate and moved >= travel), slope, moved


def settled_offset(offsets, cycles):
    """Mean of the last `cycles` offsets and their least-squares slope in s a cycle."""
    offsets = np.asarray(offsets, float)
    if offsets.ndim != 1 or offsets.size < max(cycles, 2):
        raise measure.MeasurementError(f"{offsets.size} offsets, {cycles} needed for the settled offset")
    last = offsets[-cycles:]
    if not np.all(np.isfinite(last)):
        raise measure.MeasurementError("an offset is not finite")
    return float(last.mean()), float(np.polyfit(np.arange(last.size), last, 1)[0])


def step_error(measured, model, step):
    """Largest gap between two step responses, each taken from its own locked offset, as a share of the step.

    The locked offset of a response is the mean of its last TAIL cycles.
    """
    measured = np.asarray(measured, float)
    model = np.asarray(model, float)
    cycles = min(measured.size, model.size)
    if cycles < 2 * TAIL:
        raise measure.MeasurementError(f"{cycles} cycles to compare, {2 * TAIL} needed")
    if not (np.all(np.isfinite(measured[:cycles])) and np.all(np.isfinite(model[:cycles]))):
        raise measure.MeasurementError("a step response holds a value that is not finite")
    if not step > 0:
        raise measure.MeasurementError(f"step {step} must be positive")
    measured = measured[:cycles] - measured[cycles - TAIL:cycles].mean()
    model = model[:cycles] - model[cycles - TAIL:cycles].mean()
    return float(np.max(np.abs(measured - model)) / step)


def model_response(parameters, band, vctrl, step, cycles):
    try:
        return np.asarray(step_response(parameters, band, vctrl, step, cycles), float)
    except ParameterError as error:
        raise measure.MeasurementError(f"the model gave no step response: {error}") from None


def pumped_offsets(outcome, start):
    """fb - ref at every reference edge from the first pumped one on."""
    return measure.edge_offsets(outcome.ref_edges, outcome.fb_edges, start - 50e-12, outcome.ref_edges[-1])


def report_transistor(held):
    """Figures of a transistor run: lock, spur and power."""
    outcome = held.outcome
    figure("fb_mhz", outcome.frequency / 1e6)
    figure("spread_ps", outcome.spread * 1e12)
    figure("phase_error_ps", abs(outcome.phase_error) * 1e12)
    figure("spur_dbc", held.spur)
    figure("power_mw", held.power * 1e3)
    figure("elements", held.elements)
    figure("foreign_elements", held.foreign)


def report_parts(parts):
    """The detector and pump's net charge at zero offset and its parts, as information."""
    figure("zero_offset_ps", parts["offset_s"] * 1e12)
    for name in ("total", "pulses", "injection"):
        figure(f"zero_{name}_fc", parts[f"{name}_c"] * 1e15)
    figure("zero_up_width_ps", parts["up_width_s"] * 1e12)
    figure("zero_down_width_ps", parts["down_width_s"] * 1e12)
    figure("zero_buffer_offset_mv", parts["buffer_offset_v"] * 1e3)


def report_static(prefix, offsets):
    """The signed static phase error (fb - ref, negative when fb leads) and the slope under it."""
    offset, slope = settled_offset(offsets, STATIC_CYCLES)
    figure(f"{prefix}static_offset_ps", offset * 1e12)
    figure(f"{prefix}static_slope_ps", slope * 1e12)


def report_monitor(context, held):
    """The monitor's counts against the waveform, last, because a monitor with no complete window fails the bench."""
    outcome = held.outcome
    recorded = np.column_stack([outcome.time, outcome.signals["v(logic_ref)"], outcome.signals["v(logic_fb)"]])
    np.savetxt(context.folder / "logic_inputs.txt", recorded, fmt="%.12g")
    compile_monitor(context)
    before = cpu_minutes()
    log = simulate(context, "monitor", monitor_deck(context, held.start, outcome.time[-1]))
    figure("monitor_cpu_min", cpu_minutes() - before)

    level = context.vdd / 2
    logic_ref = measure.edge_times(outcome.time, outcome.signals["v(logic_ref)"], level, "rise")
    logic_fb = measure.edge_times(outcome.time, outcome.signals["v(logic_fb)"], level, "rise")
    records = monitor_records(log)
    figure("monitor_records", len(records))
    worst, windows, boundary = monitor_error(records, logic_ref, logic_fb, held.start + RELEASE, TIME_STEP + 2e-12)
    figure("monitor_windows", windows)
    figure("monitor_boundary_edges", boundary)
    figure("monitor_error", worst)


def run(context, parameters):
    """The loop figures at the corner of `context`, from the block parameters measured there."""
    band, vctrl = lock_point(parameters)
    found = float(parameters.frequency(band, vctrl))
    if os.environ.get("TEAMCLOCK_LOOP") == "single":
        held = single(context, parameters, band, vctrl, first_feedback(context, band, vctrl, found))
    else:
        held = split(context, parameters, band, vctrl, found)
    figure("cpu_min", cpu_minutes())
    report_monitor(context, held)


def single(context, parameters, band, vctrl, idle):
    """The 3 us run with every block on transistors, answering the 2 ns step."""
    figure("driver_delay_ps", idle[1] * 1e12)
    held = transistor_run(context, band, vctrl, STEP, STOP, idle)
    offsets = pumped_offsets(held.outcome, held.start)
    figure("step_applied_ps", offsets[0] * 1e12)
    figure("locked", int(held.outcome.locked))
    report_transistor(held)
    report_static("", offsets)
    step = offsets[0] - offsets[-TAIL:].mean()
    model = model_response(parameters, band, vctrl, step, offsets.size)
    figure("step_error_pct", 100 * step_error(offsets, model, step))
    figure("transistor_cpu_min", held.cpu)
    return held


def split(context, parameters, band, vctrl, found):
    """The settling run around the fitted oscillator, then the transistor run started in lock."""
    # settling run, with the step taken at the source
    before = cpu_minutes()
    simulate(context, "settling", settling_deck(context, parameters, band, vctrl, STOP, "settling.dat"))
    figure("settling_cpu_min", cpu_minutes() - before)
    settling = judge(context, context.folder / "settling.dat", STOP - JUDGED, STOP)
    lock_voltage = float(np.mean(settling.signals[f"v({FILTER_NODE})"][settling.time > STOP - JUDGED]))
    figure("settling_step_applied_ps", settling.offsets[0] * 1e12)
    if not 0.5 * STEP < settling.offsets[0] < 1.5 * STEP:
        raise SimulationError(f"the settling run's first feedback edge gave a step of {settling.offsets[0] * 1e12:.0f} ps, "
                              f"not about {STEP * 1e12:.0f} ps")
    figure("settling_locked", int(settling.locked))
    figure("settling_phase_error_ps", abs(settling.phase_error) * 1e12)
    figure("settling_spread_ps", settling.spread * 1e12)
    report_static("settling_", settling.offsets)
    figure("settling_vctrl_v", lock_voltage)
    step = settling.offsets[0] - settling.offsets[-TAIL:].mean()
    model = model_response(parameters, band, lock_voltage, step, settling.offsets.size)
    figure("settling_step_error_pct", 100 * step_error(settling.offsets, model, step))

    # transistor run, started in lock with the reference nudged ahead
    start_voltage, idle = trimmed(context, parameters, band, lock_voltage, found)
    figure("transistor_vctrl_v", start_voltage)
    figure("transistor_trim_mv", 1e3 * (start_voltage - lock_voltage))
    figure("transistor_idle_error_ppm", 1e6 * (idle[3] / (REFERENCE_HZ * DIVIDE) - 1))
    figure("driver_delay_ps", idle[1] * 1e12)
    held = transistor_run(context, band, start_voltage, settling.phase_error + NUDGE, HOLD_CYCLES * PERIOD, idle)
    outcome, start = held.outcome, held.start

    # the first detector pulse must move vctrl the way that shortens the first offset
    first = (outcome.time >= start) & (outcome.time <= start + 2e-9)
    excursion = outcome.signals["v(xpll.vctrl)"][first] - outcome.signals["v(xpll.vctrl)"][first][0]
    correction = excursion[np.argmax(np.abs(excursion))]
    offsets = pumped_offsets(outcome, start)
    fb_count = window_count(outcome.ref_edges, outcome.fb_edges)
    figure("transistor_first_offset_ps", offsets[0] * 1e12)
    figure("transistor_count", fb_count)
    figure("transistor_correction_mv", correction * 1e3)
    figure("transistor_locked", int(outcome.locked))
    has_settled, slope, moved = settled(offsets)
    figure("transistor_tail_slope_ps", slope * 1e12)
    figure("transistor_travel_ps", moved * 1e12)
    figure("transistor_settled", int(has_settled))
    locked = (settling.locked and outcome.locked and fb_count == WINDOW and correction * offsets[0] > 0
              and has_settled)
    figure("locked", int(locked))
    report_transistor(held)

    # model against the transistors, each from its own locked offset
    step = offsets[0] - offsets[-TAIL:].mean()
    model = model_response(parameters, band, lock_voltage, step, offsets.size)
    figure("step_applied_ps", step * 1e12)
    figure("step_error_pct", 100 * step_error(offsets, model, step))
    figure("transistor_cpu_min", held.cpu)
    return held


def main():
    """The loop bench: the block runs at the corner, their figures, then the two runs."""
    from teamclock.blocks import measure_parameters
    from teamclock.ngspice import Context

    context = Context.from_environment()
    parameters = measure_parameters(context)
    parameters.save(context.folder / "parameters.json")
    figure("blocks_cpu_min", cpu_minutes())
    report(parameters)
    report_parts(blocks.measure_charge_parts(context, parameters.charge_v, parameters.notes["clock_delay_s"]))
    run(context, parameters)


if __name__ == "__main__":
    command(main, "loop", ParameterError, np.linalg.LinAlgError)
