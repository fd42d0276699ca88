Phase spacing margin
====================

Worst mismatch sample too close to the limit
--------------------------------------------

On the schematic with the estimated wire loads, the worst of the 20 fixed-seed mismatch samples of the phases bench was 18.17 ps at tt (sample 1) against the 20 ps limit, with 3.37 ps of systematic error. The drawn vco must keep at least 3 ps of margin on that sample after extraction.

The random error was split by turning the kit's mismatch off (``mm_ok=0``) in all devices but one group, at band 7 and a fixed control voltage, over six seeds. The input inverters of the phase buffers gave most of it.

.. list-table:: Random spacing error by device group, one sigma at tt (schematic, six seeds)
   :header-rows: 1

   * - Group
     - Before (ps)
   * - input stage NMOS (2 um by 0.13 um)
     - 3.46
   * - input stage PMOS (10.4 um by 0.13 um)
     - 2.70
   * - second stage
     - 1.28
   * - pass gate
     - 0.49
   * - taper stage
     - 0.90
   * - spine driver
     - 1.38
   * - ring, starving units, bias lines and tap
     - 2.75

The input stage sees the slow ring edge, so any shift of its switching point becomes delay. The NMOS error comes from its threshold voltage, which scales with the gate area. The PMOS error comes mostly from the kit's length mismatch (2 nm for one sigma, whatever the width), which moves the current of a 0.13 um device by about 2% and of a 0.16 um device by about 1%. Widening the PMOS alone therefore does little.

Three changes were tried:

- An NMOS of 2 um by 0.26 um, past the reverse short-channel peak, with a PMOS of 14 um by 0.16 um. The input-stage error fell from 4.1 to 2.6 ps, but the ring ran 8.5% slower at a fixed band and control voltage.
- An NMOS of 1.66 um by 0.26 um with a PMOS of 12 um by 0.16 um. The long NMOS does not track the PMOS over temperature, so the systematic error reached 36.7 ps at the slow corner.
- NMOS and PMOS both at 0.16 um. The pair tracks over the corners, and the NMOS width trims the skew (about 60 ps per um at tt).

The input stage was first set to 12 um by 0.16 um and 1.75 um by 0.16 um on the schematic. At 1.68 um the error at tt was 2.2 ps, but the slow corner reached 20.0 ps. Each input stage loads the ring node with 30.4 fF instead of 24.0 fF (charge over a 270 ps edge with the second stage as load), so each ring node carries 12.9 fF more. At band 7 and 0.592 V the ring runs 4.1% slower at tt, and the 500 MHz point moves from band 7 to band 8 at tt and from band 9 to band 10 at the slow corner.

The figures below are from the phases bench on the schematic with the estimated wire loads. The before column at tt and its samples come from signoff's own run of the bench. The other figures come from the same bench command on the same netlists, with the kit's corner and mismatch libraries and the same seeds, run outside signoff because the schematic no longer holds the wire estimate.

.. list-table:: Phases bench, schematic with the estimated wire loads, NMOS at 1.75 um
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - worst of 20 samples at tt
     - 18.17 ps (sample 1)
     - 15.59 ps (sample 1)
   * - mean of 20 samples at tt
     - 10.24 ps
     - 9.08 ps
   * - systematic, tt
     - 3.37 ps
     - 3.65 ps
   * - systematic, slow
     - 5.41 ps
     - 14.98 ps
   * - systematic, fast
     - 3.36 ps
     - 3.25 ps
   * - systematic, skew_sf
     - 8.17 ps
     - 5.64 ps
   * - systematic, skew_fs
     - 13.00 ps
     - 9.51 ps
   * - slowest edge at the sampler, slow
     - 73.6 ps
     - 73.8 ps

On the extracted vco the true phases came late at every corner but fast and skew_fs, so the NMOS was widened to 1.83 um, which is the width in the schematic. The extracted figures below come from signoff's phases bench for 1.75 um (build/signoff/phases-h, phases-h-corners and phases-h-corners2) and, for 1.83 um, from the same bench command on that extracted netlist with only the ten input NMOS widths changed (build/signoff/phases-extracted-nmos-1.83). The redrawn and re-extracted vco at 1.83 um gives 3.48, 10.78 and 9.51 ps on the ring bench at tt, slow and fast.

.. list-table:: Phases bench, extracted vco
   :header-rows: 1

   * - Figure
     - NMOS 1.75 um
     - NMOS 1.83 um
   * - worst of 20 samples at tt
     - 21.40 ps (sample 1)
     - 18.20 ps (sample 19)
   * - mean of 20 samples at tt
     - 13.71 ps
     - 11.52 ps
   * - systematic, tt
     - 7.48 ps
     - 5.15 ps
   * - systematic, slow
     - 17.34 ps
     - 12.04 ps
   * - systematic, fast
     - 5.01 ps
     - 10.90 ps
   * - systematic, skew_sf
     - 17.48 ps
     - 12.97 ps
   * - systematic, skew_fs
     - 6.36 ps
     - 13.33 ps

The part of the extracted error that did not alternate between true and complement phases (at tt with 1.83 um, spacing 8 at 197.9 ps and spacing 9 at 200.6 ps, against 200.9 to 205.2 ps and 195.9 to 197.7 ps for the others) came from the drawn wiring. The tracks of the nets inside one column were then sorted by column, so each column's phase nets sat at a different height in the channel with different neighbours. Sorted by role and then by column, and with each group fenced by vss shields (doc/layout.rst), the error alternates evenly.

On the committed layout, in the fresh-clone sign-off run, the worst of the 20 samples at tt is 16.07 ps (sample 19), which keeps 3.9 ps of margin, and the systematic error is 3.48, 10.77, 9.50, 11.88 and 11.49 ps at tt, slow, fast, skew_sf and skew_fs. The next fresh-clone run, in which the phases bench reads the spacing over 13 cycles in place of 16 and starts its search from the extracted gain, gave 16.00 ps for sample 19 (4.0 ps of margin) and 3.39, 10.82, 9.32, 11.98 and 11.24 ps at the five corners.

Two further changes were tried and not kept:

- A pair of cross-coupled inverters (4 um and 2 um) in each column between the true chain's second node and the complement chain's first node, with the pass gate made nmos-heavy. On the 1.75 um input stage it brought the ring bench to 2.33, 5.37 and 5.63 ps at tt, slow and fast, and the phases bench to 6.03 and 10.46 ps at skew_sf and skew_fs, but with the 1.83 um input stage fast rose to 11.17 ps and skew_fs to 16.91 ps. The pair tracks one input sizing only.
- Layouts with every device on the channel side of its row, which cut the ring nodes to 73 fF, moved the complement phases against the true ones (doc/failures/layout.rst) and raised the worst of the 20 samples to 20.7 ps.

Phases run continued from the search's end state
------------------------------------------------

A run of the phases bench cost 1.15 to 1.61 CPU minutes, over the 0.6 that the added skew_sf row leaves it, and about 60% of it was the 29 ns spacing run at the fixed 6 ps step. Device evaluation took 86% of that run's time, so only fewer time points could save time. The search now runs its frequency runs in one ngspice process that keeps the netlist parsed and every run's plot. The spacing run starts from every node voltage at the end of the search's last run, which has settled the ring for 15 ns at 100 steps a cycle, and runs 2.2 periods at 6 ps. The spacing is the mean over the complete cycles of that run (one or two) in place of the ten periods after 9 ns. The search's runs and results are those of the bench before, and the slowest edge is read over the whole continued run.

Three other ways were measured on tt sample 1 and not kept:

- Reading the spacing at 50 steps a cycle moved single spacings by up to 6 ps and the worst from 8.36 to 12.41 ps, and quadratic crossings gave 12.75 ps. The error comes from the integration, not from the interpolation, because 20 ps steps still moved single spacings by 1.6 ps.
- Fewer settling cycles change the figure. After the kick the period still falls by 0.15% with a time constant of about 7 ns, and the worst spacing rises from 7.45 to 8.52 ps between 4.5 and 26 ns. The continued run lands where the old ten-period mean lies (8.37 ps for the cycle at 16.5 ns against 8.36 ps).
- A second transient in the same deck cannot go on from the first one's end, because it starts again from the kick, and with uic it starts from zero. The end state therefore goes to the spacing run as an .ic line of every node outside the sources and the devices' internal nodes.

A band 7 run at 50 steps a cycle saved one more run at tt but needed a rerun and one more secant step at fast, where it moved vctrl by 2.7 mV and the spacing by 0.37 ps, so the search keeps 100 steps.

The figures below compare the bench before (build/signoff/phases-old-tt, phases-old-corners and phases-old-skew_sf) with the continued run (phases-new-tt, phases-new-corners and phases-new-skew_sf), on the extracted vco, with the same seeds and the same extracted netlist. The search gave the same band, vctrl, frequency and Kvco on every sample and corner.

.. list-table:: Phases bench before and with the continued run, extracted vco
   :header-rows: 1

   * - Runs
     - spacing_ps before (ps)
     - spacing_ps after (ps)
     - Largest change (ps)
     - edge_ps, largest change (ps)
     - CPU minutes before
     - CPU minutes after
   * - tt, 20 samples
     - 6.67 to 11.55 (sample 16)
     - 6.69 to 11.50 (sample 16)
     - 0.052
     - 0.049
     - 1.15 to 1.58
     - 0.65 to 0.82
   * - tt, slow, fast, skew_sf, skew_fs
     - 3.45, 10.92, 9.41, 12.01, 11.30
     - 3.47, 10.92, 9.41, 11.94, 11.33
     - 0.069
     - 0.105
     - 1.29 to 1.61
     - 0.66 to 0.68
   * - skew_sf, 20 samples (5 above 20 ps both before and after)
     - 11.02 to 22.80 (sample 2)
     - 10.97 to 22.78 (sample 2)
     - 0.052
     - 0.069
     - 1.33 to 1.71
     - 0.76 to 0.89

The CPU minutes were taken with three runs at a time on an 8-core EPYC at 2.25 GHz shared with other runs, where a run of the bench before took 1.13 minutes alone. The continued run takes about half the CPU time of the old bench, but stays above 0.6 minutes on that machine, and about three quarters of what remains are the search's three frequency runs.
