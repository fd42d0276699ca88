"""Loop bench: the whole transistor PLL, preset near lock, answering a 2 ns reference phase step."""

import re
import sys

from teamclock import measure, oscillator
from teamclock.ngspice import ROOT, STDCELLS, Context, SimulationError, band_sources, cpu_minutes, figure, run
from teamclock.netlist import foreign_elements

REFERENCE_HZ = 31.25e6
DIVIDE = 16
STEP = 2e-9
STOP = 3e-6
JUDGED = 1e-6
FILTER_NODE = "xpll.xlpf.c1"


def deck(context, band, vctrl, reference, stop, save, listing=False, pump=True):
    return f"""* teamclock loop at {context.corner}, band {band}, vctrl preset {vctrl:.4f} V
{context.includes(STDCELLS, ROOT / "spice/divider.spice", ROOT / "spice/pll.spice")}
{oscillator.SPINE}
vdd vdd 0 {{vdd}}
vddref vddref 0 {{vdd}}
{reference}
rsource source drive 50
xdriver ref drive vddref 0 sg13g2_inv_2
{band_sources(band)}
vcp_en cp_en 0 {'{vdd}' if pump else 0}
vpreset preset 0 0
vbias_en bias_en 0 {{vdd}}
xpll vdd 0 ref {' '.join(oscillator.PHASES)} fb band3 band2 band1 band0 cp_en preset bias_en pll
{oscillator.loads()}
.ic v(xpll.vctrl)={vctrl:.5f} v({FILTER_NODE})={vctrl:.5f}
{oscillator.kick(context, "xpll.xvco", ("xpll.xdivider.d1", "xpll.xdivider.d2", "xpll.xdivider.d3", "xpll.up", "xpll.dn"), ("fb",))}
{f'.meas tran supply avg i(vdd) from={stop - JUDGED:.6g} to={stop:.6g}' if stop > JUDGED else ''}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{'listing e' if listing else ''}
tran 20p {stop:.6g}
wrdata {save} v(ref) v(fb) v(xpll.vctrl) v(ph0)
.endc
.end
"""


def main():
    context = Context.from_environment()
    # preset from this corner's own oscillator
    band, middle, estimate = oscillator.middle_band(context)
    guess = middle + (oscillator.TARGET_HZ - estimate) / 300e6
    vctrl, found, slope = oscillator.find_vctrl(context, band, guess=guess)

    # first feedback edge with the reference idle and the pump off; fb starts high, so its first
    # rising edge is a count of the divider, and the detector starts clear
    idle = f"vsource source 0 {{vdd}}"
    run(context, "loop_idle", deck(context, band, vctrl, idle, 2.5 * DIVIDE / found, "loop_idle.dat", pump=False))
    time, signals = measure.read_waveforms(context.folder / "loop_idle.dat")
    feedback = measure.edge_times(time, signals["v(fb)"], context.vdd / 2, "rise")
    feedback = feedback[feedback > STEP + 1e-9]
    if not len(feedback):
        raise SimulationError("the divider gave no feedback edge in the idle run")

    # reference leads the first feedback edge by the step
    start = feedback[0] - STEP
    period = 1 / REFERENCE_HZ
    reference = f"vsource source 0 pulse({{vdd}} 0 {start:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})"
    before = cpu_minutes()
    log = run(context, "loop", deck(context, band, vctrl, reference, STOP, "loop.dat", listing=True))
    loop_cpu = cpu_minutes() - before

    foreign, count = foreign_elements(log)
    if foreign and not context.standins:
        raise SimulationError(f"{len(foreign)} of {count} elements in the pll are not kit devices: {', '.join(foreign[:5])}")

    time, signals = measure.read_waveforms(context.folder / "loop.dat")
    level = context.vdd / 2
    ref_edges = measure.edge_times(time, signals["v(ref)"], level, "rise")
    fb_edges = measure.edge_times(time, signals["v(fb)"], level, "rise")
    oscillator_edges = measure.edge_times(time, signals["v(ph0)"], level, "rise")
    window = (STOP - JUDGED, STOP)
    state = measure.lock_state(ref_edges, fb_edges, *window, target_hz=REFERENCE_HZ)
    first_offset = measure.edge_offsets(ref_edges, fb_edges, 0, ref_edges[0] + 1e-9)[0]
    spur = measure.spur_dbc(oscillator_edges, REFERENCE_HZ, *window)
    supply = float(re.search(r"(?m)^supply\s*=\s*(\S+)", log).group(1))

    figure("band", band)
    figure("vctrl_preset_v", vctrl)
    figure("vctrl_final_v", signals["v(xpll.vctrl)"][-1])
    figure("step_applied_ps", first_offset * 1e12)
    figure("fb_mhz", state["frequency_hz"] / 1e6)
    figure("spread_ps", state["spread_s"] * 1e12)
    figure("locked", int(state["locked"]))
    figure("phase_error_ps", abs(state["phase_error_s"]) * 1e12)
    figure("spur_dbc", spur)
    figure("power_mw", -supply * context.vdd * 1e3)
    figure("elements", count)
    figure("foreign_elements", len(foreign))
    figure("cpu_min", loop_cpu)
    figure("cpu_total_min", cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        sys.exit(1)
