"""Open-loop oscillator runs: frequency at a band and control voltage, and the search for 500 MHz."""

import re
import subprocess

from teamclock import measure
from teamclock.ngspice import FATAL, TRANSIENT_OPTIONS, SimulationError, band_sources, run

PHASES = [f"ph{k}" for k in range(10)]
TARGET_HZ = 500e6
WINDOW = (0.35, 0.80)
SETTLE = 3e-9
STEPS = 100
CYCLES = 6
# band 6's gain at 500 MHz on the extracted vco at tt (phases bench), the first secant step's slope
GAIN_GUESS = 254e6
IB = 20e-6
# the band probed first at mid-window: it holds 500 MHz at tt and skew_sf (phases bench), where the
# 40 mismatch samples run, so that its run is also the search's first point there
PROBE_BAND = 6
SLOWEST_GUESS = 50e6

# the step limit, not the truncation-error estimate, sets a frequency run's accuracy
TRUNCATION = 25

# pushing runs: vdd 20 mV apart about the corner's own. At 60 steps a cycle the pushing reads 5.5% above
# runs at 200 (154.0 against 145.7 MHz/V, band 4 at mid-window, tt, extracted vco), for 0.21 CPU minutes
# a pair against about 0.7
SUPPLY_SPAN = 0.02
SUPPLY_STEPS = 60

# kvco is taken between two runs at least 10 mV and at most 100 mV apart, so that the search's
# first run, about 90 mV from the answer at tt, serves without a run of its own
GAIN_SPAN = (0.01, 0.10)

# spine of 600 um double-width metal4 as a pi, sampler at the far end; aluminium's temperature coefficient
SPINE = """.subckt spine near far
cnear near 0 63f
rwire near far r=190 tc1=3.9e-3
cfar far 0 63f
csampler far 0 50f
.ends spine
"""


def loads(prefix=""):
    """Spine and sampler on every phase; the samplers' nodes are s0..s9."""
    return "\n".join(f"xspine{k} {prefix}ph{k} {prefix}s{k} spine" for k in range(10))


def kick(context, vco, dividers=(), high=()):
    """Start conditions: a ring out of its metastable point, and each divider output at a rail.

    A tspc divider's static loop has no stable operating point with its clock at a rail, so its
    outputs are set too. Nodes in `high` start at vdd. A divider may still give an edge as it
    settles after release, so a bench that needs a clean first edge must look for one.
    """
    if "vco" in context.standins:
        nodes = [f"v({vco}.x)=0", f"v({vco}.y)=-1"]
    else:
        # the complement ring starts in antiphase, where its latches hold it
        nodes = [f"v({vco}.ring0)=0", f"v({vco}.ring1)={context.vdd}",
                 f"v({vco}.ringb0)={context.vdd}", f"v({vco}.ringb1)=0"]
    nodes += [f"v({node})=0" for node in dividers]
    nodes += [f"v({node})={context.vdd}" for node in high]
    return ".ic " + " ".join(nodes)


def circuit(context, band, vctrl, alone=False):
    """The vco with the bias cell and its real loads: spine and sampler on each phase, a div2 on the tap.

    With `alone` the netlist holds the vco only, so vco_alone() builds the circuit.
    """
    if alone:
        return vco_alone(context, band, vctrl)
    return f"""{context.includes()}
{context.temperature_line()}
{SPINE}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl:.6f}
{band_sources(band)}
xbias vdd 0 vdd ib_vco ib_cp ib_ugb 0 bias
vcp ib_cp 0 0
vugb ib_ugb 0 0
xvco vdd 0 vctrl ib_vco band0 band1 band2 band3 {' '.join(PHASES)} tap 0 vco
xdiv vdd 0 tap q qb div2
xnext vdd 0 q q2 q2b div2
{loads()}"""


def vco_alone(context, band, vctrl):
    """The vco without the bias cell and div2, with the spine and sampler on each phase.

    A bench current source draws the bias cell's 20 uA from ib, into the vco's own diode. vctrl
    comes through the loop filter's resistor and sees its shunt capacitor, the band bits come
    through about 1 kOhm, like a logic output, and the tap drives the gates of a div2's clock input.
    """
    bits = "\n".join(f"xrband{bit} source_band{bit} band{bit} 0 rppd w=0.5e-6 l=2e-6 b=0 m=1" for bit in range(4))
    return f"""{context.includes()}
{context.temperature_line()}
{SPINE}
vdd vdd 0 {{vdd}}
iib ib 0 {IB:g}
vctrl vctrl_source 0 {vctrl:.6f}
xrctrl vctrl_source vctrl 0 rppd w=1e-6 l=77e-6 b=0 m=1
xcctrl vctrl 0 cap_cmim w=13e-6 l=13e-6 m=1
{band_sources(band, "source_band")}
{bits}
xvco vdd 0 vctrl ib band0 band1 band2 band3 {' '.join(PHASES)} tap 0 vco
xclock_p vdd tap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclock_n 0 tap 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
{loads()}"""


def deck(context, band, vctrl, stop, step, save, options=(), alone=False, start=None):
    """A transient of circuit(), started out of the ring's metastable point or from the .ic line `start`."""
    dividers = () if alone else ("q", "q2")
    return f"""* teamclock vco at band {band}, vctrl {vctrl:.4f} V
{circuit(context, band, vctrl, alone)}
{start or kick(context, "xvco", dividers)}
{' '.join([TRANSIENT_OPTIONS, *options])}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran {step:.4g} {stop:.4g}
wrdata {save} {' '.join(f'v({node})' for node in save_nodes(alone))}
.endc
.end
"""


def save_nodes(alone=False):
    return ["ph0", *[f"s{k}" for k in range(10)], "tap", *([] if alone else ["q"])]


def simulate(context, name, band, vctrl, cycles, guess_hz, step=None, alone=False):
    """Run the vco for SETTLE and `cycles` periods of guess_hz; return (time, signals).

    The step is STEPS to a period of guess_hz unless given.
    """
    stop = SETTLE + cycles / guess_hz
    step = step or 1 / guess_hz / STEPS
    path = context.folder / f"{name}.dat"
    run(context, name, deck(context, band, vctrl, stop, step, path.name, alone=alone))
    return measure.read_waveforms(path)


def run_name(context, band, vctrl, session=None):
    supply = session.supply_tag() if session else ""
    return f"vco_b{band}_{vctrl * 1000:.0f}mv{context.temperature_tag()}{supply}"


def frequencies(context, band, points, cycles=CYCLES, alone=False, steps=STEPS, session=None):
    """Frequencies at each (vctrl, guess_hz) of one band, run in one deck to parse the netlist once.

    With a Session the runs go to its ngspice process instead of a deck of their own.
    """
    names = [run_name(context, band, vctrl, session) for vctrl, _ in points]
    runs = [(vctrl, SETTLE + cycles / guess, 1 / guess / steps, f"{name}.dat")
            for (vctrl, guess), name in zip(points, names)]
    if session:
        for name, (vctrl, stop, step, save) in zip(names, runs):
            session.transient(name, band, vctrl, stop, step, save)
    else:
        text = deck(context, band, *runs[0], options=[f"trtol={TRUNCATION}"], alone=alone)
        nodes = " ".join(f"v({node})" for node in save_nodes(alone))
        later = [f"destroy all\nalter vctrl dc={vctrl:.6f}\ntran {step:.4g} {stop:.4g}\nwrdata {save} {nodes}"
                 for vctrl, stop, step, save in runs[1:]]
        text = text.replace("\n.endc\n", "\n" + "".join(line + "\n" for line in later) + ".endc\n")
        run(context, "_".join(names[:1] + [name.split("_")[2] for name in names[1:]]), text)

    found = []
    for (vctrl, guess), name in zip(points, names):
        time, signals = measure.read_waveforms(context.folder / f"{name}.dat")
        try:
            found.append(ring_frequency(time, signals, context.vdd, name))
        except SimulationError:
            # a ring far below its guess gives too few edges, so run again for twice as long
            if guess / 2 < SLOWEST_GUESS:
                raise
            found.append(frequency(context, band, vctrl, guess / 2, cycles, alone, steps, session))
            continue

        # a guess far below the ring leaves too few steps a cycle, so run again at the frequency found
        if found[-1] > 1.15 * guess:
            found[-1] = frequency(context, band, vctrl, found[-1], cycles, alone, steps, session)
    return found


def frequency(context, band, vctrl, guess_hz=TARGET_HZ, cycles=CYCLES, alone=False, steps=STEPS, session=None):
    """Oscillation frequency at the first phase, skipping SETTLE and two more start-up cycles."""
    return frequencies(context, band, [(vctrl, guess_hz)], cycles, alone, steps, session)[0]


def ring_frequency(time, signals, vdd, name="vco"):
    """Frequency at the first phase of a frequency run, over the edges after SETTLE and two more."""
    edges = measure.edge_times(time, signals["v(ph0)"], vdd / 2, "rise")
    edges = edges[edges > SETTLE]
    if len(edges) < 5:
        raise SimulationError(f"{name}: the ring gave {len(edges)} edges, too few for a frequency")
    return measure.frequency(edges[2:])


def find_vctrl(context, band, guess, gain=GAIN_GUESS, known=(), target=TARGET_HZ, tolerance=0.002, alone=False,
               session=None):
    """vctrl giving target within tolerance in one band, by secant steps from a first guess.

    `known` holds runs already made in this band as (vctrl, frequency), and `gain` is the expected
    slope in Hz/V. Returns vctrl, its frequency and kvco in Hz/V near it.
    """
    low, high = WINDOW
    points = list(known)
    vctrl = guess
    for _ in range(8):
        found = frequency(context, band, vctrl, target, alone=alone, session=session)
        points.append((vctrl, found))
        if abs(found / target - 1) <= tolerance:
            break
        (v0, f0), (v1, f1) = points[-2:] if len(points) > 1 else (points[-1], points[-1])
        if abs(v1 - v0) > 1e-3 and (f1 - f0) / (v1 - v0) > 0:
            gain = (f1 - f0) / (v1 - v0)
        vctrl = min(max(vctrl + (target - found) / gain, low - 0.1), high + 0.1)
    else:
        raise SimulationError(f"band {band}: no vctrl gives {target / 1e6:g} MHz within {tolerance:.1%}")

    # kvco from a neighbour far enough for the frequency's own error, near enough to be local
    nearest, farthest = GAIN_SPAN
    neighbours = [(v, f) for v, f in points[:-1] if nearest <= abs(v - vctrl) <= farthest]
    if not neighbours:
        other = vctrl + 2 * nearest if vctrl < sum(WINDOW) / 2 else vctrl - 2 * nearest
        neighbours = [(other, frequency(context, band, other, target, alone=alone, session=session))]
    v0, f0 = min(neighbours, key=lambda point: abs(point[0] - vctrl))
    return vctrl, found, (found - f0) / (vctrl - v0)


def supply_runs(context, band, vctrl, guess_hz, session):
    """Frequencies at vdd - SUPPLY_SPAN / 2 and vdd + SUPPLY_SPAN / 2, vctrl held by its source.

    The bias cell, the vco, the band bits and every load move with the one vdd source. Both runs
    take the step of the same guess, so their time grids match. Returns the two supplies and their
    frequencies, and leaves the session at the corner's vdd.
    """
    supplies = (context.vdd - SUPPLY_SPAN / 2, context.vdd + SUPPLY_SPAN / 2)
    found = []
    for supply in supplies:
        session.supply(supply)
        found.append(frequency(context, band, vctrl, guess_hz, steps=SUPPLY_STEPS, session=session))
    session.supply(context.vdd)
    return supplies, found


def middle_band(context, alone=False, session=None):
    """The band whose frequency at mid-window lies nearest 500 MHz, from band PROBE_BAND and the
    (6 + band) law.

    Returns the band, the mid-window voltage, PROBE_BAND's frequency there and the law's estimate for the band.
    """
    middle = sum(WINDOW) / 2
    reference = frequency(context, PROBE_BAND, middle, alone=alone, session=session)
    unit = reference / (6 + PROBE_BAND)
    band = min(range(16), key=lambda k: abs((6 + k) * unit - TARGET_HZ))
    return band, middle, reference, (6 + band) * unit


def search(context, alone=False, session=None):
    """The band nearest 500 MHz at mid-window and the vctrl that gives 500 MHz in it.

    The (6 + band) law picks the band from PROBE_BAND's run, and the secant search finds 500 MHz
    in it. The band's frequency at mid-window then follows from its measured slope. Where the law
    puts the neighbour towards 500 MHz nearer, that neighbour is run at mid-window, and searched
    instead if the run confirms it.
    Returns band, vctrl, its frequency and kvco in Hz/V.
    """
    band, middle, reference, estimate = middle_band(context, alone=alone, session=session)
    runs = {PROBE_BAND: reference}
    guess = middle + (TARGET_HZ - estimate) / GAIN_GUESS
    known = [(middle, reference)] if band == PROBE_BAND else []
    vctrl, found, slope = find_vctrl(context, band, guess, known=known, alone=alone, session=session)
    at_middle = found + slope * (middle - vctrl)
    neighbour = band + 1 if at_middle < TARGET_HZ else band - 1
    if 0 <= neighbour < 16 and abs(at_middle * (6 + neighbour) / (6 + band) - TARGET_HZ) < abs(at_middle - TARGET_HZ):
        if neighbour not in runs:
            runs[neighbour] = frequency(context, neighbour, middle, at_middle * (6 + neighbour) / (6 + band),
                                        alone=alone, session=session)
        if abs(runs[neighbour] - TARGET_HZ) < abs(at_middle - TARGET_HZ):
            band = neighbour
            vctrl, found, slope = find_vctrl(context, band, middle + (TARGET_HZ - runs[band]) / slope, gain=slope,
                                             known=[(middle, runs[band])], alone=alone, session=session)
    return band, vctrl, found, slope


class Session:
    """One ngspice process in pipe mode that keeps the netlist parsed between runs.

    The frequency runs of a search go to it in turn, at any band and vctrl. Every run keeps its plot,
    so that the end state of any of them can be written afterwards.
    """

    def __init__(self, context, name, alone=False):
        self.context = context
        self.name = name
        self.alone = alone
        self.band = 0
        self.vdd = context.vdd
        self.plots = {}
        self.output = []
        text = deck(context, 0, WINDOW[0], 1, 1, "unused", options=[f"trtol={TRUNCATION}"], alone=alone)
        (context.folder / f"{name}.sp").write_text(re.sub(r"(?m)^(tran|wrdata) .*\n", "", text))
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=context.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("")

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close(failed=kind is not None)

    def command(self, lines):
        """Send lines and wait for them to finish; any error in their output raises."""
        mark = f"@@done{len(self.output)}"
        try:
            self.process.stdin.write(f"{lines}\necho {mark}\n")
            self.process.stdin.flush()
        except OSError as error:
            self.close(failed=True)
            raise SimulationError(f"ngspice session {self.name} ended early ({error})") from None
        reply = []
        while (line := self.process.stdout.readline()) and line.strip() != mark:
            reply.append(line)
        text = "".join(reply)
        self.output.append(text)
        if not line:
            self.close(failed=True)
            raise SimulationError(f"ngspice session {self.name} ended early; see {self.name}.log")
        if (match := FATAL.search(text)) or (match := re.search(r"(?im)^.*no such command.*$", text)):
            self.close(failed=True)
            raise SimulationError(f"ngspice session {self.name}: {match.group(0).strip()}; see {self.name}.log")
        return text

    def band_lines(self, band):
        return [f"alter vband{bit} dc={((band >> bit) & 1) * self.vdd:g}" for bit in range(4)]

    def supply(self, volts):
        """Move the vdd source, and the band bits with it, to volts for the runs that follow."""
        self.vdd = volts
        self.command("\n".join([f"alter vdd dc={volts:.6f}", *self.band_lines(self.band)]))

    def supply_tag(self):
        return "" if self.vdd == self.context.vdd else f"_vdd{self.vdd * 1000:.0f}mv"

    def transient(self, name, band, vctrl, stop, step, save):
        """A frequency run at band and vctrl from the kick, its nodes written to save."""
        lines = []
        if band != self.band:
            lines += self.band_lines(band)
            self.band = band
        nodes = " ".join(f"v({node})" for node in save_nodes(self.alone))
        lines += [f"alter vctrl dc={vctrl:.6f}", f"tran {step:.4g} {stop:.4g}", f"wrdata {save} {nodes}",
                  "echo plot $curplot"]
        plot = re.findall(r"(?m)^plot (\S+)$", self.command("\n".join(lines)))
        if not plot:
            raise SimulationError(f"ngspice session {self.name}: no plot named after {name}")
        self.plots[name] = plot[-1]

    def state(self, name):
        """Every node voltage at the end of run `name`, as a dict."""
        if name not in self.plots:
            raise SimulationError(f"ngspice session {self.name}: no run {name}")
        path = self.context.folder / f"{name}_state.dat"
        self.command(f"setplot {self.plots[name]}\nwrdata {path.name} all")
        try:
            state = measure.read_state(path)
        finally:
            path.unlink(missing_ok=True)
        del state["time"]
        return state

    def close(self, failed=False):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("set noaskquit\nquit\n")
                self.process.stdin.close()
            except OSError:
                pass
            self.output.append(self.process.stdout.read())
            code = self.process.wait()
        else:
            code = self.process.returncode
        (self.context.folder / f"{self.name}.log").write_text("".join(self.output))
        if code != 0 and not failed:
            raise SimulationError(f"ngspice session {self.name} exited {code}; see {self.name}.log")


def resume(state, held=("vdd", "vctrl", "ib_cp", "ib_ugb", "band0", "band1", "band2", "band3")):
    """An .ic line that starts a run from a state of Session.state(), leaving out the scale, the nodes held
    by sources and the devices' internal nodes."""
    nodes = [f"v({node})={value:.10g}" for node, value in state.items()
             if "#" not in node and node not in held and node != "time"]
    if not nodes:
        raise SimulationError("the state holds no node voltage")
    return ".ic " + " ".join(nodes)
