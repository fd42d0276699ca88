"""Logic bench: pll_ctrl in Icarus through cocotb, with its loop closed around the time-stepped model."""

import json
import os
import sys
from pathlib import Path

import numpy as np

from teamclock.ngspice import ROOT, cpu_minutes, figure
from teamclock.parameters import ParameterError, Parameters
from teamclock.rtl import SOURCES, RtlError, reset_test

CASES = ROOT / "tests/cases/logic"
TYPICAL = ROOT / "tests/cases/parameters_typical.json"
TOP = "pll_ctrl"
REPORTED = {
    "cold_start": ("cold_start_us", "lock_flag_us", "band", "retries"),
    "retry": ("cold_start_us", "lock_flag_us", "band", "retries"),
    "loss_of_lock_slow": ("lol_cycles", "lol_windows"),
    "loss_of_lock_fast": ("lol_cycles", "lol_windows"),
}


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
    environment = {"TEAMCLOCK_PARAMETERS": str(run / "parameters.json"), "TEAMCLOCK_CASE": str(run / "case.json"),
                   "TEAMCLOCK_RESULT": str(result)}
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
    return {**case, "name": Path(path).stem}


def run_case(typical, path, folder, runner):
    """A case's figures and the reason it failed, or None."""
    try:
        case = load_case(path)
        record = simulate(variant(typical, case), case, folder, runner)
    except (LogicError, ParameterError) as error:
        return {}, str(error)
    return record.get("figures") or {}, record.get("failure") if record["failed"] else None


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
        figures, reason = run_case(typical, path, folder, runner)
        if reason:
            failures += 1
            print(f"case {path.stem} failed: {reason}", file=sys.stderr, flush=True)
        figure(f"case_{path.stem}", 1 if reason else 0)
        for name in REPORTED.get(path.stem, ()):
            if name in figures:
                figure(name if name.startswith(path.stem) else f"{path.stem}_{name}", figures[name])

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
