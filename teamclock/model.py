"""Model bench: block runs at the corner, the linear loop, noise, cold start and loss of lock."""

import sys

import numpy as np

from teamclock import blocks, linear
from teamclock.ngspice import Context, command, cpu_minutes, figure
from teamclock.parameters import ParameterError

measure_parameters = blocks.measure_parameters


def main():
    context = Context.from_environment()
    # the loop bench judges the transistor runs alone, so it leaves out the noise and acquisition parts
    loop_only = "--loop" in sys.argv[1:]
    parameters = measure_parameters(context)
    parameters.save(context.folder / "parameters.json")
    figure("blocks_cpu_min", cpu_minutes())

    # lock point and linear loop
    band, vctrl = linear.lock_point(parameters)
    if band != parameters.notes["lock_band"]:
        raise ParameterError(f"the stored curves keep band {band}, the static runs band {parameters.notes['lock_band']}")
    loop = linear.LinearLoop.from_parameters(parameters, band, vctrl)
    up, down = parameters.pump_current(vctrl)
    figure("lock_band", band)
    figure("lock_vctrl_v", vctrl)
    figure("kvco_mhz_per_v", loop.kvco / 1e6)
    figure("detector_gain_ua", parameters.detector_gain() * 1e6)
    figure("reset_pulse_ps", parameters.reset_pulse_s * 1e12)
    figure("r_kohm", parameters.r_ohm / 1e3)
    figure("c1_pf", parameters.c1_f * 1e12)
    figure("c2_pf", parameters.c2_f * 1e12)
    figure("preset_v", parameters.preset_v)
    figure("switch_kohm", parameters.switch_ohm / 1e3)
    figure("pump_up_ua", up * 1e6)
    figure("pump_down_ua", down * 1e6)
    figure("tuning_lock_error_pct", 100 * parameters.notes["lock_error"])
    figure("tuning_coarse_error_pct", 100 * parameters.notes["coarse_error"])
    figure("bandwidth_mhz", loop.bandwidth() / 1e6)
    figure("phase_margin_deg", loop.phase_margin())
    figure("static_phase_error_ps", linear.static_offset(parameters) * 1e12)

    # pump mismatch, as information
    samples = parameters.notes["mismatch"]
    for seed, sample_up, sample_down in samples:
        figure(f"mismatch_seed{seed}_pct", 100 * (sample_up / sample_down - 1))
    seed, worst_up, worst_down = max(samples, key=lambda sample: abs(sample[1] / sample[2] - 1))
    offset = linear.static_offset(parameters, worst_up, worst_down)
    figure("mismatch_worst_seed", seed)
    figure("mismatch_phase_error_ps", abs(offset) * 1e12)
    figure("mismatch_spur_dbc", linear.reference_spur(parameters, loop, offset, worst_up, worst_down))

    if loop_only:
        figure("model_cpu_min", cpu_minutes())
        from teamclock import loop as loop_bench

        loop_bench.run(context, parameters)
        return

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
