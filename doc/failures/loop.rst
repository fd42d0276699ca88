Closing the loop
================

The loop was first closed with behavioural stand-ins of every leaf (bench/standins.spice), and the leaves were then put in one at a time. Each run below is the loop bench at tt (`signoff sim` of the bench `loop` with TEAMCLOCK_STANDINS naming the cells still behavioural).

.. list-table::
   :header-rows: 1

   * - Transistor cells
     - Result
   * - none
     - locked, phase error 9.2 ps
   * - bias
     - locked, phase error 9.2 ps
   * - bias, lpf
     - locked, phase error 8.8 ps
   * - bias, lpf, cp, ugb
     - locked, phase error 15.3 ps
   * - bias, lpf, div2
     - locked, phase error 27.2 ps, edge offsets within 52 ps of their mean
   * - every cell but pfd
     - locked, phase error 16.3 ps, spur -55.4 dBc, 4.0 mW, 50.6 CPU minutes for the 3 us run
   * - every cell
     - locked at tt, slow and fast, phase error 33.2, 50.6 and 20.7 ps, in the sign-off run

The 3 us run
------------

The single transistor run of `make loop` (TEAMCLOCK_LOOP=single, run build/signoff/x_loop3us_tt) on the extracted vco, div2 and pfd, with every other leaf's schematic and estimated wire loads, answered the 2 ns reference step at tt (1999 ps applied) and locked: fb at 31.2499 MHz, offsets within 1.6 ps of their mean over the last 1 us, a reference spur of -84.8 dBc and 9.30 mW, and the model's answer to the same step stayed within 2.7% of the step. Its offset settled at -50.0 ps (fb leading) with a slope of +0.07 ps a cycle. The frequency monitor counted its two complete windows with no error. The transistor run took 32.4 CPU minutes and the whole command 37.0. The model's static phase error in the same run is -49.8 ps, and the loop bench's settling run at tt (build/signoff/x_loop_tt, same design) settled at -46.1 ps with a slope of +0.09 ps a cycle, both within 4 ps of the 3 us run. On the schematic div2 and pfd with their estimated wire loads the same figures were -32.8, -30.9 and -29.9 ps (the runs below), so the drawn cells moved the static offset by about 17 ps. Which of the two cells moves it was not run apart. The run below it, on the design of 9feebcc, is kept as the record of the schematic cells.

The single transistor run of `make loop` (TEAMCLOCK_LOOP=single) on the design of 9feebcc, the extracted vco with every other leaf's schematic and estimated wire loads, answered the 2 ns reference step at tt (1998 ps applied) and locked: fb at 31.2499 MHz, offsets within 2.3 ps of their mean over the last 1 us, a reference spur of -86.2 dBc and 9.30 mW, and the model's answer to the same step stayed within 2.4% of the step. Its offset settled at -32.8 ps (fb leading), the mean over the last 31 cycles, with a slope of +0.10 ps a cycle there and +0.016 ps a cycle over the last 8, whose mean is -32.0 ps. The frequency monitor counted its two complete windows with no error. The transistor run took 59.5 CPU minutes and the whole command 65.6, on the 8-core machine while other runs shared it (`signoff sim signoff/teamclock.toml loop --corner tt`, build/signoff/loop3us). doc/plots/lock_tt.png is drawn from it.

An earlier run on the schematic of every block, with the pump of six units, C2 of 0.25 pF and the vco with 16-unit current lines, answered the 2 ns reference step at tt (1996 ps applied) and locked: fb at 31.2499 MHz, offsets within 1.9 ps of their mean over the last 1 us, a phase error of 35.4 ps, a reference spur of -78.6 dBc and 7.16 mW. The frequency monitor on its record counted 32 with no error, and the model's answer to the same 2 ns step stayed within 5.9% of the step. The transistor run took 23.6 CPU minutes and the whole command 31.8, on the 8-core 2.45 GHz machine while other runs shared it.

Stand-in oscillator never started
---------------------------------

The first stand-in oscillator held its quadrature state at the origin, which is an equilibrium, and the initial condition on its capacitors applies only with uic. The ring output sat at mid-rail and the divider saw no edge. The stand-in now starts from the state (0, -1) set by .ic, on the unit circle.

Divider swap failed at the operating point
------------------------------------------

With the transistor div2 in place and the stand-in oscillator's output at mid-rail, ngspice found no operating point (gmin and source stepping failed). A tspc divide-by-two has no stable static state with its clock at a rail: with the clock high its five inversions form a ring, and with the clock low one node floats. Every bench now sets each divider output low with .ic, and the oscillator's own start condition puts the tap at a rail.

One transistor run took 50 CPU minutes
--------------------------------------

The whole loop on transistors but the detector (542 elements, the detector a stand-in) ran 3 us in 50.6 CPU minutes at tt, on a machine running seven other simulations, over the 30 minutes that a corner may take. The two shorter runs of the plan were built for that case (`make loop-split`): a settling run that answers the 2 ns step for 3 us with the oscillator and divider replaced by a model fitted to the corner's own vco runs (bench/fitted.spice), and 40 reference cycles with every cell on transistors, started in lock. With the final cells the single 3 us run on transistors took 19.2 CPU minutes at tt, so the loop bench runs it at every corner and the two shorter runs stay as the fallback.

Transistor run started with a wrong correction
----------------------------------------------

The first transistor run of the two-run form, started in lock with the reference 140 ps ahead of the first feedback edge, pulled vctrl down by 60 mV in three cycles and ended 1.8 ns off with 31 feedback edges in a 32-cycle window. The pump was enabled from time zero, and the detector's feedback flip-flop powered up holding an edge (fb starts high), so a dn pulse ran until the first reference edge arrived 35 ns later. The pump is now enabled at the first reference edge, as the sequencer does when it closes the loop, and that edge clears whatever the detector held.

Detector held the divider's start-up edge
-----------------------------------------

With the pump enabled at the first reference edge, the transistor run still began with a 21 mV drop of vctrl. The last div2 gives a rising edge 0.8 ns after the start, whatever its output is set to, and the detector's feedback flip-flop held it until the first reference edge, which then paired with it. The real first feedback edge, 60 ps later, was left unpaired. The idle run now reports the divider's start-up edges, and one clearing reference edge 1 ns after the last of them pairs with it while the pump is still off.

Settling run at a 100 ps step
-----------------------------

The settling run with the oscillator fitted to the band's measured tuning curve took 3.4 CPU minutes at tt with a largest time step of 20 ps. With the step allowed to grow to 100 ps it took 0.96 CPU minutes but settled 77 ps from the reference against 20 ps, with a spread of 24 ps, because a 100 ps step does not resolve the detector's reset pulse and the pump's current pulse of about 200 ps. The fitted feedback edge was not the cause, since a feedback edge five times slower gave the same offset. Breakpoints every 20 ps around each reference edge were slower than a plain 50 ps step, because the step is cut back after every breakpoint. The settling run now uses a largest step of 50 ps: 1.35 CPU minutes at tt, a final offset within 2 ps of the 20 ps run and every offset of the 2 ns step within 16 ps of it.

Logic bridge doubled the transistor run
---------------------------------------

The frequency monitor was first placed inside the transistor run, with ref and fb reaching it through an adc_bridge. The 40-cycle run then took 23.1 CPU minutes at tt. Over 150 ns the same deck took 3.26 CPU minutes with the monitor, 2.75 with the bridge alone and 1.35 with neither, and over 40 ns ngspice rejected 1836 time points with the bridge against 329 without it. A bridge with an unknown band between its thresholds, a bridge on fb alone and a bridge fed through a saturating stage all gave the same number of time points. The monitor drives nothing in the loop, so it now runs in d_cosim after the transistor run, on the outputs of the two logic input cells that the run records. That run takes about 2 CPU seconds.

Transistor run started off frequency
------------------------------------

The first transistor runs of the two-run form started at the settling run's vctrl. At tt the feedback edge moved 94 ps earlier in the first cycle, reached 130 ps ahead of the reference and was still 43 ps ahead after 40 cycles, and the step comparison read 62% of the step. At that vctrl the oscillator on transistors ran at 500.75 MHz, 0.15% above the band's measured tuning curve, so the feedback drifted 48 ps a reference cycle on top of the step. The idle run now measures the oscillator over its last 30 ns, and vctrl is moved by the measured gain until that run is within 100 ppm of 500 MHz. At tt this took one extra idle run and 2.3 mV, and the comparison then read 9.3%.

First pumped pulse cut short by the enable
------------------------------------------

With cp_en rising at the first reference edge of the transistor run, the step comparison read 31.7% of the step at slow, because the first pumped cycle corrected 33 ps where the model corrected 75 ps. The enable gates of the pump's switch drivers were still turning on while the detector's first up pulse ran, so that pulse delivered less than a settled one. A loop that is already locked has its pump enabled long before, so the bench now enables the pump 1.5 ns before the first reference edge, after the clearing edge has emptied the detector. The comparison then read 4.0, 18.9 and 5.4% at tt, slow and fast (loop bench, after the pump was cut to six units). The slow corner keeps little margin against the 20% of the row.

Lock that a free-running ring passed
------------------------------------

The transistor run starts from a vctrl trimmed until an idle run is within 100 ppm of 500 MHz, so a ring whose pump never acts stays close to the reference for its 40 cycles. Its lock was judged by the count (32 edges in the last 32 reference cycles), by every offset lying within 100 ps of their mean over the judged microsecond, and by the sign of the first pumped correction, and a free-running ring can pass all three. locked now also needs the offset to have settled: from the first pumped offset to the mean of the last 8 it must move by at least 70 ps the way that corrects the 100 ps nudge, and the least-squares slope of those last 8 offsets must be under 1 ps a cycle (teamclock/loop.py, settled, with its cases in tests/test_loop.py).

The loop bench at slow with the transistor run's cp_en held low (the patch tests/faults/loop_pump_held_off.patch applied to a copy, `signoff sim signoff/teamclock.toml loop --corner slow`, before the reference's edge times were kept to twelve digits) read transistor_count 32, transistor_locked 1 and a first correction of +0.18 mV, of the same sign as the first offset, so the earlier rule would have read locked 1. Its offset moved by only 15.0 ps towards the correction, with a tail slope of -0.29 ps a cycle, so transistor_settled and locked read 0. The same patch is kept as the release-only fault loop_pump_held_off, aimed at the lock row.

Reference edges rounded past 1 us
---------------------------------

The transistor run's reference is a piecewise-linear source whose times were written with six significant digits, so every edge after 1 us was rounded to 10 ps. The offset then stepped back at the 32nd pumped cycle, by 0.5, 3.6 and 4.1 ps at tt, slow and fast in the fresh-clone run of 17b13df, where it had been rising by 0.4 to 0.9 ps a cycle, and the loop's recovery from that step set the tail slope: 0.53, 0.64 and 1.10 ps a cycle, so the settling rule above would have failed the lock at fast. The times are now written with twelve digits, and a case in tests/test_loop.py checks the edges past 1 us to the femtosecond. The loop bench at tt and fast with the fix (`signoff sim`, both corners side by side) read tail slopes of 0.42 and 0.45 ps a cycle, travels of 115.9 and 121.3 ps, and locked 1.

Static phase error of the model
-------------------------------

The model's static phase error is the offset at which its charge curve rises through zero. In the loop bench at 9feebcc it read -3.8 ps at tt and -9.7 ps at slow, while the settling run settled at -18.1 and -20.4 ps (fb leading) and the 3 us transistor run at -32.8 ps at tt. At fast the fresh-clone run of 8d7082d gave -2.0 ps against a settling run of 1.3 ps in magnitude. The charge curve had both detector inputs from one kind of kit inverter and the pump's output held by a source, and the settling run's fb came straight from the fitted model.

Runs of the detector and pump with the loop's inputs found the cause. At zero offset at tt the detector's up pulse lasted 217.7 ps and its down pulse 188.7 ps, where inverter-driven inputs had given 195.8 and 194.9 ps. fb from the divider's last div2 rises from 20 to 80% of vdd in 108 ps at the detector, against 30 ps for the reference from its inverter and 73 ps for the fitted model's fb. The detector fires later after the 50% crossing of the slower edge, so reset comes later and the up pulse runs longer. Of the net charge of a cycle at zero offset, 0.84 fC at tt and 1.91 fC at slow, the up and down pulses with the sharing at the dump node gave 0.82 and 1.94 fC and the switches' injection and feedthrough 0.017 and -0.030 fC (zero_* figures of the loop bench at 2089bf6). The buffer's offset was -0.22 and -0.14 mV. A copy with the dump node on an ideal follower of vctrl, run once outside the benches as an investigation, moved the charge by 0.017 fC at tt and 0.006 fC at slow, so the sharing is small. The vco's own load on vctrl (0.25 pF, left out of the charge runs) moved the crossing by 0.3 ps at tt and at slow in the same kind of investigation.

The charge curve is now measured with the loop's inputs: the reference through its kit inverter, and fb from a div2 whose clock comes from a kit inverter (sg13g2_inv_1), each with its wire and the logic's input cell. Within 500 ps of zero the pump drives the filter, the buffer and the window monitor. The settling run keeps the divider's last div2 behind the same kit inverter, and its fitted part divides by 8. The detector gain is read within 30 ps of the lock offset instead of zero offset, because the loop sits there. At tt that gain is 29.4 uA against 32.2 uA from the earlier curve, and bandwidth_mhz fell from 1.59 to 1.46 MHz (loop bench at 9feebcc and 2089bf6).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model before
     - Settling run before
     - Model after
     - Settling run after (slope a cycle)
     - 3 us transistor run
   * - tt
     - -3.8
     - -18.1
     - -30.9
     - -29.9 (-0.005)
     - -32.8
   * - slow
     - -9.7
     - -20.4
     - -50.6
     - -48.5 (+0.33)
     -
   * - fast
     - -2.0
     - 1.3 in magnitude
     - -19.7
     - -9.6 (-0.07)
     -

Offsets are in ps, the mean of fb - ref at the detector over the last 1 us. The figures before come from the loop bench at 9feebcc (fast: the fresh-clone run of 8d7082d), those after from the loop bench at 2089bf6 (`signoff sim signoff/teamclock.toml loop` at each corner), and the 3 us run is the one above. The model now agrees with the settling run within 2.1 ps at tt and slow, and with the 3 us run within 1.9 ps at tt. At fast it missed the settling run by 10.1 ps, and the settling run's offsets there scattered by 12.4 ps about their mean over the last 1 us. The settling run's offset at slow still moves by 0.33 ps a cycle, and its last offset was -45.2 ps. The settling run took 4.4 and 4.5 CPU minutes at tt and slow against 4.3 and 4.0 before, and the block runs 8.3 and 7.7 against 5.3 and 4.6, because the charge runs with the filter, the div2 and the window monitor cost about 3 CPU minutes more, on a machine shared with other runs.

Four further runs looked at fast, each from the block runs of the loop bench at 2089bf6 and outside the benches. The settling run over 5 us with its largest step of 50 ps settled at -9.6 ps, with a slope of -0.009 ps a cycle and a spread of 2.3 ps over its last 1 us, so the figure at 3 us was no tail. The settling run over 3 us with a largest step of 20 ps settled at -17.2 ps, with a slope of -0.045 ps a cycle and a spread of 1.1 ps, 2.5 ps from the model. A 50 ps step is therefore too coarse at fast for the div2's edge, where the fitted edge had given an offset within 2 ps of a 20 ps step at tt (Settling run at a 100 ps step, above). With a largest step of 30 ps the offset had not settled at 3 us (mean -18.0 ps, still moving 0.78 ps a cycle, last offset -29.5 ps). The vco's load on vctrl moved the model's crossing by 0.55 ps at fast (-19.1 against -19.7 ps over the offsets within 100 ps). The bench keeps its largest step of 50 ps, so its settling figure at fast misses the model by 10.1 ps, and the best agreement seen at fast is the 2.5 ps of the 20 ps run, which took 8.5 CPU minutes against about 3.9 at 50 ps.

Regulated ring started unsettled
--------------------------------

With the ring, its bank and the V-to-I on vreg (the two-supply vco at cbf3618), the loop bench's transistor run read no lock in the fresh-clone run of cbf3618. Its runs started from an operating point in which reg had not yet answered the ring's draw, and reg's lag network takes several hundred nanoseconds, so vreg and the ring's frequency were still moving through the 40 cycles that the lock is judged over. Frequency runs read 17 ns after the ring's kick read band 3 at tt 4.5% low and band 15 more than 7% low for the same cause.

Later trials on a branch, whose commits were not kept, started the transistor run from warm-up runs of the whole pll with the pump off, each carrying reg's nodes from the run before, and started static runs from reg's dc solution at the ring's draw. In a fresh-clone run of .ci/run on that branch the loop locked at tt, slow and fast, but model_agreement read 10.4, 27.2 and 3.8% at tt, slow and fast, and phase_spacing_skew still read 20.21 ps. Its warm-up runs showed the nbias line following vctrl by about 60 mV/V at slow with a lag of hundreds of nanoseconds, so part of the ring's gain arrives late while the model's static gain has it at once: a model with two thirds of the gain fitted the transistor run within 8.2%, and carrying nbias, pbias and ib_filt in the warm-up's state read 25.8%. Those records are given here from the closing notes of that work; its run folders were not kept. The ring stays on vdd until the lines' lag is in the model's gain and the start state holds reg settled.

