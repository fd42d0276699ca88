"""Window bench: vmon alone, its vctrl ramped slowly both ways through the filter's resistor, with its real loads."""

import numpy as np

from teamclock import measure, oscillator
from teamclock.measure import MeasurementError
from teamclock.ngspice import STDCELLS, Context, command, cpu_minutes, figure, run

# ramp: fast between the thresholds, slow across them
ENABLE = 1e-6
START = 6e-6
HOLD = 2e-6
FAST = 20e-3 / 1e-6
SLOW = 2e-3 / 1e-6
SLOW_BANDS = ((0.24, 0.37), (0.78, 0.92))
LARGEST_STEP = 200e-9

# kickback: the ramp's line is fitted before each output edge and the step read from just before it on
FIT = 1e-6
GUARD = 50e-9
AFTER = 300e-9

# bias points of the capacitance run: the control window and both sides of each threshold
CAPACITANCE_POINTS = (0.25, 0.295, 0.305, 0.315, 0.35, 0.575, 0.8, 0.855, 0.865, 0.875, 0.9)
CAPACITANCE_BAND = (1e5, 1e7)

# supply current: the largest mean over 1 us of the ramp, which passes through every static state
SUPPLY_WINDOW = 1e-6

LOADS = """* each output drives a kit input cell at the end of about 100 um of wire
xloadlow loadlow low vddcells 0 sg13g2_buf_1
xloadhigh loadhigh high vddcells 0 sg13g2_buf_1
cwirelow low 0 10f
cwirehigh high 0 10f"""


def ramp_points(vdd):
    """Corners of the vctrl source: held at 0 V through the enable, up to vdd and back, slow across each threshold."""
    levels = sorted({0.0, vdd, *(level for band in SLOW_BANDS for level in band if level < vdd)})
    time, points = START, [(0.0, 0.0), (START, 0.0)]
    for low, high in zip(levels[:-1], levels[1:]):
        time += (high - low) / rate(low, high)
        points.append((time, high))
    time += HOLD
    points.append((time, vdd))
    for high, low in zip(levels[:0:-1], levels[-2::-1]):
        time += (high - low) / rate(low, high)
        points.append((time, low))
    points.append((time + HOLD, 0.0))
    return points


def rate(low, high):
    return SLOW if any(low >= band[0] and high <= band[1] for band in SLOW_BANDS) else FAST


def ramp_deck(context, save):
    """vmon with en from a kit cell and vctrl ramped through 20 kOhm of rppd, with C2 on vmon's side."""
    points = ramp_points(context.vdd)
    source = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    stop = points[-1][0]
    return f"""* vmon on a slow vctrl ramp at {context.corner}
{context.includes(STDCELLS)}
vddmon vddmon 0 {{vdd}}
vddcells vddcells 0 {{vdd}}
venable enable 0 pwl(0 0 {ENABLE:.6g} 0 {ENABLE + 100e-12:.6g} {{vdd}})
renable enable endrive 50
xenable en endrive vddcells 0 sg13g2_buf_1
vramp ramp 0 pwl({source})
xsource ramp vctrl 0 rppd w=1e-6 l=77e-6 m=1 b=0
xc2 vctrl 0 cap_cmim w=13e-6 l=13e-6 m=1
xmon vddmon 0 en vctrl low high vmon
{LOADS}
.options method=gear reltol=1e-5 vntol=1e-7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1n {stop:.6g} 0 {LARGEST_STEP:.3g}
wrdata {save} v(vctrl) v(en) v(low) v(high) i(vddmon)
.endc
.end
"""


def capacitance_deck(context, stem):
    """vmon with its vctrl driven straight, an ac run at each bias point in turn for the current that it draws."""
    runs = "\n".join(f"alter vin dc={level:.4f}\nac dec 5 {CAPACITANCE_BAND[0]:g} {CAPACITANCE_BAND[1]:g}\n"
                     f"let i_re = real(i(vin))\nlet i_im = imag(i(vin))\nwrdata {stem}_{index}.dat i_re i_im"
                     for index, level in enumerate(CAPACITANCE_POINTS))
    return f"""* vmon input capacitance at {context.corner}
{context.includes(STDCELLS)}
vddmon vddmon 0 {{vdd}}
vddcells vddcells 0 {{vdd}}
venable endrive 0 {{vdd}}
xenable en endrive vddcells 0 sg13g2_buf_1
vin vctrl 0 dc {CAPACITANCE_POINTS[0]:.4f} ac 1
xmon vddmon 0 en vctrl low high vmon
xloadlow loadlow low vddcells 0 sg13g2_buf_1
xloadhigh loadhigh high vddcells 0 sg13g2_buf_1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{runs}
.endc
.end
"""


def threshold(time, vin, output, level, edge, start, stop):
    """vin at the one crossing of `output` through `level` on `edge` between start and stop.

    None or more than one such crossing fails, because a comparator that chatters or never
    switches has no threshold.
    """
    time, vin = measure._trace(time, vin)
    edges = measure.edge_times(time, output, level, edge)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size != 1:
        raise MeasurementError(f"{inside.size} {edge} edges of the output between {start:.4g} and {stop:.4g} s, one expected")
    return float(np.interp(inside[0], time, vin)), float(inside[0])


def kickback(time, vin, edge, fit=FIT, guard=GUARD, after=AFTER):
    """Largest step of vin from its own ramp around an output edge at `edge`, in volts.

    A straight line fitted to vin from edge - fit to edge - guard stands for the ramp; the result
    is the largest distance of vin from that line from edge - guard to edge + after.
    """
    time, vin = measure._trace(time, vin)
    if not (fit > guard >= 0 and after > 0):
        raise MeasurementError("the kickback windows must satisfy fit > guard >= 0 and after > 0")
    before = (time >= edge - fit) & (time <= edge - guard)
    around = (time >= edge - guard) & (time <= edge + after)
    if time[0] > edge - fit or before.sum() < 3:
        raise MeasurementError(f"{before.sum()} samples to fit the ramp before the edge at {edge:.6g} s, "
                               f"3 needed from {fit:.4g} s before it")
    if around.sum() < 2 or time[-1] < edge + after:
        raise MeasurementError(f"the record ends before the edge at {edge:.6g} s has settled")
    slope, offset = np.polyfit(time[before] - edge, vin[before], 1)
    return float(np.max(np.abs(vin[around] - (offset + slope * (time[around] - edge)))))


def capacitance(frequency, current):
    """Capacitance that draws `current` (complex, into the node, per volt) at each frequency, in farads.

    The current through a source of 1 V that drives a capacitance C is -j 2 pi f C in ngspice's sign.
    """
    frequency = np.asarray(frequency, float)
    current = np.asarray(current, complex)
    if frequency.ndim != 1 or frequency.shape != current.shape or frequency.size == 0:
        raise MeasurementError("frequency and current must be 1-D arrays of equal, non-zero length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(current))):
        raise MeasurementError("frequency or current not finite")
    if not np.all(frequency > 0):
        raise MeasurementError("frequency must be positive")
    values = -current.imag / (2 * np.pi * frequency)
    if not np.all(values > 0):
        raise MeasurementError("the input does not look capacitive")
    return values


def largest_input(paths):
    """Largest capacitance over the frequencies of each bias point's table, and each point's own largest."""
    values = []
    for path in paths:
        frequency, columns = measure.read_waveforms(path, "frequency")
        if "i_re" not in columns or "i_im" not in columns:
            raise MeasurementError(f"{path}: i_re and i_im are needed")
        values.append(float(capacitance(frequency, columns["i_re"] + 1j * columns["i_im"]).max()))
    if not values:
        raise MeasurementError("no capacitance table")
    return max(values), values


def largest_average(time, signal, window, start, stop):
    """Largest mean of signal over any `window` of time that lies between start and stop."""
    time, signal = measure._trace(time, signal)
    if not window > 0:
        raise MeasurementError(f"window {window} must be positive")
    if not (start >= time[0] and stop <= time[-1] and stop - start >= window):
        raise MeasurementError(f"{start:.4g} to {stop:.4g} s does not hold a {window:.4g} s window of the record")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    ends = np.concatenate([time[(time >= start + window) & (time <= stop)], [stop]])
    means = (np.interp(ends, time, charge) - np.interp(ends - window, time, charge)) / window
    return float(means.max())


def margin(thresholds, window=oscillator.WINDOW):
    """Smallest distance of the four thresholds outside the control window, in volts.

    The low thresholds count below the window's bottom and the high ones above its top, so a
    threshold inside the window, or beyond the far end, gives a negative value.
    """
    names = ("low_fall_v", "low_rise_v", "high_rise_v", "high_fall_v")
    missing = [name for name in names if name not in thresholds]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} missing, the margin needs all four thresholds")
    try:
        values = {name: float(thresholds[name]) for name in names}
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"a threshold is not a number: {error}") from None
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError("a threshold is not finite")
    bottom, top = window
    below = [bottom - values[name] for name in names[:2]]
    above = [values[name] - top for name in names[2:]]
    return min(below + above)


def judge_ramp(path, vdd, turn):
    """The four thresholds and the largest kickback from the ramp's record, and the record itself.

    `turn` is the time at which the ramp turns down at vdd.
    """
    time, signals = measure.read_waveforms(path)
    missing = [name for name in ("v(vctrl)", "v(low)", "v(high)", "i(vddmon)", "v(en)") if name not in signals]
    if missing:
        raise MeasurementError(f"{path}: {', '.join(missing)} missing")
    level = vdd / 2
    vin = signals["v(vctrl)"]
    stop = time[-1]
    found = {
        "low_rise_v": threshold(time, vin, signals["v(low)"], level, "fall", START, turn),
        "high_rise_v": threshold(time, vin, signals["v(high)"], level, "rise", START, turn),
        "high_fall_v": threshold(time, vin, signals["v(high)"], level, "fall", turn, stop),
        "low_fall_v": threshold(time, vin, signals["v(low)"], level, "rise", turn, stop),
    }
    kicks = [kickback(time, vin, edge) for _, edge in found.values()]
    return {name: value for name, (value, _) in found.items()}, max(kicks), time, signals


def main():
    context = Context.from_environment()
    context.sample()

    # thresholds and kickback on the ramp
    points = ramp_points(context.vdd)
    turn = next(time for time, level in points if level == context.vdd)
    run(context, "window_ramp", ramp_deck(context, "window_ramp.dat"))
    thresholds, kick, time, signals = judge_ramp(context.folder / "window_ramp.dat", context.vdd, turn)

    # with en low, before the enable
    disabled = (time > ENABLE / 4) & (time < ENABLE)
    if not disabled.any() or signals["v(en)"][disabled].max() > 0.1 * context.vdd:
        raise MeasurementError("the ramp record holds no sample with en low before the enable")
    off_current = float(np.max(np.abs(signals["i(vddmon)"][disabled])))
    off_output = float(max(signals["v(low)"][disabled].max(), signals["v(high)"][disabled].max()))

    supply = largest_average(time, -signals["i(vddmon)"], SUPPLY_WINDOW, START, time[-1])

    run(context, "window_capacitance", capacitance_deck(context, "window_capacitance"))
    tables = [context.folder / f"window_capacitance_{index}.dat" for index in range(len(CAPACITANCE_POINTS))]
    input_largest, inputs = largest_input(tables)

    for name in ("low_fall_v", "low_rise_v", "high_rise_v", "high_fall_v"):
        figure(name, thresholds[name])
    figure("low_hysteresis_mv", 1e3 * (thresholds["low_rise_v"] - thresholds["low_fall_v"]))
    figure("high_hysteresis_mv", 1e3 * (thresholds["high_rise_v"] - thresholds["high_fall_v"]))
    figure("margin_mv", 1e3 * margin(thresholds))
    figure("supply_ua", 1e6 * supply)
    figure("disabled_supply_ua", 1e6 * off_current)
    figure("disabled_output_v", off_output)
    for level, value in zip(CAPACITANCE_POINTS, inputs):
        figure(f"input_{1e3 * level:.0f}mv_ff", 1e15 * value)
    figure("input_ff", 1e15 * input_largest)
    figure("kickback_mv", 1e3 * kick)
    figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    command(main, "window")
