"""cocotb test of pll_ctrl with its loop closed around the time-stepped model."""

import json
import math
import os
import re
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from teamclock.acquisition import Loop, phase_errors, settling_time
from teamclock.parameters import ParameterError, Parameters

CTRL, WINDOW, LIMIT_LO, LIMIT_HI, STATUS, COUNT = range(6)
STATES = ("OFF", "BIAS", "PRESET", "SEARCH", "LOCKING", "LOCKED", "LOST", "FAIL")
OFF, BIAS, PRESET, SEARCH, LOCKING, LOCKED, LOST, FAIL = range(8)
ENABLE = 1
OVERRIDE = 1 << 1
SELF_TEST = 1 << 8
OUTPUTS = ("bias_en", "preset", "cp_en", "band", "lock", "lol", "reg_rdata")
RESET_CYCLES = 4
FAIL_HELD = 64


class CaseFailure(AssertionError):
    """A case whose pll_ctrl did not do what the sequence requires."""


def check(condition, reason):
    if not condition:
        raise CaseFailure(reason)


class Status:
    def __init__(self, word):
        self.word = word
        self.state = word & 7
        self.band = (word >> 3) & 15
        self.lock = bool(word >> 7 & 1)
        self.lol = bool(word >> 8 & 1)
        self.fail = bool(word >> 9 & 1)
        self.done = bool(word >> 10 & 1)
        self.passed = bool(word >> 11 & 1)
        self.low = bool(word >> 12 & 1)
        self.high = bool(word >> 13 & 1)
        self.low_seen = bool(word >> 14 & 1)
        self.high_seen = bool(word >> 15 & 1)


class Bench:
    """pll_ctrl, the model around it and a record of every reference cycle.

    Every reference cycle goes through step(): the outputs are read once they have settled after
    the edge, the model runs to the next edge with them, and its fb edges and the rail monitor's
    changes are scheduled on the pins. The oscillator starts `phase` of an fb period after its last
    rising edge, or, with at_locking, fb is restarted at LOCKING's first entry to rise `phase` of a
    period after that reference edge, so that phase 0 enters LOCKING in phase.
    """

    def __init__(self, dut, parameters, cycles, phase=0.0, at_locking=False):
        self.dut = dut
        self.parameters = parameters
        self.period_ps = round(parameters.period_s * 1e12)
        self.loop = Loop(parameters, 0, 0.0)
        self.lag = phase * parameters.period_s if at_locking else None
        self.locking_cycle = None
        if not at_locking:
            self.loop.phase = phase * parameters.divide
        self.limit = cycles
        self.cycle = 0
        self.opened = False
        self.released = None
        self.reference_edges = []
        self.fb_edges = []
        self.trace = []
        self.outputs = {}
        self.status = None

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.low.value = 0
        dut.high.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        Clock(dut.clk_ref, self.period_ps, unit="ps").start(start_high=True)
        for _ in range(RESET_CYCLES):
            await self.step()
        await self.release()

    async def release(self):
        """rst_n released between edges; pll_ctrl takes a few cycles to leave reset in each domain."""
        await FallingEdge(self.dut.clk_ref)
        self.dut.rst_n.value = 1
        self.released = get_sim_time("ps") * 1e-12
        await self.step()

    def read_outputs(self):
        outputs = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise CaseFailure(f"{name} is {value} at {get_sim_time('ns'):.0f} ns")
            outputs[name] = int(value)
        return outputs

    async def step(self):
        """One reference cycle."""
        await RisingEdge(self.dut.clk_ref)
        await ReadOnly()
        now_ps = get_sim_time("ps")
        self.cycle += 1
        check(self.cycle <= self.limit, f"ran out of its {self.limit} reference cycles")
        check(now_ps % self.period_ps == 0, f"a reference edge at {now_ps} ps is off the model's grid")
        if self.reference_edges:
            check(now_ps * 1e-12 - self.reference_edges[-1] < 1.5 * self.parameters.period_s,
                  f"the bench skipped the reference edge before {now_ps} ps")

        self.outputs = outputs = self.read_outputs()
        if int(self.dut.reg_addr.value) == STATUS:
            self.status = Status(outputs["reg_rdata"])
            self.trace.append((now_ps * 1e-12, self.status.state, outputs["band"], outputs["cp_en"],
                               outputs["preset"], outputs["lock"], outputs["lol"], self.loop.low, self.loop.high))

        # fb restarted at LOCKING's first entry, from low
        now = now_ps * 1e-12
        restart = []
        if self.locking_cycle is None and outputs["cp_en"]:
            self.locking_cycle = self.cycle
        if self.lag is not None and outputs["cp_en"]:
            try:
                self.loop.align(self.lag)
            except ParameterError as error:
                raise CaseFailure(str(error)) from error
            self.lag = None
            restart = [(now, "fb", 0)]

        # model to the next edge
        pump = outputs["cp_en"] and not self.opened
        rises = self.loop.advance(now + self.parameters.period_s, outputs["band"], pump, outputs["preset"],
                                  monitor=outputs["bias_en"])
        self.reference_edges.append(now)
        self.fb_edges += rises
        edges = sorted(restart + [(time, "fb", 1) for time in rises] + [(time, "fb", 0) for time in self.loop.falls]
                       + self.loop.rail_edges)
        if edges:
            cocotb.start_soon(self.drive(edges))

    async def drive(self, edges):
        for time, pin, level in edges:
            await Timer(max(1, round(time * 1e12) - get_sim_time("ps")), unit="ps")
            getattr(self.dut, pin).value = level

    async def cycles(self, count):
        for _ in range(count):
            await self.step()

    async def until(self, condition, within, what):
        for _ in range(within):
            await self.step()
            if condition():
                return self.cycle
        raise CaseFailure(f"{what} within {within} reference cycles")

    # registers, each access starting and ending just after a reference edge
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await self.step()
        await FallingEdge(dut.clk_ref)
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        await self.step()

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = address
        await ReadOnly()
        value = dut.reg_rdata.value
        check(value.is_resolvable, f"register {address} reads {value}")
        await Timer(1, unit="ps")
        dut.reg_addr.value = STATUS
        await self.step()
        return int(value)

    # figures
    def since_release(self, time):
        return (time - self.released) * 1e6

    def lock_time(self):
        times = [row[0] for row in self.trace if row[5]]
        return times[0] if times else None

    def retries(self):
        enables = [row[3] for row in self.trace]
        return sum(1 for before, after in zip(enables, enables[1:]) if after and not before) - 1

    def path(self):
        """The states from LOCKING's first entry on, one entry a visit, with the band in LOCKING and after."""
        first = next((index for index, row in enumerate(self.trace) if row[1] == LOCKING), len(self.trace))
        labels = []
        for row in self.trace[first:]:
            label = STATES[row[1]] + (f" {row[2]}" if row[1] in (LOCKING, LOCKED, LOST, FAIL) else "")
            if not labels or labels[-1] != label:
                labels.append(label)
        return ", ".join(labels)

    def visits(self, state):
        """(start, end) times of each visit to state, the end being the first row after it or None."""
        spans = []
        for before, row in zip([None] + self.trace, self.trace):
            if row[1] == state and (before is None or before[1] != state):
                spans.append([row[0], None])
            elif row[1] != state and before is not None and before[1] == state:
                spans[-1][1] = row[0]
        return [tuple(span) for span in spans]

    def counts(self, window, first=0):
        """fb's rising edges in each run of `window` reference cycles that starts at reference edge `first` or later."""
        reference = np.asarray(self.reference_edges, float)
        edges = np.searchsorted(np.asarray(self.fb_edges, float), reference)[first:]
        return edges[window:] - edges[:max(len(edges) - window, 0)]

    def settled(self):
        """Release to the phase error staying within 100 ps, in us."""
        reference = [time for time in self.reference_edges if time > self.released]
        errors = phase_errors(reference, self.fb_edges)
        try:
            return self.since_release(settling_time(reference, errors))
        except ParameterError as error:
            raise CaseFailure(str(error)) from error


# scenarios
async def cold_start(bench, case):
    await bench.start()
    await bench.until(lambda: bench.outputs["lock"] or bench.status.state == FAIL, case["cycles"], "no lock flag")
    check(bench.status.state == LOCKED, f"ended in state {bench.status.state}, not LOCKED")
    locked = bench.reference_edges[-1]
    await bench.cycles(case.get("hold", 64))
    check(all(row[5] for row in bench.trace if row[0] >= locked), "the lock flag dropped")
    figures = {
        "cold_start_us": bench.settled(),
        "lock_flag_us": bench.since_release(bench.lock_time()),
        "band": bench.outputs["band"],
        "retries": bench.retries(),
    }
    if "band" in case:
        check(figures["band"] == case["band"], f"locked in band {figures['band']}, not {case['band']}")
    if "retries" in case:
        check(figures["retries"] == case["retries"], f"took {figures['retries']} retries, not {case['retries']}")
    if "within_us" in case:
        check(figures["cold_start_us"] <= case["within_us"],
              f"cold start took {figures['cold_start_us']:.1f} us, over {case['within_us']} us")
    return figures


async def calibration_fails(bench, case):
    await bench.start()
    if "override" in case:
        await bench.cycles(RESET_CYCLES)
        await bench.write(CTRL, ENABLE | OVERRIDE | case["override"] << 4)
    await bench.until(lambda: bench.status.state == FAIL or bench.outputs["lock"], case["cycles"], "no FAIL")
    check(not any(row[5] for row in bench.trace), "lock was flagged")
    check(bench.status.fail, "STATUS.fail is not set in FAIL")
    failed = bench.trace[-1][0]
    await bench.cycles(4)
    check(not bench.outputs["cp_en"], "cp_en is still asserted in FAIL")
    check(bench.status.state == FAIL, "FAIL was left")
    figures = {"band": bench.outputs["band"], "retries": bench.retries(), "fail_us": bench.since_release(failed)}
    if "band" in case:
        check(figures["band"] == case["band"], f"failed in band {figures['band']}, not {case['band']}")
    if "retries" in case:
        check(figures["retries"] == case["retries"], f"took {figures['retries']} retries, not {case['retries']}")
    if "override" in case:
        bands = {row[2] for row in bench.trace if row[1] in (LOCKING, FAIL)}
        check(bands == {case["override"]}, f"band took {sorted(bands)} with the band overridden")
    return figures


async def loss_of_lock(bench, case):
    figures = await cold_start(bench, case)
    bench.opened = True
    bench.loop.frequency_scale = 1 + case["offset"]
    opened = bench.cycle
    await bench.until(lambda: bench.outputs["lol"], case["lol_cycles"], "no loss-of-lock flag")
    check(not bench.outputs["lock"], "lock is still asserted with lol")
    check(bench.status.state == LOST, f"state {bench.status.state} with lol, not LOST")
    await bench.step()
    check(bench.status.lol, "STATUS.lol is not set a cycle after lol")
    figures["lol_cycles"] = bench.cycle - opened
    figures["lol_windows"] = math.ceil(figures["lol_cycles"] / 256)
    if "lol_windows" in case:
        check(figures["lol_windows"] <= case["lol_windows"],
              f"lol took {figures['lol_windows']} windows of 256 cycles, over {case['lol_windows']}")

    await bench.cycles(case.get("open_cycles", 0))
    return figures


async def rail_in_lock(bench, case):
    """The ring drifts in lock until the loop holds vctrl beyond one of the rail monitor's thresholds."""
    figures = await cold_start(bench, case)
    side = "high" if case["drift"] < 1 else "low"
    column = 8 if side == "high" else 7
    first = len(bench.trace)
    bench.loop.drift(case["drift"] - 1, case["drift_cycles"] * bench.parameters.period_s)
    await bench.until(lambda: bench.outputs["lol"], case["drift_cycles"] + case["lol_cycles"],
                      "no loss-of-lock flag after the drift")
    trace = bench.trace[first:]
    crossed = [index for index, row in enumerate(trace) if row[column]]
    check(crossed, f"vctrl never crossed the {side} threshold")
    lost = next(index for index, row in enumerate(trace) if row[6])
    check(lost > crossed[0], "loss of lock before vctrl left the window")
    check(all(row[column] for row in trace[crossed[0]:lost]), f"{side} released before the loss of lock")
    check(bench.status.state == LOST, f"state {bench.status.state} with lol, not LOST")
    figures["crossing_us"] = bench.since_release(trace[crossed[0]][0])
    figures["lol_cycles"] = lost - crossed[0]
    check(figures["lol_cycles"] <= case["lol_cycles"],
          f"lol {figures['lol_cycles']} cycles after vctrl crossed the {side} threshold, over {case['lol_cycles']}")
    await bench.step()
    check(getattr(bench.status, side) and getattr(bench.status, f"{side}_seen"), f"STATUS does not show {side}")
    other = "low" if side == "high" else "high"
    check(not getattr(bench.status, other), f"STATUS shows {other} with vctrl beyond the {side} threshold")
    if "after_locking" in case:
        figures.update(await run_on(bench, case))
    return figures


async def reset_in_search(bench, case):
    await bench.start()
    await bench.until(lambda: bench.status.state == SEARCH, case["cycles"], "no SEARCH")
    await bench.cycles(case["into_search"])

    # reset between edges, while a count is running
    await Timer(bench.period_ps // 3, unit="ps")
    bench.dut.rst_n.value = 0
    await Timer(1, unit="ns")
    outputs = bench.read_outputs()
    for name in ("bias_en", "preset", "cp_en", "lock", "lol"):
        check(outputs[name] == 0, f"{name} stays asserted with rst_n low")
    check(outputs["reg_rdata"] & 7 == OFF, "STATUS shows a state other than OFF with rst_n low")
    await bench.cycles(3)
    await bench.release()
    bench.trace.clear()
    bench.reference_edges.clear()
    return await cold_start_after_release(bench, case)


async def cold_start_after_release(bench, case):
    await bench.until(lambda: bench.outputs["lock"] or bench.status.state == FAIL, case["cycles"], "no lock flag")
    check(bench.status.state == LOCKED, f"ended in state {bench.status.state}, not LOCKED")
    await bench.cycles(case.get("hold", 64))
    figures = {"cold_start_us": bench.settled(), "band": bench.outputs["band"]}
    if "band" in case:
        check(figures["band"] == case["band"], f"locked in band {figures['band']}, not {case['band']}")
    return figures


async def fb_stops(bench, case):
    if case["when"] == "start":
        bench.loop.frequency_scale = 0
        await bench.start()
    else:
        await cold_start(bench, case)
        bench.loop.frequency_scale = 0
    await bench.until(lambda: bench.status.state == FAIL, case["stop_cycles"], "no FAIL")
    check(not bench.outputs["lock"], "lock is still asserted")
    return {"state": bench.status.state}


async def band_override(bench, case):
    await bench.start()
    await bench.cycles(RESET_CYCLES)
    await bench.write(CTRL, ENABLE | OVERRIDE | case["band"] << 4)
    figures = await cold_start_after_release(bench, case)
    searching = [row for row in bench.trace if row[1] == SEARCH]
    check(len(searching) <= 2, f"SEARCH lasted {len(searching)} cycles with the band overridden")
    bands = {row[2] for row in bench.trace if row[1] in (LOCKING, LOCKED)}
    check(bands == {case["band"]}, f"band took {sorted(bands)} with the band overridden")
    check(await bench.read(CTRL) == ENABLE | OVERRIDE | case["band"] << 4, "CTRL does not read back")
    return figures


async def registers(bench, case):
    await bench.start()
    check(await bench.read(CTRL) & 0xF3 == ENABLE, "CTRL does not reset to enable alone")
    check(await bench.read(WINDOW) == 5, "WINDOW does not reset to 5")
    for address, written, expected in ((LIMIT_LO, 0xFABC, 0x0ABC), (LIMIT_HI, 0x1234, 0x0234), (WINDOW, 7, 7)):
        await bench.write(address, written)
        value = await bench.read(address)
        check(value == expected, f"register {address} reads {value:#06x} after {written:#06x}, not {expected:#06x}")

    # read-only registers keep their values
    status = await bench.read(STATUS)
    count = await bench.read(COUNT)
    await bench.write(STATUS, 0xFFFF)
    await bench.write(COUNT, 0xFFFF)
    check(await bench.read(STATUS) & 0xF80 == status & 0xF80, "a write to STATUS changed its flags")
    check(await bench.read(COUNT) == count, "a write to COUNT changed it")

    # enable cleared and set again
    await bench.write(CTRL, 0)
    await bench.cycles(2)
    check(bench.status.state == OFF, f"state {bench.status.state} with CTRL.enable clear, not OFF")
    check(not (bench.outputs["bias_en"] or bench.outputs["preset"] or bench.outputs["cp_en"]), "outputs stay on in OFF")
    await bench.write(CTRL, ENABLE)
    await bench.cycles(2)
    check(bench.status.state == BIAS, f"state {bench.status.state} after CTRL.enable set again, not BIAS")
    return {}


async def run_self_test(bench, test, control=ENABLE):
    """Start a self-test, wait for its result; its count and window in reference cycles."""
    await bench.write(WINDOW, test["window"])
    await bench.write(LIMIT_LO, test["limits"][0])
    await bench.write(LIMIT_HI, test["limits"][1])
    await bench.write(CTRL, control | SELF_TEST)
    window = 2 ** min(max(test["window"], 5), 10)
    await bench.until(lambda: bench.status.done, 3 * window + 8, "no self-test done")
    count = await bench.read(COUNT)
    check(not await bench.read(CTRL) & SELF_TEST, "CTRL.self-test start does not clear itself")
    return count, window


async def self_test(bench, case):
    await cold_start(bench, case)
    count, window = await run_self_test(bench, case)
    check(abs(count - window) <= 1, f"self-test counted {count} over {window} cycles")
    check(bench.status.passed == case["passes"],
          f"self-test {'failed' if case['passes'] else 'passed'} a count of {count} against {case['limits']}")
    return {"count": count, "passed": int(bench.status.passed)}


async def recovery(bench, case):
    """A loop that loses lock or cannot hold its band, run on after LOCKING's first entry; it must not end LOST."""
    await bench.start()
    control = ENABLE
    if "override" in case:
        control |= OVERRIDE | case["override"] << 4
        await bench.cycles(RESET_CYCLES)
        await bench.write(CTRL, control)
    await bench.until(lambda: bench.status.state == LOCKING, case["cycles"], "no LOCKING")

    # the ring drifts, or the loop opens, once the lock flag is up
    if "drift" in case or "open" in case:
        await bench.until(lambda: bench.outputs["lock"] or bench.status.state == FAIL, case["cycles"], "no lock flag")
        check(bench.status.state == LOCKED, f"state {bench.status.state}, not LOCKED, before the ring changed")
        if "drift" in case:
            bench.loop.drift(case["drift"] - 1, case["drift_us"] * 1e-6)
        if "open" in case:
            bench.opened = True
            bench.loop.frequency_scale = 1 + case["open"]

    # a self-test started in LOST counts the ring while the sequence goes on
    figures = {}
    if "self_test" in case:
        await bench.until(lambda: bench.status.state == LOST, case["after_locking"], "no LOST")
        started = len(bench.reference_edges)
        count, window = await run_self_test(bench, case["self_test"], control)
        counts = bench.counts(window, started)
        check(counts.size, f"no whole window of {window} cycles since the self-test started")
        check(min(counts) - 1 <= count <= max(counts) + 1,
              f"self-test counted {count}, while the ring gave {min(counts)} to {max(counts)} over {window} cycles")
        figures["self_test_count"] = count
    return {**figures, **await run_on(bench, case)}


async def run_on(bench, case):
    """Run to after_locking cycles from LOCKING's first entry, or a while into FAIL; the end must not be LOST."""
    while bench.cycle < bench.locking_cycle + case["after_locking"]:
        await bench.step()
        if bench.status.state == FAIL:
            await bench.cycles(FAIL_HELD)
            break
    state = bench.status.state
    check(state in (LOCKED, FAIL), f"ended in state {state}, neither LOCKED nor FAIL")
    if state == LOCKED:
        start, _ = bench.visits(LOCKED)[-1]
        held = round((bench.trace[-1][0] - start) / bench.parameters.period_s)
        check(held >= case["held_cycles"], f"the last lock was held for {held} cycles, under {case['held_cycles']}")
    dropped = [stop - start for start, stop in bench.visits(LOCKED) if stop is not None]
    lock = bench.lock_time()
    return {"end_state": state, "band": bench.outputs["band"], "retries": bench.retries(),
            **({"lock_flag_us": bench.since_release(lock)} if lock is not None else {}),
            "flag_to_lost_us": max(dropped, default=0.0) * 1e6}


def check_path(bench, case):
    """The states taken from LOCKING's first entry, and the length of the first LOST, where the case gives them."""
    path = bench.path()
    if "path" in case:
        check(re.fullmatch(case["path"], path), f"took the path {path}, not {case['path']}")
    if "lost_cycles" in case:
        visits = bench.visits(LOST)
        check(visits and visits[0][1] is not None, "LOST was never left")
        start, end = visits[0]
        cycles = round((end - start) / bench.parameters.period_s)
        check(cycles == case["lost_cycles"], f"LOST lasted {cycles} cycles, not {case['lost_cycles']}")


SCENARIOS = {
    "cold_start": cold_start,
    "calibration_fails": calibration_fails,
    "loss_of_lock": loss_of_lock,
    "rail_in_lock": rail_in_lock,
    "reset_in_search": reset_in_search,
    "fb_stops": fb_stops,
    "band_override": band_override,
    "registers": registers,
    "self_test": self_test,
    "recovery": recovery,
}


@cocotb.test()
async def case(dut):
    """The case named by TEAMCLOCK_CASE, with the parameters in TEAMCLOCK_PARAMETERS."""
    case = json.loads(Path(os.environ["TEAMCLOCK_CASE"]).read_text())
    parameters = Parameters.load(os.environ["TEAMCLOCK_PARAMETERS"])
    bench = Bench(dut, parameters, case["limit"], case.get("phase", 0.0), case.get("phase_at") == "locking")
    result = {"case": case["name"]}
    try:
        result["figures"] = await SCENARIOS[case["scenario"]](bench, case)
        check_path(bench, case)
    except CaseFailure as failure:
        result["failure"] = str(failure)
        raise
    finally:
        result["path"] = bench.path()
        result["cycles"] = bench.cycle
        Path(os.environ["TEAMCLOCK_RESULT"]).write_text(json.dumps(result))
