"""Compiling pll_ctrl in Icarus, its reset test, and its synthesis check with Yosys on the kit's cells."""

import os
import re
import subprocess
import sys
from pathlib import Path

from teamclock.ngspice import KIT, ROOT

RTL = ROOT / "rtl"
SOURCES = tuple(RTL / f"{name}.sv" for name in
                ("reset_sync", "freq_monitor", "lock_detect", "band_search", "sequencer", "regs", "pll_ctrl"))
RESET_TESTBENCH = ROOT / "bench/pll_ctrl_reset_tb.sv"
LIBERTY = KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TOP = "pll_ctrl"
TIMEOUT_S = 300

# latches of the kit (sg13g2_dlhq, dllrq and the like, but not the dlygate delay cells) and Yosys's own
LATCH_CELL = re.compile(r"^(sg13g2_dl[hl]\w*|\$_?dlatch\w*|\$_DLATCH\w*|\$_SR_\w*|\$sr)$", re.IGNORECASE)
CELL_TOTAL = re.compile(r"^\s*(\d+)\s+(?:\S+\s+)?cells$|^\s*Number of cells:\s*(\d+)\s*$")
CELL_ROW = re.compile(r"^\s*(?:(\d+)\s+(?:[-+.\dEe]+\s+)?(\$?[A-Za-z_][\w$]*)|(\$?[A-Za-z_][\w$]*)\s+(\d+))\s*$")


class RtlError(RuntimeError):
    """A compile, simulation or synthesis that gives no trustworthy result."""


def _run(arguments, folder, name, environment=None):
    try:
        done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S,
                              env=environment)
    except FileNotFoundError as error:
        raise RtlError(f"{arguments[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise RtlError(f"{arguments[0]} did not finish within {TIMEOUT_S} s") from error
    text = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise RtlError(f"{arguments[0]} exited {done.returncode}: {text.strip()[-2000:]}")
    return text


def simulate(testbench, folder, sources=SOURCES, plusargs=()):
    """Compile a testbench with the sources in Icarus and run it in folder; returns what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = [Path(path).resolve() for path in (*sources, testbench)]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise RtlError(f"missing source: {', '.join(missing)}")
    name = Path(testbench).stem
    image = folder / f"{name}.vvp"
    _run(["iverilog", "-g2012", "-o", str(image), *map(str, files)], folder, f"{name}_compile")
    text = _run(["vvp", "-n", str(image), *plusargs], folder, name)
    if re.search(r"(?im)^\s*(vvp error|error|fatal)\b", text):
        raise RtlError(f"{name} reported an error: {text.strip()[-2000:]}")
    return text


def printed(text, name):
    """The integer a testbench printed as `name = N`, exactly once."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise RtlError(f"no line {name} = N in the output")
    if len(lines) > 1:
        raise RtlError(f"{name} printed {len(lines)} times")
    match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[0])
    if not match:
        raise RtlError(f"garbled line: {lines[0]!r}")
    return int(match.group(1))


def reset_test(folder, testbench=RESET_TESTBENCH, sources=SOURCES):
    """Number of output bits found unknown at the reset testbench's checks."""
    return printed(simulate(testbench, folder, sources), "unknown_outputs")


def statistics(text):
    """Cell count and latch count from the last statistics section of a Yosys log."""
    start = text.rfind("Printing statistics")
    if start < 0:
        raise RtlError("no statistics in the Yosys log")
    total = None
    rows = {}
    for line in text[start:].splitlines():
        if match := CELL_TOTAL.match(line):
            if total is not None:
                raise RtlError("more than one module in the statistics")
            total = int(match.group(1) or match.group(3))
        elif total is not None and (match := CELL_ROW.match(line)):
            cell, count = (match.group(2), match.group(1)) if match.group(1) else (match.group(3), match.group(4))
            rows[cell] = rows.get(cell, 0) + int(count)
        elif total is not None and rows and line.strip():
            break
    if total is None:
        raise RtlError("no cell count in the Yosys statistics")
    if sum(rows.values()) != total:
        raise RtlError(f"cell rows add up to {sum(rows.values())}, not the {total} cells reported")
    latches = sum(count for cell, count in rows.items() if LATCH_CELL.match(cell))
    return total, latches


def synthesise(folder, sources=SOURCES, top=TOP):
    """Synthesise top onto the kit's typical cells; returns (cells, latches) as Yosys reports them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not LIBERTY.is_file():
        raise RtlError(f"{LIBERTY} does not exist")
    sources = [Path(path).resolve() for path in sources]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise RtlError(f"missing source: {', '.join(missing)}")
    script = folder / "synthesis.ys"
    script.write_text("\n".join([
        "read_slang " + " ".join(str(path) for path in sources) + f" --top {top}",
        f"synth -top {top}",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        f"stat -liberty {LIBERTY}",
    ]) + "\n")

    # abc can hang under a long TMPDIR
    environment = {**os.environ, "TMPDIR": "/tmp"}
    text = _run(["yosys", "-s", str(script)], folder, "synthesis", environment)
    return statistics(text)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/rtl"))
    try:
        unknown = reset_test(folder)
        cells, latches = synthesise(folder)
    except RtlError as error:
        print(f"rtl failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"unknown_outputs = {unknown}")
    print(f"cells = {cells}")
    print(f"latches = {latches}")


if __name__ == "__main__":
    main()
