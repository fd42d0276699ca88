Control logic design failures
=============================

Band cleared one cycle after OFF
--------------------------------

With CTRL.enable cleared, the state reached OFF but band stayed at its last code for one more cycle, because the band register was cleared from the state register. The band register is now cleared from CTRL.enable directly, so band reaches 0 at the same edge as OFF.

Monitor's first window counted from reset
-----------------------------------------

freq_monitor started its first window at reset, while its synchroniser was still empty and the fb domain was still leaving reset, and flagged that short window as valid (29 or 30 counts for 32 edges). The first whole window then ended 66 cycles after release, so the 40-cycle transistor run of the loop bench held none. The monitor now waits three reference cycles after its reset synchroniser releases, takes the synchronised count as the first window's start, and flags nothing before the first whole window ends.
