"""Phases bench: spacing of the ten phases and their edge rate at the samplers, at 500 MHz."""


from teamclock import measure, oscillator
from teamclock.ngspice import Context, command, cpu_minutes, figure, run


STEP = 6e-12
# the search's last run settles the ring for 15 ns at its own step, and the phases run goes on from
# its end state; 2.2 periods hold a complete cycle wherever the first edge falls
CYCLES = 2.2
MIN_CYCLES = 1


def main():
    context = Context.from_environment()
    with oscillator.Session(context, "search") as session:
        band, vctrl, found, slope = oscillator.search(context, session=session)
        state = session.state(oscillator.run_name(context, band, vctrl))

    # spacing over the whole cycles of the continued run
    text = oscillator.deck(context, band, vctrl, CYCLES / found, STEP, "phases.dat", start=oscillator.resume(state))
    run(context, "phases", text)
    time, signals = measure.read_waveforms(context.folder / "phases.dat")
    level = context.vdd / 2
    edges = [measure.edge_times(time, signals[f"v(s{k})"], level, "rise") for k in range(10)]
    worst, spacings = measure.spacing_error(edges, nominal=200e-12, min_cycles=MIN_CYCLES)
    slowest = max(measure.edge_rate(time, signals[f"v(s{k})"], 0, context.vdd) for k in range(10))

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
