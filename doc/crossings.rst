Crossings of the ranges
=======================

The sign-off corners move process, supply, temperature and passives together (slow is ss with 1.14 V, 125 C and wcs passives, fast is ff with 1.26 V, -40 C and bcs passives). The crossings take them apart. Each block's shortest run is made once at every crossing, outside CI, so that a block which works only where the ranges move together is found. In these runs the vco is the extracted netlist of the drawn cell (layout/vco.py, signed off by signoff/vco.toml), and every other block is its schematic with estimated wire loads. The extracted vco carries the wiring capacitance that Magic finds and the junction areas of the layout, the schematics take their junction areas from the kit's MOS subcircuits, and every block uses the kit's rppd and cap_cmim devices.

Corners
-------

The configuration bench/crossings.toml includes the sign-off configuration and adds the six corners below and the command bench ``crossings`` (``python3 -m teamclock.crossings``). It lives outside signoff/ because CI runs every configuration there. No HBT is used in the IP, so the hbt library follows the process.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 19 19

   * - Corner
     - Process
     - vdd (V)
     - temp (C)
     - res, cap
     - Crossing
   * - ss_cold
     - ss
     - 1.14
     - -40
     - wcs
     - slow and cold
   * - ff_hot_low
     - ff
     - 1.14
     - 125
     - bcs
     - fast and hot at low supply
   * - tt_rc_wcs
     - tt
     - 1.2
     - 27
     - wcs
     - passives against transistors
   * - tt_rc_bcs
     - tt
     - 1.2
     - 27
     - bcs
     - passives against transistors
   * - ss_rc_bcs
     - ss
     - 1.14
     - 125
     - bcs
     - passives against transistors
   * - ff_rc_wcs
     - ff
     - 1.26
     - -40
     - wcs
     - passives against transistors

``make -j3 -k crossings`` runs the bench at each corner into build/crossings/CORNER, with at most three ngspice processes at once, and the model bench at every crossing into build/crossings/model-CORNER. One corner alone is ``signoff sim bench/crossings.toml crossings --corner CORNER --out build/crossings/CORNER``.

Runs
----

Every deck runs with one thread and trap integration. Clocks and logic levels come from a 50 Ohm source with 100 ps edges through a kit inverter (sg13g2_inv_2), and each block drives its next stage. Where the vco is not in a deck, the bias cell's vco output is returned to vdd through a 0 V source, as in the model bench's pump decks.

.. list-table::
   :header-rows: 1
   :widths: 10 14 46 30

   * - Block
     - Decks
     - Circuit and stimulus
     - Reading
   * - vco
     - vco_b*
     - The oscillator benches' circuit: bias cell, vco, the spine and sampler pi on every phase and a div2 pair on the tap. Bands 0, 5, 10 and 15 at 0.35 and 0.80 V, band 0 at 0 V and band 15 at vdd. 3 ns and six cycles at 100 steps a cycle.
     - Frequency at ph0 after the start-up cycles.
   * - div2
     - div2_*
     - The divider bench's deck: one div2 clocked through a kit inverter and loaded by the next div2, 16 clock cycles at 200 steps a cycle.
     - Highest clock divided, searched from 1.1 times the ring's top at this corner, and lowest clock divided, searched from the ring's bottom over 8 and 1.1. A run that aborts counts as a failure to divide, so a margin that it bounds is a lower bound, and such runs are counted.
   * - pfd
     - reset
     - Reference and feedback with equal edges for five reference cycles. The pfd drives the pump (with its bias cell and buffer), and the pump drives the lpf with preset low, started at 0.575 V.
     - Time for which up and dn are both above vdd/2, from interpolated crossings, mean over the last four cycles.
   * - cp
     - pump
     - The model bench's pump sweep: output forced from 0 V to vdd in 61 points, up on in one copy and down on in another, each with its bias cell and buffer.
     - Up and down currents from 0.35 to 0.80 V, and the worst of (up - down) over their mean there.
   * - ugb
     - step
     - The buffer holds the dump node of the idle pump (en high, both sources steered to dump). vctrl comes from a 50 Ohm source and steps from 0.35 to 0.80 V after one reference cycle and back three cycles later, with 1 ns ramps.
     - dump minus vctrl one reference cycle after each step, and its mean over the last reference cycle of each hold.
   * - bias
     - start
     - Supply up, en rising 2 ns into the run. The bias cell feeds the vco (band 0, vctrl at 0.575 V, loads as above), the idle pump and the buffer through 0 V sense sources. Eight reference cycles.
     - Time from en until each output current first reaches 90% of its mean over the last reference cycle, and that mean. The cell has started when every output gets there and carries more than 1 uA.

Results
-------

All figures in this section and in Findings, Loop gain and Start-up and window monitor are of the single-ended ring, the vco drawn before the pseudo-differential ring (vco design failures, Complement phases apart at the skewed process); the tuning curves and phase spacing of the present ring at the crossings are in Tuning and phase spacing of the pseudo-differential ring below. They are from one run of ``make -j5 -k crossings`` with the pump of five units and the sink mirror of 3 by 2 um (Charge pump design failures, the last two sections), with the vco extracted as above. Limits marked as the specification's are binding rows. The others are budgets of the blocks from the teamclock architecture (Blocks and ports) and are given for comparison. A figure in bold misses its limit or budget.

.. list-table::
   :header-rows: 1
   :widths: 22 14 11 11 11 11 11 11

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - tt_rc_wcs
     - tt_rc_bcs
     - ss_rc_bcs
     - ff_rc_wcs
   * - fmin_mhz, band 0 at 0.35 V
     - at most 440 (specification)
     - 254.9
     - 288.3
     - 257.7
     - 313.0
     - 302.2
     - 250.4
   * - fmax_mhz, band 15 at 0.80 V
     - at least 560 (specification)
     - 890.9
     - 1220.4
     - 998.9
     - 1143.1
     - 979.8
     - 1109.7
   * - band 5 at 0.35 and 0.80 V (MHz)
     -
     - 424.3, 534.3
     - 542.7, 706.2
     - 454.1, 588.7
     - 540.8, 687.1
     - 504.3, 614.2
     - 465.4, 623.9
   * - band 10 at 0.35 and 0.80 V (MHz)
     -
     - 585.8, 726.2
     - 778.5, 983.6
     - 634.2, 808.1
     - 746.5, 933.3
     - 681.9, 816.7
     - 670.1, 880.2
   * - ring_top_mhz, band 15 at vdd
     -
     - 928.5
     - 1272.5
     - 1071.8
     - 1211.3
     - 1007.0
     - 1243.9
   * - ring_bottom_mhz, band 0 at 0 V
     -
     - 245.6
     - 229.3
     - 228.7
     - 281.6
     - 270.1
     - 220.5
   * - div2_top_margin
     - at least 1.1 (specification)
     - 4.26
     - 4.85
     - 5.12
     - 4.55
     - 3.86
     - 6.22
   * - div2_bottom_margin
     - at least 1.1 (specification)
     - 17.6 or more
     - 4.90
     - 17.6 or more
     - 17.6 or more
     - 17.6 or more
     - 17.6 or more
   * - div2_aborted_runs
     -
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0
   * - pfd_reset_ps
     - 150 to 250
     - 237.7
     - 167.2
     - 210.9
     - 177.6
     - 178.0
     - 202.7
   * - cp up current (uA)
     -
     - 16.6 to 16.6
     - 39.3 to 39.6
     - 21.7 to 21.8
     - 28.5 to 28.5
     - 37.3 to 37.7
     - 17.8 to 17.9
   * - cp down current (uA)
     -
     - 16.6 to 16.7
     - 39.5 to 40.2
     - 21.8 to 22.0
     - 28.5 to 28.8
     - 37.3 to 37.8
     - 17.9 to 18.1
   * - cp_mismatch_pct
     - at most 3 either way
     - -0.75
     - -2.25
     - -1.31
     - -1.14
     - -1.53
     - -1.51
   * - ugb_offset_low_mv, at 0.35 V
     - at most 10 either way
     - -0.73
     - -0.50
     - -0.37
     - -0.58
     - -1.51
     - -0.11
   * - ugb_offset_high_mv, at 0.80 V
     - at most 10 either way
     - -0.45
     - -0.47
     - -0.36
     - -0.39
     - -0.74
     - -0.22
   * - ugb_rise_error_mv, one cycle after the rise
     -
     - -20.1
     - -1.6
     - 5.3
     - -1.1
     - -1.2
     - 2.3
   * - ugb_fall_error_mv, one cycle after the fall
     -
     - 99.4
     - -2.4
     - 10.4
     - -17.7
     - -16.2
     - 50.2
   * - bias_start
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - bias_start_ns
     - within 1000
     - 35.1
     - 53.0
     - 28.6
     - 32.2
     - 61.4
     - 19.6
   * - bias_vco_ua, bias_cp_ua, bias_ugb_ua
     -
     - 14.0, 7.0, 7.0
     - 31.1, 15.6, 15.5
     - 17.6, 8.8, 8.8
     - 23.0, 11.5, 11.5
     - 29.8, 14.9, 14.8
     - 14.8, 7.4, 7.4
   * - cpu_min
     -
     - 2.69
     - 3.07
     - 2.77
     - 2.88
     - 2.72
     - 2.64

The divider's bottom search stops at a sixteenth of its first clock, so 17.6 is the bound of the search and not a limit of the stage.

Findings
--------

The range of 440 to 560 MHz is covered at every crossing. The lowest band at 0.35 V stays at or below 313.0 MHz (tt_rc_bcs), and the highest band at 0.80 V is slowest at ss_cold, where it reaches 890.9 MHz. The extracted ring runs faster at every crossing than the vco did in the earlier run on the schematic with estimated wire loads. At ss_cold that run gave 184.9 MHz for band 0 and 695.2 MHz for band 15 at the two ends of the window, against 254.9 and 890.9 MHz here.

The pump's up and down currents agree within 2.25% over the window at every crossing. The worst is ff_hot_low, where the down sink gives 39.5 to 40.2 uA against 39.3 to 39.6 uA from the up source. The error has the same sign everywhere and grows with out, because the sink's output resistance is finite and the up source runs short of headroom at 0.80 V on a 1.14 V supply. An earlier run of the same target with six units and the sink mirror of 4 by 1 um gave -3.27% at ff_hot_low, over the 3% budget, because the replica's cascode had left saturation there (Charge pump design failures, Sink above its replica at the hot crossing).

The divider stops dividing between 5.78 and 5.85 MHz at ff_hot_low. TSPC nodes that hold their charge for half of a long clock period droop at 125 C on the fast process. The ring's slowest clock at the last stage is 28.7 MHz there, so the bottom margin is 4.90. The search halved the clock from 26.1 MHz, and its run at 3.26 MHz aborted with a time step too small at the kit inverter's output (node drive) and counted as a failure to divide. The runs at 4.61, 5.48, 5.72 and 5.78 MHz then ran to their end without dividing, so the aborted run does not bound the margin. Band 0 at 0 V gives 220.5 MHz at ff_rc_wcs, below the 222.38 MHz that the divider bench holds as the ring's slowest clock over the five sign-off corners. With a bottom margin of 17.6 or more at that corner no row moves. The top margin is lowest at ss_rc_bcs, where it is 3.86.

The buffer's offset stays within 1.6 mV at both ends of the window at every crossing. Its large-signal settling is slowest where the bias current is lowest and the capacitors are wcs. One reference cycle after vctrl falls by 0.45 V in 1 ns, dump is still 99.4 mV high at ss_cold and 50.2 mV high at ff_rc_wcs, because the output's fixed sink, a copy of the bias current, slews the output capacitor down. No limit applies to this figure, and vctrl never moves that fast in the loop.

The reset pulse stays within 150 to 250 ps at every crossing, from 167.2 ps at ff_hot_low to 237.7 ps at ss_cold, which leaves 12 ps to the upper end of the window. The bias cell starts at every crossing within 62 ns of en.

Loop gain
---------

The pump current spans 16.6 uA (ss_cold) to 40.2 uA (ff_hot_low). The model bench, run in the same ``make crossings`` at every crossing, gives the loop gain there from the corner's own block runs, with the vco extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 14 11 11 11 11 11 11

   * - Figure (model, vco extracted)
     - Limit (specification)
     - ss_cold
     - ff_hot_low
     - tt_rc_wcs
     - tt_rc_bcs
     - ss_rc_bcs
     - ff_rc_wcs
   * - lock_band
     -
     - 6
     - 3
     - 4
     - 3
     - 4
     - 4
   * - kvco_mhz_per_v
     -
     - 266.0
     - 322.1
     - 283.7
     - 291.3
     - 242.3
     - 335.0
   * - pump_up_ua, pump_down_ua at lock
     -
     - 16.6, 16.7
     - 39.6, 40.0
     - 21.8, 22.0
     - 28.5, 28.7
     - 37.7, 37.7
     - 17.8, 18.0
   * - detector_gain_ua
     -
     - 20.6
     - 49.9
     - 27.5
     - 38.5
     - 85.0
     - 19.7
   * - bandwidth_mhz
     - 1 to 4
     - 1.18
     - 2.83
     - 1.67
     - 1.97
     - 3.58
     - 1.41
   * - bandwidth_mhz, stretch goal
     - 1.5 to 2.7
     - **1.18**
     - **2.83**
     - 1.67
     - 1.97
     - **3.58**
     - **1.41**
   * - phase_margin_deg
     - at least 45
     - 64.8
     - 55.6
     - 63.6
     - 60.2
     - 50.5
     - 64.6
   * - jitter_ps (estimate from device noise)
     - at most 15, stretch goal at most 10
     - 8.44
     - 5.85
     - 7.66
     - 6.45
     - 4.51
     - 8.90
   * - cold_start_us
     - at most 40
     - 18.1
     - 17.3
     - 18.2
     - 17.2
     - 16.6
     - 17.1
   * - lol_windows
     - at most 2
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - static_phase_error_ps
     -
     - 1.4
     - -10.6
     - 0.0
     - -5.0
     - -14.0
     - -3.2
   * - cpu_min
     -
     - 6.41
     - 6.49
     - 6.82
     - 6.71
     - 6.22
     - 7.11

Every run ran to its end, noise estimate and acquisition included, and every binding row holds at every crossing. The bandwidth spans 1.18 MHz (ss_cold) to 3.58 MHz (ss_rc_bcs), and the phase margin is lowest at ss_rc_bcs with 50.5 deg. There the bcs resistors raise the constant-gm cell's current, and near zero offset the detector and pump move 85.0 uA-equivalent of charge per unit of offset against 37.7 uA of DC current, because the up source has not settled when reset ends a short pulse (Charge pump design failures, Detector and pump gain above the DC current). The bandwidth misses the stretch goal of 1.5 to 2.7 MHz at four of the six crossings, low where the pump current is low and high at ff_hot_low and ss_rc_bcs.

The earlier run with six pump units gave 4.17 MHz at ss_rc_bcs, over the bandwidth row, and 1.41 MHz at ss_cold, with the other four crossings between. The pump was cut to five units for it (Charge pump design failures, Loop gain over the bandwidth row with bcs passives at ss and 125 C).

Start-up and window monitor
---------------------------

The startup bench (``make crossing-startup-NAME``) runs bias, vco and divider from bias_en with preset asserted at band 8 and reads the ring 1 us later against its settled frequency. The window bench (``make crossing-window-NAME``) ramps vctrl through vmon both ways. Both were run once at every crossing: the startup bench on the extracted vco with the transmission-gate band switches (vco design failures, Band leg lines slow at ss and -40 C), the window bench on the vmon schematic with its high threshold at 0.87 V, without mismatch samples, as of commit 98af1cd (``signoff sim bench/crossings.toml window --corner NAME --samples 0``). The window columns come from that run and the startup columns from the earlier one. The first startup runs, with single-device band switches, read 8.6% at ss_cold and at most 0.10% elsewhere.

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle_error_pct
     - Settled band 8 (MHz)
     - release_step_mv
     - low_fall_v, low_rise_v
     - high_rise_v, high_fall_v
     - supply_ua
     - input_ff
     - kickback_mv
   * - ss_cold
     - 0.0024
     - 573.8
     - -0.68
     - 0.2875, 0.2979
     - 0.8478, 0.8378
     - 8.08
     - 4.23
     - 0.060
   * - ff_hot_low
     - 0.0015
     - 775.7
     - -0.80
     - 0.2935, 0.3045
     - 0.8609, 0.8507
     - 10.34
     - 4.24
     - 0.032
   * - tt_rc_wcs
     - 0.0018
     - 648.1
     - -0.71
     - 0.2984, 0.3093
     - 0.8768, 0.8658
     - 9.34
     - 4.21
     - 0.052
   * - tt_rc_bcs
     - 0.0025
     - 757.5
     - -0.86
     - 0.3039, 0.3148
     - 0.8925, 0.8819
     - 10.58
     - 4.27
     - 0.060
   * - ss_rc_bcs
     - 0.0026
     - 672.9
     - -0.80
     - 0.3033, 0.3148
     - 0.8912, 0.8818
     - 8.12
     - 4.11
     - 0.044
   * - ff_rc_wcs
     - 0.0208
     - 701.5
     - -0.75
     - 0.2986, 0.3091
     - 0.8762, 0.8639
     - 11.87
     - 4.40
     - 0.064

The ring is settled at the end of BIAS at every crossing, and the release of preset moves the fixed-share line by less than 1 mV. vmon's thresholds hold their 25 mV bands at every crossing. The high threshold is lowest at ss_cold (0.8478 V rising and 0.8378 V falling against 0.870 and 0.860 V) and highest at tt_rc_bcs and ss_rc_bcs, 2.5 to 3.2 mV inside either end of its bands. Both thresholds stay outside the control window of 0.35 to 0.80 V and more than 0.15 V from the rails at every crossing, so a locked loop never trips vmon and a pinned loop always does.

Tuning and phase spacing of the pseudo-differential ring
--------------------------------------------------------

The tuning bench (``make crossing-tuning-NAME``) and the phases bench without mismatch samples (``make crossing-phases-NAME``) were run once at every crossing on the extracted pseudo-differential vco, with bias and div2 as schematics, by ``make -j6 -k`` over the twelve targets. The phases bench searched for 500 MHz from band 6 (the search's probe band, teamclock/oscillator.py). The tuning bench's pushing is that of the band nearest 500 MHz at mid-window, with vdd 20 mV apart; it is information and no row.

.. list-table::
   :header-rows: 1
   :widths: 22 14 11 11 11 11 11 11

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - tt_rc_wcs
     - tt_rc_bcs
     - ss_rc_bcs
     - ff_rc_wcs
   * - fmin_mhz, band 0 at 0.35 V
     - at most 440 (specification)
     - 212.3
     - 309.5
     - 230.9
     - 274.4
     - 256.3
     - 246.7
   * - fmax_mhz, band 15 at 0.80 V
     - at least 560 (specification)
     - 682.4
     - 917.1
     - 780.0
     - 867.5
     - 692.2
     - 898.4
   * - overlap_pct, least of neighbouring bands
     - at least 20 (specification)
     - 42.3
     - 51.3
     - 50.8
     - 49.1
     - 42.9
     - 52.7
   * - pushing_mhz_per_v (band at mid-window)
     - 
     - 496 (band 9)
     - 247 (band 4)
     - 270 (band 7)
     - 296 (band 5)
     - 520 (band 7)
     - 170 (band 5)
   * - band and vctrl (V) for 500 MHz
     - 
     - 8, 0.646
     - 4, 0.473
     - 7, 0.579
     - 5, 0.530
     - 7, 0.579
     - 6, 0.506
   * - kvco_mhz_per_v at 500 MHz
     - 
     - 218
     - 244
     - 256
     - 248
     - 182
     - 288
   * - spacing_ps, systematic
     - at most 20 (specification)
     - 2.10
     - 1.48
     - 1.70
     - 1.68
     - 2.38
     - 1.92
   * - edge_ps, slowest at the samplers
     - 
     - 59.1
     - 61.2
     - 55.1
     - 55.1
     - 76.8
     - 40.0
   * - CPU minutes, tuning and phases
     - 
     - 2.86, 0.58
     - 2.74, 0.73
     - 2.89, 0.50
     - 2.92, 0.42
     - 2.53, 0.57
     - 3.08, 0.43

The range rows and the overlap hold at every crossing. The highest band at 0.80 V is slowest at ss_cold (fmax_mhz above), where the cold ss process and the low supply meet, and the least overlap is there too. The systematic spacing error stays near 2 ps at every crossing, against the 20 ps of phase_spacing. The pushing is largest at the two crossings of the ss process with 1.14 V (ss_rc_bcs and ss_cold) and least at ff_rc_wcs; why the ss process doubles it was not run apart.

Regulator
---------

The regulator bench ran once at each crossing on the design with vreg at 0.875 of vdd and the pass device of 3600 um (``make crossing-regulator-CORNER``, runs build/crossings/regulator-CORNER, schematic of reg and the bias cell). A corner that the bench does not list draws the widest range of the ring's currents, 2.9 to 7.0 mA, which no single process draws, so these runs are harder on the headroom than any real part.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vreg_ratio
     - headroom_mv
     - rejection_db
     - loop_phase_margin_deg
     - recovery_cycles
     - settle_cycles
     - quiescent_ua
   * - ss_cold
     - 0.855
     - 1.4
     - 13.1
     - 61.1
     - 12
     - 19
     - 151.3
   * - ff_hot_low
     - 0.886
     - 1.8
     - 9.5
     - 75.2
     - 10
     - 11
     - 159.8
   * - tt_rc_wcs
     - 0.862
     - 1.9
     - 13.4
     - 61.6
     - 13
     - 18
     - 148.0
   * - tt_rc_bcs
     - 0.865
     - 3.6
     - 13.3
     - 64.3
     - 8
     - 12
     - 155.1
   * - ss_rc_bcs
     - 0.855
     - -1.1
     - 7.5
     - 76.4
     - 10
     - 12
     - 161.2
   * - ff_rc_wcs
     - 0.865
     - 4.1
     - 13.8
     - 54.2
     - 12
     - 17
     - 146.5

vreg stays within its share of vdd, the loop keeps its phase margin, and it recovers and settles within its rows at every crossing. The rejection, the headroom and the quiescent current miss their rows here as they do at the sign-off corners (signoff/pending), and the rejection is least at ss_rc_bcs and ff_hot_low, where the pass device has the least vds at 1.14 V. The tuning bench was not run again at the crossings on the regulated ring; its figures above come from the ring on vdd.

Drawn divider stage and detector
--------------------------------

The divider bench (``make crossing-divider-NAME``) and the detector bench of signoff/pfd.toml (``make crossing-detector-NAME``, configuration bench/crossings_pfd.toml, which includes signoff/pfd.toml and the six corners of bench/crossing_corners.toml) ran once at every crossing on the extracted div2 and pfd (runs build/crossings/divider-NAME and detector-NAME).

.. list-table::
   :header-rows: 1

   * - Crossing
     - div2 toggle (MHz)
     - fast_margin
     - slow_margin
     - reset_ps
     - up and dn widths (ps)
   * - ss_cold
     - 3526.6
     - 3.18
     - 17.6 or more
     - 248.9
     - 247.2, 248.9
   * - ff_hot_low
     - 5636 or more (crossings bench)
     - 5.96 or more (crossings bench)
     - 5.96 or more (crossings bench)
     - 170.4
     - 168.9, 170.4
   * - tt_rc_wcs
     - 4933.6
     - 4.45
     - 17.6 or more
     - 219.0
     - 217.6, 219.0
   * - tt_rc_bcs
     - 4933.6
     - 4.45
     - 17.6 or more
     - 182.4
     - 181.1, 182.4
   * - ss_rc_bcs
     - 3526.6
     - 3.18
     - 17.6 or more
     - 174.3
     - 170.5, 174.3
   * - ff_rc_wcs
     - 7130.0
     - 6.43
     - 17.6 or more
     - 210.8
     - 209.6, 210.8

The toggle search halves its interval a fixed number of times, so crossings of one process land on the same step of its grid. At ff_hot_low the divider bench stopped with an error: its run at a 2.77 MHz clock aborted with a time step too small at the kit inverter's input (node drive), the failure that the crossings bench met on the schematic at 3.26 MHz there (Findings), so the divider bench gives no figure there. The crossings bench, which counts an aborted run as a failure to divide so that a margin it bounds is a lower bound, ran once more at ff_hot_low with the extracted div2 and pfd (build/crossings/x_ff_hot_low, against that crossing's own ring extremes of 945.8 and 263.0 MHz): the stage toggled up to 5636 MHz and divided down to 5.52 MHz with three aborted runs, so both margins are at least 5.96, and the reset pulse there read 169.8 ps. The reset pulse stays inside 150 to 250 ps at every crossing, but at ss_cold only 1.1 ps inside the upper end, where the schematic with estimated wire loads gave 237.7 ps.

What was not run
----------------

Only the vco is extracted in the sections before Drawn divider stage and detector, whose runs alone have the extracted div2 and pfd. In the other sections every block but the vco is its schematic with estimated wire loads, so the drawn wiring of div2 and pfd is not in those figures, and they were not run again on the extracted cells. The bias cell was started from en with the supply already up, and the supply ramps of 1 ns to 10 us were not run at the crossings. The start-up run lasts eight reference cycles, so a cell that started later than 256 ns would read as not started. The pfd was run at zero offset only, and the detector's gain and dead zone at the crossings were measured only inside the model bench's charge curve. The closed loop on transistors was not run at the crossings.

Run time
--------

Each corner of the crossings bench took 2.64 to 3.07 CPU minutes (16.8 in all), and each model run 6.22 to 7.11 (39.7 in all). With five jobs at once and other runs sharing the 8-core 2.60 GHz Intel Xeon, the target took about 40 minutes of wall time.
