pfd design failures
===================

Reset pulse too wide and corner dependent
-----------------------------------------

The first detector took the NAND of the two buffered flags and cleared both flip-flops through an inverter. With no delay element the reset pulse was already 165 ps at fast, 226 ps at tt and 316 ps at slow. Five gate delays in the loop set the pulse, and their spread across corners alone exceeded the 150 to 250 ps window. An interim cell reset through a NOR of the two dynamic flag nodes, which took the buffer and the inverter out of the loop, with an rppd resistor ahead of the clear gates for the rest of the delay.

The NOR was later replaced by a NAND, because the detector must reset its flip-flops through a NAND. The NAND now takes its own inverter on each flag, its inverter drives the clear gates through the rppd resistor, and the output inverter after each flag trims the pulse so that it stays within the window (see the notes below).

Detector gain of three near zero
--------------------------------

A version that stretched the pulse with an rppd resistor in the pull-up of each flag met the pulse window easily (172 to 225 ps), but the difference of the up and dn widths was 67 ps for a 20 ps input offset. The fast NOR cleared the late flip-flop while its flag was still falling, and the slow resistive pull-up turned the small residual voltage into a large change of the late pulse width. The delay now sits in the reset path ahead of the clear, and the flag pull-down is 2 um wide, so the late flag is fully down before it is cleared. The gain through zero is now close to one, with a step of 2 to 4 ps each side of zero and no dead zone.

Offset from the NOR stack
-------------------------

A single series stack in the NOR loaded the two flag nodes differently and gave 9 ps of static offset with matched inputs. The pull-up is now two stacks with the inputs in swapped order, which brings the offset to zero with matched devices.

Offset from the NAND stack
--------------------------

The NAND pull-down is two stacks with the inputs in swapped order, for the same reason as the NOR above. A single stack loads the two sense inverters differently and gives a static offset with matched inputs.

NAND reset still too corner dependent
-------------------------------------

The NAND on the first inverters after the flags, with the delay resistor between its inverter and the clear gates, gave 166 ps at fast, 212 ps at tt and 281 ps at slow. The gate loop alone (flag, inverter, NAND, inverter, clear, lift) was 115 ps at fast and 216 ps at slow, and the resistor stage spread by about 1.3 as well. A delay resistor ahead of the inverter, or a MIM capacitor on the clear node, spread by 1.4 to 1.5 because the slow ramp meets a weaker clear transistor at slow. The fix trims the pulse at the outputs instead. The inverter that drives the output paths has a weak pull-up, so the output rise lags the NAND by a gate delay that is longer at slow than at fast, and the resistor is lengthened to recentre the pulse. The spread is now 171 to 214 ps over the five corners.

Detector gain of 1.5 from a shared NAND input
---------------------------------------------

With the NAND and the output paths on the same inverter, weakening that inverter gave a gain of 1.4 to 1.56 (156 ps of up minus dn width for 100 ps of offset). The NAND gate loads the late input more when the early input is already high, so the late output rose later than at zero offset. The NAND now has its own inverter on each flag (ref_sense, fb_sense), and the gain through zero is 1.02 to 1.08.


Drawn reset pulse too wide
--------------------------

The first layout of the detector, with the clear devices fourth from the NAND in each flip-flop and the channel tracks 0.5 um apart, gave a reset pulse of 366 ps at tt on the extracted netlist (289 ps at fast, 385 ps at slow), against 173 ps on the schematic without wire loads. The reset net carried 14.3 fF of wiring where the schematic had estimated 1.5 fF, and behind the 17.6 kOhm delay resistor each femtofarad on that net adds about 12 ps (0.69 RC). The clear devices now stand next to the NAND, at the inner end of each flip-flop, and the tracks are 1 um apart, which brought the reset net to 8.6 fF and the pulse to 254 ps at tt. The rppd was then shortened from 34 to 27 um, so that the extracted pulse is 179, 201 and 222 ps at fast, tt and slow. The schematic alone now gives 124 to 145 ps, because the wiring of the drawn cell sets part of the pulse.
