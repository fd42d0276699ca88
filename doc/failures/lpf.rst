Loop filter design failures
===========================

Preset switch leaked at 125 C
-----------------------------

With a transmission gate of 2 um by 0.5 um devices, vctrl leaked 1.5 nA at the fast process and 125 C, which gives 1.4 ps of static phase error. The divider's tap floated up to vdd through the leakage of its PMOS switch, so the gate's PMOS half sat at zero gate drive with up to 0.9 V across it. The PMOS half was removed, because the preset is passed by the NMOS alone, and the tap is parked at vdd while preset is low (M6), so the NMOS pass device M5 is reverse biased. The leakage is now below 13 pA over 0.35 to 0.80 V at 125 C.

Preset ratio off by 4%
----------------------

The first divider gave 0.348 of vdd instead of one third. The NMOS switch at the bottom of the divider had twice the resistance share of the PMOS switch at the top. M3 and M4 were resized to 6 um and 4 um so that each switch is the same fraction of its leg, and the ratio is now 0.332 to 0.334 at every corner.

Preset at one third of vdd stranded the lock point
--------------------------------------------------

With the preset at one third of vdd the search kept a band that locked near the bottom of the control window, and the band then lost 500 MHz as the chip warmed. The preset now sits at 0.48 of vdd, the middle of the window, and the search keeps the nearer of the two bands around the target. The resistor below the tap (R4) was lengthened from 11.3 um to 21.7 um. A transient of the lpf alone from 0 V, with preset asserted at 10 ns, gave the tap at 0.480, 0.479 and 0.482 of vdd and C1 within 10 mV of it after 2.36, 2.95 and 1.89 us at tt, slow and fast (schematic). The slow corner leaves little time inside the 3 us of BIAS and PRESET, but the preset stays asserted through the whole of SEARCH, whose first count starts 16 cycles later.

Phase margin lost to the V-to-I's gate capacitance
--------------------------------------------------

The quieter current lines of the vco drive its tuning current from 16 copies of the V-to-I transistor, whose gates add about 0.25 pF on vctrl. The model then measured 0.82 pF on vctrl at tt and 0.88 pF at slow against 0.57 and 0.62 pF before, which moved the filter's upper pole down and cut the phase margin at slow to 46.2 deg. C2 was shrunk from 0.5 pF (18 um square) to 0.25 pF (13 um square), so that vctrl again carries about 0.6 pF in all. The ripple it filters was -66 to -74 dBc of spur in the model's mismatch estimate, far inside the spur row.
