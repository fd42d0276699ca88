"""Short block runs at one corner that give the model its parameters."""

import re
from functools import partial
from pathlib import Path

import numpy as np

from teamclock import measure, oscillator
from teamclock.measure import MeasurementError
from teamclock.ngspice import ROOT, STDCELLS, SimulationError, run, side_by_side
from teamclock.parameters import BANDS, DETECTOR_SPAN, DIVIDE, GAIN_STEP, REFERENCE_HZ, Parameters
from teamclock.parameters import curve_gain, detector_gain

PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = REFERENCE_HZ * DIVIDE
SEARCH_CYCLES = 64
VCTRL_WIRE = "6f"
GRID_STEP = 0.025
PUMP_POINTS = 61
STEPS_PER_CYCLE = 50
RAMP_CYCLES = 6
STATIC_CYCLES = 6
LAGS = np.arange(0, 10.01e-9, 0.25e-9)
FINE_POINTS = (0, 0.35, 0.45, 0.7, 0.8)
TUNING_ERROR = 0.005
WINDOW = oscillator.WINDOW
FIT_BAND = (1e4, 2e8)
LOAD_BAND = (1e5, 1e7)
# the loop settles with fb 30 to 50 ps early at tt and slow, so 40 and 75 ps keep points about it
OFFSETS_PS = (2, 5, 10, 15, 20, 30, 40, 50, 75, 100, 200, 500, 1000, 2000, 4000, 8000, 16000, 24000, 30000)
NEAR_ZERO_PS = 30
# offsets up to FILTERED_PS are measured with the pump on the filter; beyond, the net charge of a
# cycle (up to 0.75 pC at 30 ns) would walk vctrl by tens of mV, so the pump's output is held there
FILTERED_PS = 500
DELAY_CYCLES = 3
# the detector loads fb a little differently with the state it is in, so the divider's edge moves by up
# to 6 ps with the offset (tt and slow); the curve uses the offsets measured at the detector
SCHEDULE_ERROR = 10e-12
PARTS_CYCLES = 4
PLL = ROOT / "spice/pll.spice"
DIVIDER = ROOT / "spice/divider.spice"
# clock of the divider's last stage
LAST_CLOCK = "d3"
MISMATCH_SEEDS = (1, 2, 3, 4, 5)
# the linear bench's charge runs, and its guess of a static run's frequency away from the preset
CHARGE_PARTS = 8
# the loop settles with fb up to about 50 ps early, so the linear bench's charge runs reach 100 ps
# either side of zero, which holds the detector gain's span about the lock offset
LOCK_REACH_PS = 100
RELATIVE_GAIN = oscillator.GAIN_GUESS / TARGET_HZ

CONTROL = """.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{analyses}
.endc
.end
"""


def read_table(path, scale):
    """Columns of an ngspice wrdata file whose first column is `scale`, the scale among them."""
    values, columns = measure.read_waveforms(path, scale)
    return {scale: values, **columns}


# filter

def filter_elements(frequency, impedance, band=FIT_BAND):
    """R, C1 and C2 of a series R-C1 branch beside C2, from the impedance at the given frequencies.

    With Y = 1/Z, Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 is linear in R C1, C1 + C2 and
    R C1 C2, so a least-squares solve, weighted to relative error, gives all three.
    """
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, complex)
    if frequency.shape != impedance.shape or frequency.ndim != 1:
        raise MeasurementError("frequency and impedance must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise MeasurementError("impedance sample not finite")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 6:
        raise MeasurementError(f"{inside.sum()} impedance points inside {band[0]:g} to {band[1]:g} Hz, 6 needed")
    s = 2j * np.pi * frequency[inside]
    admittance = 1 / impedance[inside]
    weight = 1 / np.abs(admittance)
    columns = np.stack([-s * admittance, s, s ** 2], axis=1) * weight[:, None]
    target = admittance * weight
    matrix = np.concatenate([columns.real, columns.imag])
    scale = np.linalg.norm(matrix, axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, np.concatenate([target.real, target.imag]), rcond=None)
    time_constant, total, product = solution / scale
    if not (time_constant > 0 and total > 0 and product > 0):
        raise MeasurementError("the impedance is not that of a series R-C1 branch beside C2")
    c2 = product / time_constant
    c1 = total - c2
    if not c1 > 0:
        raise MeasurementError("the fit gives no capacitance in the R branch")
    model = 1 / (s * c2 + s * c1 / (1 + s * time_constant))
    error = np.max(np.abs(model / impedance[inside] - 1))
    if error > 0.05:
        raise MeasurementError(f"the R-C1-C2 fit misses the impedance by {error:.1%}")
    return time_constant / c1, c1, c2


def preset_drive(voltage, current):
    """Open-circuit voltage and source resistance of the preset drive from a forced-voltage sweep.

    `current` flows out of the filter into the forcing source. It crosses zero at the preset
    voltage, and its slope there is the conductance of the switch and divider.
    """
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    if voltage.shape != current.shape or voltage.size < 3:
        raise MeasurementError("voltage and current must be arrays of three or more equal points")
    crossing = np.flatnonzero(np.diff(np.sign(current)) != 0)
    if crossing.size != 1:
        raise MeasurementError(f"the preset current crosses zero {crossing.size} times, once expected")
    index = int(crossing[0])
    v0, v1, i0, i1 = voltage[index], voltage[index + 1], current[index], current[index + 1]
    preset = v0 - i0 * (v1 - v0) / (i1 - i0)
    slope = (i1 - i0) / (v1 - v0)
    if not slope < 0:
        raise MeasurementError("the preset drive does not pull against the forced voltage")
    return float(preset), float(-1 / slope)


def filter_deck(context, vctrl, save):
    """The lpf alone and the whole vctrl node, in one AC deck."""
    return f"""* teamclock filter at {context.corner}
{context.includes(STDCELLS)}
{context.temperature_line()}
vdd vdd 0 {{vdd}}
vlow low 0 0
vhigh high 0 {{vdd}}

* lpf alone
vfilter fa 0 dc {vctrl:.4f} ac 1
xlpfa vdd 0 fa low lpf

* every load on vctrl, pump idle
vnode fb 0 dc {vctrl:.4f} ac 1
xbias vdd 0 vdd ib_vco ib_cp ib_ugb 0 bias
xvco vdd 0 fb ib_vco low low high low {' '.join(f'p{k}' for k in range(10))} tap low vco
xcp vdd 0 ib_cp low high low high vdd fb dump cp
xugb vdd 0 ib_ugb fb dump ugb
xlpfb vdd 0 fb low lpf
xvmon vdd 0 vdd fb mon_low mon_high vmon
xmonlow logic_low mon_low vdd 0 sg13g2_buf_1
xmonhigh logic_high mon_high vdd 0 sg13g2_buf_1
cwire fb 0 {VCTRL_WIRE}

* the vco alone on vctrl, the load that the settling run's stand-in carries
vosc fv 0 dc {vctrl:.4f} ac 1
xbiasv vdd 0 vdd ib_vcov ib_cpv ib_ugbv 0 bias
vcpv ib_cpv 0 0
vugbv ib_ugbv 0 0
xvcov vdd 0 fv ib_vcov low low high low {' '.join(f'pv{k}' for k in range(10))} tapv low vco
""" + CONTROL.format(analyses=f"""ac dec 10 1e3 1e9
let zfilter_re = real(-1/i(vfilter))
let zfilter_im = imag(-1/i(vfilter))
let znode_re = real(-1/i(vnode))
let znode_im = imag(-1/i(vnode))
let yosc_re = real(-i(vosc))
let yosc_im = imag(-i(vosc))
wrdata {save} zfilter_re zfilter_im znode_re znode_im yosc_re yosc_im""")


def preset_deck(context, save):
    """The lpf with preset asserted, its vctrl forced from 0 V to vdd.

    It is a deck of its own because a DC sweep solves every circuit in its deck at each point, and
    with the vctrl node's loads beside it the sweep took most of the filter's time.
    """
    return f"""* teamclock preset drive at {context.corner}
{context.includes()}
{context.temperature_line()}
vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
vforce fc 0 0
xlpfc vdd 0 fc high lpf
""" + CONTROL.format(analyses=f"""dc vforce 0 {context.vdd:.4f} 0.005
wrdata {save} i(vforce)""")


def load_capacitance(frequency, node, alone, band=LOAD_BAND):
    """Mean capacitance that the node's loads add to the filter alone, over the loop's band.

    `node` and `alone` are the impedances of the whole vctrl node and of the filter by itself.
    """
    with np.errstate(divide="ignore", invalid="ignore"):
        loads = 1 / np.asarray(node, complex) - 1 / np.asarray(alone, complex)
    return input_load(frequency, loads, band)[0]


def input_load(frequency, admittance, band=LOAD_BAND):
    """Mean capacitance and conductance of an admittance over the loop's band."""
    frequency = np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3:
        raise MeasurementError(f"{inside.sum()} admittance points inside {band[0]:g} to {band[1]:g} Hz, 3 needed")
    if not np.all(np.isfinite(admittance[inside])):
        raise MeasurementError("admittance sample not finite")
    capacitance = admittance[inside].imag / (2 * np.pi * frequency[inside])
    if not np.all(capacitance > 0):
        raise MeasurementError("the load is not capacitive")
    return float(np.mean(capacitance)), float(np.mean(admittance[inside].real))


def measure_preset(context):
    """Preset voltage and drive resistance."""
    run(context, "preset", preset_deck(context, "preset.dat"))
    sweep = read_table(context.folder / "preset.dat", "v-sweep")
    return preset_drive(sweep["v-sweep"], sweep["i(vforce)"])


def measure_loads(context, vctrl):
    """R, C1 and C2 of the lpf with every other capacitance on vctrl in C2, and the vco's own load."""
    run(context, "filter", filter_deck(context, vctrl, "filter.dat"))
    table = read_table(context.folder / "filter.dat", "frequency")
    frequency = table["frequency"]
    alone = table["zfilter_re"] + 1j * table["zfilter_im"]
    r, c1, c2 = filter_elements(frequency, alone)
    loads = load_capacitance(frequency, table["znode_re"] + 1j * table["znode_im"], alone)
    vco_f, vco_s = input_load(frequency, table["yosc_re"] + 1j * table["yosc_im"])
    return dict(r_ohm=r, c1_f=c1, c2_f=c2 + loads, lpf_c2_f=c2, load_f=loads, vco_load_f=vco_f, vco_load_s=vco_s)


def measure_filter(context, vctrl):
    preset, switch = measure_preset(context)
    return dict(measure_loads(context, vctrl), preset_v=preset, switch_ohm=switch)


# oscillator

def ramp_frequency(time, vctrl, edges):
    """Frequency against vctrl from rising edges while vctrl moves.

    Every period between two edges of one phase gives a frequency, placed at the vctrl of the
    period's middle. `edges` holds one array of edge times for each phase. Returns the vctrl and
    frequency points in order of vctrl.
    """
    time, vctrl = measure._trace(time, vctrl)
    points = []
    for phase in edges:
        phase = measure._edges(phase, "ramp edges")
        if phase.size < 2:
            continue
        middle = (phase[1:] + phase[:-1]) / 2
        points.append(np.stack([np.interp(middle, time, vctrl), 1 / np.diff(phase)], axis=1))
    if not points:
        raise MeasurementError("no phase gave two edges during the ramp")
    points = np.concatenate(points)
    order = np.argsort(points[:, 0], kind="stable")
    return points[order, 0], points[order, 1]


def tuning_curve(vctrl, frequency, grid, width=GRID_STEP, widest=0.3):
    """Frequency at each grid node by a straight-line fit to the points near it.

    The window around a node starts at `width` and doubles up to `widest` until it holds three
    points, so the ends of the grid are reached where the points thin out.
    """
    vctrl = np.asarray(vctrl, float)
    frequency = np.asarray(frequency, float)
    if vctrl.shape != frequency.shape or vctrl.ndim != 1:
        raise MeasurementError("vctrl and frequency must be 1-D arrays of equal length")
    curve = []
    for node in np.asarray(grid, float):
        window = width
        near = np.abs(vctrl - node) <= window
        while near.sum() < 3 and window < widest:
            window = min(2 * window, widest)
            near = np.abs(vctrl - node) <= window
        if near.sum() < 3:
            raise MeasurementError(f"{near.sum()} points within {window * 1e3:.0f} mV of {node:.3f} V, 3 needed")
        if np.ptp(vctrl[near]) < width / 2:
            curve.append(np.mean(frequency[near]))
        else:
            slope, offset = np.polyfit(vctrl[near] - node, frequency[near], 1)
            curve.append(offset)
    return np.array(curve)


def lagged(time, drive, tau):
    """drive through a first-order lag of time constant tau, exact for a drive linear between samples."""
    time, drive = measure._trace(time, drive)
    if tau <= 0:
        return drive.copy()
    out = np.empty_like(drive)
    out[0] = drive[0]
    for index in range(1, drive.size):
        step = time[index] - time[index - 1]
        rate = (drive[index] - drive[index - 1]) / step
        decay = np.exp(-step / tau)
        out[index] = drive[index] - rate * tau + (out[index - 1] - drive[index - 1] + rate * tau) * decay
    return out


def triangle_curve(time, drive, edges, turn, grid, taus=LAGS):
    """Tuning curve from a rise and a fall of vctrl, read through the lag that makes them agree.

    The bias lines of the ring follow vctrl with a lag of a few ns, so a ramp read against vctrl
    itself gives a rising branch below the static curve and a falling one above it. Periods that
    end before `turn` belong to the rise. Returns the curve on the grid and the lag used.
    """
    inner = (grid > 0.15) & (grid < grid[-1] - 0.15)
    best = None
    for tau in taus:
        effective = lagged(time, drive, tau)
        branches = [ramp_frequency(time, effective, [phase[phase < turn] for phase in edges]),
                    ramp_frequency(time, effective, [phase[phase > turn] for phase in edges])]
        try:
            rise, fall = (tuning_curve(*branch, grid[inner]) for branch in branches)
        except MeasurementError:
            continue
        mismatch = float(np.sqrt(np.mean((rise / fall - 1) ** 2)))
        if best is None or mismatch < best[0]:
            best = (mismatch, tau, branches)
    if best is None:
        raise MeasurementError("neither branch of the ramp covers the window at any lag")
    mismatch, tau, branches = best
    vctrl = np.concatenate([branch[0] for branch in branches])
    frequency = np.concatenate([branch[1] for branch in branches])
    order = np.argsort(vctrl, kind="stable")
    return tuning_curve(vctrl[order], frequency[order], grid, width=2 * GRID_STEP), tau, mismatch


def triangle_deck(context, band, times, step, save):
    """The vco with its real loads while vctrl rises from 0 V to vdd and falls back."""
    top = f"{context.vdd:.4f}"
    levels = ("0", "0", top, top, "0")
    stop = times[-1]
    deck = oscillator.deck(context, band, 0, stop, step, save)
    drive = " ".join(f"{time:.6g} {level}" for time, level in zip(times, levels))
    deck = deck.replace("vctrl vctrl 0 0.000000", f"vctrl vctrl 0 pwl({drive})")
    deck = re.sub(r"(?m)^tran .*$", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", deck)
    return re.sub(r"(?m)^wrdata .*$", f"wrdata {save} v(vctrl) " + " ".join(f"v(ph{k})" for k in range(10)), deck)


def coarse_band(context, band, grid, guess_hz):
    """One band's curve from a single fast rise and fall of vctrl.

    The ramp's length and step follow the guessed lowest and highest frequency. Where the ring
    runs far from the guess, the run is made again at the frequencies it gave.
    """
    name = f"ramp_b{band}"
    level = context.vdd / 2
    for attempt in range(2):
        low, high = guess_hz
        step = 1 / (STEPS_PER_CYCLE * high)
        times = np.cumsum([0, 3e-9 + 2 / low, RAMP_CYCLES * 2 / (low + high), 2 / high, RAMP_CYCLES * 2 / (low + high)])
        run(context, name, triangle_deck(context, band, times, step, f"{name}.dat"))
        time, signals = measure.read_waveforms(context.folder / f"{name}.dat")
        started = time > 3e-9
        edges = [measure.edge_times(time[started], signals[f"v(ph{k})"][started], level, "rise")[1:]
                 for k in range(10)]
        if min(phase.size for phase in edges) < 3:
            raise SimulationError(f"band {band}: a phase gave fewer than three edges in the ramp")
        rates = np.concatenate([1 / np.diff(phase) for phase in edges])
        rising = np.sum(edges[0] < times[3]) - 1
        falling = np.sum(edges[0] > times[3]) - 1
        if rates.max() * STEPS_PER_CYCLE * step <= 1.1 and min(rising, falling) >= RAMP_CYCLES - 2:
            break
        guess_hz = (rates.min(), rates.max())
    else:
        raise SimulationError(f"band {band}: the ramp did not give {RAMP_CYCLES} cycles a branch at "
                              f"{STEPS_PER_CYCLE} steps a cycle")
    return triangle_curve(time, signals["v(vctrl)"], edges, times[3], grid)


def static_frequency(context, band, vctrl, guess_hz):
    """Frequency at a fixed vctrl, over the periods after the ring has settled."""
    name = f"static_b{band}_{vctrl * 1000:.0f}mv"
    time, signals = oscillator.simulate(context, name, band, vctrl, STATIC_CYCLES, guess_hz,
                                        step=1 / (STEPS_PER_CYCLE * guess_hz * 1.2))
    return oscillator.ring_frequency(time, signals, context.vdd, name)


def fine_curve(points, coarse, grid, window=WINDOW):
    """A band's curve on the grid from static points and its coarse curve.

    Inside the control window a monotone cubic runs through the static points there. Outside it
    the coarse curve keeps its shape, times a correction that is exact at each static point and
    linear in vctrl between them.
    """
    vctrl = np.array(sorted(points))
    if vctrl.size < 4 or vctrl[0] > grid[0] + 1e-9 or vctrl[-1] < grid[-1] - 1e-9:
        raise MeasurementError("the static points do not span the grid")
    values = np.array([points[value] for value in vctrl])
    curve = np.asarray(coarse, float) * np.interp(grid, vctrl, values / np.interp(vctrl, grid, coarse))
    inside, cubic = window_curve(points, grid, window)
    curve[inside] = cubic
    return curve


def window_curve(points, grid, window=WINDOW):
    """The monotone cubic through the static points inside the control window, at the grid nodes
    that those points span; returns the nodes' mask and the curve there."""
    from scipy.interpolate import PchipInterpolator

    vctrl = np.array(sorted(value for value in points if window[0] <= value <= window[1]))
    if vctrl.size < 3:
        raise MeasurementError("fewer than three static points inside the control window")
    inside = (grid >= vctrl[0]) & (grid <= vctrl[-1])
    return inside, PchipInterpolator(vctrl, [points[value] for value in vctrl])(grid[inside])


def law_band(context, preset, probe=7):
    """The band whose frequency at the preset lies nearest 500 MHz by the (6 + band) law, from a
    static run of band `probe`; returns the band and {probe: its frequency}.
    """
    found = static_frequency(context, probe, preset, TARGET_HZ)
    unit = found / (6 + probe)
    return min(range(BANDS), key=lambda band: abs((6 + band) * unit - TARGET_HZ)), {probe: found}


def search_preset(context, preset, ahead=False):
    """The band that the search keeps, from static runs at the preset, and {band: frequency} of
    every band run there.

    The (6 + band) law applied to a static run of band 7 names the first band, and static runs
    step from it until two bands bracket 500 MHz; the nearer one is kept. With `ahead` the law's
    band and both its neighbours run side by side first, which leaves the choice as it is and
    usually spares the steps that follow in turn.
    """
    band, at_preset = law_band(context, preset)
    (probe, found), = at_preset.items()
    unit = found / (6 + probe)

    if ahead:
        keys = [key for key in (band - 1, band, band + 1) if 0 <= key < BANDS and key not in at_preset]
        found = side_by_side(context, [(f"static_b{key}", partial(static_frequency, band=key, vctrl=preset,
                                                                   guess_hz=(6 + key) * unit)) for key in keys])
        at_preset.update(zip(keys, found))

    def at(key):
        # each run's length and step follow the law's guess, since band 0 runs far below 500 MHz
        if key not in at_preset:
            at_preset[key] = static_frequency(context, key, preset, (6 + key) * unit)
        return at_preset[key]

    stepped = [band]
    direction = 1 if at(band) < TARGET_HZ else -1
    while 0 <= band + direction < BANDS:
        band += direction
        stepped.append(band)
        if (at(band) < TARGET_HZ) != (direction > 0):
            break
    return min(stepped[-2:], key=lambda key: abs(at_preset[key] - TARGET_HZ)), at_preset, unit


def rising(at_preset):
    """The bands run at the preset and their frequencies, in order; fails unless they rise with the band."""
    measured = sorted(at_preset)
    values = [at_preset[key] for key in measured]
    if any(low >= high for low, high in zip(values, values[1:])):
        raise MeasurementError(f"the static runs at the preset do not rise with the band: {at_preset}")
    return measured, values


def measure_tuning(context, grid, preset):
    """The band that the search keeps, its curve, and its neighbours' frequencies at the preset.

    The search is search_preset's. The kept band's curve comes from one fast ramp of vctrl, made
    exact at static points across the band. Its neighbours, where a retry goes, get a static run
    at the preset too. Every other band has the kept band's shape, scaled to a frequency at the
    preset taken in proportion between the measured bands around it, or by the law beyond them,
    and is listed in the notes. The bracketing pair is measured, so every band below it runs
    below 500 MHz and every band above it above, which is all that the search's counts read;
    static runs that do not rise with the band fail.
    """
    band, at_preset, unit = search_preset(context, preset)

    # the kept band's coarse curve, the guess of its ends from its frequency at the preset
    coarse, lag, mismatch = coarse_band(context, band, grid, (0.7 * at_preset[band], 1.35 * at_preset[band]))

    # static points across the kept band
    points = {preset: at_preset[band]}
    for vctrl in (*FINE_POINTS, context.vdd):
        points[vctrl] = static_frequency(context, band, vctrl, float(np.interp(vctrl, grid, coarse)))
    inside = [vctrl for vctrl in points if oscillator.WINDOW[0] <= vctrl <= oscillator.WINDOW[1]]
    coarse_error = max(abs(np.interp(vctrl, grid, coarse) / points[vctrl] - 1) for vctrl in inside)

    # the neighbours, where a retry goes, through their own static points at the preset
    for key in (band - 1, band + 1):
        if 0 <= key < BANDS and key not in at_preset:
            at_preset[key] = static_frequency(context, key, preset, (6 + key) * unit)
    measured, values = rising(at_preset)

    # every band at the preset: measured, between two measured bands in proportion, or beyond them by the law
    def preset_hz(key):
        if key < measured[0]:
            return values[0] * (6 + key) / (6 + measured[0])
        if key > measured[-1]:
            return values[-1] * (6 + key) / (6 + measured[-1])
        return float(np.interp(key, measured, values))

    at_coarse = float(np.interp(preset, grid, coarse))
    curves = np.array([coarse * preset_hz(key) / at_coarse for key in range(BANDS)])
    curves[band] = fine_curve(points, curves[band], grid)
    notes = dict(lag_s=lag, ramp_mismatch=mismatch, coarse_error=coarse_error,
                 preset_hz={str(key): value for key, value in sorted(at_preset.items())},
                 fine_points={f"{vctrl:.4f}": value for vctrl, value in sorted(points.items())},
                 law_bands=[key for key in range(BANDS) if key not in at_preset])
    return curves, band, notes


def search_band(frequency_hz, preset_v, grid):
    """The band that the search keeps at the preset: the highest whose count over 64 cycles is
    below 64, or the next one up where its count lies nearer 64 (a tie keeps the lower).

    The count is taken as its expected value, 64 f / 500 MHz, without the one-count quantisation.
    """
    counts = [SEARCH_CYCLES * np.interp(preset_v, grid, curve) / TARGET_HZ for curve in frequency_hz]
    below = [band for band, count in enumerate(counts) if count < SEARCH_CYCLES]
    band = max(below) if below else 0
    if band + 1 < len(counts) and abs(counts[band + 1] - SEARCH_CYCLES) < abs(counts[band] - SEARCH_CYCLES):
        band += 1
    return band


def lock_vctrl(curve, grid, target=TARGET_HZ):
    """vctrl where a band's measured curve gives the target, on its rising part."""
    curve = np.asarray(curve, float)
    above = np.flatnonzero(curve >= target)
    if above.size == 0 or above[0] == 0:
        raise MeasurementError(f"the band does not cross {target / 1e6:g} MHz inside 0 V to vdd")
    index = int(above[0])
    return float(np.interp(target, curve[index - 1:index + 1], grid[index - 1:index + 1]))


# pump

def pump_deck(context, save):
    """Up and down currents against the output voltage, each pump with its bias cell and buffer."""
    copies = []
    for name, up, upb, dn, dnb in (("up", "high", "low", "low", "high"), ("down", "low", "high", "high", "low")):
        copies.append(f"""vsense_{name} out out_{name} 0
xbias_{name} vdd 0 vdd ib_vco_{name} ib_cp_{name} ib_ugb_{name} 0 bias
vvco_{name} ib_vco_{name} vdd 0
xcp_{name} vdd 0 ib_cp_{name} {up} {upb} {dn} {dnb} vdd out_{name} dump_{name} cp
xugb_{name} vdd 0 ib_ugb_{name} out_{name} dump_{name} ugb""")
    step = context.vdd / (PUMP_POINTS - 1)
    return f"""* teamclock pump currents at {context.corner}
{context.includes()}
{context.temperature_line()}
vdd vdd 0 {{vdd}}
vlow low 0 0
vhigh high 0 {{vdd}}
vout out 0 0
{chr(10).join(copies)}
""" + CONTROL.format(analyses=f"""dc vout 0 {context.vdd + step / 2:.5f} {step:.6f}
wrdata {save} i(vsense_up) i(vsense_down)""")


def measure_pump(context):
    run(context, "pump", pump_deck(context, "pump.dat"))
    table = read_table(context.folder / "pump.dat", "v-sweep")
    voltage = table["v-sweep"]
    if voltage.size != PUMP_POINTS:
        raise MeasurementError(f"the pump sweep gave {voltage.size} points, not {PUMP_POINTS}")
    return voltage, -table["i(vsense_up)"], table["i(vsense_down)"]


# detector and pump together

def offset_schedule(offsets, period=PERIOD, settle=1, kept=2, far=200e-12):
    """Reference and feedback edge times for groups of cycles, one offset each, in rising order.

    Each group starts with `settle` cycles that are not used, then `kept` cycles that are, or one
    where the offset is beyond `far`. Returns the reference edges, the feedback edges and, for
    each group, the indices of its kept cycles.
    """
    offsets = np.asarray(offsets, float)
    if np.any(np.diff(offsets) <= 0) or np.any(np.abs(offsets) >= period):
        raise MeasurementError("offsets must rise and stay inside one period")
    counts = [settle + (kept if abs(offset) <= far else 1) for offset in offsets]
    first = np.concatenate([[0], np.cumsum(counts)])
    reference = 2e-9 + period * np.arange(1, first[-1] + 1) + max(0, -offsets.min())
    feedback = reference + np.repeat(offsets, counts)
    groups = [np.arange(start + settle, start + count) for start, count in zip(first, counts)]
    return reference, feedback, groups


def charge_per_cycle(time, current, starts, cycles):
    """Net charge of each cycle, integrating current from starts[k] to starts[k] + period.

    `starts` are quiet instants before each cycle's first edge, and `cycles` picks the cycles returned.
    """
    time, current = measure._trace(time, current)
    starts = measure._edges(starts, "cycle starts")
    cycles = np.asarray(cycles, int)
    if np.any(cycles + 1 >= starts.size) or np.any(cycles < 0):
        raise MeasurementError("a cycle has no next start to end it")
    if starts[cycles].min() < time[0] or starts[cycles + 1].max() > time[-1]:
        raise MeasurementError("the record does not span every cycle")
    accumulated = np.concatenate([[0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    at = np.interp(starts, time, accumulated)
    return at[cycles + 1] - at[cycles]


def overlap_width(time, up, down, level, start, stop):
    """Time for which up and down are both above level between start and stop."""
    time, up = measure._trace(time, up)
    _, down = measure._trace(time, down)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasurementError("too few samples in the window")
    both = ((up > level) & (down > level)).astype(float)[inside]
    return float(np.sum(np.diff(time[inside]) * (both[1:] + both[:-1]) / 2))


def source(name, edges, vdd, edge=100e-12, width=PERIOD / 2):
    """A 50 Ohm source that falls at each edge time for `width`. The kit inverter after it
    turns each fall into a rising edge."""
    high = f"{vdd:g}"
    points = [(0, high)]
    for time in edges:
        points += [(time, high), (time + edge, "0"), (time + width, "0"), (time + width + edge, high)]
    return f"vsource_{name} source_{name} 0 pwl(" + " ".join(f"{time:.12g} {level}" for time, level in points) + ")"


def detector_and_pump(context, reference, feedback, output, edge=100e-12):
    """Supplies, the two clocks from 50 Ohm sources through kit inverters, the detector, and the
    pump with its bias cell and buffer driving `output`, with the wires between them."""
    return f"""vdd vdd 0 {{vdd}}
vddref vddref 0 {{vdd}}
{source("ref", reference, context.vdd, edge)}
{source("fb", feedback, context.vdd, edge)}
rref source_ref drive_ref 50
rfb source_fb drive_fb 50
xdriver_ref ref drive_ref vddref 0 sg13g2_inv_2
xdriver_fb fb drive_fb vddref 0 sg13g2_inv_2
xbias vdd 0 vdd ib_vco ib_cp ib_ugb 0 bias
vvco ib_vco vdd 0
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 ib_cp up upb dn dnb vdd {output} dump cp
xugb vdd 0 ib_ugb {output} dump ugb
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_dump dump 0 6f"""


def wire(name, path=PLL):
    """An estimated wire load of the top cell or the divider, as `cw_NAME NODE vss VALUE` gives it."""
    found = re.search(rf"(?m)^cw_{name} \S+ vss (\S+)$", Path(path).read_text())
    if not found:
        raise SimulationError(f"{path} has no wire load cw_{name}")
    return found.group(1)


def last_stage(output, prefix=""):
    """The divider's last div2 and the wire on its clock, as the divider cell has them, with its output on
    `output`; its instance name."""
    text = DIVIDER.read_text()
    stage = re.search(rf"(?m)^(x\w+) vdd vss {LAST_CLOCK} out (\w+) div2$", text)
    if not stage:
        raise SimulationError(f"{DIVIDER} no longer has its last stage on {LAST_CLOCK}")
    clock, instance = prefix + LAST_CLOCK, stage.group(1) + prefix
    return (f"cw_{clock} {clock} vss {wire(LAST_CLOCK, DIVIDER)}\n"
            f"{instance} vdd vss {clock} {output} {prefix}{stage.group(2)} div2"), instance


def last_stage_start(instance, clock_high, vdd):
    """.ic values for a div2 about to raise its output at its clock's next rising edge, with the output low.

    A tspc stage holds a floating node in either clock phase, and the operating point with the output
    alone set lets it rise at the start (Detector held the divider's start-up edge, in the loop's design
    failures), so every internal node of the div2 schematic is set.
    """
    if clock_high:
        nodes = dict(first=0, second=0, third=vdd)
    else:
        nodes = dict(first=0, second=vdd, third=vdd)
    return " ".join(f"v({instance}.{node})={value:g}" for node, value in nodes.items())


def clock_edges(feedback, delay):
    """Rising edges of the last div2's clock that make it rise at `feedback` and fall half way, for a
    clock path `delay` slower than the reference's."""
    feedback = np.asarray(feedback, float) - delay
    return np.sort(np.concatenate([feedback, feedback + PERIOD / 2]))


def loop_inputs(context, reference, clock, edge=100e-12, copy=""):
    """The detector's inputs as in the loop: the reference through the kit inverter that drives it from
    50 Ohm, and fb from the divider's last stage, whose clock comes from a kit inverter as from the
    stage before it; each loaded by its wire and the logic's input cell."""
    vdd = context.vdd
    last = last_stage(f"fb{copy}", f"{copy}_")[0].replace(" vss ", " 0 ")
    return f"""{source(f"ref{copy}", reference, vdd, edge)}
{source(f"clock{copy}", clock, vdd, edge, PERIOD / 4)}
rref{copy} source_ref{copy} drive_ref{copy} 50
rclock{copy} source_clock{copy} drive_clock{copy} 50
xdriver_ref{copy} ref{copy} drive_ref{copy} vddref 0 sg13g2_inv_2
xdriver_clock{copy} {copy}_{LAST_CLOCK} drive_clock{copy} vdd 0 sg13g2_inv_1
{last}
cw_fb{copy} fb{copy} 0 {wire("fb")}
xlogic_ref{copy} logic_ref{copy} ref{copy} vddlogic 0 sg13g2_buf_1
xlogic_fb{copy} logic_fb{copy} fb{copy} vddlogic 0 sg13g2_buf_1"""


def loop_pump(vctrl, vdd, copy="", sources=True, held=False):
    """Detector, pump with its bias cell and buffer, the pump's output through a sense source onto the
    filter, wires and the window monitor on vctrl, as the pll has them; preset off. With `held` the
    sense source holds the pump's output at vctrl instead, and the filter carries the buffer's input.

    For the split of the charge at zero offset, a copy may have its pump's current sources off, with
    the input of its mirror tied to vdd.
    """
    name = lambda node: f"{node}{copy}"
    current = name("ib_cp") if sources else "vdd"
    lines = [f"xbias{copy} vdd 0 vdd {name('ib_vco')} {name('ib_cp')} {name('ib_ugb')} 0 bias",
             f"vvco{copy} {name('ib_vco')} vdd 0",
             f"xpfd{copy} vdd 0 {name('ref')} {name('fb')} {name('up')} {name('upb')} {name('dn')} {name('dnb')} pfd",
             f"xcp{copy} vdd 0 {current} {name('up')} {name('upb')} {name('dn')} {name('dnb')} vdd {name('out')} {name('dump')} cp",
             f"vsense{copy} {name('out')} {f'0 {vctrl:.5f}' if held else name('vctrl') + ' 0'}",
             f"xugb{copy} vdd 0 {name('ib_ugb')} {name('vctrl')} {name('dump')} ugb",
             f"xlpf{copy} vdd 0 {name('vctrl')} 0 lpf",
             f"xvmon{copy} vdd 0 vdd {name('vctrl')} {name('low')} {name('high')} vmon"]
    lines += [f"cw_{node}{copy} {name(node)} 0 {wire(node)}" for node in ("vctrl", "dump", "up", "upb", "dn", "dnb")]
    if not sources:
        lines.append(f"vcp{copy} {name('ib_cp')} vdd 0")
    lines.append(f".ic v({name('vctrl')})={vctrl:.5f} v(xlpf{copy}.c1)={vctrl:.5f} v({name('up')})=0 v({name('dn')})=0 "
                 f"v({name('fb')})=0 v({copy}_{LAST_CLOCK})=0 {last_stage_start(last_stage('fb', f'{copy}_')[1], False, vdd)}")
    return "\n".join(lines)


def charge_deck(context, vctrl, reference, clock, stop, save, filtered=True):
    """Detector and pump with the loop's inputs, the output on the filter or held at vctrl."""
    return f"""* teamclock detector and pump charge at {context.corner}, output {'on the filter' if filtered else 'held'} at {vctrl:.4f} V
{context.includes(STDCELLS)}
{context.temperature_line()}
vdd vdd 0 {{vdd}}
vddref vddref 0 {{vdd}}
vddlogic vddlogic 0 {{vdd}}
{loop_inputs(context, reference, clock)}
{loop_pump(vctrl, context.vdd, held=not filtered)}
* the default trtol steps across a detector edge in one step and scatters the charge near zero offset
.options trtol=1
""" + CONTROL.format(analyses=f"""tran 2p {stop:.6g} 0 200p
wrdata {save} v(ref) v(fb) v(up) v(dn) i(vsense) v(vctrl) v(dump)""")


def charge_curve(time, signals, level, groups, offsets):
    """Net charge per cycle, mean over each group's kept cycles, against the offset at the detector."""
    ref_edges = measure.edge_times(time, signals["v(ref)"], level, "rise")
    fb_edges = measure.edge_times(time, signals["v(fb)"], level, "rise")
    expected = sum(len(group) for group in groups) + 1
    if ref_edges.size < expected or ref_edges.size != fb_edges.size:
        raise MeasurementError(f"the charge run gave {ref_edges.size} reference and {fb_edges.size} feedback edges")
    starts = np.minimum(ref_edges, fb_edges) - 0.5e-9
    starts = np.append(starts, starts[-1] + PERIOD)
    cycles = [charge_per_cycle(time, signals["i(vsense)"], starts, group) for group in groups]
    measured = np.array([np.mean(fb_edges[group] - ref_edges[group]) for group in groups])
    if np.any(np.abs(measured - offsets) > SCHEDULE_ERROR):
        raise MeasurementError(f"an offset at the detector differs from its schedule by more than {SCHEDULE_ERROR * 1e12:g} ps")
    spread = float(max(np.ptp(charge) for charge in cycles))
    near = [group for group, offset in zip(groups, offsets) if abs(offset) <= NEAR_ZERO_PS * 1e-12]
    pulses = [overlap_width(time, signals["v(up)"], signals["v(dn)"], level, starts[index], starts[index + 1])
              for group in near for index in group]
    return measured, np.array([np.mean(charge) for charge in cycles]), pulses, spread


def clock_delay(time, signals, level, reference, clock):
    """How much later fb reaches the detector after its clock's source falls than ref after its own:
    the mean over the rising fb edges, each paired with the clock edge that caused it."""
    ref_edges = measure.edge_times(time, signals["v(ref)"], level, "rise")
    fb_edges = measure.edge_times(time, signals["v(fb)"], level, "rise")
    reference, clock = np.asarray(reference, float), np.asarray(clock, float)
    if ref_edges.size != reference.size or fb_edges.size != reference.size:
        raise MeasurementError(f"the delay run gave {ref_edges.size} reference and {fb_edges.size} feedback edges, "
                               f"{reference.size} expected")
    index = np.searchsorted(clock, fb_edges) - 1
    if np.any(index < 0) or np.any(index % 2) or np.any(fb_edges - clock[index] > PERIOD / 4):
        raise MeasurementError("a feedback edge follows no rising-phase clock edge within a quarter period")
    causes = clock[index]
    return float(np.mean((fb_edges - causes) - (ref_edges - reference)))


def measure_delay(context, vctrl, cycles=DELAY_CYCLES):
    """The clock path's delay over the reference's, at zero offset."""
    reference = 2e-9 + PERIOD * np.arange(1, cycles + 1)
    clock = clock_edges(reference, 0)
    run(context, "charge_delay", charge_deck(context, vctrl, reference, clock, reference[-1] + PERIOD / 2, "charge_delay.dat"))
    time, signals = measure.read_waveforms(context.folder / "charge_delay.dat")
    return clock_delay(time, signals, context.vdd / 2, reference, clock)


def measure_charge(context, vctrl):
    """Charge per cycle against the offset at the detector, near zero with the pump on the filter and
    beyond FILTERED_PS with its output held, both with the loop's inputs."""
    steps = np.array(OFFSETS_PS, float) * 1e-12
    offsets = np.concatenate([-steps[::-1], [0], steps])
    near = np.abs(offsets) <= FILTERED_PS * 1e-12
    delay = measure_delay(context, vctrl)
    curves = []
    for name, inside in (("charge", near), ("charge_held", ~near)):
        reference, feedback, groups = offset_schedule(offsets[inside])
        deck = charge_deck(context, vctrl, reference, clock_edges(feedback, delay), reference[-1] + PERIOD,
                           f"{name}.dat", filtered=name == "charge")
        run(context, name, deck)
        time, signals = measure.read_waveforms(context.folder / f"{name}.dat")
        curves.append(charge_curve(time, signals, context.vdd / 2, groups, offsets[inside]))
    order = np.argsort(np.concatenate([offsets[near], offsets[~near]]))
    measured = np.concatenate([curve[0] for curve in curves])[order]
    if np.any(np.diff(measured) <= 0):
        raise MeasurementError("the offsets measured at the detector do not rise with their schedule")
    return dict(offset_s=measured,
                charge_c=np.concatenate([curve[1] for curve in curves])[order],
                reset_pulse_s=float(np.mean(curves[0][2])), charge_spread_c=max(curve[3] for curve in curves),
                clock_delay_s=delay)


PARTS = ("", "_off")


def parts_deck(context, vctrl, reference, clock, stop, save):
    """Two copies at zero offset, each with its own inputs: the loop's pump and the pump with its
    current sources off."""
    copies = []
    for copy in PARTS:
        copies += [loop_inputs(context, reference, clock, copy=copy),
                   loop_pump(vctrl, context.vdd, copy, sources=copy != "_off")]
    saved = " ".join(f"v(ref{copy}) v(fb{copy}) i(vsense{copy})" for copy in PARTS)
    return f"""* teamclock split of the detector and pump charge at zero offset at {context.corner}, {vctrl:.4f} V
{context.includes(STDCELLS)}
{context.temperature_line()}
vdd vdd 0 {{vdd}}
vddref vddref 0 {{vdd}}
vddlogic vddlogic 0 {{vdd}}
{chr(10).join(copies)}
.options trtol=1
""" + CONTROL.format(analyses=f"""tran 2p {stop:.6g} 0 200p
wrdata {save} {saved} v(up) v(dn) v(vctrl) v(dump)""")


def pulse_widths(time, signal, level, starts):
    """Width of the first pulse above level after each start, to the next start."""
    rises = measure.edge_times(time, signal, level, "rise")
    falls = measure.edge_times(time, signal, level, "fall")
    widths = []
    for start, stop in zip(starts[:-1], starts[1:]):
        rise = rises[(rises >= start) & (rises < stop)]
        fall = falls[(falls > start) & (falls < stop)]
        if rise.size != 1 or fall.size != 1 or fall[0] < rise[0]:
            raise MeasurementError(f"no single pulse between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        widths.append(fall[0] - rise[0])
    return np.array(widths)


def charge_parts(time, signals, level, kept=1):
    """The net charge of a cycle at zero offset and its parts, each the mean over the cycles after the
    first `kept`: the switches' injection and feedthrough (the copy with its sources off), and the up
    and down pulses with the charge shared at the dump node (the rest); with the pulse widths and the
    buffer's offset, which sets that sharing."""
    missing = [name for copy in PARTS for name in (f"v(ref{copy})", f"v(fb{copy})", f"i(vsense{copy})")
               if name not in signals] + [name for name in ("v(up)", "v(dn)", "v(vctrl)", "v(dump)") if name not in signals]
    if missing:
        raise MeasurementError(f"the split run has no {', '.join(missing)}")
    charges = {}
    for copy in PARTS:
        ref = measure.edge_times(time, signals[f"v(ref{copy})"], level, "rise")
        fb = measure.edge_times(time, signals[f"v(fb{copy})"], level, "rise")
        if ref.size < kept + 1 or ref.size != fb.size:
            raise MeasurementError(f"copy {copy or 'loop'}: {ref.size} reference and {fb.size} feedback edges")
        starts = np.minimum(ref, fb) - 0.5e-9
        starts = np.append(starts, starts[-1] + PERIOD)
        cycles = np.arange(kept, ref.size)
        charges[copy] = charge_per_cycle(time, signals[f"i(vsense{copy})"], starts, cycles)
        if copy == "":
            offset = float(np.mean(fb[kept:] - ref[kept:]))
            up = pulse_widths(time, signals["v(up)"], level, starts[kept:])
            down = pulse_widths(time, signals["v(dn)"], level, starts[kept:])
            quiet = np.zeros_like(time, bool)
            for start in starts[kept:-1]:
                quiet |= (time > start - 5e-9) & (time < start)
            if not quiet.any():
                raise MeasurementError("no quiet time before the edges to read the buffer's offset")
            buffer = float(np.mean(signals["v(dump)"][quiet] - signals["v(vctrl)"][quiet]))
    total, off = (float(np.mean(charges[copy])) for copy in PARTS)
    return dict(offset_s=offset, total_c=total, injection_c=off, pulses_c=total - off, up_width_s=float(np.mean(up)),
                down_width_s=float(np.mean(down)), buffer_offset_v=buffer)


def measure_charge_parts(context, vctrl, delay, cycles=PARTS_CYCLES):
    """The charge at zero offset and its parts, with the clock path `delay` of measure_delay."""
    reference = 2e-9 + PERIOD * np.arange(1, cycles + 1)
    run(context, "charge_parts", parts_deck(context, vctrl, reference, clock_edges(reference, delay),
                                            reference[-1] + PERIOD, "charge_parts.dat"))
    time, signals = measure.read_waveforms(context.folder / "charge_parts.dat")
    return charge_parts(time, signals, context.vdd / 2)


# pump mismatch

def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch libraries in place of its plain ones, and a seed."""
    text = Path(header).read_text()
    text, count = re.subn(r"(?im)^(\.lib\s+\S*corner(?:mos(?:lv|hv)|res|cap|hbt)\.lib\s+\w+?)(?:_mismatch)?\s*$",
                          r"\1_mismatch", text)
    if count < 4:
        raise SimulationError(f"{header}: found {count} kit corner libraries to switch to mismatch, 4 or more expected")
    text, seeded = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+.*$", f".option seed={seed}", text)
    if not seeded:
        text += f"\n.option seed={seed}\n"
    return text


def mismatch_deck(context, header, vctrl, save):
    """One pump at the lock voltage with up switched on and then down, in one parse so that both see one draw."""
    return f"""* teamclock pump mismatch at {context.corner}
.include "{header}"
.include "{context.mismatch_netlist()}"
.include "{STDCELLS}"
{context.temperature_line()}
vdd vdd 0 {{vdd}}
vselect select 0 0
xup up select vdd 0 sg13g2_inv_1
xupb upb up vdd 0 sg13g2_inv_1
xdn dn up vdd 0 sg13g2_inv_1
xdnb dnb dn vdd 0 sg13g2_inv_1
xbias vdd 0 vdd ib_vco ib_cp ib_ugb 0 bias
vvco ib_vco vdd 0
xcp vdd 0 ib_cp up upb dn dnb vdd out dump cp
xugb vdd 0 ib_ugb out dump ugb
vhold out 0 {vctrl:.5f}
""" + CONTROL.format(analyses=f"""dc vselect 0 {context.vdd:.4f} {context.vdd:.4f}
wrdata {save} i(vhold)""")


def measure_mismatch(context, vctrl, seeds=MISMATCH_SEEDS):
    """(seed, up, down) current magnitudes for each seed, up with select low and down with it high."""
    samples = []
    for seed in seeds:
        header = context.folder / f"mismatch_header_{seed}.spice"
        header.write_text(mismatch_header(context.header, seed))
        name = f"mismatch_{seed}"
        run(context, name, mismatch_deck(context, header, vctrl, f"{name}.dat"))
        table = read_table(context.folder / f"{name}.dat", "v-sweep")
        if table["i(vhold)"].size != 2:
            raise MeasurementError(f"{name}: {table['i(vhold)'].size} points, 2 expected")
        up, down = table["i(vhold)"]
        samples.append((seed, up, -down))
    return samples


# all blocks

def vctrl_grid(context):
    grid = np.arange(0, context.vdd + GRID_STEP / 2, GRID_STEP)
    grid[-1] = min(grid[-1], context.vdd)
    return grid


def measure_parameters(context):
    grid = vctrl_grid(context)
    middle = sum(oscillator.WINDOW) / 2

    filter_ = measure_filter(context, middle)
    frequency_hz, band, tuning = measure_tuning(context, grid, filter_["preset_v"])
    vctrl = lock_vctrl(frequency_hz[band], grid)

    # the interpolated curve against a static run at the lock point
    static = static_frequency(context, band, vctrl, TARGET_HZ)
    lock_error = float(np.interp(vctrl, grid, frequency_hz[band]) / static - 1)
    if abs(lock_error) > TUNING_ERROR:
        raise MeasurementError(f"band {band}: the curve gives {lock_error:+.2%} against a static run at {vctrl:.3f} V")

    pump_v, up_a, down_a = measure_pump(context)
    charge = measure_charge(context, vctrl)
    samples = measure_mismatch(context, vctrl)

    notes = dict(lock_band=band, lock_vctrl_v=vctrl, lock_error=lock_error, lock_static_hz=static,
                 lpf_c2_f=filter_["lpf_c2_f"], load_f=filter_["load_f"], vco_load_f=filter_["vco_load_f"],
                 vco_load_s=filter_["vco_load_s"], charge_spread_c=charge["charge_spread_c"],
                 clock_delay_s=charge["clock_delay_s"],
                 mismatch=[list(sample) for sample in samples], **tuning)
    return Parameters(
        corner=context.corner, vdd=context.vdd,
        r_ohm=filter_["r_ohm"], c1_f=filter_["c1_f"], c2_f=filter_["c2_f"],
        preset_v=filter_["preset_v"], switch_ohm=filter_["switch_ohm"],
        vctrl_v=grid.tolist(), frequency_hz=frequency_hz.tolist(),
        pump_v=pump_v.tolist(), up_a=up_a.tolist(), down_a=down_a.tolist(),
        offset_s=charge["offset_s"].tolist(), charge_c=charge["charge_c"].tolist(), charge_v=vctrl,
        reset_pulse_s=charge["reset_pulse_s"], notes=notes)


# the linear loop alone

def near_charge(context, vctrl, offsets, delay):
    """measure_charge's run on the filter and its reading over the given offsets alone, with the clock
    path `delay` of measure_delay: the offsets, the charges and the reset pulses near zero."""
    reference, feedback, groups = offset_schedule(offsets)
    run(context, "charge", charge_deck(context, vctrl, reference, clock_edges(feedback, delay), reference[-1] + PERIOD,
                                       "charge.dat"))
    time, signals = measure.read_waveforms(context.folder / "charge.dat")
    return charge_curve(time, signals, context.vdd / 2, groups, offsets)[:3]


def measure_linear(context):
    """The figures of the linear loop at the corner, each taken as measure_parameters takes it.

    The filter and the search's band are measured alike. The kept band is run at the static points
    inside the control window alone, where its curve is the same monotone cubic, so the lock point
    must lie inside them. The static run that checks the curve at the lock point is left to the
    model bench. The charge deck, with the pump on the filter, runs over the offsets within
    LOCK_REACH_PS alone, split into CHARGE_PARTS runs. Runs that do not wait on each other go side by side.
    """
    grid = vctrl_grid(context)
    middle = sum(WINDOW) / 2
    preset, switch = measure_preset(context)

    # the filter and the clock path's delay beside the search; the delay is that of the detector's
    # inputs, which vctrl does not load, so it is taken at the preset
    filter_, delay, (band, at_preset, _) = side_by_side(context, [
        ("filter", partial(measure_loads, vctrl=middle)),
        ("delay", partial(measure_delay, vctrl=preset)),
        ("search", partial(search_preset, preset=preset, ahead=True))])
    rising(at_preset)

    # static points inside the window, each run's step from a straight guess through the preset
    window = [vctrl for vctrl in FINE_POINTS if WINDOW[0] <= vctrl <= WINDOW[1]]
    guesses = [at_preset[band] * (1 + RELATIVE_GAIN * (vctrl - preset)) for vctrl in window]
    points = {preset: at_preset[band]}
    points.update(zip(window, side_by_side(context, [
        (f"static_{vctrl * 1000:.0f}mv", partial(static_frequency, band=band, vctrl=vctrl, guess_hz=guess))
        for vctrl, guess in zip(window, guesses)])))
    inside, curve = window_curve(points, grid)
    span = grid[inside]
    vctrl = lock_vctrl(curve, span) if curve[0] < TARGET_HZ <= curve[-1] else None
    if vctrl is None or not span[0] + GAIN_STEP <= vctrl <= span[-1] - GAIN_STEP:
        raise MeasurementError(f"band {band}: 500 MHz lies outside {span[0] + GAIN_STEP:.3f} to "
                               f"{span[-1] - GAIN_STEP:.3f} V, where the static points give the curve and its slope")

    # the charge runs side by side
    steps = np.array([step for step in OFFSETS_PS if step <= LOCK_REACH_PS], float) * 1e-12
    parts = np.array_split(np.concatenate([-steps[::-1], [0], steps]), CHARGE_PARTS)
    offsets, charge, pulses = zip(*side_by_side(context, [
        (f"charge_{index}", partial(near_charge, vctrl=vctrl, offsets=part, delay=delay))
        for index, part in enumerate(parts)]))

    return dict(band=band, vctrl_v=vctrl, kvco_hz_per_v=float(curve_gain(span, curve, vctrl)),
                detector_gain_a=detector_gain(np.concatenate(offsets), np.concatenate(charge)),
                reset_pulse_s=float(np.mean(np.concatenate(pulses))),
                preset_v=preset, switch_ohm=switch, preset_hz=at_preset, static_points=points,
                **{name: filter_[name] for name in ("r_ohm", "c1_f", "c2_f")})
