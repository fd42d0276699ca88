Drawn oscillator
================

The vco is the one drawn block of the IP. layout/vco.py draws it in KLayout from the kit's SG13_dev PCells (nmos, pmos, rppd, cmim, ptap1, ntap1) and writes build/layout/vco.gds (`make layout`). The script reads the sizes and nets of every device from the xschem netlist, so a change of size in xschem/vco.sch is drawn by the next `make layout`, and the placement and wiring are the script's own. signoff/vco.toml signs the drawn cell off on its own (kind analog): zero DRC errors in the kit's KLayout deck, an LVS match against the schematic, and the ring bench on the extracted netlist. signoff/teamclock.toml gives the vco the same layout, so every bench that holds the vco simulates the extracted netlist.

doc/plots/layout_vco.png shows the cell (`make layout-plot`, layout/plot.py), with metal 3 and above drawn faint.

Floorplan
---------

Every transistor stands in one of two rows, nmos below and pmos above, with a wiring channel between them. Each device is drawn in a frame whose channel side carries its gate bar (poly contacted above every finger) and its drain strap on metal 2, and whose far side carries the source strap. A substrate tie (ptap1) runs along the far edge of the nmos row and a well tie (ntap1) along the far edge of the pmos row, which lies in one n-well. Each device pin drops on metal 3 straight into the channel, where every net has one metal 4 track. The drops of the two rows sit on two grids 0.5 um apart, so drops never meet. There is no router: every wire is a straight drop or a straight track.

From left to right the rows hold the V-to-I and the band switches, the resistors (hanging below the nmos row), and then five identical columns, one a stage. Each column holds the stage's tail devices (base leg and the four band legs), its inverter, its tap inverter, and the two phase buffer chains of the stage's node, true chain first and complement chain beside it. The ring runs left to right, from column 0 to column 4 and back. The loop filter's capacitor (cap_cmim, 63 by 63 um) sits left of the rows, its top plate brought to an island on metal 5 and its bottom plate on vss.

Symmetry
--------

The wiring that sets the phase spacing is the same for every stage and every buffer:

- The five columns are identical, at one pitch, and every device pin of a column has the same drop.
- Every ring node has a track spanning all five columns, so the ring's wrap-around from column 4 to column 0 costs no more than any other node. The ring tracks lie in the middle of the channel between vss shields, 1.5 um from each, so their capacitance is set by the shields and not by their neighbours.
- Nets inside one column (tails, buffer nodes, phase outputs, taps) are sorted by their role and then by column, so the tracks beside any one of them belong to other columns and never overlap it. Each group of tracks is fenced by vss shields from the long nets (bias lines, band lines, supplies).
- The ten phase outputs rise on metal 5 to the top edge at one pitch, in the order ph0 ph5 ph6 ph1 ph2 ph7 ph8 ph3 ph4 ph9, where the spine starts. The spine and samplers stay outside the cell, as a pi model in the benches.

Fingers are as tall as the rows allow, because every finger is a device of its own in the extracted netlist and the simulations' time grows with their number: 12 um for switching devices, whose gates are contacted at one end, and 18 um for the current sources, whose gate resistance does not matter and which must lie within 20 um of the well tie (LU.a). The 16 parallel units of Rtune and of Rfixed_out are drawn as two wider units each, and Rfilter as 20 segments in series, which LVS merges back to the schematic's values.

Extraction
----------

signoff extracts the drawn cell with Magic with capacitance only (parasitics "c"), and the schematic has lost its estimated wire loads. The extracted netlist holds 373 devices against 196 in the schematic, whose m units are single instances, and a vco frequency run takes twice as long as on the schematic (8.4 against 4.2 CPU seconds for the same deck).

.. list-table:: Wiring capacitance of the extracted vco (layout/vco.py as committed, `signoff extract signoff/vco.toml vco`)
   :header-rows: 1

   * - Nets
     - Extracted
     - Schematic estimate
   * - ring0 to ring4
     - 79.2 to 79.9 fF
     - 90 fF
   * - first buffer node, true and complement chain
     - 16.2 to 16.6 fF and 37.2 to 37.5 fF
     - 1 fF
   * - phase outputs, true and complement chain
     - 20.9 to 21.4 fF and 19.5 to 20.5 fF
     - 1 fF
   * - pbias and nbias lines
     - 224 and 143 fF
     - 20 fF

Sign-off of the drawn cell
--------------------------

`signoff run signoff/vco.toml` checks the cell against the kit's KLayout DRC deck with no error (antenna and density rules are not run), matches it against the schematic with Magic and netgen, extracts it, and runs the ring bench (teamclock/ring.py) on the extracted netlist at tt, slow and fast. The ring bench feeds the vco alone from a current source through a diode-connected PMOS, as the bias cell does in the pll, drives vctrl through the filter's rppd with its cap_cmim and each band bit through rppd, loads every phase with the spine and sampler and the tap with a div2's clock input, finds 500 MHz, and prints spacing_ps, the worst systematic spacing error. The fresh-clone run gives 3.48, 10.78 and 9.51 ps at tt, slow and fast against the 20 ps of ring_spacing.

The configuration's planted fault (tests/faults/vco_units_forgotten.patch) makes the script draw every transistor at the width of one of its m units. LVS then fails, and signoff counts the fault as caught.

Not covered
-----------

Wire resistance is not extracted, because the cell is extracted with capacitance only. Antenna and density rules are not run. The columns have no dummy neighbours, so the outer column's nets see slightly less coupling (ring4 carries 79.2 fF against 79.7 to 79.9 fF for the others). The layout holds no guard ring around the ring or the bias.

Speed against the schematic
---------------------------

The tuning bench at tt was run on three netlists of the same schematic sizes: the extracted vco (the fresh-clone sign-off run), the bare schematic, and the schematic with the estimated wire loads that it carried before the extraction (build/signoff/tune-s2 and tune-l2, `signoff sim` of the tuning bench at tt with the vco's layout key taken away and, for the loaded one, the Cw_ capacitors put back). The extracted ring runs at 0.89 to 0.94 of the bare schematic and at 1.34 to 1.43 of the loaded one, so the estimated wire loads were pessimistic. The extracted ring nodes carry 80 fF of wiring against the 90 fF estimated, and the rest of the difference was not traced net by net.

.. list-table:: Frequency at tt (tuning bench)
   :header-rows: 1

   * - Point
     - Extracted
     - Bare schematic
     - Loaded schematic
     - Extracted over bare
     - Extracted over loaded
   * - band 0 at 0.35 V
     - 283.0 MHz
     - 300.8 MHz
     - 197.6 MHz
     - 0.941
     - 1.432
   * - band 7 at 0.35 V
     - 568.1 MHz
     - 614.5 MHz
     - 404.6 MHz
     - 0.925
     - 1.404
   * - band 15 at 0.80 V
     - 1066.2 MHz
     - 1192.9 MHz
     - 796.9 MHz
     - 0.894
     - 1.338

Centring
--------

The band plan was sized for an extracted ring at 0.56 of the loaded schematic, and the drawn ring is faster than the loaded schematic instead. The unit current was kept, because the range rows hold at all five corners with margin on both sides: band 0 at 0.35 V reaches at most 307.9 MHz (fast) against 440 MHz, band 15 at 0.80 V at least 876.3 MHz (slow) against 560 MHz, the bands overlap by at least 51.5% (slow), and 500 MHz lies in band 4 at tt. A smaller unit current would move 500 MHz towards the middle bands but take margin from range_low, which is already the nearer of the two (1.43 against 1.56 as ratios). temperature_hold still holds, with its least margin of 0.41% at fast. The ring's extremes for the divider bench are now 1420.5 MHz (band 15 at vdd, fast) and 222.4 MHz (band 0 at 0 V, slow), from `make extremes` on the extracted vco.

Cost of the sign-off run
------------------------

Every bench that holds the vco now simulates 373 devices and about 1370 wiring capacitors in its place. The whole of .ci/run in a fresh clone took 54.6 minutes of wall time and 201 CPU minutes on the 8-core 2.45 GHz machine, about 246 CPU minutes on a 2 GHz machine, against 43 minutes and 143 CPU minutes on the schematic. That is over the 200 CPU minutes that a 2-core CI machine allows. The largest shares were the loop bench (20 to 26 CPU minutes a corner, 12 to 17 of them in the transistor run), the model bench (9 to 11 a corner), the 25 runs of the phases bench (1.2 to 1.5 each), the tuning bench (about 4 a corner) and the pump fault, which runs the model bench at three corners again. The loop bench no longer repeats the model bench's noise and acquisition parts. The remaining cut has not been made. The block runs that the loop and model benches both make at each corner, and the vctrl search that each mismatch sample of the phases bench repeats, are the two largest repeated parts.
