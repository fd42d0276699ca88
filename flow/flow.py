"""Flow bench: pll_ctrl through the kit's stock OpenROAD flow, with its figures read from the flow's own reports.

Runs the flow under $FLOW_HOME on flow/config.mk in a work folder of its own, then prints

    violations             routing DRC errors, antenna-violating nets and open nets, together
    setup_slack_slow_ns    worst setup slack at the slow library corner, 5% derate
    hold_slack_slow_ns     worst hold slack there
    setup_slack_fast_ns    the same at the fast corner
    hold_slack_fast_ns
    cells, area_um2        standard cells of the routed block and their area, fill cells not counted
    power_tt_mw            power of the routed block at the typical library corner, with its wires

A missing report, a missing line in one, or a flow that stops fails the bench.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
POWER = ROOT / "flow" / "power.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "pll_ctrl"
CORNERS = ("slow", "fast")
CORNER_LINE = re.compile(r"^(\w+) (setup|hold)_slack_ns (\S+)$")


class FlowError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "reports", "results")}


def read_json(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def metric(record, key, path):
    if key not in record:
        raise FlowError(f"{path} has no {key}")
    value = record[key]
    if not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def corner_slacks(path):
    """{(corner, 'setup' or 'hold'): slack in ns} from the report that flow/report.tcl writes."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    slacks = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{path}: unread line {line!r}")
        try:
            slack = float(match.group(3))
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            raise FlowError(f"{path}: {match.group(3)!r} is not a slack")
        slacks[match.group(1), match.group(2)] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold") if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path} has no {', '.join(missing)} slack")
    return slacks


def open_nets(path):
    """Nets of two or more pins that the routed block leaves without a wire, from flow/report.tcl's report."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    match = re.fullmatch(r"open_nets (\d+)\s*", path.read_text())
    if not match:
        raise FlowError(f"{path}: unread report")
    return int(match.group(1))


def power_mw(text):
    """Total power in mW from OpenROAD's report_power."""
    match = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text)
    if not match:
        raise FlowError("report_power gave no Total line")
    try:
        return float(match.group(4)) * 1e3
    except ValueError:
        raise FlowError(f"report_power's total {match.group(4)!r} is not a number") from None


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"PROJECT_ROOT={ROOT}",
               "NUM_CORES=1"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with {done.returncode}; see {work / 'flow.log'}")


def typical_power(work, paths):
    results = paths["results"]
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")
    environment = dict(os.environ, RESULTS_DIR=str(results))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(POWER)], capture_output=True, text=True,
                          env=environment, cwd=work)
    (work / "power_tt.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"the typical power run stopped with {done.returncode}; see {work / 'power_tt.log'}")
    return power_mw(done.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)
    paths = folders(work)
    route_path = paths["logs"] / "5_2_route.json"
    route = read_json(route_path)
    finish_path = paths["logs"] / "6_report.json"
    finish = read_json(finish_path)
    drc = metric(route, "detailedroute__route__drc_errors", route_path)
    antenna = metric(route, "detailedroute__antenna__violating__nets", route_path)
    opens = open_nets(paths["reports"] / "6_open_nets.rpt")
    slacks = corner_slacks(paths["reports"] / "6_corners.rpt")

    print(f"route_drc_errors = {drc:g}")
    print(f"antenna_nets = {antenna:g}")
    print(f"open_nets = {opens}")
    print(f"violations = {drc + antenna + opens:g}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner, 'setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner, 'hold']:.4f}")
    print(f"cells = {metric(finish, 'finish__design__instance__count__stdcell', finish_path):g}")
    print(f"area_um2 = {metric(finish, 'finish__design__instance__area__stdcell', finish_path):.1f}")
    print(f"die_area_um2 = {metric(finish, 'finish__design__die__area', finish_path):.1f}")
    print(f"power_tt_mw = {typical_power(work, paths):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
