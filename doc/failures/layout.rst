vco layout failures
===================

Gate fingers left apart
-----------------------

The first extraction held 194 nmos devices against 95 in the schematic, each finger of a multi-finger device with its own gate net. The gate bar was drawn from the computed finger height plus the poly end cap, but the PCell rounds the finger width down to 10 nm, so the bar started a few nanometres above the poly fingers. The bar is now placed from the height of the active area that the PCell drew.

Resistors with no vias
----------------------

LVS found every parallel resistor unconnected. The vias on the resistor heads were drawn in the cell's own frame and not in the row's, so they landed near the origin. They are now drawn through the row's transform like every other shape.

Notches and grid errors
-----------------------

The first DRC run reported pSD notches between pmos devices 0.6 um apart (pSD.b), nBuLay notches between well ties placed every micron (NBL.b), and off-grid resistors whose length, 778 um over 26 segments, was no multiple of 5 nm. The pmos row now has one pSD area and one well tie along its whole length, and Rfilter is drawn as segments of 38.9 um.

Wells tied too far away
-----------------------

With current-source fingers of 24 um, the channel end of every pmos finger lay more than 20 um from the well tie on the row's far edge (LU.a). Current sources are drawn with fingers of at most 18 um.

Complement phases moved by the drawing of the current sources
-------------------------------------------------------------

Two further layouts were tried to shorten the simulations and the ring's wiring, and both were dropped because they moved the complement phases against the true ones. With a second tie on the channel side of each row, 36 um fingers for the bias devices and 18 um for the ring's tails, and every device moved to the channel side of its row, the ring nodes fell to 73 fF and the netlist to 384 devices, but the complement phases came 120 ps late at tt and fast (ring bench, spacing_ps 121 at tt). With the same moves and 18 um fingers everywhere, spacing_ps was 8.6, 4.0 and 7.1 ps at tt, slow and fast, but the worst of the 20 mismatch samples at tt rose to 20.7 ps. The complement path answers the ring's falling edge and the true path its rising edge, so the balance of the ring's tail currents and tail capacitances, which the drawing of the current lines and tails sets, moves one against the other. The layout keeps 18 um fingers, one tie on each row's far edge and every device on that edge, where the phase buffers were centred.

Ring nodes of unequal load
--------------------------

With the ring tracks next to each other and to the other nets at the minimum spacing, each ring node carried 181 fF of wiring, and the node whose drops crossed the tail tracks carried 6 fF more than the others. The tail tracks, which belong to one row, were moved next to that row, the ring tracks were given vss shields 1.5 um away, and the nets inside one column were sorted by role and then by column. The ring nodes now carry 79.2 to 79.9 fF, within 1% of one another.

Simulation time of the extracted vco
------------------------------------

Drawn with the schematic's fingers, the vco extracted to 1184 devices, each finger a device of its own, and a frequency run took five times as long as on the schematic (25.9 against 5.1 CPU seconds for the same deck). Taller fingers (12 um for switching devices, 18 um for current sources) and two wide units in place of the 16 parallel units of Rtune and Rfixed_out bring it to 373 devices and twice the schematic's time (8.4 against 4.2 CPU seconds).

Layouts built at once removed each other's PCell code
-----------------------------------------------------

In a fresh-clone run of .ci/run the circuit fault div2_long_evaluate, whose build redraws the layouts in its own copy, failed to build: the kit's PCell library could not find /tmp/ntap1_code_pre.py. The library writes the preprocessed code of a PCell under that fixed name in TMPDIR and removes it after loading, so KLayout runs started at the same time in the sign-off's copies (the faults of signoff/div2.toml and signoff/pfd.toml build their layouts too) removed each other's file. Every layout run now gets a TMPDIR of its own from the Makefile.
