# teamclock

teamclock is a 500 MHz receive-clock PLL for a four-lane serial-link receiver on IHP SG13G2 (1.2 V, sg13_lv devices). It multiplies a 31.25 MHz reference by 16 and delivers ten phases spaced 200 ps apart to the lanes' samplers. A five-stage current-starved ring with a 4-bit band bank is tuned by the filter voltage, and the divider and the phase-frequency detector are built from TSPC flip-flops. A small control block (pll_ctrl, SystemVerilog) starts the loop, searches the band with its frequency monitor, reports lock and loss of lock and runs a self-test. A phase-domain model, measured on the blocks at each corner, gives the loop's bandwidth, phase margin, jitter, cold start and loss-of-lock time. The vco is drawn (layout/vco.py), signed off on its own (signoff/vco.toml), and every bench that holds it simulates its extracted netlist. pll_ctrl goes through the kit's stock OpenROAD flow (flow/, `make flow`), and doc/datasheet.rst is the IP's reference manual.

```
             +-------+  up/upb   +------+  out   +-----+ vctrl +---------------------+ ph0..ph9
 ref ------->|  pfd  |---------->|  cp  |------->| lpf |------>|        vco          |----------> spine, 4 lanes
        +--->| TSPC  |  dn/dnb   |      |<--+    +-----+   |   | V-to-I, 5-stage ring |
        |    +-------+           +------+   |dump ^        |   | 16-band bank, ten    |
        |                           ^  en   +-ugb-+--------+   | phase buffers, taps  |
        | fb  +-------------------------------------------+    +---------------------+
        +-----| divider: 4 x div2 (TSPC)  <---------------|--------------- tap
              +-------------------------------------------+
 bias (constant-gm): currents to vco, cp, ugb      pll_ctrl: band[3:0] cp_en preset bias_en <- ref, fb
```

## Results

The results table is generated from the sign-off report of a fresh-clone run of .ci/run by `make datasheet` (teamclock/datasheet.py) into doc/datasheet_results.rst, which names the run, its verdict and, for each row, the worst value, its corner and what was simulated; no other document copies its figures. The run that made the present table is named in doc/layout.rst (Cost of the sign-off run), with its wall time and CPU minutes. Rows still open are listed in signoff/pending with their reasons.

In that table, "extracted vco" means the netlist that signoff extracts from the drawn vco (capacitance only, doc/layout.rst), with every other block's xschem netlist and its estimated wire loads, simulated in ngspice 45; every model figure rests on that corner's own block runs in the same run; the logic figures come from pll_ctrl's RTL in Icarus; and the flow's figures from the routed pll_ctrl. The tuning plot in doc/plots is still that of the schematic with estimated wire loads; the lock plot and the 3 us transistor run of `make loop` at tt recorded in doc/failures/loop.rst come from the extracted vco.

## Blocks

| Cell | File | Ports |
|---|---|---|
| bias | xschem/bias.sch | vdd vss en ib_vco ib_cp ib_ugb |
| vco | xschem/vco.sch | vdd vss vctrl ib band0 band1 band2 band3 ph0 .. ph9 tap preset |
| div2 | xschem/div2.sch | vdd vss clk q qb |
| pfd | xschem/pfd.sch | vdd vss ref fb up upb dn dnb |
| cp | xschem/cp.sch | vdd vss ib up upb dn dnb en out dump |
| ugb | xschem/ugb.sch | vdd vss ib in out |
| lpf | xschem/lpf.sch | vdd vss vctrl preset |
| vmon | xschem/vmon.sch | vdd vss en vctrl low high |
| divider | spice/divider.spice | vdd vss clk out |
| pll | spice/pll.spice | vdd vss ref ph0 .. ph9 fb band3 band2 band1 band0 cp_en preset bias_en low high |
| pll_ctrl | rtl/pll_ctrl.sv | see Control logic |

The bias cell's outputs sink current from a diode-connected PMOS in each consumer (20 uA to the vco, 10 uA to the pump and to the buffer at tt). The pump has five source and five sink units (about 25 uA at tt). The vco's current lines are 16-unit diodes, its tuning transistor sinks straight from the PMOS line, and its fixed share (0.8 of the bias current plus a replica whose current falls with temperature) is filtered near 60 kHz. A transmission gate bypasses that filter while preset is asserted, so the line settles within BIAS and the band search counts a settled ring, and the filter takes over when preset is released with the pump's enable. The lpf holds R of 20 kOhm, C1 of 24 pF and C2 of 0.25 pF, and its preset divider sits at 0.48 of vdd. vmon compares vctrl with 0.30 and 0.85 V, 50 mV outside the control window of 0.35 to 0.80 V, and asserts low or high to pll_ctrl when the loop is pinned beyond either end. Every net of a leaf other than the vco carries an estimated wire load named Cw_ with its assumed length beside it. The vco's wiring comes from the extraction of its layout (doc/layout.rst).

## Control logic

pll_ctrl runs on the reference clock, except the frequency monitor's 12-bit Gray counter, which counts fb in its own domain behind its own reset synchroniser and crosses to the reference domain through two flip-flops. The first of them samples on the falling edge of clk_ref, half a period away from the fb edges of a locked loop, so a locked loop counts exactly 256 in every 256-cycle window. Every window count (64 cycles in the search, 256 for lock, 2^k for the self-test) is a difference of sampled counts at window boundaries. The rail monitor's outputs low and high are asynchronous and pass through two flip-flops each. Synthesis on the typical sg13g2_stdcell library gives about 1370 cells with no latch (`make rtl`).

| Port | Dir | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | Reference clock, 31.25 MHz. Every register except the fb counter runs on it. |
| rst_n | in | 1 | Reset, asserted low asynchronously and released synchronously in each domain |
| fb | in | 1 | Divided oscillator, counted in its own clock domain |
| low | in | 1 | Rail monitor, asserted while vctrl is below 0.30 V |
| high | in | 1 | Rail monitor, asserted while vctrl is above 0.85 V |
| bias_en | out | 1 | Bias cell enable, high in every state except OFF |
| preset | out | 1 | Drives vctrl to the filter's preset divider (0.48 of vdd) in BIAS, PRESET and SEARCH |
| cp_en | out | 1 | Pump enable in LOCKING, LOCKED and LOST |
| band | out | 4 | Band code of the vco |
| lock | out | 1 | High in LOCKED |
| lol | out | 1 | High in LOST |
| reg_addr | in | 3 | Register address |
| reg_wdata | in | 16 | Write data |
| reg_we | in | 1 | Write strobe, one clk_ref cycle |
| reg_rdata | out | 16 | Read data of reg_addr, combinational from the registers |

| Addr | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0 | CTRL | rw | 0x0001 | [0] enable (clearing it returns to OFF), [1] band override, [7:4] override band, [8] self-test start (write 1; reads 1 until the self-test window completes) |
| 1 | WINDOW | rw | 5 | [3:0] self-test window k of 2^k reference cycles, held to 5..10 when written (a write restarts the monitor's window) |
| 2 | LIMIT_LO | rw | 31 | [11:0] lowest passing self-test count |
| 3 | LIMIT_HI | rw | 33 | [11:0] highest passing self-test count |
| 4 | STATUS | ro | 0 | [2:0] state (OFF 0, BIAS 1, PRESET 2, SEARCH 3, LOCKING 4, LOCKED 5, LOST 6, FAIL 7), [6:3] band, [7] lock, [8] loss of lock seen (cleared by a write of CTRL), [9] fail, [10] self-test done, [11] self-test pass, [12] low, [13] high (both synchronised), [14] low seen, [15] high seen (both cleared by a write of CTRL) |
| 5 | COUNT | ro | 0 | [11:0] count of the last self-test window |

The sequence starts when reset is released. BIAS lasts 32 cycles with bias_en and preset asserted, and PRESET holds the pump off until 3 us after the start. SEARCH keeps preset asserted and runs a binary search from the top band bit, each step settling 16 cycles and counting fb over 64. It finds the highest band whose count is below 64, counts the next band up, and keeps whichever count lies nearer 64. LOCKING is entered with preset released and cp_en asserted in the same cycle.

From then on the fb count and the rail monitor are checked at the end of every 32-cycle window. Lock is declared (LOCKING or LOST to LOCKED) when the last 256 cycles count exactly 256 and neither low nor high was asserted in any of them. Loss of lock (LOCKED to LOST) follows a 256-cycle count 2 or more away from 256, or a whole 32-cycle window with low or high asserted. A ring pinned at a rail is therefore never reported locked, however close to the target it runs. Note that vctrl rises from 0 V through the low threshold in BIAS, so STATUS shows low seen after every start until CTRL is written.

LOCKING retries early when low or high stays asserted for a whole window after its first four windows, because the loop is then pinned. High steps the band up and low steps it down. After sixteen windows without lock it retries as a backstop, up when the last 256-cycle count is short of 256 and down when it is long. Either retry moves the band by one, presets the filter again for 80 cycles and re-enters LOCKING. A second retry, a retry that would leave bands 0 to 15, or a timeout whose count is exactly 256 ends in FAIL. With the band override set the band is never stepped, so no retry is made and the timeout ends in FAIL in the override band. An fb that stops ends in FAIL or LOST.

## Model

The phase-domain model (teamclock.linear, teamclock.noise, teamclock.acquisition) takes every parameter from short block runs at the corner that it judges: the filter's R, C1 and C2 with every other capacitance on vctrl, the preset voltage and drive, the tuning curve of the band that the search keeps from 0 V to vdd, with its neighbours at the preset voltage, the pump's up and down currents from 0 V to vdd, and the net charge that the detector and pump move per cycle against the phase offset. The linear part gives the bandwidth and phase margin with half a reference period of sampling delay. The noise part estimates the jitter from device noise: the ring's impulse sensitivity from charge kicks in a transient and its noise from .noise at twelve points of its cycle, the current lines, the band switches on the legs' gate lines, the pump, the filter resistor, the divider and detector and the phase buffers. The reference's own noise is outside the IP and is left out. The supply's noise is outside it too, and is given apart as jitter per mV rms of white noise at vdd through the measured pushing. The time-stepped part follows each reference edge through the detector and pump, the filter and the band's tuning curve, and pll_ctrl runs around it in Icarus for the cold start and the loss of lock. doc/model.rst holds its equations and results.

## Benches

The benches are Python commands in the package `teamclock` that write their own ngspice decks around the netlist and models that `signoff` gives them ($SIGNOFF_NETLIST and $SIGNOFF_HEADER), and print their figures as `name = number`.

| Bench | Command | Cells | Figures |
|---|---|---|---|
| loop | python3 -m teamclock.loop | every leaf | the model's linear figures, then locked phase_error_ps spur_dbc power_mw monitor_error step_error_pct cpu_min |
| model | python3 -m teamclock.model | every leaf | bandwidth_mhz phase_margin_deg jitter_ps cold_start_us lol_windows, the phase noise at 1 MHz of every source, the measured parameters, and pushing_mhz_per_v supply_jitter_ps_per_mv at the lock point |
| tuning | python3 -m teamclock.tuning | bias, vco, div2 | fmin_mhz fmax_mhz overlap_pct, and the reach of bands 15 and 0, every band's ends, pushing_mhz_per_v at mid-window in pushing_band with its two runs' frequencies |
| divider | python3 -m teamclock.divider | div2 | margin, and toggle_mhz lowest_clock_mhz fast_margin slow_margin |
| phases | python3 -m teamclock.phases | bias, vco, div2 | spacing_ps edge_ps, at 500 MHz found within 0.2% in a middle band |
| drift | python3 -m teamclock.drift | bias, vco, div2 | margin_pct |
| startup | python3 -m teamclock.startup | bias, vco, div2 | settle_error_pct, the ring at the search's first band (8) 1 us after bias_en with preset asserted against its settled frequency, and release_step_mv, the fixed-share line's step when preset is released |
| window | python3 -m teamclock.window | vmon | the four thresholds of vmon, its supply current, its capacitance on vctrl and its kickback |
| flow | python3 flow/flow.py | none | violations (routing DRC, antenna nets and open nets), setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns, and cells area_um2 power_tt_mw of the routed pll_ctrl |
| logic | python3 -m teamclock.logic | none | failures unknown_outputs, and case_NAME for each case |
| ring (signoff/vco.toml) | python3 -m teamclock.ring | vco | spacing_ps at 500 MHz, the drawn vco alone with its spine and sampler loads, fed from a current source through a diode-connected PMOS |
| crossings (bench/crossings.toml) | python3 -m teamclock.crossings | every leaf | each block's shortest run at one crossing of the ranges (doc/crossings.rst) |

The oscillator benches load each phase with the spine (a pi of 63 fF, 190 Ohm with the temperature coefficient of aluminium, 63 fF) and 50 fF of sampler, and the tap with a div2 that drives another div2. A frequency run takes 100 trap steps to a period of the expected frequency with trtol=25 and runs six periods after 3 ns; the tuning bench's band ends take 60, which read them 0.13% lower at tt. The pushing takes two runs at 60 steps with vdd 10 mV below and 10 mV above the corner's value, with the bias cell, the vco, the band bits and every load on that supply and vctrl held. The tuning bench runs them at mid-window in the band whose mean of the two window ends lies nearest 500 MHz, after its band ends and in the same ngspice process, and the model bench at its lock band and lock voltage. The phases bench keeps its search's runs in one ngspice process, continues from every node voltage at the end of the last one (15 ns at 100 steps a cycle), and reads the spacing over the complete cycles of 2.2 periods at 6 ps steps. The drift bench picks the band nearest 500 MHz at mid-window at one end of the temperature range (-40 or 125 C) and measures how far inside that band's window 500 MHz lies at the other end. Its row, temperature_hold, is the project's own.

The startup bench enables the bias cell, the vco and the divider from a kit inverter with preset asserted and band 8 (the search's first step), vctrl held at the preset voltage through 20 kOhm, and runs 1.07 us from bias_en at 50 steps to a settled cycle. It reads the ring's frequency over the 50 ns that follow the end of BIAS (1 us after bias_en) against a short run of the same circuit from its operating point, which then releases preset and gives the fixed-share line's step. Its row, search_settling, is judged at slow, where the line settles slowest, and the crossings run the others.

The divider bench clocks one div2 through a 50 Ohm source and a kit sg13g2_inv_2, loads it with a second div2, and judges the last half of 16 clock periods, with a step of a two-hundredth of the period. Acquisition can take vctrl to either rail, so the range it must cover is that of the extracted ring at its extremes: band 15 at vctrl = vdd at the fast corner (1420.5 MHz) and band 0 at vctrl = 0 V at the slow corner (222.4 MHz, 27.8 MHz at the last stage). margin is the smaller of the toggle limit over 1420.5 MHz and 27.8 MHz over the lowest clock divided. `make extremes` measures the two extremes again after a change to the vco.

The loop bench first runs the model bench's block runs and linear figures at the same corner (not its noise and acquisition parts, which the model bench judges), and then two shorter runs on its lock point. The settling run replaces the oscillator and the divider's first three stages with a phase integrator driven by the lock band's measured tuning curve, which carries the oscillator's own load on vctrl (its capacitance and conductance over 0.1 to 10 MHz, from an AC run of the bias cell and vco on transistors at the corner, in the block runs' filter deck). Its clock reaches the divider's last div2 through a kit inverter (sg13g2_inv_1), so fb reaches the detector from transistors with its real edge, and every other block is on transistors. The reference is stepped by 2 ns at its source and the run lasts 3 us with a largest step of 50 ps, judged over the last 1 us, where settling_static_offset_ps and settling_static_slope_ps give the signed mean offset (negative when fb leads) and its slope a cycle. The transistor run starts at the settling run's vctrl, trimmed until an idle run gives 500 MHz within 100 ppm. Every block is on transistors, the pump is enabled 1.5 ns before the first reference edge, and the reference leads its locked offset by 100 ps for 40 cycles. Its steps are at most 20 ps, with the truncation-error estimate relaxed (trtol 25) as in the frequency runs, so that the step limit sets the accuracy (teamclock/loop.py gives the comparison with the default). locked is 1 when the settling run locks and the transistor run holds lock over its length, counts 32 edges in 32 reference cycles, first moves vctrl the way that shortens the first offset, and has settled: its offset has moved by at least 70 ps the way that corrects the nudge, from the first offset to the mean of the last 8, and the least-squares slope of those last 8 offsets is under 1 ps a cycle. A free-running ring trimmed to 100 ppm drifts by 3.2 ps a cycle and one trimmed exactly never moves, so neither passes. Of the lock rows, lock and lock_typical thus hold both runs: the settling run on the stand-in for the oscillator and divider with every other block on transistors, and the transistor run with every block on transistors; phase_error, spur, monitor, power and model_agreement come from the transistor run alone. The frequency monitor (freq_monitor in Icarus through d_cosim, window of 32 cycles) then counts the ref and fb waveforms that the transistor run recorded at the logic's input cells (kit sg13g2_buf_1). It runs after the transistor run, on its record, because it drives nothing in the loop and an adc_bridge inside the transistor deck more than doubled that deck's time points. monitor_error is the worst difference from the edges counted in each complete 32-cycle window, with an edge within one time step of a boundary allowed on either side. step_error_pct is the largest gap between the transistor and model responses to the 100 ps step, each taken from its own locked offset, as a share of the step. The model's comparison with the settling run's 2 ns step is printed as information. The bench reads ngspice's expanded listing of the transistor run and fails when anything inside the pll is not a kit transistor, rppd, cap_cmim, estimated wire load or extracted wire capacitance. `make loop` (TEAMCLOCK_LOOP=single) runs the single 3 us transistor run instead, the main job outside CI, and prints its signed mean offset over the last 1 us and that offset's slope as static_offset_ps and static_slope_ps.

The logic bench runs pll_ctrl in Icarus through cocotb, with its loop closed around the time-stepped model at the typical parameters in tests/cases/parameters_typical.json (written by tests/cases/make_parameters.py from figures of the schematic at tt). Each case in tests/cases/logic/ gives its scenario, a bound in reference cycles and any change to the tuning curves, and a case that runs out of cycles fails. The cases are cold start, a retry into the next band, a ring 2% short of the target, calibration that cannot succeed at the top and at the bottom, loss of lock with the loop opened 2% slow and 2% fast, reset during a search step, fb stopping at start and in lock, band override, register access, and self-test passing, failing and with its window held to 5..10. unknown_outputs comes from a reset test in Icarus (bench/pll_ctrl_reset_tb.sv) that checks every output bit during and after reset.

bench/standins.spice holds behavioural stand-ins of every leaf, used only while closing the loop (TEAMCLOCK_STANDINS=vco,pfd in the environment of a bench). doc/failures/loop.rst records the order in which they were replaced.

## Faults

Planted faults, each a patch in tests/faults/ that signoff applies to a copy of the project, test the benches and the layout checks: a div2 stage drawn with a long evaluating device (divider_margin), the pump's up source drawn with twelve units (aimed at the model's bandwidth, a listed miss in signoff/pending, and at the transistor loop's phase_error), the filter's zero capacitor drawn as one plate of ten (the model's phase_margin), the vco's filter bypass with its gates swapped, so that the fixed-share line charges through the whole filter during BIAS (search_settling), lock judged on a single 32-cycle window (the logic bench), and, in signoff/vco.toml, a layout script that forgets the schematic's m and draws every multi-unit transistor at the width of one unit (lvs). The two entries aimed at phase_error and phase_margin run only with `signoff run --release`, because they rerun the loop and model benches at three corners (about 60 and 19 CPU minutes), which CI's budget cannot hold. In the one release run made so far (on the commit that brought the five-unit pump, SIGNOFF FAIL) the filter fault was caught (phase margin 9.8 to 19.3 deg), and the phase-error entry ran out of signoff's 60 minutes in its third loop run, after its tt and slow runs had read 301.0 and 325.6 ps. The configuration's patience of 2 now gives it 120 minutes.

## Use

`signoff` is a tool this project needs: it is installed on the design machines (`signoff help`), with ngspice, xschem, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts under $FLOW_HOME, KLayout and the IHP SG13G2 PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every miss is on the pending list in signoff/pending.

Set-up of a fresh machine:

    apt-get update && apt-get install -y make
    python3 -m pip install numpy scipy control pytest matplotlib cocotb

The main job, the closed-loop run at tt with its figures:

    make loop

The tests:

    make test

Other targets: `make netlist` (xschem netlists into build/xschem), `make tuning`, `make divider`, `make phases`, `make drift` and `make model` (one bench at tt, or at CORNER=name), `make loop-split` (the loop bench as CI runs it), `make logic`, `make rtl` (reset test and synthesis of pll_ctrl), `make layout` (the drawn vco into build/layout/vco.gds), `make layout-plot` (doc/plots/layout_vco.png), `make -j3 -k crossings` (each block's shortest run and the model bench at the six crossings of the ranges, doc/crossings.rst), `make extremes` (the ring's extremes for the divider bench), `make signoff` (the whole sign-off, as CI runs it) and `make plots` (doc/plots from the tt runs of `make tuning`, `make model` and `make loop`; PLOTS=lock draws one, and TEAMCLOCK_LOOP_RUN names a loop run's --out folder). CI runs .ci/run.

## Documents

- doc/design_review.rst: findings of the plan's reviews and the cases raised since, with the run or test that covers each.
- doc/model.rst: the loop model, what it measures at each corner, its equations and its results at the corners and crossings.
- doc/failures/: design failures met per block, each with its cause and fix.
- doc/layout.rst: the drawn vco, its floorplan and symmetry, and its extracted figures.
- doc/crossings.rst: each block's shortest run at the crossings of the ranges.
- doc/plots/: tuning curves, the lock transient, the phase noise by source at tt and the drawn vco.
