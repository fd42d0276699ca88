Control logic design failures
=============================

Band cleared one cycle after OFF
--------------------------------

With CTRL.enable cleared, the state reached OFF but band stayed at its last code for one more cycle, because the band register was cleared from the state register. The band register is now cleared from CTRL.enable directly, so band reaches 0 at the same edge as OFF.

Monitor's first window counted from reset
-----------------------------------------

freq_monitor started its first window at reset, while its synchroniser was still empty and the fb domain was still leaving reset, and flagged that short window as valid (29 or 30 counts for 32 edges). The first whole window then ended 66 cycles after release, so the 40-cycle transistor run of the loop bench held none. The monitor now waits three reference cycles after its reset synchroniser releases, takes the synchronised count as the first window's start, and flags nothing before the first whole window ends.

Retry repeated a band that tops out short
-----------------------------------------

With lock judged within 1 count of 256 on counts sampled at the rising reference edge, and the retry's direction taken from the last 32-cycle count, a band 7 that tops out at 495 MHz (band 8 able to lock) ended in FAIL for 4 of 10 starting fb phases in the logic bench. The railed ring reads 32 in most 32-cycle windows, so the timeout found neither direction and the retry preset band 7 again. The retry is now taken early, after LOCKING's first four windows, once low or high has been asserted for a whole window, with its direction from which of the two it is. The timeout stays as a backstop with its direction from the sign of the last 256-cycle count. The same case now locks in band 8 after one retry at every phase, with a cold start of 25.1 to 25.3 us.

Band override stepped by a retry
--------------------------------

With CTRL selecting band 7 as an override band that tops out at 495 MHz, the timeout's retry stepped to band 8 while CTRL still read band 7 (7 of 10 starting phases), and in the other 3 phases the loop was reported locked in band 7. With the override set the sequencer now makes no retry of either kind, and the timeout ends in FAIL in the override band (19.6 us after the release of reset at every phase).

Lock reported for a pinned ring
-------------------------------

A ring whose every band tops out 0.05% or 0.5% short of the target was reported locked at all 10 starting phases, because a 256-cycle count within 1 of 256 admits 0.39%. The count is now sampled on the falling reference edge, half a period away from the fb edges of a locked loop, so a locked loop counts exactly 256, and lock needs an exact count with low and high deasserted over the same 256 cycles. Both rings, and the ones 2% short and 0.5% fast, now end in FAIL at the retry that would leave bands 0 to 15, without a lock flag.

LOST as a final state
---------------------

LOST had a single exit, back to LOCKED on a clean 256-cycle window. A band 7 that tops out 0.01% short of 500 MHz, entered in phase, drifts by about 3 ps a cycle, so the window counted exactly 256 before vctrl reached the high threshold. In the logic bench the lock flag was asserted 24.2 us after the release of reset, LOST followed 4.1 us later, and 4000 cycles after LOCKING's entry the loop was still in LOST, with no retry and no FAIL.

LOST now steps the band as LOCKING does. A whole window of low or high moves it one band towards that rail's side, a LOST of sixteen windows moves it by the sign of the last 256-cycle count, and the filter is preset again before LOCKING is re-entered. The step is counted with LOCKING's retries until a lock has been held for a whole 256-cycle window, so a ring that can hold no band ends in FAIL. With the same ring, the logic bench's case ring_short_0p01pct_band7 now ends LOCKED in band 8 at all ten phases of fb at LOCKING's entry. In phase the lock flag is asserted for 4.1 us in band 7 and LOST steps the band one window later, and at the other nine phases band 7 is left by LOCKING's early retry without a lock flag (RTL in Icarus around the model, typical parameters).
