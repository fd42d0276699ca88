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

Current-line noise above the jitter budget
------------------------------------------

The noise estimate of the locked loop (model, device noise on the schematic) gave 20.2 ps of integrated jitter from 10 kHz to 15.6 MHz at tt, and 20.0 ps of it came from the current lines. A single starving unit (3 um by 0.26 um) was the nbias diode for the 65 units of the five stages, a single unit mirrored nbias into pbias, and 76% of the line current (the tuning current and the replica) came unfiltered through the V-to-I's 0.5 um PMOS mirror. The flicker noise of these small devices moves all five stages together. Only the 0.8 x bias share passed the filter.

The lines were rebuilt so that the line devices run at a larger share of the ring's current and everything but the tuning current is filtered:

- The pbias diode (Mpbias) sums every current and is 16 units wide. It feeds the nbias diode (Mnbias, 16 units) through a 16-unit PMOS mirror (Mpmirror). The relative noise of each line device falls with its size, and both line poles are estimated above 300 MHz from the diodes' gm and the gate load.
- The tuning transistor sinks straight from pbias as 16 copies of the old device, each over its own rppd, so the tuning path holds no mirror and no pole of its own.
- The replica current is turned round by a 12 um by 1 um PMOS pair and summed with the 0.8 x bias share in a degenerated NMOS diode (Mfixed_diode). The sum is filtered by 400 kOhm and 6 pF (pole near 60 kHz) and copied 16.5 to 1 into pbias by Mfixed_out, which has the same 0.15 V of degeneration. The bias cell, the replica and their mirrors are thus filtered, and the degeneration cuts the gain from the filter resistor's noise by about 2.2.
- Mpbias and Mpmirror are trimmed to 11.55 um and 11.3 um against the 12 um unit, so that nbias and pbias sit within 1 mV of their earlier voltages at tt for the same tuning current. This holds the ring's rise to fall balance and the phase trim.

The figures below come from the noise functions (teamclock.noise, measure and jitter) run on the schematic at the lock point of each corner, with the typical loop parameters. Attempt 1 was measured with 8 uA steps on the lines at band 7 and 0.575 V, with the other sources kept from the run before it.

.. list-table:: Jitter from the current lines at tt (model, estimate from device noise on the schematic)
   :header-rows: 1

   * - Circuit
     - Lines (ps)
     - Total (ps)
     - Ring and V-to-I power at tt
   * - one-unit diodes, 0.8 x bias filtered at 290 kHz
     - 20.0
     - 20.2
     - 1.47 mW
   * - attempt 1: 8-unit lines, fixed share filtered by 200 kOhm and 4 pF
     - 6.97
     - 7.52
     - about 2.7 mW (from the line currents)
   * - attempt 2: 16-unit lines, 400 kOhm and 6 pF
     - 4.21
     - 5.09
     - 3.95 mW
   * - attempt 2 with the tuning slope restored (in the schematic)
     - 4.40
     - 5.23
     - 3.95 mW

Attempt 1 missed because the three line devices still gave three quarters of the frequency noise at 1 MHz and the filter resistor another 8%. The filter capacitor grows from 1850 um2 to about 4000 um2 of cap_cmim, the filter resistor doubles in length, and the ring and V-to-I take 2.5 mW more at tt. The phase buffers take a further 2.93 mW, which did not change.

.. list-table:: Jitter by source in the schematic (model, estimate from device noise, reference left out)
   :header-rows: 1

   * - Source
     - tt (ps)
     - slow (ps)
     - fast (ps)
   * - ring
     - 2.05
     - 2.25
     - 1.90
   * - bias, V-to-I and replica
     - 4.40
     - 4.58
     - 4.07
   * - pump
     - 0.72
     - 0.74
     - 0.74
   * - filter resistor
     - 1.61
     - 1.75
     - 1.50
   * - divider and detector
     - 0.82
     - 1.26
     - 0.54
   * - phase buffers
     - 0.08
     - 0.10
     - 0.07
   * - total
     - 5.23
     - 5.59
     - 4.82

At 1 MHz the lines give -106.1 dBc/Hz at tt in the loop, against -92.6 dBc/Hz before. The three unit-matched line devices (Mpbias, Mpmirror and Mnbias) now give about 90% of what remains, and the nbias side sets the slow corner. A further cut needs more units on the lines, at about 0.15 mW for each unit at tt (20 units would take about 4.6 mW), or starving units with more gate area.

Tuning slope up with the tuning transistor on the line
------------------------------------------------------

With the tuning transistor draining straight into pbias, Kvco at 500 MHz rose from 320 to 349 MHz/V at tt and from 370 to 378 MHz/V at fast. In the earlier circuit the replica and the tuning mirror shared the tune node, which fell by 37 mV from 0.575 to 0.80 V, so their output conductance took about 5% of the tuning current back. That loss is gone. Each rppd of the tuning transistor was lengthened from 22.3 um to 24.2 um (12.4 kOhm), and the fixed diode was narrowed from 5 um to 4.85 um to bring the 500 MHz point back to mid-window. Kvco at 500 MHz is now 325, 290 and 356 MHz/V (tt, slow, fast).

Fixed-share line unsettled when the search starts
-------------------------------------------------

The fixed share's mirror gate (ib_filt) is filtered by Rfilter and Cfilter, about 400 kOhm and 6 pF, and it charged from 0 V after bias_en with a time constant of 3.2 us at slow. The band search started counting before the line had settled, so the ring ran far below its settled frequency and the search's first decision went the wrong way. In the startup bench at slow, on a copy with the bypass held open (the planted fault vco_bypass_swapped, extracted vco), ib_filt stood at 0.273 V against 0.707 V settled 1 us after bias_en, and band 8 ran 55.3% below its settled 586.8 MHz.

A transmission gate across Rfilter (Mbypass_p, 2 um, and Mbypass_n, 1 um, both at 0.13 um, with a local inverter for preset's complement) is closed while preset is asserted. The line then settles through the fixed-share diode alone within BIAS, and the filter takes over when the pump is enabled, because preset is released in the same cycle. The vco gained the pin preset for it. In the startup bench at tt (extracted vco) band 8 is within 0.02% of its settled 699.4 MHz 1 us after bias_en, and the row search_settling holds the slow corner.

Band leg lines slow at ss and -40 C
-----------------------------------

With the bypass in place, the startup bench at the crossing ss_cold (ss, 1.14 V, -40 C, wcs passives) still read band 8 8.6% below its settled frequency 1 us after bias_en, while every bias line had settled. The leg gate line of the band bit (pgate3, about 1.5 pF of starving gates) was still 44 mV above pbias and creeping. Its only switch was a 2 um PMOS passing pbias (0.48 V) with its gate at 0 V, so it worked in weak inversion there, and the nbias line's 1 um NMOS (0.57 V with its gate at 1.14 V) was little better. The lines charged with time constants of about a microsecond, which is also longer than a search step's 16 cycles of settling. The same weak switches let the ring's coupling push the lines by 6 to 8 mV off their bias in a run started from the operating point, so the settled run's own reference drifted.

Each line's switch became a transmission gate: a 4 um NMOS (Mon2_p) beside the pbias switch, with 0.66 V of gate drive there, and a 4 um PMOS (Mon2_n) beside the nbias switch, whose NMOS went from 1 um to 4 um. In an experiment on the extracted netlist at ss_cold both lines settled within 0.6 us. The startup bench's settled run now takes its step from a first short run, so that both runs read the ring at the same step, and reads it from 30 ns, after the drift that follows its kick. The startup bench then gives 0.002% at ss_cold (extracted vco), and the crossings are listed in Crossings of the ranges.

Complement phases apart at the skewed process
---------------------------------------------

The single-ended ring gave the true phases from the rising edges of its five nodes and the complement phases from their falling edges, through a buffer whose second inverter was a pass gate. At skew_sf the ring's rising and falling delays part and the complement path does not follow, so the two sets of phases parted by about 12 ps. The fixed-seed run of 20 mismatch samples at skew_sf gave 25.58 ps worst, with 6 of 20 samples over 20 ps (fresh-clone sign-off run, extracted vco).

The ring is now pseudo-differential. Each stage holds a true inverter (Mpinv and Mninv, 24 um and 12 um) and a complement inverter of the same size on the stage's own starved tails, and a latch of half that width (Mplat, Mnlat, Mplatb and Mnlatb) on the same tails holds the two five-stage rings in antiphase. Every phase comes from a rising edge: ring{n} gives ph(6n mod 10) and ringb{n} gives ph(6n+5 mod 10), each through the same four-inverter buffer, whose input stage is balanced (12 um and 6 um at 0.16 um). Every one of the ten nodes drives a tap inverter, so all carry the same load. The start condition sets ringb0 high and ringb1 low beside the true ring's kick, so that the complement ring starts in antiphase.

The first build of this circuit came from an earlier run whose files were lost, and its figures below are those recorded for that run. On the schematic its systematic error was under 0.8 ps at tt and skew_sf, and the mismatch samples at skew_sf gave 7.8 to 17.9 ps. After extraction every ringb node carried about 6.5 fF more wiring than every ring node (106 to 108 fF against 99.5 to 101.6 fF), and the two rings ran about 20 ps out of antiphase, with spacings alternating near 222 and 178 ps at the ring nodes. The systematic error was 23.8 ps at skew_sf and the samples gave 24 to 35 ps. The latch's load also slowed the ring, so that range_high fell to 596 MHz at slow and 500 MHz at skew_sf needed band 7.

In the layout every ringb node is now drawn like a ring node, on a full-length track of its own between vss shields at RING_SPACE. With the complement devices simply added after the true ones in each column, the extracted ringb nodes still carried 106 to 120 fF against 107 to 110 fF on the ring nodes (extraction alone, no bench run). Each ringb drop on metal3 ran beside the long drop of a tap output or of a true phase output for most of the channel's height. Each column now draws its true half and its complement half alike, from a common start in both rows, so every drop has the same neighbours as its counterpart. That left each ring node about 1 fF heavier than its ringb node, and the excess followed whichever half was drawn first, next to the legs. It was enough to put the rings out of antiphase by up to 3.8 ps at the ring nodes, with a systematic error of 2.57 ps at tt and 2.53 ps at skew_sf (phases bench, extracted vco, runs build/signoff/ph_tt and ph_skew_sf of that drawing, since overwritten). Full-height vss fences on metal3 now bound each half, and every ring node lies within 0.2 fF of its ringb node (108.2 to 109.7 fF).

The starving units were widened from 12 um to 14 um (PMOS) and from 3 um to 3.5 um (NMOS), which raises the ring current by 17% against the latch's load, and the band switches were widened for the larger gate load of the legs. 500 MHz now falls in band 6 at tt, skew_sf and skew_fs, in band 9 at slow and in band 4 at fast. The startup bench gives 0.005% for search_settling at slow and 0.016% at the crossing ss_cold (extracted vco, build/signoff/startup_slow and build/crossings/startup-ss_cold).

.. list-table:: Phase spacing error of the pseudo-differential ring (phases bench, extracted vco, runs in build/signoff)
   :header-rows: 1

   * - Case
     - Run
     - Error (ps)
   * - systematic, tt
     - ph_tt
     - 1.68
   * - systematic, slow
     - ph_slow
     - 2.34
   * - systematic, fast
     - ph_fast
     - 1.96
   * - systematic, skew_sf
     - ph_sf20
     - 1.66
   * - systematic, skew_fs
     - ph_skew_fs
     - 1.72
   * - 20 samples at skew_sf, worst (sample 6)
     - ph_sf20
     - 13.30
   * - 20 samples at tt, worst (sample 6)
     - ph_tt20
     - 13.10

The samples at skew_sf range from 3.68 to 13.30 ps and those at tt from 3.59 to 13.10 ps. The vco's own sign-off gives 1.66, 2.29 and 1.96 ps on the ring bench at tt, slow and fast.

Search from band 6 one band off at slow
---------------------------------------

The search for 500 MHz in the phases and ring benches was moved to probe band 6 first, where 500 MHz lies at tt and skew_sf, so that its run is also the search's first point for the 40 mismatch runs. Taken alone, the (6 + band) law from band 6 then picked band 8 at slow (500 MHz at 0.727 V, near the top of the window, against band 9 at 0.620 V from band 7's run), because the bands' spacing departs from the law far from the probe, and a check of the neighbour by the law alone picked band 3 at fast where band 4 is nearer (phases bench at the five corners, `signoff sim`). The search now runs the neighbour towards 500 MHz at mid-window where the law puts it nearer, and searches there only if that run confirms it (teamclock/oscillator.py, search, with cases in tests/test_phases.py); it then keeps band 6 at tt, skew_sf and skew_fs, band 9 at slow and band 4 at fast.

Top band short on the regulated rail
------------------------------------

This section and the three that follow record the two-supply vco, with the ring, its bank and the V-to-I on vreg. That vco is not in the product: the ring runs from vdd, because with it on vreg the loop bench's transistor run started before the regulator had settled and read no lock, and phase_spacing_skew read 20.21 ps, in the fresh-clone run of cbf3618 (loop design failures, Regulated ring started unsettled). Its schematic, layout script and benches stand in the history at cbf3618.

When the ring, its bank and the V-to-I moved onto vreg, band 15 at 0.80 V reached only 474.9 MHz at the slow corner with vreg at its lowest value of 0.975 V (tuning bench on the extracted vco, build/signoff/tuning_slow_a), against 560 MHz for range_high, while band 0 at 0.35 V ran at 250.2 MHz at fast with vreg at 1.025 V (build/signoff/tuning_fast_a). The lower rail had two effects. The pbias line sat at 0.37 V, so the tuning transistor kept only about 33 mV across it at the top of the window and left saturation, and pbias moved by only 31 mV from 0.35 to 0.80 V. The ring's own stack also ran out of headroom, so its frequency followed the line current weakly: a unit current 12.5% higher gave 3.3% more at the top.

Variants of the schematic were drawn and extracted one at a time and run by hand on a copy (band 15 at 0.80 V, slow, vreg at 0.975 V, oscillator.deck on each extracted netlist with the bias cell's schematic, build/exp). The current is the mean from vreg over whole cycles.

.. list-table:: Band 15 at 0.80 V at slow with vreg at 0.975 V (extracted variants, hand runs)
   :header-rows: 1

   * - Variant
     - Frequency
     - Current from vreg
   * - as moved onto vreg
     - 475.9 MHz
     - 3.71 mA
   * - inverters and latches 1.5 times wider
     - 478.9 MHz
     - 4.01 mA
   * - starving units and line diodes 1.5 times wider, line current 12.5% higher
     - 515.6 MHz
     - 4.24 mA
   * - starving units and line diodes twice as wide
     - 520.4 MHz
     - 4.09 mA
   * - starving units and line diodes three times as wide
     - 533.2 MHz
     - 4.24 mA
   * - starving units and line diodes 2.5 times wider, line current 12.5% higher
     - 547.7 MHz
     - 4.51 mA
   * - the same with line current 37.5% higher
     - 570.5 MHz
     - 5.08 mA
   * - starving units 2.5 times wider, line current 12.5% higher, latch halved
     - 613.9 MHz
     - 4.48 mA

Wider starving units lower their overdrive, so pbias rises and the tuning transistor stays saturated, at the same line current and the same mirror ratio. Beyond three times the width they gained nothing more. More current alone cost more than the 4.5 mA for which the regulator is sized. The latch at half the stage's inverter fought every transition at the top of the range, and at a quarter of it the ring reached 613.9 MHz for the same current. The starving units are now 35 um and 8.75 um at 0.26 um, the line diodes 28.88 um, 28.25 um and 7.5 um, the fixed share and the tuning transistor 18 units where they were 16, and the latch 6 um and 3 um.

The split wells widened the cell from 714 to 815 um, so the ring nodes carry more wire than before (118.6 fF against 108.2 to 109.7 fF, `signoff extract` before the resizing). Twice the distance from the shields (3 um) left them at 119.6 fF, so the shields no longer set most of that capacitance, and the spacing was kept at 1.5 um.

With the resized ring the tuning bench gives range_high 613.0 MHz at slow with vreg at 0.975 V and range_low 400.5 MHz at fast with vreg at 1.025 V (build/signoff/tuning_slow_b, tuning_fast_b and tuning_tt_b, the last at 1.00 V). 500 MHz falls in band 8 at slow, band 3 at tt and band 1 at fast. The current that vreg must supply was read by hand in the same way as the variants above, with the bias cell and every load, over whole cycles.

.. list-table:: Current from vreg (extracted vco, hand runs, build/exp/final_*_i)
   :header-rows: 1

   * - Corner and vreg
     - Band 0 at 0.35 V
     - Band near 500 MHz at 0.575 V
     - Band 15 at 0.80 V
   * - slow, 0.975 V
     - 2.91 mA
     - 3.89 mA (band 8)
     - 4.48 mA
   * - tt, 1.00 V
     - 3.43 mA
     - 4.29 mA (band 3)
     - 5.60 mA
   * - fast, 1.025 V
     - 4.10 mA
     - 4.90 mA (band 1)
     - 7.02 mA

Band 15 at 0.80 V runs at 1039 MHz at fast, so the largest draw is there and not at slow. The regulator must carry 7.0 mA at fast, where its pass device is strongest.

The wider line devices load pbias and nbias with more gate, and the startup bench still reads band 8 within 0.006% of its settled frequency 1 us after bias_en at slow, with vreg at 1.00 V (build/signoff/startup_slow_b).

The ring's whole range stays inside the one that the divider bench covers: band 15 with vctrl at vdd runs at 1053.6 MHz at fast with vreg at 1.025 V, and band 0 with vctrl at 0 V at 257.7 MHz at slow with vreg at 0.975 V (``TEAMCLOCK_TUNING=extremes``, build/signoff/extremes_fast_b and extremes_slow_b). tt and the skewed corners were not run.

Phase spacing with the buffers on vdd
-------------------------------------

The buffers' first stage stayed a plain inverter on vdd. With its input at vreg its pmos is held below threshold: one first stage (12 um and 6 um at 0.16 um) draws 0.43 uA from vdd and one tap inverter 0.09 uA at fast with vdd at 1.26 V and the input at 0.975 V, and 0.10 uA and 0.01 uA at slow (operating points of the two inverters alone). Five of the ten ring nodes are high at any time, so the static current is about 2.6 uA at worst.

The systematic spacing error rose from 1.68 ps to 5.85 ps at tt and to 5.75 ps at skew_sf (phases bench, build/signoff/phases_tt_b and phases_sf_b), and the ring bench of the vco's sign-off gives 5.83, 5.40 and 6.19 ps at tt, slow and fast. The odd phases, which come from the complement ring, arrive about 4 ps late. The complement phases' first buffer nodes carry about 1.5 fF more wiring than the true ones, and the latch at a quarter of the stage holds the two rings less tightly: with the latch at three eighths of the stage the error at tt was 4.83 ps (build/signoff/phases_tt_l075), and the top band at slow fell to 579.8 MHz. The quarter was kept for the range. The 20 mismatch samples at tt give 5.08 to 18.55 ps, worst in sample 2, against 3.59 to 13.10 ps with the ring on vdd (build/signoff/phases_tt20_b), and those at skew_sf 5.58 to 18.37 ps, worst in sample 2 (build/signoff/phases_sf20_b), so the rows keep 1.45 and 1.63 ps of their 20 ps. The duty cycle at the samplers lies between 48.4% and 48.7% near 500 MHz at tt, slow and fast (the runs of the table above).

Supply jitter on the regulated rail
-----------------------------------

Four arrangements of the two-supply vco were run against supply_jitter (2 ps per mV at tt, slow and fast). All four are estimates of the model from the ring's simulated static sensitivities and the .ac transfers from vdd, not noisy transients.

.. list-table:: supply_jitter_ps_per_mv on the two-supply vco (model bench)
   :header-rows: 1

   * - Arrangement
     - Run
     - tt
     - slow
     - fast
   * - ring, bank and V-to-I on vreg, buffers and taps on vdd, reg with the reference of the bias cell's vgs
     - model bench at tt, build/signoff/int_model_tt
     - 1.69
     -
     -
   * - the same with reg's reference from a filtered divider of vdd (cbf3618)
     - model bench at slow, build/signoff/v_model_slow
     -
     - 3.09
     -
   * - the same, with the model's static runs reading the ring after reg had settled
     - fresh-clone run of .ci/run on a branch commit that was not kept
     - 1.37
     - 2.05
     - 2.94
   * - the first buffer stages and tap inverters moved onto vreg as well
     - hand decks on a scratch copy, not kept
     - 1.78
     - 3.93
     - 1.07

The direct path from vdd (S_vdd of -65 to -88 MHz/V on the held-supply runs) came entirely through the first buffer stages and the tap inverters, because it vanished when they were moved onto vreg in those runs. The vreg path then grew at slow, where reg rejects vdd by only 12 dB, and the sum rose there. By these runs slow needs about 6 dB more rejection from reg than its 12 to 16 dB (row regulator_rejection), and the ring stays on vdd until reg has it.

Temperature hold on the regulated rail
--------------------------------------

With the ring on vdd the drift bench held 500 MHz 6.25, 6.17 and 1.46% inside the chosen band at tt, slow and fast. On vreg the ring runs on about 1.0 V, where its speed follows the devices' threshold more closely, and it gains far more speed from -40 to 125 C. Three regulator references were run on the drift bench, each on the two-supply vco:

.. list-table:: Drift bench, margin_pct (extracted vco, schematic bias cell and reg)
   :header-rows: 1

   * - Reference of reg
     - Run
     - tt
     - slow
     - fast
   * - vgs of an NMOS at the bias cell's current, about -1.3 mV/K on vreg
     - build/signoff/int_drift_fast
     - 
     - 
     - -20.7
   * - divider of vdd, vreg at 0.85 of vdd
     - build/signoff/v_drift_fast (first)
     - 
     - 
     - -9.0
   * - divider of vdd, vreg at 0.875 of vdd
     - build/signoff/v_drift_tt, v_drift_slow, v_drift_fast
     - -2.8
     - -3.3
     - -3.7

With the vgs reference vreg fell to about 0.80 V at ff and 125 C, and the band no longer tuned upward there. The row stays open: a reference whose slope takes back the ring's own, about -0.5 mV/K on vreg by these figures, with the slow corner's headroom kept, is not designed yet.
