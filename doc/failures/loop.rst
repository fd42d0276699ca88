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

The single transistor run of `make loop` (TEAMCLOCK_LOOP=single), every block on transistors with the pump of six units, C2 of 0.25 pF and the vco with 16-unit current lines, answered the 2 ns reference step at tt (1996 ps applied) and locked: fb at 31.2499 MHz, offsets within 1.9 ps of their mean over the last 1 us, a phase error of 35.4 ps, a reference spur of -78.6 dBc and 7.16 mW. The frequency monitor on its record counted 32 with no error, and the model's answer to the same 2 ns step stayed within 5.9% of the step. The transistor run took 23.6 CPU minutes and the whole command 31.8, on the 8-core 2.45 GHz machine while other runs shared it. doc/plots/lock_tt.png is drawn from it.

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
