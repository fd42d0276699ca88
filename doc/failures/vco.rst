vco design failures
===================

Flat bottom of the tuning curve
-------------------------------

With a 2 um by 0.5 um tuning transistor the tuning current stayed in weak inversion over the first 0.1 V of the control window. The curve was flat there and steep in the middle, so the gain at 500 MHz was higher than the average span suggested. The cause was the high gate overdrive of the narrow device against its degeneration. The transistor was widened to 10 um, so its gate-source voltage stays near threshold and the rppd sets the slope. The curve is now linear from 0.35 to 0.80 V within a few percent.

Less degeneration to hold the span at the slow corner
-----------------------------------------------------

The per-band span fell from 1.33 at tt to 1.19 at the slow corner. The fixed share rises by 14% there (the bias cell gives 22.9 uA) while the tuning slope falls with the rppd at its worst-case value, and the ring itself converts current into frequency less well at 1.14 V and 125 C. A smaller, less degenerated tuning transistor was tried in the hope that the lower threshold voltage at 125 C would add tuning current. It made the spread worse, because the ss mobility and threshold dominate over temperature. The heavily degenerated wide device was kept. The spread of the span over corners remains open (see the results of the tuning bench).

Wider starving units
--------------------

The starving stacks leave saturation at the slow corner in the high bands (the tail node rises to 0.22 V with 0.58 V on nbias). Doubling the unit widths to 6 um and 16 um lowered the overdrive and raised the frequency by 30%, but the extra drain capacitance on the tail nodes added a current-independent charge-sharing step, and the bands became less proportional to (6 + band). The unit widths were returned to 3 um and 8 um, and the PMOS unit was later widened to 12 um alone (see below).

Phase spacing error of 112 ps
-----------------------------

In the first cut the complement outputs came 112 ps late. The input inverter of the complement path drove the pass gate and, through it, the third stage, three times the load of the true path's second stage. The slow edge through the pass gate also delayed the third stage, and the input inverter switches on opposite edges in the two paths, so its rise and fall asymmetry on the slow ring edge adds in full. The second stage was sized like the third, so both input inverters carry the same load, the pass gate was widened to 3 um and 6 um, and the p to n ratio of the input inverter was trimmed (now 10.4 um to 2 um), which moves its threshold and brings the systematic error to 3.5 ps at tt and at most 12.8 ps over the five corners. Widening the PMOS starving unit later moved the error by 13 ps, so the trim must be repeated whenever the ring changes.

Slow edges at the sampler
-------------------------

With an 8 um and 16 um spine driver the 20 to 80% edges at the sampler were 93 to 100 ps at the slow corner. The driver was raised to 14 um and 28 um with a 3.5 um and 7 um taper stage, which gives 60 to 67 ps at the slow corner for 2.4 mW of buffer power at tt.

Mismatch spacing error above 20 ps
----------------------------------

With input inverters of 1 um and 4.3 um, second stages of 2 um and 4 um and a 3 um and 6 um pass gate, 4 of 18 mismatch samples at tt exceeded 20 ps (worst 26 ps). The input inverter sees the slow ring edge (about 270 ps from 20 to 80%), so its threshold mismatch turns directly into delay. The first three stages and the pass gate were doubled in width. The ring then ran 9% slower, so the fixed share was raised to 2.4 times the bias current and the ring node wire load to 90 fF to hold the 0.65 ratio.

Frequency drift with temperature
--------------------------------

At a fixed band and control voltage the ring runs 25% faster at 125 C than at 27 C when it is fed from the bias cell, because the constant-gm current rises by 35% with temperature while the ring delay itself changes little. The band step is about 7%, so a band chosen at 27 C near mid-window cannot reach 500 MHz at 125 C. This is not fixed in the vco. A fixed share with a smaller temperature coefficient or a band search after loss of lock is needed.

Band 15 short of 770 MHz at the slow corner
-------------------------------------------

After the buffer input stages were doubled, band 15 at 0.80 V reached only 755 MHz at the slow corner. Raising the ring current by 4% gave 770 MHz, because at 1.14 V and 125 C the ring frequency follows the current only weakly in the top bands. The PMOS stack leaves saturation first there (its tail node falls to 0.91 V with 0.65 V of gate drive), so the PMOS unit was widened from 8 um to 12 um, which raised band 15 at the slow corner by 5% with little change at the bottom of the range.
