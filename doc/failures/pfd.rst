pfd design failures
===================

Reset pulse too wide and corner dependent
-----------------------------------------

The first detector took the NAND of the two buffered flags and cleared both flip-flops through an inverter. With no delay element the reset pulse was already 165 ps at fast, 226 ps at tt and 316 ps at slow. Five gate delays in the loop set the pulse, and their spread across corners alone exceeded the 150 to 250 ps window. The reset is now the NOR of the two dynamic flag nodes, which takes the buffer and the inverter out of the loop. An rppd resistor between the NOR and the clear gates supplies the rest of the delay, because its spread across corners is smaller than that of a gate.

Detector gain of three near zero
--------------------------------

A version that stretched the pulse with an rppd resistor in the pull-up of each flag met the pulse window easily (172 to 225 ps), but the difference of the up and dn widths was 67 ps for a 20 ps input offset. The fast NOR cleared the late flip-flop while its flag was still falling, and the slow resistive pull-up turned the small residual voltage into a large change of the late pulse width. The delay now sits in the reset path ahead of the clear, and the flag pull-down is 2 um wide, so the late flag is fully down before it is cleared. The gain through zero is now close to one, with a step of 2 to 4 ps each side of zero and no dead zone.

Offset from the NOR stack
-------------------------

A single series stack in the NOR loaded the two flag nodes differently and gave 9 ps of static offset with matched inputs. The pull-up is now two stacks with the inputs in swapped order, which brings the offset to zero with matched devices.
