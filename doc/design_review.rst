Design review
=============

The plan was reviewed before any circuit was designed, and its findings R1 to R6 are folded into it. A second reading of the plan raised cases C1 to C3. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a base leg of eight units and a span of 1.2, band 15 reached 836 MHz on the loaded schematic, so an extracted ring at 0.56 of the loaded schematic would top out at 470 MHz at tt, below range_high.
     - critical
     - Base leg of six units. Wire loads sized so that the loaded schematic runs at about 0.65 of the bare one, with band 15 at 0.80 V above 770 MHz at slow and band 0 at 0.35 V below 330 MHz at fast. The unit current is re-centred after extraction.
     - tuning bench at the five corners (schematic), printing reach_band15_high_mhz and reach_band0_low_mhz. Band 0 at 0.35 V is 228 MHz at fast. Band 15 at 0.80 V is 697 MHz at slow, short of the plan's 770 MHz since the fixed share was made flat over temperature (C1), which covers a wire-load estimate up to 19% optimistic instead of 20% or more. The extracted vco is not drawn yet.
   * - R2
     - At 150 MHz/V the per-band span is 1.145 and band 0 overlaps by 14%, and the fixed share rises 1.22 times at 125 C with the wcs resistor. At 300 MHz/V with the pump 26% high, phase margin falls to 40 deg.
     - major
     - Span 1.3 at tt and at least 1.22 at every corner. Icp 35 uA, R 20 kOhm, C1 24 pF, C2 0.5 pF.
     - tuning bench overlap_pct at five corners (worst 53.9% at slow), and Kvco at 500 MHz from 273 to 364 MHz/V in the phases bench. The bandwidth and phase margin rows need the model, which is not built yet.
   * - R3
     - With the preset at half the supply, the search keeps a band that reaches only 491 MHz at 0.80 V, and LOCKING never ends.
     - major
     - Preset at one third of the supply. The search keeps the highest band whose count is below the target. LOCKING times out into one retry and then FAIL.
     - needs the logic and the model, neither built yet. The lpf's preset of one third of the supply is in the schematic.
   * - R4
     - At -92 dBc/Hz at 1 MHz the ring alone integrates to 12.7 ps through the loop's real high-pass, so the jitter row fails with every allocation met.
     - critical
     - Ring phase noise of -99 dBc/Hz or better at 1 MHz, with up to 5 mW in the ring.
     - needs the model bench, not built yet.
   * - R5
     - The loop run sat at the 30-minute threshold, the fallback's ten cycles could not hold a monitor window, and faults rerunning rows made CI about 350 CPU minutes.
     - major
     - CPU table with the whole of CI under 200 CPU minutes. The loop bench prints its CPU time. Faults aim at short benches.
     - loop bench cpu_min at tt, slow and fast. The 3 us run on transistors took 19.2 CPU minutes at tt, and the plan's two shorter runs are kept as `make loop-split` for a corner that would take over 30. The monitor row waits for the logic.
   * - R6
     - A 380 Ohm spine into 100 fF gives 53 ps from 20 to 80% with an ideal driver, so the buffer power was understated.
     - minor
     - Double-width Metal4 spine, modelled as a pi of 63 fF, 190 Ohm and 63 fF, edges at most 80 ps at slow, buffers 3.5 mW.
     - phases bench edge_ps at five corners (worst 73.5 ps at slow). Power row of the loop bench.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A band chosen at 27 C near the bottom of the window loses 500 MHz when the chip warms to 125 C, because the constant-gm share of the ring current rises with temperature. Every row starts and ends at one temperature, so none shows it.
     - major
     - The vco's fixed share is 0.8 of the bias current plus a replica branch whose current falls with temperature (two gate-source voltages across an rppd), so band 7 at 0.575 V runs at 501, 499 and 511 MHz at -40, 27 and 125 C at tt. The search rule keeps the band nearest the target at mid-window.
     - Own row temperature_hold (drift bench at tt, slow and fast): a band chosen at one end of the range keeps 500 MHz at least 8.2% inside its window at the other end (slow). Before the change the margin was -31% at tt.
   * - C2
     - The bias cell's output noise, amplified by the beta multiplier's own loop, reaches the ring through its fixed share and alone exceeds the jitter limit. The jitter budget and the model left it out.
     - critical
     - The fixed share's mirror gate in the vco is filtered by a 200 kOhm rppd and a 2.8 pF cap_cmim (pole near 290 kHz), and the replica branch takes its gate from the filtered line. The replica's own device and resistor noise is not filtered. The model must carry bias, V-to-I and replica noise as sources of their own.
     - The bias cell's .noise at tt gave 6.1 pA/sqrt(Hz) at 1 MHz into a PMOS diode (3.1e-7 of 20 uA), so the case holds for an unfiltered share. The jitter row needs the model, not built yet.
   * - C3
     - The preset drives vctrl, but C1 charges through R with a time constant of 480 ns. Released after 0.5 us, vctrl falls towards the C1 voltage and the search can keep a band that locks below the window.
     - major
     - Hold preset through PRESET and all of SEARCH, and release it when cp_en is asserted. Model the preset as a drive on vctrl with C1 charging through R.
     - The lpf bench by hand gave 1.6 to 2.5 us for the C1 node to settle within 10 mV of the preset from 0 V, so the case holds for the plan. The sequencer and the model are not built yet, and the rule stands in their description.
