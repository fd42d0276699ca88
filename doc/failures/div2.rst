div2 layout failures
====================

pSD too close to the nmos gates
-------------------------------

In the first layout the nmos row stood 0.3 um above the substrate tie, and the tie's pSD came within 0.24 um of every nmos gate. The kit's deck reported seven violations of pSD.j, which requires 0.30 um. The nmos row was moved up to 0.30 um above the top of the tie's pSD, and the cell passes with no violation.

Unequal wiring on q and qb
--------------------------

With the lanes stacked as first and third, second, clk, q and qb, the extraction gave 3.34 fF of wiring on q and 2.83 fF on qb, although both lanes have the same length. The clk lane lay beside q alone and added 0.67 fF to it. The clk lane now lies above qb, next to the pmos row, and q lies between second and qb. The extraction gives 3.10 fF on q and 3.08 fF on qb.

Divider bench aborted at ff_hot_low
-----------------------------------

At the crossing ff_hot_low (ff, 1.14 V, 125 C) the divider bench on the extracted stage stops with an error: its run at a 2.77 MHz clock aborts with a time step too small at the kit inverter's input (node drive), in the middle of a clock level and not at a source edge (build/crossings/divider-ff_hot_low). The crossings bench on the schematic met the same abort there at 3.26 MHz. With gear integration in place of trap the 2.77 MHz run ended, the figures at tt, slow, fast, skew_sf and skew_fs were unchanged (build/signoff/g_divider_CORNER), but the search's next run at 5.18 MHz aborted the same way (build/crossings/g_divider-ff_hot_low), and 50 fF on the input node did not cure the 2.77 MHz run either. Both were taken back, and that crossing has no divider figure on the extracted stage. The sign-off corners are not affected.
