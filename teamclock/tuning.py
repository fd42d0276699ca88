"""Tuning bench: every band at both ends of the control window, and the divider's range against the ring's."""


from teamclock import measure, oscillator
from teamclock.ngspice import STDCELLS, Context, SimulationError, command, cpu_minutes, figure, run

LOW, HIGH = oscillator.WINDOW


def divider_deck(context, clock_hz, cycles, save):
    """A div2 clocked through a kit inverter from an edge of a tenth of the period, loaded by the next div2."""
    period = 1 / clock_hz
    edge = max(period / 10, 20e-12)
    stop = cycles * period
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
set wr_singlescale
set wr_vecnames
option numdgt=10
tran {min(period / 200, 10e-12):.4g} {stop:.6g}
wrdata {save} v(clk) v(q)
.endc
.end
"""


def divides(context, clock_hz, cycles=16):
    """True when q toggles once for every second clock edge over the last half of the run."""
    name = f"div2_{clock_hz / 1e6:.0f}mhz"
    path = context.folder / f"{name}.dat"
    run(context, name, divider_deck(context, clock_hz, cycles, path.name))
    time, signals = measure.read_waveforms(path)
    level = context.vdd / 2
    clock = measure.edge_times(time, signals["v(clk)"], level, "rise")
    output = measure.edge_times(time, signals["v(q)"], level, "rise")
    start = clock[len(clock) // 2] if len(clock) >= 8 else None
    if start is None:
        raise SimulationError(f"{name}: the driver gave {len(clock)} clock edges")
    counted = clock[clock >= start]
    toggled = output[(output >= start) & (output <= counted[-1])]
    expected = (len(counted) - 1) / 2
    return abs(len(toggled) - expected) <= 0.5 and len(toggled) >= 3


def toggle_limit(context, floor_hz):
    """Highest clock frequency divided correctly, by bisection above floor_hz (which must pass)."""
    if not divides(context, floor_hz):
        low, high = floor_hz / 4, floor_hz
        if not divides(context, low):
            raise SimulationError(f"div2 fails at {low / 1e6:.0f} MHz, below the ring's range")
    else:
        low, high = floor_hz, floor_hz * 4
        if divides(context, high):
            return high
    for _ in range(6):
        middle = (low * high) ** 0.5
        low, high = (middle, high) if divides(context, middle) else (low, middle)
    return low


def main():
    context = Context.from_environment()
    curve = {}
    guess = {LOW: 250e6, HIGH: 350e6}
    for band in range(16):
        for vctrl in (LOW, HIGH):
            curve[band, vctrl] = oscillator.frequency(context, band, vctrl, guess[vctrl], cycles=10)
            guess[vctrl] = curve[band, vctrl] * (7 + band) / (6 + band)

    fmin = curve[0, LOW]
    fmax = curve[15, HIGH]
    overlaps = []
    for band in range(15):
        width = min(curve[band, HIGH] - curve[band, LOW], curve[band + 1, HIGH] - curve[band + 1, LOW])
        if width <= 0:
            raise SimulationError(f"band {band} does not tune upward across the window")
        overlaps.append(100 * (curve[band, HIGH] - curve[band + 1, LOW]) / width)

    fastest = toggle_limit(context, 1.1 * fmax)
    slowest_stage_hz = fmin / 8
    low_margin = max((m for m in (1.1, 2, 4) if divides(context, slowest_stage_hz / m)), default=None)
    if low_margin is None:
        raise SimulationError(f"div2 fails at {slowest_stage_hz / 1.1e6:.1f} MHz, the last stage's lowest clock")

    band, middle, _ = oscillator.middle_band(context)
    vctrl, found, slope = oscillator.find_vctrl(context, band)

    for band_number in range(16):
        figure(f"f_band{band_number}_low_mhz", curve[band_number, LOW] / 1e6)
        figure(f"f_band{band_number}_high_mhz", curve[band_number, HIGH] / 1e6)
    figure("fmin_mhz", fmin / 1e6)
    figure("fmax_mhz", fmax / 1e6)
    figure("overlap_pct", min(overlaps))
    figure("divider_toggle_mhz", fastest / 1e6)
    figure("divider_margin", min(fastest / fmax, low_margin))
    figure("lock_band", band)
    figure("lock_vctrl_v", vctrl)
    figure("kvco_mhz_per_v", slope / 1e6)
    figure("reach_band15_high_mhz", fmax / 1e6)
    figure("reach_band0_low_mhz", fmin / 1e6)
    figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    command(main, "tuning")
