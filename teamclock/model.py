"""Model bench: block runs at the corner, the linear loop, noise, cold start and loss of lock."""

import sys

import numpy as np

from teamclock import blocks, linear
from teamclock.ngspice import Context, command, cpu_minutes, figure
from teamclock.parameters import ParameterError

measure_parameters = blocks.measure_parameters


def main():
    context = Context.from_environment()
    parameters = measure_parameters(context)
    parameters.save(context.folder / "parameters.json")
    figure("blocks_cpu_min", cpu_minutes())
    band, vctrl, loop = linear.report(parameters)

    # the ring on its regulator at the lock band, whose mean vreg the noise runs hold
    from teamclock import noise, oscillator, supply

    carrier = parameters.reference_hz * parameters.divide
    free, means = supply.free_run(context, band, vctrl, carrier)

    # noise, an estimate from device noise
    sources = noise.measure(context, parameters, vreg=means["vreg"])
    for name, value in noise.jitter(parameters, sources).items():
        figure(name, value)
    for name, value in noise.switch_figures(sources["switches"]).items():
        figure(name, value)

    # supply noise through the pushing, kept out of jitter_ps because the supply is outside the IP
    with oscillator.Session(context, "pushing") as session:
        supplies, found = oscillator.supply_runs(context, band, vctrl, carrier, session)
    figure("pushing_mhz_per_v", supply.pushing(supplies, found) / 1e6)
    sensitivities, held = supply.held_runs(context, band, vctrl, free, means)
    frequency, table = supply.transfers(context, band, vctrl)
    figure("supply_free_mhz", free / 1e6)
    figure("supply_held_mhz", held / 1e6)
    figure("supply_vreg_v", means["vreg"])
    for name, value in sensitivities.items():
        figure(f"sensitivity_{name}_mhz_per_v", value / 1e6)
    for name in supply.PATHS:
        figure(f"transfer_{name}_db_1mhz", 20 * np.log10(abs(supply.interpolate(frequency, table[name], 1e6))))
    pushing = supply.path_pushing(sensitivities, frequency, table)
    figure("pushing_paths_mhz_per_v", pushing(frequency[0]).real / 1e6)
    per_mv = 1e12 / (supply.NOISE_RMS_V * 1e3)
    for name in ("vdd", *supply.PATHS):
        alone = supply.path_pushing(sensitivities, frequency, table, paths=(name,))
        figure(f"supply_jitter_{name}_ps_per_mv", supply.jitter(alone, carrier, loop.oscillator) * per_mv)
    figure("supply_jitter_ps_per_mv", supply.jitter(pushing, carrier, loop.oscillator) * per_mv)

    # acquisition, the logic around the time-stepped model
    from teamclock import acquisition
    from teamclock.logic import CaseFailed

    # a case that runs to its end without settling or flagging is printed as its own length, a
    # bound that fails the row; a run that could not run still fails the bench
    try:
        start = acquisition.cold_start(parameters, context.folder)
    except CaseFailed as error:
        print(f"model: {error}", file=sys.stderr)
        start = {"cold_start_us": acquisition.COLD_START["cycles"] * parameters.period_s * 1e6}
    for name in ("cold_start_us", "lock_flag_us", "band", "retries"):
        if name in start:
            figure(name if name.endswith("_us") else f"cold_start_{name}", start[name])
    try:
        windows = acquisition.loss_of_lock(parameters, context.folder)
    except CaseFailed as error:
        print(f"model: {error}", file=sys.stderr)
        windows = acquisition.LOL_CYCLES / 256
    figure("lol_windows", windows)
    figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    command(main, "model", ParameterError, ModuleNotFoundError, np.linalg.LinAlgError)
