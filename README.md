# teamclock

teamclock is a 500 MHz receive-clock PLL for a four-lane serial-link receiver on IHP SG13G2 (1.2 V, sg13_lv devices). It multiplies a 31.25 MHz reference by 16 and delivers ten phases spaced 200 ps apart to the lanes' samplers. A five-stage current-starved ring with a 4-bit band bank is tuned by the filter voltage, and the divider and the phase-frequency detector are built from TSPC flip-flops. The control logic, the phase-domain model, the drawn oscillator and the self-test are not built yet.

```
             +-------+  up/upb   +------+  out   +-----+ vctrl +---------------------+ ph0..ph9
 ref ------->|  pfd  |---------->|  cp  |------->| lpf |------>|        vco          |----------> spine, 4 lanes
        +--->| TSPC  |  dn/dnb   |      |<--+    +-----+   |   | V-to-I, 5-stage ring |
        |    +-------+           +------+   |dump ^        |   | 16-band bank, ten    |
        |                           ^  en   +-ugb-+--------+   | phase buffers, taps  |
        | fb  +-------------------------------------------+    +---------------------+
        +-----| divider: 4 x div2 (TSPC)  <---------------|--------------- tap
              +-------------------------------------------+
 bias (constant-gm): currents to vco, cp, ugb
```

## Results

| Row | Limit | Worst value | Corner | From | Run |
|---|---|---|---|---|---|
| range_low | at most 440 MHz | 227.7 MHz | fast | schematic | tuning, 5 corners |
| range_high | at least 560 MHz | 697.1 MHz | slow | schematic | tuning, 5 corners |
| band_overlap | at least 20% | 53.9% | slow | schematic | tuning, 5 corners |
| divider_margin | at least 1.1 | 4 (bound of the search) | every corner | schematic | tuning, 5 corners |
| phase_spacing | at most 20 ps | 19.3 ps | tt, seed 16 | schematic | phases, 20 mismatch samples |
| phase_spacing_corners | at most 20 ps | 12.5 ps | skew_fs | schematic | phases, 5 corners |
| temperature_hold (own row) | at least 0% | 8.2% | slow | schematic | drift, 3 corners |
| lock_typical | locked | 1 | tt | schematic | loop |
| lock | locked | 1 | tt, slow, fast | schematic | loop, 3 corners |
| phase_error | at most 200 ps | 50.6 ps | slow | schematic | loop, 3 corners |
| spur | at most -32 dBc | -74.9 dBc | fast | schematic | loop, 3 corners |
| power | at most 20 mW | 4.69 mW | tt | schematic | loop |
| jitter, cold_start, loss_of_lock, bandwidth, phase_margin | | not built | | model | pending |
| monitor, model_agreement | | not built | | | pending |
| logic_bench, logic_reset, route, slack rows | | not built | | | pending |

Other figures of the same runs: edges at the samplers at most 73.5 ps from 20 to 80% (slow), Kvco at 500 MHz from 273 MHz/V (slow) to 364 MHz/V (fast), divider toggle limit 3.6 GHz or more, and a band chosen at either end of the temperature range keeps 500 MHz at least 8.2% inside its window at the other end.

Every figure is from the schematic (xschem netlist with estimated wire loads, simulated in ngspice 45), in the whole sign-off run that .ci/run makes (SIGNOFF OPEN, 34 minutes on 8 cores, 134 CPU minutes). The 3 us loop run on transistors locked at every corner with a phase error of 33.2, 50.6 and 20.7 ps, a reference spur of -80.4, -75.2 and -74.9 dBc and 4.69, 4.17 and 5.41 mW (tt, slow, fast), in 20.4, 17.2 and 26.1 CPU minutes. Rows still open are listed in signoff/pending with their reasons.

## Blocks

| Cell | File | Ports |
|---|---|---|
| bias | xschem/bias.sch | vdd vss en ib_vco ib_cp ib_ugb |
| vco | xschem/vco.sch | vdd vss vctrl ib band0 band1 band2 band3 ph0 .. ph9 tap |
| div2 | xschem/div2.sch | vdd vss clk q qb |
| pfd | xschem/pfd.sch | vdd vss ref fb up upb dn dnb |
| cp | xschem/cp.sch | vdd vss ib up upb dn dnb en out dump |
| ugb | xschem/ugb.sch | vdd vss ib in out |
| lpf | xschem/lpf.sch | vdd vss vctrl preset |
| divider | spice/divider.spice | vdd vss clk out |
| pll | spice/pll.spice | vdd vss ref ph0 .. ph9 fb band3 band2 band1 band0 cp_en preset bias_en |

The bias cell's outputs sink current from a diode-connected PMOS in each consumer (20 uA to the vco, 10 uA to the pump and to the buffer at tt). Every net of a leaf carries an estimated wire load named Cw_ with its assumed length beside it.

## Benches

The benches are Python commands in the package `teamclock` that write their own ngspice decks around the netlist and models that `signoff` gives them ($SIGNOFF_NETLIST and $SIGNOFF_HEADER), and print their figures as `name = number`.

| Bench | Command | Cells | Figures |
|---|---|---|---|
| tuning | python3 -m teamclock.tuning | bias, vco, div2 | fmin_mhz fmax_mhz overlap_pct divider_margin, and kvco_mhz_per_v, the reach of bands 15 and 0, every band's ends |
| phases | python3 -m teamclock.phases | bias, vco, div2 | spacing_ps edge_ps, at 500 MHz found within 0.2% in a middle band |
| drift | python3 -m teamclock.drift | bias, vco, div2 | margin_pct |
| loop | python3 -m teamclock.loop | every leaf | locked phase_error_ps spur_dbc power_mw cpu_min |

The oscillator benches load each phase with the spine (a pi of 63 fF, 190 Ohm with the temperature coefficient of aluminium, 63 fF) and 50 fF of sampler, and the tap with a div2 that drives another div2. The drift bench picks the band nearest 500 MHz at mid-window at one end of the temperature range (-40 or 125 C) and measures how far inside that band's window 500 MHz lies at the other end. Its row, temperature_hold, is the project's own.

The loop bench finds the band and control voltage for 500 MHz on the oscillator at the same corner, presets the filter to them, finds the first feedback edge and the reference driver's delay in a short run with the pump off, and then runs the whole transistor loop for 3 us with the reference leading that edge by 2 ns at the detector. The reference comes from a 50 Ohm source with 100 ps edges through a kit inverter (sg13g2_inv_2), and the pump is enabled at the first reference edge, as the sequencer does when it closes the loop. Where the divider gives a rising edge while it starts, one clearing reference edge before the train pairs with it, so that the detector holds no edge when the loop closes. locked is 1 when, over the last 1 us, the divided clock is within 0.1% of 31.25 MHz and every reference-to-feedback offset stays within 100 ps of their mean. The bench reads ngspice's expanded listing of the deck it ran and fails when anything inside the pll is not a kit transistor, rppd, cap_cmim or estimated wire load.

The 3 us run takes 17 to 26 CPU minutes a corner. Where a corner would take over 30 minutes, `make loop-split` (TEAMCLOCK_LOOP=split) runs the plan's two shorter runs in its place.

| Run | Blocks | What it does | Figures |
|---|---|---|---|
| settling | bias, pfd, cp, ugb and lpf on transistors; oscillator and divide-by-16 replaced by a model fitted to the corner's own vco runs (bench/fitted.spice) | answers the 2 ns reference step for 3 us, judged over the last 1 us | settling_locked, settling_phase_error_ps, settling_vctrl_v |
| transistor | every block on transistors | starts in lock at the settling run's vctrl with the reference 100 ps ahead of its locked offset, runs 40 reference cycles, judged over the last 1 us | transistor_count (feedback edges in the last 32-cycle window), transistor_correction_mv, phase_error_ps, spur_dbc, power_mw |

In that form locked is 1 when the settling run locks and the transistor run holds lock, counts 32 edges in 32 reference cycles and first moves vctrl the way that shortens the first offset.

bench/standins.spice holds behavioural stand-ins of every leaf, used only while closing the loop (TEAMCLOCK_STANDINS=vco,pfd in the environment of a bench). doc/failures/loop.rst records the order in which they were replaced.

## Use

`signoff` is a tool this project needs: it is installed on the design machines (`signoff help`), with ngspice, xschem and the IHP SG13G2 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every miss is on the pending list.

Set-up of a fresh machine:

    apt-get update && apt-get install -y make
    python3 -m pip install numpy scipy control pytest matplotlib cocotb

The main job, the closed-loop run at tt with its figures:

    make loop

The tests:

    make test

Other targets: `make netlist` (xschem netlists into build/xschem), `make tuning`, `make phases` and `make drift` (one bench at tt), `make loop-split` (the two shorter runs), `make signoff` (the whole sign-off, as CI runs it) and `make plots` (doc/plots from the tt runs of `make tuning` and `make loop`). CI runs .ci/run.

## Documents

- doc/design_review.rst: findings of the plan's review and the cases raised since, with the run that covers each.
- doc/failures/: design failures met per block, each with its cause and fix.
- doc/plots/: tuning curves and the lock transient at tt.
