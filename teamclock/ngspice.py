"""Writing and running the benches' ngspice decks inside a signoff run folder."""

import copy
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STANDINS = ROOT / "bench/standins.spice"

# The transient decks of more than a few cells solve with KLU: on the whole pll it took 69 and 81 s
# of CPU against 76 and 87 s with the default sparse solver for the same 100 ns (two pairs, each
# run side by side on this machine; with gear in place of trap it took 124 s), and the model bench
# at tt 8.8 against 9.3 CPU minutes. ngspice has no noise analysis under KLU, so .noise and .ac
# decks keep the default.
TRANSIENT_OPTIONS = ".options method=trap klu"

FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|is not a valid .* line|too (few|many) parameters|undefined parameter|"
                   r"could not find a valid modelname|no such vector")
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed)")


class SimulationError(RuntimeError):
    """An ngspice run that gives no figure worth reporting."""


@dataclass
class Context:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    standins: tuple = ()
    temperature: float = None
    unmerged: Path = None

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
        context = cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                      Path(os.environ["SIGNOFF_DIR"]), os.environ.get("SIGNOFF_CORNER", "tt"),
                      float(os.environ["SIGNOFF_VDD"]))
        for path in (context.header, context.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        standins = tuple(name for name in os.environ.get("TEAMCLOCK_STANDINS", "").split(",") if name)
        if standins:
            context.netlist = with_standins(context, standins)
            context.standins = standins
        if not MISMATCH.search(context.header.read_text()):
            merged = context.folder / "cells_merged.spice"
            merged.write_text(merge_parallel(context.netlist.read_text()))
            context.unmerged, context.netlist = context.netlist, merged
        return context

    def temperature_line(self):
        """A .temp after the header's own, where a bench runs away from the corner's temperature."""
        return "" if self.temperature is None else f".temp {self.temperature:g}"

    def temperature_tag(self):
        return "" if self.temperature is None else f"_{self.temperature:g}c"

    def sample(self):
        """The seed of the mismatch sample that signoff runs, or None outside a sample.

        signoff sets SIGNOFF_SEED and writes the kit's mismatch libraries and that seed into the
        header. A sample whose header lacks either fails, because its runs would repeat the nominal one.
        """
        seed = os.environ.get("SIGNOFF_SEED", "").strip()
        if not seed:
            return None
        text = self.header.read_text()
        found = SEED.search(text)
        if not MISMATCH.search(text) or not found or found.group(1) != seed:
            raise SimulationError(f"sample {seed}: {self.header} does not hold the mismatch libraries with that seed")
        return int(seed)

    def mismatch_netlist(self):
        """The netlist with every finger its own device, for a deck under the kit's mismatch libraries."""
        return self.unmerged or self.netlist

    def includes(self, *extra):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in extra]
        return "\n".join(lines)


def with_standins(context, standins):
    """A copy of the netlist that signoff gave, with the named cells replaced by their stand-ins."""
    source = STANDINS.read_text()
    blocks = {name: block for block, name in re.findall(r"(?ims)(^\.subckt\s+(\w+)\s.*?^\.ends\b[^\n]*$)", source)}
    unknown = [name for name in standins if name not in blocks]
    if unknown:
        raise SimulationError(f"no stand-in for {', '.join(unknown)}")
    text = context.netlist.read_text()
    for name in standins:
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", "", text)
    models = [line for line in source.splitlines() if line.lower().startswith(".model")]
    mixed = context.folder / "cells_with_standins.spice"
    mixed.write_text(text + "\n" + "\n".join(models + [blocks[name] for name in standins]) + "\n")
    return mixed


# The extraction writes each finger of a drawn transistor as its own device, and each costs a whole
# PSP evaluation at every iteration. Identical transistors in parallel (the same nets, with drain and
# source in either order, and the same sizes and junctions) are written once with m equal to their
# count, which the kit's model passes to PSP as its multiplier. Under the kit's mismatch libraries
# every finger draws its own sample, so a mismatch run keeps them apart.
MISMATCH = re.compile(r"(?im)^\.lib\s+\S+\s+\w+_mismatch\s*$")
SEED = re.compile(r"(?im)^\.option\s+seed\s*=\s*(\d+)\b")
TRANSISTOR = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def merge_parallel(text):
    """The netlist with identical transistors in parallel inside each subcircuit written once, with m summed."""
    lines, groups, order = [], {}, []

    def flush():
        for key in order:
            words, m = groups[key]
            lines.append(" ".join(words + [f"m={m:g}"]))
        groups.clear()
        order.clear()

    for line in re.sub(r"\n\s*\+", " ", text).splitlines():
        words = line.split()
        if words and words[0].lower().startswith((".subckt", ".ends")):
            flush()
            lines.append(line)
            continue
        if len(words) < 6 or words[0][0] not in "xX" or not TRANSISTOR.match(words[5]) \
                or not all("=" in word for word in words[6:]):
            lines.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = dict(word.lower().split("=", 1) for word in words[6:])
        try:
            m = float(values.pop("m", "1"))
        except ValueError:
            lines.append(line)
            continue
        if drain > source:
            drain, source = source, drain
            values = {SWAPPED.get(name, name): value for name, value in values.items()}
        key = (drain, gate, source, bulk, model.lower(), tuple(sorted(values.items())))
        if key in groups:
            groups[key][1] += m
        else:
            groups[key] = [[word for word in words if not word.lower().startswith("m=")], m]
            order.append(key)
    flush()
    return "\n".join(lines) + "\n"


# A bench may run independent decks side by side, each a one-thread ngspice in a folder of its own.
# At most min(8, cores) run at once, or TEAMCLOCK_WORKERS where that is set lower (1 runs them in turn).
MOST_WORKERS = 8
_slots = {}


def workers():
    try:
        wanted = int(os.environ.get("TEAMCLOCK_WORKERS", MOST_WORKERS))
    except ValueError:
        raise SimulationError(f"TEAMCLOCK_WORKERS={os.environ['TEAMCLOCK_WORKERS']!r} is not a count") from None
    if wanted < 1:
        raise SimulationError(f"TEAMCLOCK_WORKERS={wanted} leaves no run")
    return min(wanted, MOST_WORKERS, os.cpu_count() or 1)


def slot():
    """A hold on one of the workers() places for a running ngspice."""
    count = workers()
    return _slots.setdefault(count, threading.BoundedSemaphore(count))


def within(context, name):
    """The context with its folder moved to a subfolder `name` of its own."""
    inner = copy.copy(context)
    inner.folder = context.folder / name
    inner.folder.mkdir(parents=True, exist_ok=True)
    return inner


def side_by_side(context, tasks):
    """Call each (name, task) as task(within(context, name)), side by side; the results in the tasks' order.

    Every ngspice run inside a task holds a slot(), so no more than workers() simulate at once
    whatever the tasks' count. The first failure raises after every task has ended.
    """
    if not tasks:
        return []
    with ThreadPoolExecutor(len(tasks)) as pool:
        futures = [pool.submit(task, within(context, name)) for name, task in tasks]
    return [future.result() for future in futures]


def run(context, name, deck):
    """Run one deck in the run folder; return its log. Any error or failed measure raises.

    Decks give their analysis in the control block alone, because ngspice -b runs a dot analysis
    as well as the block's own.
    """
    path = context.folder / f"{name}.sp"
    log = context.folder / f"{name}.log"
    path.write_text(deck)
    with slot():
        done = subprocess.run(["ngspice", "-b", path.name], cwd=context.folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {path}; see {log}")
    if match := FATAL.search(text):
        raise SimulationError(f"ngspice on {path}: {match.group(0).strip()}; see {log}")
    if failed := [a or b for a, b in FAILED_MEASURE.findall(text)]:
        raise SimulationError(f"measure {', '.join(failed)} failed in {path}; see {log}")
    return text


def cpu_minutes():
    """CPU time of this process and every finished child, in minutes."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(part.ru_utime + part.ru_stime for part in usage) / 60


def band_sources(band, prefix="band"):
    """Rail-level sources on the four band bits."""
    return "\n".join(f"vband{bit} {prefix}{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(4))


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def command(main, name, *expected):
    """Run a bench's main; a failed simulation or measurement ends it with a message and exit 1."""
    from teamclock.measure import MeasurementError
    from teamclock.netlist import NetlistError

    try:
        main()
    except (SimulationError, MeasurementError, NetlistError, *expected) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
