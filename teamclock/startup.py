"""Startup bench: the ring at the search's first band at the end of BIAS, against its settled frequency."""

from teamclock import measure, oscillator
from teamclock.ngspice import ROOT, STDCELLS, TRANSIENT_OPTIONS, Context, band_sources, command, cpu_minutes, figure, run

# the search's first step sets the top band bit alone
BAND = 8
# preset divider of the lpf, 0.48 of vdd
PRESET_RATIO = 0.48
ENABLE = 20e-9
CLOCK_EDGE = 50e-12
# BIAS lasts 32 reference cycles; the ring is read over the 50 ns that follow, about 30 cycles
READ_AFTER = 1.0e-6
READ_SPAN = 50e-9
STOP = ENABLE + READ_AFTER + READ_SPAN + 2e-9
STEPS = 50
# the settled run reads the ring from 30 ns, after the drift that follows its kick, releases preset at
# 60 ns and watches the line for 20 ns more
SETTLED_FROM = 30e-9
RELEASE = 60e-9
RELEASE_SPAN = 20e-9
DIVIDER = ROOT / "spice/divider.spice"


def drive(vdd, rise_at=None, fall_at=None):
    """The source of a kit inverter's input for an output that rises at rise_at and falls at fall_at.

    With neither given the output is high throughout.
    """
    points = [(0.0, 0.0 if rise_at is None else vdd)]
    if rise_at is not None:
        points += [(rise_at, vdd), (rise_at + CLOCK_EDGE, 0.0)]
    if fall_at is not None:
        points += [(fall_at, 0.0), (fall_at + CLOCK_EDGE, vdd)]
    if len(points) == 1:
        return f"{points[0][1]:g}"
    return "pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in points) + ")"


def deck(context, save, stop, step, enable_at=None, release_at=None):
    """Bias, vco and divider from bias_en with preset asserted, the enable high throughout where enable_at is None.

    bias_en and preset come from kit inverters, as from the logic's output cells, and rise together
    because the sequencer asserts both on its entry to BIAS; preset falls at release_at, as on the entry
    to LOCKING. vctrl is held at the preset voltage through the filter's 20 kOhm, and the pump's and
    buffer's bias outputs load their own input diodes.
    """
    vdd = context.vdd
    return f"""* teamclock ring start-up from bias_en at band {BAND}
{context.includes(STDCELLS, DIVIDER)}
{oscillator.SPINE}
vdd vdd 0 {{vdd}}
vsource_en source_en 0 {drive(vdd, enable_at)}
rsource_en source_en drive_en 50
xdriver_en bias_en drive_en vdd 0 sg13g2_inv_2
vsource_preset source_preset 0 {drive(vdd, enable_at, release_at)}
rsource_preset source_preset drive_preset 50
xdriver_preset preset drive_preset vdd 0 sg13g2_inv_2
vctrl vctrl_source 0 {PRESET_RATIO * vdd:.6f}
xrctrl vctrl_source vctrl 0 rppd w=1e-6 l=77e-6 b=0 m=1
xcctrl vctrl 0 cap_cmim w=13e-6 l=13e-6 m=1
{band_sources(BAND, "source_band")}
{chr(10).join(f"xrband{bit} source_band{bit} band{bit} 0 rppd w=0.5e-6 l=2e-6 b=0 m=1" for bit in range(4))}
xbias vdd 0 bias_en ib_vco ib_cp ib_ugb 0 bias
xload_cp ib_cp ib_cp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=2
xload_ugb ib_ugb ib_ugb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xvco vdd 0 vctrl ib_vco band0 band1 band2 band3 {' '.join(oscillator.PHASES)} tap preset vco
xdivider vdd 0 tap fb divider
xlogic_fb fb_logic fb vdd 0 sg13g2_buf_1
{oscillator.loads()}
{oscillator.kick(context, "xvco", ("xdivider.d1", "xdivider.d2", "xdivider.d3", "fb"))}
{TRANSIENT_OPTIONS} trtol={oscillator.TRUNCATION}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {save} v(ph0) v(fb) v(xvco.ib_filt) v(bias_en) v(preset)
.endc
.end
"""


def ring_frequency(time, signals, vdd, start, stop, name):
    """Mean frequency of ph0 between start and stop."""
    edges = measure.edge_times(time, signals["v(ph0)"], vdd / 2, "rise")
    try:
        return measure.frequency(edges, start, stop)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{name}: {error}") from None


def settle_error(settled, early):
    """How far the early frequency lies from the settled one, in percent of the settled one, either way."""
    if not settled > 0 or not early > 0:
        raise measure.MeasurementError(f"frequencies {settled} and {early} Hz are not both positive")
    return 100 * abs(early / settled - 1)


def main():
    context = Context.from_environment()
    start, stop = ENABLE + READ_AFTER, ENABLE + READ_AFTER + READ_SPAN

    # settled: the same circuit enabled from its operating point, then preset released as the pump takes over;
    # a first short run sets the step, so that both runs read the ring at the same step
    guess = 1e9
    run(context, "guess", deck(context, "guess.dat", SETTLED_FROM, 1 / guess / STEPS))
    time, signals = measure.read_waveforms(context.folder / "guess.dat")
    step = 1 / ring_frequency(time, signals, context.vdd, oscillator.SETTLE, None, "first run") / STEPS
    run(context, "settled", deck(context, "settled.dat", RELEASE + RELEASE_SPAN, step, release_at=RELEASE))
    time, signals = measure.read_waveforms(context.folder / "settled.dat")
    settled = ring_frequency(time, signals, context.vdd, SETTLED_FROM, RELEASE, "settled run")
    line = signals["v(xvco.ib_filt)"]
    settled_line = float(line[time < RELEASE][-1])
    released_line = float(line[-1])

    # from bias_en, at the settled run's step
    run(context, "startup", deck(context, "startup.dat", STOP, step, ENABLE))
    time, signals = measure.read_waveforms(context.folder / "startup.dat")
    early = ring_frequency(time, signals, context.vdd, start, stop, "start-up run")
    filt = signals["v(xvco.ib_filt)"]

    figure("band", BAND)
    figure("settled_mhz", settled / 1e6)
    figure("early_mhz", early / 1e6)
    figure("settle_offset_pct", 100 * (early / settled - 1))
    figure("settle_error_pct", settle_error(settled, early))
    figure("ib_filt_v", float(filt[(time >= start) & (time <= stop)].mean()))
    figure("ib_filt_settled_v", settled_line)
    figure("release_step_mv", 1e3 * (released_line - settled_line))
    figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    command(main, "startup")
