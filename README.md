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

RESULTS

Every figure is from the schematic (xschem netlist with estimated wire loads, simulated in ngspice 45) unless the table says otherwise. Rows still open are listed in signoff/pending with their reasons.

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
| loop | python3 -m teamclock.loop | every leaf | locked phase_error_ps spur_dbc power_mw cpu_min |

The oscillator benches load each phase with the spine (a pi of 63 fF, 190 Ohm with the temperature coefficient of aluminium, 63 fF) and 50 fF of sampler, and the tap with a div2 that drives another div2. The loop bench first finds the band and control voltage for 500 MHz on the oscillator at the same corner, presets the filter to it, finds the first feedback edge in a short run with the pump off, and then runs the whole transistor loop for 3 us with the reference leading that edge by 2 ns. The reference comes from a 50 Ohm source with 100 ps edges through a kit inverter (sg13g2_inv_2). The loop bench reads ngspice's expanded listing of the deck it ran and fails when anything inside the pll is not a kit transistor, rppd, cap_cmim or estimated wire load.

bench/standins.spice holds behavioural stand-ins of every leaf, used only while closing the loop (TEAMCLOCK_STANDINS=vco,pfd in the environment of a bench). doc/failures/loop.rst records the order in which they were replaced.

## Use

`signoff` is a tool this project needs: it is installed on the design machines (`signoff help`), with ngspice, xschem and the IHP SG13G2 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every miss is on the pending list.

Set-up of a fresh machine:

    apt-get update && apt-get install -y make rsync
    python3 -m pip install numpy scipy control pytest matplotlib

The main job, the closed-loop run at tt with its figures:

    make loop

The tests:

    make test

Other targets: `make netlist` (xschem netlists into build/xschem), `make tuning` and `make phases` (one bench at tt), `make signoff` (the whole sign-off, as CI runs it) and `make plots` (doc/plots from the tt runs of `make tuning` and `make loop`). CI runs .ci/run.

## Documents

- doc/design_review.rst: findings of the plan's review and the cases raised since, with the run that covers each.
- doc/failures/: design failures met per block, each with its cause and fix.
- doc/plots/: tuning curves and the lock transient at tt.
