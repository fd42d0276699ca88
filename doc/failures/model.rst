Phase-domain model failures
===========================

Feedback edge early while the pump runs
---------------------------------------

The time-stepped model found each fb edge by linear interpolation over a whole sub-step, using the frequency at the sub-step's end. When a pump side turned on at the reference edge, vctrl rose by tens of millivolts over that sub-step, which put the edge 1.6 ps early after a 100 ps phase step. The edge is now found in three passes, each over the part of the sub-step that leads to it.

Reference edge left to the next call
------------------------------------

A feedback edge that landed within the time tolerance of the end of an advance ended the call before the reference edge at that end was handled, so the detector saw that edge one call late. Edges due at the current time are now handled before the end of the call is tested.

Register write lost after reset release
---------------------------------------

The logic bench wrote CTRL in the first cycle after rst_n was released, while pll_ctrl's reset synchroniser still held its registers in reset, so the band override was lost. The bench now waits four reference cycles after release before its first register access.

Per-device noise unreadable
---------------------------

The kit resistor's noise contributions have spaces in their names, so the columns that wrdata wrote could not be split. The noise runs now write ASCII rawfiles, which name each vector on a line of its own.

Current-line gain unsettled at slow
-----------------------------------

The pbias line settles over about ten oscillator cycles at 125 C, so a gain read a few cycles after a 1 uA step was short. The steps now run 19 cycles, the settled period is extrapolated from three blocks of cycles, and the measurement fails when the blocks' ratio reaches 0.7.

On the extracted vco at slow the nbias line's period, settled 9.3 ps below its baseline, then crept by 0.010 and 0.019 ps from block to block, away from the step (a ratio of 1.9), which is 0.2% of the step and so failed the fresh-clone run of commit ea2a3a7. Single periods of the settled ring scatter by about 0.03 ps at 200 steps a cycle, so block means that move by less than 0.05 ps are now taken as settled, whatever the step; the same blocks ten times further apart still fail (pytest, typed in from that run).

Kick schedule
-------------

A doubled kick placed after a late-phase kick came 1.05 cycles later, and its window held no edges. Every kick now follows the one before by at least two cycles.

Gain baseline
-------------

The kicked run's period before its current step held a kick's step, which biased both line gains. Both gains now take the period of the run without kicks.

Cold start that never settles ended the bench
---------------------------------------------

With the pump's up source planted at twice its units, the model bench stopped in its cold start, because the phase error stayed above 100 ps to the end of the run, and the bandwidth and phase margin that it had already measured were never judged. A case that runs to its end and fails its own check now prints its run's length as cold_start_us (80 us, a bound that fails the row) or lol_windows (8), with the reason on stderr. A case that cannot run, for a missing tool or a compile error, still ends the bench with an error.
