Window monitor design failures
==============================

Ladder across the supply
------------------------

A ladder from vdd to vss gives taps in proportion to vdd, so with the supply at 1.2 V and 5% either way the 0.85 V tap sits at 0.8075 V at the slow corner and 0.8925 V at the fast one, 42.5 mV off, and the 0.30 V tap 15 mV off. The low taps stay on a plain ratio, because 15 mV fits inside 25 mV. The high taps needed a term that rises at the slow corner (ss, 1.14 V, 125 C) and falls at the fast one (ff, 1.26 V, -40 C).

Supply share corrected by a PTAT current
----------------------------------------

The first correction pushed a PTAT current from a weak-inversion beta multiplier (eight to one, 0.55 uA) into the 0.85 V tap, so that 0.15 V of that tap followed the absolute temperature and 0.70 V the supply. In DC sweeps of the schematic the high threshold was 0.8457, 0.8548 and 0.8537 V at tt, slow and fast. At the crossing of ss, 1.14 V and -40 C it fell to 0.769 V, inside the control window, because the supply share and the PTAT share both fall there, and a locked loop near the top of the window would have tripped high. The beta multiplier also needed a start-up branch.

The beta multiplier was replaced by a diode-connected NMOS at the foot of the high ladder (M4, 0.3 um by 4 um at about 45 uA/sq). Its vgs rises with ss and with heat, which offsets the supply's share of the high taps. The low taps hang from the 0.84 V tap through their own branch, so they share the correction, and the diode also biases both comparators. The window bench now gives the high threshold 0.8558, 0.8562 and 0.8541 V at tt, slow and fast, and 0.822 V at the slow and cold crossing.

Hysteresis switches that chattered
----------------------------------

The switches that move the reference between t85 and t84 were first driven from high and from the inverter ahead of the output gate, which change state at different times. Their gate charge pulled the reference node down by 18 mV while both were half on, the comparator reversed, and high fell, rose and fell again within 30 ns at tt. Each pair is now driven in antiphase from the output and its own inverter, at the minimum width of 0.15 um, so that the two charges cancel.

Crowbar current at the trip point
---------------------------------

With the output gate on the mirror node of the second stage, that node crossed the gate's threshold over about 15 mV of vctrl before the hysteresis took over, and the supply current reached 18.8 uA at the fast corner in a DC sweep. An inverter of 4 um long devices now sits between the mirror node and the output gate, and the loads and copies are 4 um long for more gain. The largest 1 us mean of the supply current on the ramp is 13.3 uA at the fast corner.

Offset of the output stage
--------------------------

With 1 um loads and copies the low comparator tripped 9.5 mV above its tap at tt, because the copies and the mirror see other drain voltages than the diodes that they copy, and the diode-loaded first stage has a gain near one. At 4 um the offset is 3 to 5 mV at tt, slow and fast, and the ladder places the taps for it.

Window bench
------------

One operating point of eleven monitors, one for each bias point of the capacitance run, needed true gmin stepping at the slow corner and took 26 s. The capacitance run now holds one monitor and repeats the ac analysis at each bias point.

The supply current was first taken from DC sweeps of vctrl. The largest value depended on whether a sweep point landed at the fold of the hysteresis, where the second stage is half way (11.8 uA with 0.1 mV steps at tt, against 8.8 uA 0.1 mV before the fold). The figure is now the largest 1 us mean of the supply current over the ramp, which passes through every static state and includes the charge of each switching.

With vntol at 1e-9 V one mismatch sample at tt stopped with a time step too small at the enable cell's inner node. vntol is now 1e-7 V, and the kickback at tt moves by 0.05 uV.

Open
----

The diode's current is set by R3, so the high taps also follow the rppd corner. At tt the high threshold moves from 0.8467 V with wcs passives to 0.8658 V with bcs passives, and at ss, 1.14 V and 125 C with bcs passives it reaches 0.8733 V. Across the sign-off corners, the skewed processes and the six crossings of the ranges the high thresholds stay between 0.812 and 0.873 V and the low ones between 0.286 and 0.318 V, so a locked loop inside 0.35 to 0.80 V never trips either comparator and a loop pinned within 0.15 V of a rail always trips one. The high threshold was placed 5 mV above 0.85 V at tt to keep the slow and cold crossing over 20 mV above the control window.

The input pairs are 0.5 um square, because the monitor may put at most 5 fF on vctrl. In twelve fixed-seed mismatch samples at tt the high threshold spread from 0.839 to 0.881 V (sigma 13.7 mV) and the low one from 0.286 to 0.315 V (sigma 8.8 mV). The threshold rows are judged without mismatch.
