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

At a fixed band and control voltage the ring runs 49% faster at 125 C than at -40 C when it is fed from the bias cell. The fixed share is 2.4 times the constant-gm current, which rises by 66% over the range, and the tuning current at a fixed control voltage also rises by 29%, because the threshold voltage of the tuning transistor falls with temperature. With an ideal flat 20 uA bias current the frequency still rises by 15%. The per-band span of about 1.3 cannot absorb either drift, so a band chosen at one end of the range does not hold 500 MHz at the other.

A fixed share with a negative temperature coefficient was tried. The mirrored share was cut to 0.8 times the bias current, and a replica of the tuning transistor (18 um by 0.5 um over a 3.6 kOhm rppd) was placed on the tuning mirror. Its gate sits on two stacked 20 um by 1 um diode NMOS fed with 4 uA from the filtered bias line, so the resistor carries about one gate-source voltage, and its current falls by about half from -40 to 125 C. Narrow diodes or a higher stack current give a much weaker coefficient, because the diodes then run near their zero-temperature-coefficient point. The fixed share still passes the existing RC filter, and no self-biased loop is added.

.. list-table:: Band 7 at 0.575 V, tt process, with the bias cell
   :header-rows: 1

   * - Fixed share
     - -40 C
     - 27 C
     - 125 C
   * - 2.4 x constant-gm (schematic)
     - 425 MHz
     - 507 MHz
     - 634 MHz
   * - 0.8 x constant-gm plus replica
     - 501 MHz
     - 499 MHz
     - 511 MHz

With the replica a band chosen at either end of the range held 500 MHz at the other with at least 177 mV of margin to the window edge at the tt, slow and fast processes. The smallest span at the slow corner rose to 1.25 from 1.17, and Kvco at 500 MHz stayed within 250 to 410 MHz/V over the corners. The replica is in the schematic. It costs reach at the top of the slow corner (see the next note).

Band 15 short at the slow corner with a flat fixed share
--------------------------------------------------------

With the temperature-flat fixed share band 15 at 0.80 V reached only 695 MHz at the slow corner, against 770 MHz. The slow corner is hot, and the schematic reaches 777 MHz there only because the constant-gm current is 35% higher at 125 C than at 27 C. With a flat share band 15 at 0.80 V at slow is 1.39 times the 500 MHz point at tt, while 1.54 is needed. Widening the starving units to 4 um and 16 um raised the frequency by 6 to 7% at both ends of the range and left that ratio unchanged. For 770 MHz the V-to-I must deliver about 82 uA at 0.80 V at the slow corner, nearly the 84 uA of the present share, so no mix of the two currents meets both targets. Holding 500 MHz over temperature and reaching 770 MHz at the slow corner therefore needs a wider band range, which is a change to the band plan. The flat share was kept, because a loop that loses lock as the chip warms is a functional failure, while 770 MHz is the margin for a wire-load estimate that is 20% optimistic. At 695 MHz the loaded schematic still clears range_high by 24%, which covers an estimate 19% optimistic. The unit current is re-centred from the extracted ring in any case.

Band 15 short of 770 MHz at the slow corner
-------------------------------------------

After the buffer input stages were doubled, band 15 at 0.80 V reached only 755 MHz at the slow corner. Raising the ring current by 4% gave 770 MHz, because at 1.14 V and 125 C the ring frequency follows the current only weakly in the top bands. The PMOS stack leaves saturation first there (its tail node falls to 0.91 V with 0.65 V of gate drive), so the PMOS unit was widened from 8 um to 12 um, which raised band 15 at the slow corner by 5% with little change at the bottom of the range.

Oscillator benches over their CPU allocation
--------------------------------------------

In the last whole sign-off run the tuning bench took 17 to 19 CPU minutes a corner against an allocation of 4, and a later run of the phases bench at 20 mismatch samples took 1.07 to 1.28 a sample against 1. Every frequency run used a fixed 10 ps step and ran ten cycles, the divider's runs kept the same step down to clocks of about 6 MHz, and the 500 MHz search started from fixed guesses after a separate run of band 7. The frequency runs now take their largest step from the expected frequency and run six cycles after 3 ns, and the tuning bench simulates both ends of a band in one deck so that the netlist is parsed once. The search starts from the band's measured line in the tuning bench and from the (6 + band) law in the phases and drift benches, which reuse the run of band 7 at mid-window. The spacing run uses a 6 ps step, which moved the spacing by 0.05 ps against 4 ps, both at tt and on the worst of the 20 mismatch samples (seed 16, 19.3 ps), and by 0.07 ps against 2 ps at tt. The divider has a bench of its own. On a 2.45 GHz machine shared with other runs the tuning bench now takes 2.4, 2.4 and 2.8 CPU minutes at tt, slow and fast, the phases bench 0.62 at tt and 0.51 on each of two mismatch samples, and the drift bench 0.59 at tt.

Frequency read low at 50 steps a cycle
--------------------------------------

With 50 steps a cycle and ngspice's default truncation-error tolerance, the low end of the window read up to 0.19% below the 10 ps runs in the lower bands at tt, at the 0.2% tolerance of the 500 MHz search. The error is the integration's own, because it shrinks as the step is cut, and 80 steps a cycle still left 0.19%. The frequency runs now use 100 steps a cycle with trtol=25, so that the step limit rather than the truncation-error estimate sets the time points. Every band end then lies within 0.15% of the 10 ps runs at tt. At the bottom of bands 0 and 6 the looser tolerance cut the time points of a run from 989 to 685 and from 868 to 727, with the frequency moved by less than 0.01%.

Divider judged over the control window alone
--------------------------------------------

The divider's margin was measured against the ring's range inside the 0.35 to 0.80 V window at the bench's own corner, and its low-frequency test stopped at a ratio of 4, which was then reported as the margin. Acquisition can take vctrl to either rail, so the divider bench now covers band 15 at vctrl = vdd at the fast corner (1103 MHz) and band 0 at vctrl = 0 V at the slow corner (164.8 MHz, so 20.6 MHz at the last stage), taken from the schematic with ``TEAMCLOCK_TUNING=extremes`` at the five corners. The toggle limit is found by bisection above 1.1 times the fastest ring and the lowest clock by bisection below the last stage's slowest clock divided by 1.1, each run with a step of a two-hundredth of the clock period.
