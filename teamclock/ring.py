"""Ring bench: phase spacing at 500 MHz of the vco alone, with its spine and sampler loads."""

from teamclock import measure, oscillator
from teamclock.measure import MeasurementError
from teamclock.ngspice import Context, command, cpu_minutes, figure


STEP = 6e-12
CYCLES = 16
NOMINAL = 200e-12


def sampler_spacing(time, signals, level, start):
    """Worst spacing error and the ten mean spacings at the samplers s0..s9, from rising edges after start."""
    missing = [f"v(s{k})" for k in range(10) if f"v(s{k})" not in signals]
    if missing:
        raise MeasurementError(f"no sampler waveform {', '.join(missing)}")
    edges = []
    for k in range(10):
        rising = measure.edge_times(time, signals[f"v(s{k})"], level, "rise")
        edges.append(rising[rising > start])
    return measure.spacing_error(edges, nominal=NOMINAL, min_cycles=8)


def main():
    context = Context.from_environment()
    with oscillator.Session(context, "search", alone=True) as session:
        band, vctrl, found, _ = oscillator.search(context, alone=True, session=session)

    # settle three cycles, then average the spacing over the rest
    time, signals = oscillator.simulate(context, "ring", band, vctrl, CYCLES, found, step=STEP, alone=True)
    worst, spacings = sampler_spacing(time, signals, context.vdd / 2, oscillator.SETTLE + 3 / found)

    figure("band", band)
    figure("vctrl_v", vctrl)
    figure("frequency_mhz", found / 1e6)
    for k, spacing in enumerate(spacings):
        figure(f"spacing{k}_ps", spacing * 1e12)
    figure("spacing_ps", worst * 1e12)
    figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    command(main, "ring")
