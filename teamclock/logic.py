"""Logic bench: pll_ctrl in Icarus through cocotb, with its loop closed around the time-stepped model."""

import copy
import json
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from teamclock.ngspice import ROOT, cpu_minutes, figure, workers
from teamclock.parameters import ParameterError, Parameters
from teamclock.rtl import SOURCES, RtlError, reset_test

CASES = ROOT / "tests/cases/logic"
TYPICAL = ROOT / "tests/cases/parameters_typical.json"
TOP = "pll_ctrl"
REPORTED = {
    "cold_start": ("cold_start_us", "lock_flag_us", "band", "retries"),
    "calibration_fails": ("fail_us", "band", "retries"),
    "loss_of_lock": ("lol_cycles", "lol_windows"),
    "rail_in_lock": ("crossing_us", "lol_cycles", "end_state", "band", "flag_to_lost_us"),
    "recovery": ("end_state", "band", "retries", "lock_flag_us", "flag_to_lost_us"),
}
# printed as the worst over a case's starting phases as well
WORST = ("cold_start_us", "lock_flag_us", "fail_us", "lol_cycles", "lol_windows", "flag_to_lost_us")


class LogicError(RuntimeError):
    """A logic simulation that could not run or gave no result."""


class CaseFailed(LogicError):
    """A case that ran to its end and failed one of its own checks."""


def variant(parameters, case):
    """The parameters with the tuning curves that a case asks for."""
    curves = np.array(parameters.frequency_hz, float)
    if "highest_hz" in case:
        curves *= case["highest_hz"] / curves.max()
    if "lowest_hz" in case:
        curves *= case["lowest_hz"] / curves.min()
    for band, ceiling in case.get("ceiling_hz", {}).items():
        curves[int(band)] = np.minimum(curves[int(band)], ceiling)
    for band, floor in case.get("floor_hz", {}).items():
        curves[int(band)] = np.maximum(curves[int(band)], floor)
    data = {**vars(parameters), "frequency_hz": curves.tolist()}
    data["notes"] = {**parameters.notes, "case": case["name"]}
    return Parameters(**data)


def build(folder):
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    missing = [str(path) for path in SOURCES if not path.is_file()]
    if missing:
        raise LogicError(f"missing source: {', '.join(missing)}")
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    try:
        runner.build(sources=list(SOURCES), hdl_toplevel=TOP, build_dir=folder / "icarus", always=True,
                     log_file=folder / "icarus.log")
    except (SystemExit, OSError, RuntimeError) as error:
        raise LogicError(f"Icarus did not build {TOP}: {error}; see {folder / 'icarus.log'}") from error
    return runner


def simulate(parameters, case, folder, runner=None):
    """Run one case of teamclock.cosim; return its record, with failed set where cocotb failed it."""
    from cocotb_tools.runner import get_results

    folder = Path(folder)
    runner = runner or build(folder)
    run = folder / case["name"]
    run.mkdir(parents=True, exist_ok=True)
    parameters.save(run / "parameters.json")
    (run / "case.json").write_text(json.dumps(case))
    result = run / "result.json"
    result.unlink(missing_ok=True)
    # one thread a run: numpy's own threads only spin in a model this small
    environment = {"TEAMCLOCK_PARAMETERS": str(run / "parameters.json"), "TEAMCLOCK_CASE": str(run / "case.json"),
                   "TEAMCLOCK_RESULT": str(result), "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    try:
        xml = runner.test(test_module="teamclock.cosim", hdl_toplevel=TOP, build_dir=folder / "icarus", test_dir=run,
                          extra_env=environment, log_file=run / "cocotb.log")
        tests, failed = get_results(xml)
    except (SystemExit, OSError, RuntimeError) as error:
        raise LogicError(f"case {case['name']} did not run: {error}; see {run / 'cocotb.log'}") from error
    if tests != 1 or not result.is_file():
        raise LogicError(f"case {case['name']} left no result; see {run / 'cocotb.log'}")
    record = json.loads(result.read_text())
    record["failed"] = bool(failed)
    record["case_failed"] = bool(failed) and "failure" in record
    if failed and "failure" not in record:
        record["failure"] = f"cocotb failed it; see {run / 'cocotb.log'}"
    return record


def load_case(path):
    try:
        case = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LogicError(f"{path}: {error}") from error
    if not isinstance(case, dict) or "scenario" not in case or "limit" not in case:
        raise LogicError(f"{path}: not a logic case")
    phases = case.get("phases", [0.0])
    if (not isinstance(phases, list) or not phases
            or not all(isinstance(phase, (int, float)) and 0 <= phase < 1 for phase in phases)):
        raise LogicError(f"{path}: phases must be a list of fractions of an fb period from 0 up to 1")
    return {**case, "name": Path(path).stem}


def runs(case):
    """One run of a case, or one for each of its starting fb phases, each named as its folder."""
    if "phases" not in case:
        return [{**case, "phase": 0.0}]
    return [{**case, "name": f"{case['name']}_phase{index}", "phase": phase}
            for index, phase in enumerate(case["phases"])]


def run_case(typical, path, folder, runner):
    """The case's scenario, and (name, figures, the reason it failed or None) of each of its runs.

    A case's starting phases run side by side, at most workers() at once. cocotb's runner keeps
    each test's settings on itself, so every thread gets its own copy of the built runner.
    """
    try:
        case = load_case(path)
        parameters = variant(typical, case)
    except (LogicError, ParameterError) as error:
        return None, [(Path(path).stem, {}, str(error))]
    local = threading.local()

    def one(run):
        if not hasattr(local, "runner"):
            local.runner = copy.copy(runner)
        try:
            record = simulate(parameters, run, folder, local.runner)
        except (LogicError, ParameterError) as error:
            return run["name"], {}, str(error)
        return run["name"], record.get("figures") or {}, record.get("failure") if record["failed"] else None

    planned = runs(case)
    if len(planned) == 1:
        return case["scenario"], [one(planned[0])]
    with ThreadPoolExecutor(min(workers(), len(planned))) as pool:
        results = list(pool.map(one, planned))
    return case["scenario"], results


def reported(stem, name):
    return name if name.startswith(stem) else f"{stem}_{name}"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    typical = Parameters.load(TYPICAL)
    runner = build(folder)
    cases = sorted(CASES.glob("*.json"))
    if not cases:
        raise LogicError(f"no cases in {CASES}")

    failures = 0
    for path in cases:
        scenario, results = run_case(typical, path, folder, runner)
        missed = 0
        for name, figures, reason in results:
            if reason:
                missed += 1
                print(f"case {name} failed: {reason}", file=sys.stderr, flush=True)
            if len(results) > 1:
                figure(f"case_{name}", 1 if reason else 0)
                for item in REPORTED.get(scenario, ()):
                    if item in figures:
                        figure(f"{name}_{item}", figures[item])
        failures += 1 if missed else 0
        figure(f"case_{path.stem}", missed)

        # a single run's figures, or the worst over the phases where every phase gave one
        for item in REPORTED.get(scenario, ()):
            values = [figures[item] for _, figures, _ in results if item in figures]
            if len(results) == 1 and values:
                figure(reported(path.stem, item), values[0])
            elif item in WORST and len(values) == len(results):
                figure(reported(path.stem, f"worst_{item}"), max(values))

    unknown = reset_test(folder / "reset")
    figure("failures", failures)
    figure("unknown_outputs", unknown)
    figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (LogicError, ParameterError, RtlError) as error:
        print(f"logic failed: {error}", file=sys.stderr)
        sys.exit(1)
