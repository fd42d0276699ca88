"""Open-loop oscillator runs: frequency at a band and control voltage, and the search for 500 MHz."""

from teamclock import measure
from teamclock.ngspice import SimulationError, band_sources, run

PHASES = [f"ph{k}" for k in range(10)]
TARGET_HZ = 500e6
WINDOW = (0.35, 0.80)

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
        nodes = [f"v({vco}.ring0)=0", f"v({vco}.ring1)={context.vdd}"]
    nodes += [f"v({node})=0" for node in dividers]
    nodes += [f"v({node})={context.vdd}" for node in high]
    return ".ic " + " ".join(nodes)


def deck(context, band, vctrl, stop, step, save):
    """The vco with the bias cell and its real loads: spine and sampler on each phase, a div2 on the tap."""
    return f"""* teamclock vco at band {band}, vctrl {vctrl:.4f} V
{context.includes()}
{context.temperature_line()}
{SPINE}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl:.6f}
{band_sources(band)}
xbias vdd 0 vdd ib_vco ib_cp ib_ugb bias
vcp ib_cp 0 0
vugb ib_ugb 0 0
xvco vdd 0 vctrl ib_vco band0 band1 band2 band3 {' '.join(PHASES)} tap vco
xdiv vdd 0 tap q qb div2
xnext vdd 0 q q2 q2b div2
{loads()}
{kick(context, "xvco", ("q", "q2"))}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran {step:.3g} {stop:.4g}
wrdata {save} {' '.join(f'v({node})' for node in save_nodes())}
.endc
.end
"""


def save_nodes():
    return ["ph0", *[f"s{k}" for k in range(10)], "tap", "q"]


def simulate(context, name, band, vctrl, cycles, guess_hz, step=None):
    """Run the vco for about `cycles` periods of guess_hz; return (time, signals)."""
    stop = cycles / guess_hz + 3e-9
    step = step or min(10e-12, 1 / guess_hz / 100)
    path = context.folder / f"{name}.dat"
    run(context, name, deck(context, band, vctrl, stop, step, path.name))
    return measure.read_waveforms(path)


def frequency(context, band, vctrl, guess_hz=500e6, cycles=10, name=None):
    """Oscillation frequency at the first phase, skipping the start-up cycles."""
    name = name or f"vco_b{band}_{vctrl * 1000:.0f}mv{context.temperature_tag()}"
    time, signals = simulate(context, name, band, vctrl, cycles, guess_hz)
    level = context.vdd / 2
    edges = measure.edge_times(time, signals["v(ph0)"], level, "rise")
    edges = edges[edges > 3e-9]
    if len(edges) < 6:
        raise SimulationError(f"{name}: the ring gave {len(edges)} edges, too few for a frequency")
    return measure.frequency(edges[2:])


def find_vctrl(context, band, target=TARGET_HZ, tolerance=0.002, guess=None):
    """vctrl giving target within tolerance in one band, by secant steps inside the window."""
    low, high = WINDOW
    points = []
    for vctrl in (guess or 0.55, (guess or 0.55) + 0.1):
        points.append((vctrl, frequency(context, band, vctrl, target)))
    for _ in range(8):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(f1 / target - 1) <= tolerance:
            return v1, f1, (f1 - f0) / (v1 - v0)
        if f1 == f0:
            break
        vctrl = min(max(v1 + (target - f1) * (v1 - v0) / (f1 - f0), low - 0.1), high + 0.1)
        points.append((vctrl, frequency(context, band, vctrl, target)))
    vctrl, found = points[-1]
    if abs(found / target - 1) > tolerance:
        raise SimulationError(f"band {band}: no vctrl gives {target / 1e6:g} MHz within {tolerance:.1%}")
    (v0, f0), (v1, f1) = points[-2], points[-1]
    return vctrl, found, (f1 - f0) / (v1 - v0)


def middle_band(context):
    """The band whose frequency at mid-window lies nearest 500 MHz, from band 7 and the (6 + band) law."""
    middle = sum(WINDOW) / 2
    reference = frequency(context, 7, middle)
    unit = reference / 13
    band = min(range(16), key=lambda k: abs((6 + k) * unit - TARGET_HZ))
    return band, middle, reference if band == 7 else (6 + band) * unit
