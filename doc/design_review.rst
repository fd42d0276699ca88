Design review
=============

The plan was reviewed before any circuit was designed, and its findings R1 to R6 are folded into it. A second reading of the plan raised cases C1 to C3, a review of the first transistor loop raised L1 to L7, the crossings and the routed logic raised S1 and S2, the review of the signed-off design raised T1 to T9 and, on the plan revised for them, P1 to P5, and the review of the calibrated design raised U1 to U5 and, on the plan revised for them, V1 to V5. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a base leg of eight units and a span of 1.2, band 15 reached 836 MHz on the loaded schematic, so an extracted ring at 0.56 of the loaded schematic would top out at 470 MHz at tt, below range_high.
     - critical
     - Base leg of six units. Wire loads sized so that the loaded schematic runs at about 0.65 of the bare one, with band 15 at 0.80 V above 770 MHz at slow and band 0 at 0.35 V below 330 MHz at fast. The unit current is re-centred after extraction.
     - tuning bench at the five corners (schematic), printing reach_band15_high_mhz and reach_band0_low_mhz. Band 0 at 0.35 V is 228 MHz at fast. On the extracted vco (fresh-clone sign-off run) band 0 at 0.35 V is at most 307.9 MHz (fast) and band 15 at 0.80 V at least 876.3 MHz (slow). The drawn ring runs at 0.89 to 0.94 of the bare schematic and 1.34 to 1.43 of the loaded one at tt, so the unit current was kept (doc/layout.rst, Centring).
   * - R2
     - At 150 MHz/V the per-band span is 1.145 and band 0 overlaps by 14%, and the fixed share rises 1.22 times at 125 C with the wcs resistor. At 300 MHz/V with the pump 26% high, phase margin falls to 40 deg.
     - major
     - Span 1.3 at tt and at least 1.22 at every corner. Icp 35 uA, R 20 kOhm, C1 24 pF, C2 0.5 pF.
     - tuning bench overlap_pct at five corners (worst 56.0% at slow), Kvco at 500 MHz from 290 to 354 MHz/V, and the model bench's bandwidth and phase_margin rows at tt, slow and fast (2.40, 3.30 and 1.99 MHz, 58.5, 50.7 and 59.9 deg).
   * - R3
     - With the preset at half the supply, the search keeps a band that reaches only 491 MHz at 0.80 V, and LOCKING never ends.
     - major
     - Preset at one third of the supply. The search keeps the highest band whose count is below the target. LOCKING times out into one retry and then FAIL.
     - superseded by L5: the preset is now 0.48 of vdd and the search keeps the nearer band. The logic bench covers a stranded target with its cases for a retry into the next band and for calibration that cannot succeed at the top and at the bottom, and the model bench's cold_start at tt, slow and fast (17.3 to 17.7 us).
   * - R4
     - At -92 dBc/Hz at 1 MHz the ring alone integrates to 12.7 ps through the loop's real high-pass, so the jitter row fails with every allocation met.
     - critical
     - Ring phase noise of -99 dBc/Hz or better at 1 MHz, with up to 5 mW in the ring.
     - model bench jitter_ps at tt, slow and fast (5.2 to 6.3 ps, an estimate from device noise), with the phase noise of every source at 1 MHz. The free-running ring gives -104.7 to -105.4 dBc/Hz at 1 MHz.
   * - R5
     - The loop run sat at the 30-minute threshold, the fallback's ten cycles could not hold a monitor window, and faults rerunning rows made CI about 350 CPU minutes.
     - major
     - CPU table with the whole of CI under 200 CPU minutes. The loop bench prints its CPU time. Faults aim at short benches.
     - loop bench cpu_min at tt, slow and fast in the two-run form, whose transistor run lasts 40 reference cycles so that a complete 32-cycle window fits, and its monitor_error row. Faults aim at the divider bench, the model bench and the logic bench. CI's CPU minutes are in each closing note (L1).
   * - R6
     - A 380 Ohm spine into 100 fF gives 53 ps from 20 to 80% with an ideal driver, so the buffer power was understated.
     - minor
     - Double-width Metal4 spine, modelled as a pi of 63 fF, 190 Ohm and 63 fF, edges at most 80 ps at slow, buffers 3.5 mW.
     - phases bench edge_ps at five corners (worst 73.5 ps at slow). Power row of the loop bench.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A band chosen at 27 C near the bottom of the window loses 500 MHz when the chip warms to 125 C, because the constant-gm share of the ring current rises with temperature. Every row starts and ends at one temperature, so none shows it.
     - major
     - The vco's fixed share is 0.8 of the bias current plus a replica branch whose current falls with temperature (two gate-source voltages across an rppd), so band 7 at 0.575 V runs at 501, 499 and 511 MHz at -40, 27 and 125 C at tt. The search rule keeps the band nearest the target at mid-window.
     - Own row temperature_hold (drift bench at tt, slow and fast): a band chosen at one end of the range keeps 500 MHz at least 8.2% inside its window at the other end (slow). Before the change the margin was -31% at tt.
   * - C2
     - The bias cell's output noise, amplified by the beta multiplier's own loop, reaches the ring through its fixed share and alone exceeds the jitter limit. The jitter budget and the model left it out.
     - critical
     - The fixed share's mirror gate in the vco is filtered by a 200 kOhm rppd and a 2.8 pF cap_cmim (pole near 290 kHz), and the replica branch takes its gate from the filtered line. The replica's own device and resistor noise is not filtered. The model must carry bias, V-to-I and replica noise as sources of their own.
     - The model bench carries the current lines (bias core, V-to-I and replica) as a source of their own. It found them at 20.0 ps of 20.2 ps at tt with the single-unit line diodes, and the lines were rebuilt (Oscillator design failures, Current-line noise above the jitter budget). They now give 4.2 to 5.6 ps, inside the jitter row at every corner.
   * - C3
     - The preset drives vctrl, but C1 charges through R with a time constant of 480 ns. Released after 0.5 us, vctrl falls towards the C1 voltage and the search can keep a band that locks below the window.
     - major
     - Hold preset through PRESET and all of SEARCH, and release it when cp_en is asserted. Model the preset as a drive on vctrl with C1 charging through R.
     - The sequencer holds preset through BIAS, PRESET and SEARCH and releases it in the cycle in which cp_en is asserted, which the logic bench's cold-start and retry cases check every cycle. The time-stepped model drives vctrl through the preset switch with C1 charging through R, and the model bench measures the switch's resistance at each corner (3.5 to 5.7 kOhm).

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The whole of CI took 352 CPU minutes on a 2 GHz machine, with the 3 us loop run at 48 to 75 CPU minutes a corner, tuning at 17 to 19 and phases at 2.2 to 3.1 a sample, so a 2-core CI machine would stop at 120 minutes.
     - critical
     - The loop bench runs the two shorter runs at every corner and is listed first. Frequency runs take 100 steps a cycle with a step that follows the period, the divider's row has a bench of its own, and the oscillator benches reuse their own runs. The 3 us run stays as `make loop`.
     - CI's CPU minutes and wall time in each closing note. The loop bench prints settling_cpu_min, transistor_cpu_min and cpu_min, and every other bench prints cpu_min.
   * - L2
     - At slow the detector and pump moved 54 to 58 uA-equivalent of charge per unit of offset near zero against 40.4 uA DC, because the up source had not settled when reset ended a short pulse.
     - major
     - The model takes the charge curve measured on the detector and pump together at each corner, from a few ps to the whole period. The overshoot is kept with its reason (Charge pump design failures, Detector and pump gain above the DC current).
     - model bench detector_gain_ua at tt, slow and fast (39.0, 54.3 and 32.2 uA against 29.7, 34.7 and 27.8 uA DC), and model_agreement at tt, slow and fast.
   * - L3
     - Icp R reached 0.72 of nominal at ss with -40 C and 1.14 V and 1.44 at ff with 125 C and 1.14 V, outside the 0.77 to 1.37 that the phase-margin budget covered.
     - major
     - The model was run at every crossing. With seven pump units the hot crossing gave 4.20 MHz, over the bandwidth row, so the pump was cut to six units. With the vco extracted, six units gave 4.17 MHz at ss with 125 C, 1.14 V and bcs passives, where the constant-gm current rises with the low resistors, so the pump was cut to five units (about 25 uA at tt).
     - `make crossings`, once, outside CI, on the five-unit pump: 1.18 to 3.58 MHz and at least 50.5 deg over the six crossings (Crossings of the ranges, Loop gain).
   * - L4
     - A ring 2% short of the target read 31 or 32 in every 32-cycle window, so lock was declared on two windows and then lost on the 256-cycle count, and FAIL was never reached.
     - major
     - Lock is declared on the 256-cycle count within 1 of 256, strictly tighter than loss of lock at 3 or more. LOCKING times out after sixteen 32-cycle windows.
     - logic bench cases ring_short (no lock, then FAIL), calibration_top and calibration_bottom. The planted logic fault, lock judged on one 32-cycle window, fails ring_short and retry.
   * - L5
     - The search kept the highest band below the target at a preset of one third of vdd, which locks near the bottom of the window, while the drift row assumes the band nearest the target at mid-window.
     - major
     - Preset at 0.48 of vdd (the lpf's divider) and a search that keeps the nearer of the two bands around the target.
     - drift bench temperature_hold at tt, slow and fast, logic bench cold-start and retry cases, and the model bench's cold_start, which runs pll_ctrl on each corner's measured curves.
   * - L6
     - The worst of the 20 mismatch samples was 19.3 ps against 20, on the schematic, before any wiring asymmetry.
     - minor
     - Better-matched buffers, so that the extracted vco keeps at least 3 ps of margin on the worst sample.
     - phase_spacing on the extracted vco in the fresh-clone sign-off run of signoff/teamclock.toml: 16.00 ps at tt sample 19, 4.0 ps of margin (16.07 ps in the run before the phases bench read 13 cycles in place of 16), after the buffers' input stages were lengthened to 0.16 um (doc/failures/phase_spacing_margin.rst). ring_spacing of signoff/vco.toml on the drawn ring alone at tt, slow and fast.
   * - L7
     - With Icp R up to 1.25 V and R C2 of 13 ns, a detector pulse over about 4 ns pushes vctrl out of the control window, so most cold starts began outside the measured pump and tuning data.
     - minor
     - The pump's currents and the tuning curves are measured from 0 V to vdd, and the pump's measured current, which falls to nothing at the rails, clamps vctrl in the time-stepped model. The tuning plot draws the measured points.
     - model bench (tuning curves of every band and pump currents from 0 V to vdd at tt, slow and fast) and cold_start at the same corners.

Cases raised since
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ff with 125 C and 1.14 V the pump's sink ran 2.1% above its replica and the currents differed by 3.27%, over the plan's 3%, because the replica's cascode left saturation under a low diode gate voltage.
     - minor
     - The sink mirror (M12, M20) drawn at 3 by 2 um in place of 4 by 1 um (Charge pump design failures, Sink above its replica at the hot crossing).
     - `make crossings`, once, outside CI: at most 2.25% at every crossing (Crossings of the ranges).
   * - S2
     - The first routed pll_ctrl had 1.07 ns of setup slack at the slow corner, because synthesis renamed 7 of the 12 registers of the Gray counter and the max_delay on the crossing reached only the other 5, so the others were timed by the default relation of the two clocks' edges.
     - minor
     - The crossing's bound is taken from every register of the fb clock to the synchroniser's first stage, with hold left untimed there and paths from the reference clock to the fb clock false (flow/pll_ctrl.sdc).
     - flow bench rows setup_slow, hold_slow, setup_fast and hold_fast in every sign-off run: 6.55 ns of setup slack at slow.

Review of the signed-off design
-------------------------------

The rows below are those of the calibration's transitions, the phase spacing at the skewed process, the band switches' noise, the temperature margin and the transistor run's lock. T8 and P3 to P5 concern the model's evidence and the figures' single source, and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The vco's fixed-share line is filtered by about 400 kOhm and 6 pF and charged from 0 V after bias_en, with a time constant of 3.2 us at slow. When the search's first count began at 3.52 us the line's gate was 197 mV short and band 8 ran at 431 to 507 MHz against 588 MHz settled, so the search kept the top band bit and could only end in bands 8 to 15.
     - critical
     - A transmission gate across Rfilter (Mbypass_p, Mbypass_n), closed while preset is asserted, so the line settles within BIAS and the filter takes over when the pump is enabled. The vco gains the pin preset, and layout/vco.py draws the gate and its inverter.
     - row search_settling at slow (startup bench, from bias_en on transistors), its planted fault vco_bypass_swapped, and the startup bench at the six crossings (Crossings of the ranges).
   * - T2
     - A ring that tops out at 495 MHz in the search's band reads 32 in most 32-cycle windows, so the retry after the timeout found no direction, repeated the band and ended in FAIL for 6 of 10 starting phases.
     - major
     - The retry takes its direction from vmon (high means the band is too slow) after a whole 32-cycle window of low or high, and the timeout's backstop from the sign of the last 256-cycle count.
     - logic bench cases with band 7 topping out at 495 and 490 MHz over 10 starting phases.
   * - T3
     - With the band override set, a retry stepped the band and LOCKED followed in a band that CTRL did not hold.
     - major
     - With the override set the band is never stepped, and the timeout ends in FAIL.
     - logic bench case with an override band that cannot lock.
   * - T4
     - A ring pinned 0.4 to 0.6% short of the target was declared LOCKED and stayed so, because a 256-cycle count within 1 of 256 admits 0.39% and loss of lock needed 3 counts.
     - major
     - The fb count is sampled on the reference's falling edge, so a locked loop counts exactly 256. Lock needs an exact 256-cycle window with low and high deasserted, and loss of lock follows a window 2 or more off or a whole 32-cycle window of low or high.
     - logic bench cases with the ring pinned 0.05%, 0.5% and 2% short and 0.5% fast, and with vctrl leaving the window in lock; loss_of_lock and cold_start rows.
   * - T5
     - At skew_sf the true and complement phases parted by about 12 ps, because the complement phases came from the ring's falling edges through a pass gate, and the fixed-seed run of 20 samples there gave 25.6 ps worst, with 6 of 20 samples over 20 ps.
     - major
     - A pseudo-differential ring: a complement inverter beside each true inverter on the stage's tails and a latch between them, every phase from a rising edge through identical buffers, and the two halves of each column drawn alike between vss fences (vco design failures, Complement phases apart at the skewed process).
     - row phase_spacing_skew (20 samples at skew_sf), phase_spacing_corners and the vco's own ring_spacing.
   * - T6
     - The transistor run started from a vctrl trimmed to within 100 ppm, so with the pump held disabled at slow fb drifted by only 1.25 ps a cycle, counted 32 edges in 32 cycles and stayed within 100 ps, and locked read 1.
     - major
     - locked also needs the transistor run's offset to have settled: it moves by at least 70 ps the way that corrects the 100 ps nudge, and the least-squares slope of its last 8 offsets is under 1 ps a cycle (teamclock/loop.py, settled). The run keeps 40 reference cycles.
     - rows lock and lock_typical (loop bench at tt, slow and fast), the unit cases of settled in tests/test_loop.py, the release-only fault loop_pump_held_off (the transistor run with cp_en held low, aimed at lock), and the run of that patched bench at slow recorded in the loop design failures (Lock that a free-running ring passed).
   * - T7
     - Each band switch, a 2 by 0.13 um PMOS, drove about 0.8 pF of leg gates on a line that sets about 40% of a stage's current, and its thermal noise was estimated as large as the ring's whole free-running figure, while the model counted it in no source.
     - major
     - Each switch is a transmission gate (row S3), and the model carries the gate lines as a source of their own (band switches: jitter_switches_ps and pn_switches_dbc_hz, with the lines' lag switch_line_ns), printed with the other sources. Not met yet: the aim of 10 dB under the ring's own noise at 1 MHz holds at tt (10.0 dB under pn_ring_free_dbc_hz) and fast (13.0 dB) but not at slow (9.4 dB), in the model bench of the fresh-clone run of 9a260a9.
     - model bench at tt, slow and fast (jitter row with the switches counted).
   * - T9
     - temperature_hold kept only 0.41% at fast on the extracted vco of the single-ended ring.
     - major
     - Not met yet. The own row is raised to 5% and listed open in signoff/pending: the pseudo-differential ring keeps 6.25, 6.17 and 1.46% at tt, slow and fast (drift bench), because its frequency rises about 10% from -40 to 125 C at fast and falls about 2% at slow, so the replica's coefficient must both move and spread less over the processes.
     - row temperature_hold (drift bench at tt, slow and fast), open.
   * - P1
     - Two exact 256-cycle windows do not fit inside the sixteen-window timeout after phase settling, so the backstop fired before the flag.
     - critical
     - Lock on one exact window, and an early retry on a whole window of low or high after LOCKING's first four windows.
     - logic bench cold-start and retry cases, cold_start row.
   * - P2
     - vmon's thresholds at the window's own ends would trip loss of lock on a warming chip whose band was chosen cold.
     - major
     - vmon's thresholds sit 50 mV outside the window (0.30 and 0.85 V, the high one since moved to 0.87 V by U3), and the drift row still counts its margin to the window's ends.
     - window bench rows at tt, slow and fast and at the crossings; temperature_hold.
   * - S3
     - At the crossing ss_cold (ss, 1.14 V, -40 C) the leg gate lines of a band charged through single switches in weak inversion with time constants near 1 us, so band 8 ran 8.6% slow 1 us after bias_en and a search step's 16 settling cycles were too short.
     - major
     - Each band switch is a transmission gate, with a 4 um NMOS beside the pbias switch and a 4 um PMOS beside a 4 um NMOS on the nbias line (vco design failures, Band leg lines slow at ss and -40 C).
     - startup bench at the six crossings, once, outside CI (Crossings of the ranges); search_settling at slow.
   * - S4
     - vmon's high threshold follows the process and temperature of the diode at its ladder's high end, so at the crossing ss_cold it reads 0.822 V rising, 28 mV under its target, and 23 mV over at ss_rc_bcs.
     - minor
     - None yet: both thresholds stay outside the control window at every crossing, so lock and loss of lock are unaffected. Listed in signoff/pending.
     - window bench at the six crossings, once, outside CI (Crossings of the ranges).
   * - S5
     - At 3 sigma high enters the window at ff, 1.14 V, -40 C, low at ss, 1.26 V, 125 C; a supply move after the search can lose lock.
     - minor
     - None; README and datasheet say so.
     - Not in CI.

Findings of the review of the calibrated design
-----------------------------------------------

U5, V1 and V2 concern the regulated ring. The regulator reg is built and judged on its own bench, but the ring still runs from vdd in the pll, so supply_jitter is listed open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - No fault that moves a row of the loop's linear figures ran on a landing. The pump fault reran the model bench at three corners, and the filter fault ran only at a release.
     - major
     - Bandwidth and phase margin come from the short bench linear (the filter, the lock band's static points inside the window and the detector and pump's charge within 100 ps of zero, with independent runs side by side). lpf_one_plate runs on every landing, and cp_up_twelve_units reruns the linear bench and stays a listed miss. No fault reruns the model or loop benches in CI.
     - rows bandwidth and phase_margin (linear bench at tt, slow and fast), the faults lpf_one_plate and cp_up_twelve_units, and the check times of the fresh-clone run in the closing records.
   * - U2
     - LOST was a final state. A ring that tops out 0.01% short, entered in phase, was flagged locked, lost lock with vctrl at the rail, and stayed in LOST with no retry and no FAIL.
     - critical
     - A rail held for a whole window in LOST steps the band towards it and re-enters LOCKING through the preset, and sixteen windows of LOST take the backstop's direction. The steps count with LOCKING's retries until a lock has held for 256 cycles, so a ring that holds no band ends in FAIL. The lock flag of a ring within 100 ppm can stand for a few microseconds before LOST steps the band, as the README and the datasheet state (control logic design failures, LOST as a final state).
     - logic bench cases ring_short_0p01pct_band7, ring_warming_3pct, rail_high_in_lock, rail_low_in_lock, ring_holds_no_band, override_rail_in_lost, override_lost_timeout and self_test_in_lost, each over ten starting phases with fb in phase at LOCKING's entry among them, and the sequence test bench's LOST cases (`make rtl`).
   * - U3
     - vmon's thresholds spread with mismatch (sigma 12.8 mV high, 7.7 mV low at tt), so at the mean less 3 sigma the high release came within the window's top at the cold slow crossing.
     - major
     - The high threshold moved to 0.87 V (release 0.86 V). The comparators' input pairs are longer and their loads and mirrors larger within 5 fF on vctrl, which cuts the sigma to about 9.6 mV (high) and 6.8 mV (low) at tt, and the ladder's diode follows the cold ss process more closely (window monitor design failures, Thresholds inside the window at 3 sigma of mismatch).
     - row vmon_margin (window bench, 20 fixed-seed samples at tt, slow and fast, mean less 3 sigma), the vmon rows at tt, slow and fast, and the window bench at the six crossings, once, outside CI.
   * - U4
     - The model's static phase error was compared with a 40-cycle transistor run whose offset had not settled.
     - minor
     - The settling run keeps the divider's last div2 on transistors, the charge curve takes the reference through its input cell and fb from a real div2 with the pump on the filter near zero, and the detector gain is read about the lock offset. The cause of the earlier gap was fb's slower edge from the div2, which the old charge deck did not see (loop design failures, Static phase error of the model). At fast the model still stands 10.1 ps from the settling run at its 50 ps step, and 2.5 ps from a run at a 20 ps step.
     - static_phase_error_ps of the model and loop benches against settling_static_offset_ps at tt, slow and fast; the 3 us run of `make loop` at tt (static_offset_ps), recorded in the loop design failures.
   * - U5
     - Supply noise, not device noise, set the jitter: the pseudo-differential ring on vdd moved 298, 445 and 190 MHz/V with vdd at tt, slow and fast, 10.2 to 14.7 ps rms per mV rms of white supply noise against 5.3 to 6.9 ps from all device noise.
     - critical
     - Open. The new leaf reg (a PMOS pass device mirrored from a gate diode, an error amplifier biased from the bias cell, a filtered reference, 200 pF of cap_cmim) is built and judged on the regulator bench. The ring still runs from vdd: with the ring on vreg, the loop bench's transistor run started before the regulator had settled, and phase_spacing_skew missed its row (the vco's design failures). The regulator misses its own rejection, headroom and quiescent rows (signoff/pending).
     - the regulator rows at tt, slow and fast (regulator bench), and the regulator bench at the six crossings, once, outside CI; locked row supply_jitter stays in signoff/pending.
   * - V1
     - The top of the range fell at slow with the ring on about 1.0 V (band 15 at 0.80 V from 945.9 to 763.3 MHz on the bare schematic).
     - critical
     - Open with the ring on vdd. reg sets vreg at 0.875 of vdd, so about 0.99 V at slow under band 15's draw, with a pass device of 3600 um that keeps it there (regulator design failures, Reference from a divider of vdd). The ring's wider starving units for that rail are not in the product while the ring runs from vdd.
     - the regulator's vreg and headroom rows; rows range_high, range_low and band_overlap stay judged on the ring on vdd.
   * - V2
     - 15 dB of rejection could not meet supply_jitter, and the bias cell on vdd reached the ring through its lines.
     - critical
     - Open. The reference is a divider of vdd filtered near 20 kHz, because the plan's reference from the bias cell moved vreg by about -1.3 mV/K and left the ring untunable at fast and 125 C. The regulator stays short of the plan's 23 dB from 1 to 15.6 MHz at every corner (row regulator_rejection), because at 1.14 V the pass device has about 0.15 V and the loop's crossover is held by the lag network that load regulation needs.
     - the regulator rows and the rejection plot in the datasheet; row supply_jitter stays in signoff/pending.
   * - V3
     - At 0.85 V the high threshold's margin to the window at 3 sigma was within the error of a sigma from 20 samples.
     - major
     - As U3: 0.87 V, with the mismatch budget of the high side 40 mV.
     - row vmon_margin.
   * - V4
     - The model could not agree with the settling run by construction, because their fb edges came from different circuits.
     - major
     - As U4: both take fb from the divider's last div2 on transistors.
     - as U4.
   * - V5
     - The faults could not fit in a quarter of the rows' time, because each fault reruns its corners one after another.
     - major
     - The faults take at most half of the rows' phase. The linear bench replaces the model bench in the two loop faults, and the logic bench runs a case's starting phases side by side.
     - the check times of the fresh-clone run in the closing records.
