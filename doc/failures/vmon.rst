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

Thresholds inside the window at 3 sigma of mismatch
---------------------------------------------------

The threshold rows were judged without mismatch. In 20 fixed-seed samples of the window bench at tt, the 0.5 um square input pairs gave the high thresholds a sigma of 12.8 mV and the low ones 7.7 mV, so the high release at the mean less 3 sigma was 0.806 V, 6 mV above the control window, and at ss_cold, where it sat at 0.812 V without mismatch, it fell inside the window. The row vmon_margin now judges the nearest threshold's distance outside the window at the mean less 3 sigma of 20 samples at tt, slow and fast.

DC sweeps of vctrl over 40 seeds at tt, each with mismatch on one group of devices alone, gave the high comparator 12.4 mV from its input pair, 2.6 mV from the NMOS load mirror, 2.0 mV from the ladder's diode and about 1 mV from each PMOS pair, and the low comparator 7.1 mV from its pair and 4.8 mV from its loads and mirror. The kit's offset per device falls with the square root of the gate area only, so the pair was the one large term, and its area is bounded by the 5 fF on vctrl. The high pair went to 0.45 by 1 um, long rather than wide because the overlap scales with the width. The high loads, copies and mirror went to 16 um2 and the low loads to 8 um2, and the low pair to 0.4 by 0.6 um for less overlap at the same area. The sigma fell to 9.6 mV (high) and 6.8 mV (low) at tt in the 20-sample run of the window bench on the schematic of commit 98af1cd (``signoff sim signoff/teamclock.toml window --corner tt --samples 20``).

With 2 by 8 um high loads the first stage's drain sat low enough that M10 entered triode above 0.87 V at ff, 125 C and 1.14 V, and the input capacitance at 0.90 V reached 5.36 fF at the crossing ff_hot_low. Square 4 by 4 um loads raise that node, and the largest input capacitance at ff_hot_low is 4.24 fF. Beyond the points of the capacitance run, DC-biased ac runs of the schematic at 1 MHz gave 3.8 fF at slow and 4.0 fF at ff_hot_low with vctrl at 0.95 V, against 5.4 and 6.1 fF with the 2 by 8 um loads.

The high threshold moved from 0.85 to 0.87 V, where the pump at slow still sources 28 uA at 0.90 V. A higher tap from the same ladder takes a larger share of the supply, which widened the spread over the corners and crossings. Wider diodes at a lower current density narrowed it, and in DC sweeps at the nine corners a diode of 0.45 by 4 um with R3 at 80 um gave 45 mV between ss_cold and ss_rc_bcs, against 51 mV before. R1 places the thresholds in the middle of that spread, so tt sits 14 mV above 0.870 V, and R2 and R5 were shortened to hold about 10 mV of hysteresis on the ramp, where the comparator's delay adds 1 to 2 mV to what a DC sweep shows.

Open
----

The diode's current is set by the ladder's resistors, so the high taps also follow the rppd corner, by about 16 mV between wcs and bcs passives at tt. The thresholds hold their 25 mV bands at every sign-off corner and crossing, but the high ones keep only about 3 mV to either end of their bands at ss_cold, tt_rc_bcs and ss_rc_bcs (Crossings of the ranges, Start-up and window monitor).
