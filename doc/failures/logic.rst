Control logic design failures
=============================

Band cleared one cycle after OFF
--------------------------------

With CTRL.enable cleared, the state reached OFF but band stayed at its last code for one more cycle, because the band register was cleared from the state register. The band register is now cleared from CTRL.enable directly, so band reaches 0 at the same edge as OFF.
