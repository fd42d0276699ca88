"""Phases bench: spacing of the ten phases and their edge rate at the samplers, at 500 MHz."""


from teamclock import measure, oscillator
from teamclock.ngspice import Context, command, cpu_minutes, figure


STEP = 6e-12
# three cycles settle, and the ten after them give the eight complete ones that the mean needs, with one to spare
CYCLES = 13


def main():
    context = Context.from_environment()
    band, middle, reference, estimate = oscillator.middle_band(context)
    guess = middle + (oscillator.TARGET_HZ - estimate) / oscillator.GAIN_GUESS
    known = [(middle, reference)] if band == 7 else []
    vctrl, found, slope = oscillator.find_vctrl(context, band, guess, known=known)

    # settle three cycles, then average the spacing over the rest
    time, signals = oscillator.simulate(context, "phases", band, vctrl, CYCLES, found, step=STEP)
    level = context.vdd / 2
    start = oscillator.SETTLE + 3 / found
    edges = []
    for k in range(10):
        rising = measure.edge_times(time, signals[f"v(s{k})"], level, "rise")
        edges.append(rising[rising > start])
    worst, spacings = measure.spacing_error(edges, nominal=200e-12, min_cycles=8)

    settled = time > start
    slowest = max(measure.edge_rate(time[settled], signals[f"v(s{k})"][settled], 0, context.vdd) for k in range(10))

    figure("band", band)
    figure("vctrl_v", vctrl)
    figure("frequency_mhz", found / 1e6)
    figure("kvco_mhz_per_v", slope / 1e6)
    for k, spacing in enumerate(spacings):
        figure(f"spacing{k}_ps", spacing * 1e12)
    figure("spacing_ps", worst * 1e12)
    figure("edge_ps", slowest * 1e12)
    figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    command(main, "phases")
