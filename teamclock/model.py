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

    # noise, an estimate from device noise
    from teamclock import noise

    sources = noise.measure(context, parameters)
    for name, value in noise.jitter(parameters, sources).items():
        figure(name, value)
    for name, value in noise.switch_figures(sources["switches"]).items():
        figure(name, value)

    # supply noise through the pushing, kept out of jitter_ps because the supply is outside the IP
    from teamclock import oscillator, supply

    carrier = parameters.reference_hz * parameters.divide
    with oscillator.Session(context, "pushing") as session:
        supplies, found = oscillator.supply_runs(context, band, vctrl, carrier, session)
    pushing = supply.pushing(supplies, found)
    figure("pushing_mhz_per_v", pushing / 1e6)
    figure("supply_jitter_ps_per_mv", supply.jitter(pushing, carrier, loop.oscillator) * 1e12 / (supply.NOISE_RMS_V * 1e3))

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
