Loop filter design failures
===========================

Preset switch leaked at 125 C
-----------------------------

With a transmission gate of 2 um by 0.5 um devices, vctrl leaked 1.5 nA at the fast process and 125 C, which gives 1.4 ps of static phase error. The divider's tap floated up to vdd through the leakage of its PMOS switch, so the gate's PMOS half sat at zero gate drive with up to 0.9 V across it. The PMOS half was removed, because the preset of one third of vdd is passed by the NMOS alone, and the tap is parked at vdd while preset is low (M6), so the NMOS pass device M5 is reverse biased. The leakage is now below 13 pA over 0.35 to 0.80 V at 125 C.

Preset ratio off by 4%
----------------------

The first divider gave 0.348 of vdd instead of one third. The NMOS switch at the bottom of the divider had twice the resistance share of the PMOS switch at the top. M3 and M4 were resized to 6 um and 4 um so that each switch is the same fraction of its leg, and the ratio is now 0.332 to 0.334 at every corner.
