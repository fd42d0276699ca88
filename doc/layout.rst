Drawn cells
===========

Three leaves of the IP are drawn: the vco, the TSPC divide-by-two stage div2 and the TSPC detector pfd. Each is drawn by one short KLayout script from the kit's SG13_dev PCells with straight wiring, signed off alone by its own configuration of kind analog (signoff/vco.toml, div2.toml and pfd.toml: zero DRC errors in the kit's KLayout deck, an LVS match against the schematic, and one row on the extracted netlist), and listed with its layout in signoff/teamclock.toml, so every bench that holds it simulates its extracted netlist. Each script reads the sizes and nets of every device from the xschem netlist, so a change of size in the schematic is drawn by the next `make layout`. The sections below describe the vco first and then the two TSPC cells.

The vco was the first drawn block of the IP. layout/vco.py draws it in KLayout from the kit's SG13_dev PCells (nmos, pmos, rppd, cmim, ptap1, ntap1) and writes build/layout/vco.gds (`make layout`). The script reads the sizes and nets of every device from the xschem netlist, so a change of size in xschem/vco.sch is drawn by the next `make layout`, and the placement and wiring are the script's own. signoff/vco.toml signs the drawn cell off on its own (kind analog): zero DRC errors in the kit's KLayout deck, an LVS match against the schematic, and the ring bench on the extracted netlist. signoff/teamclock.toml gives the vco the same layout, so every bench that holds the vco simulates the extracted netlist.

doc/plots/layout_vco.png shows the cell (`make layout-plot`, layout/plot.py), with metal 3 and above drawn faint.

Floorplan
---------

Every transistor stands in one of two rows, nmos below and pmos above, with a wiring channel between them. Each device is drawn in a frame whose channel side carries its gate bar (poly contacted above every finger) and its drain strap on metal 2, and whose far side carries the source strap. A substrate tie (ptap1) runs along the far edge of the nmos row and a well tie (ntap1) along the far edge of the pmos row, which lies in one n-well. Each device pin drops on metal 3 straight into the channel, where every net has one metal 4 track. The drops of the two rows sit on two grids 0.5 um apart, so drops never meet. There is no router: every wire is a straight drop or a straight track.

From left to right the rows hold the V-to-I and the band switches, the resistors (hanging below the nmos row), and then five identical columns, one a stage. Each column holds the stage's tail devices (base leg and the four band legs) and then two halves drawn alike. The true half holds the stage's true inverter, its latch inverter, its tap inverter and the buffer chain of ring{n}, and the complement half holds the same devices of ringb{n}. A vss fence on metal 3 crosses the channel before each half and at the column's end. Both rings run left to right, from column 0 to column 4 and back. The loop filter's capacitor (cap_cmim, 63 by 63 um) sits left of the rows, its top plate brought to an island on metal 5 and its bottom plate on vss.

Symmetry
--------

The wiring that sets the phase spacing is the same for every stage and every buffer:

- The five columns are identical, at one pitch, and every device pin of a column has the same drop.
- Every one of the ten ring nodes (ring0 to ring4 and ringb0 to ringb4) has a track spanning all five columns, so the wrap-around from column 4 to column 0 costs no more than any other node. The ring tracks lie in the middle of the channel between vss shields, 1.5 um from each, so their capacitance is set by the shields and not by their neighbours.
- The two halves of a column start at the same point in both rows and lie between vss fences, so every ringb drop has the same neighbours as its ring drop. Without the fences the half next to the legs carried about 1 fF more on each of its nodes.
- Nets inside one column (tails, buffer nodes, phase outputs, taps) are sorted by their role and then by column, so the tracks beside any one of them belong to other columns and never overlap it. Each group of tracks is fenced by vss shields from the long nets (bias lines, band lines, supplies).
- The ten phase outputs rise on metal 5 to the top edge, each above the first drop of its own spine driver in the pmos row, in the order ph0 ph5 ph6 ph1 ph2 ph7 ph8 ph3 ph4 ph9, where the spine starts. The spine and samplers stay outside the cell, as a pi model in the benches.

Fingers are as tall as the rows allow, because every finger is a device of its own in the extracted netlist and the simulations' time grows with the number of devices that differ (Extraction): 12 um for switching devices, whose gates are contacted at one end, and 18 um for the current sources, whose gate resistance does not matter and which must lie within 20 um of the well tie (LU.a). The 16 parallel units of Rtune and of Rfixed_out are drawn as two wider units each, and Rfilter as 20 segments in series, which LVS merges back to the schematic's values.

Extraction
----------

signoff extracts the drawn cell with Magic with capacitance only (parasitics "c"), and the schematic has lost its estimated wire loads. The extracted netlist holds 435 devices against 248 in the schematic, whose m units are single instances, and a vco frequency run takes twice as long as on the schematic (8.4 against 4.2 CPU seconds for the same deck).

Every bench that runs without the kit's mismatch libraries simulates a copy of the netlist that signoff gives in which identical transistors in parallel are one device (teamclock/ngspice.py, merge_parallel). Two fingers are identical when they share gate and bulk, join the same two nets in either order, and have the same width, length, finger count and junction areas and perimeters (drain and source taken in the same order). The copy writes them once with m equal to their count, which the kit's model passes to PSP as its multiplier, so the circuit is the same and each group costs one PSP evaluation where it cost one a finger. The extracted pseudo-differential vco's 408 transistors become 297 (358 and 257 for the single-ended ring before it). A mismatch run keeps every finger apart, because each draws its own sample: the samples of the phases bench, whose header carries the kit's mismatch libraries, and the pump's mismatch runs, which include the unmerged netlist.

On the single-ended ring, a band 7 static run at tt (the model bench's deck, vco extracted) gave the same frequency within 1 part in 10^9 on both netlists with a 10 ps step, and 0.03% apart with the bench's 33 ps step, where the two figures lie 0.19 and 0.22% under the 10 ps one: the step, not the netlist, sets that error. The loop bench at tt (`signoff sim` on one corner, other simulations sharing the machine) took 13.5 CPU minutes in its transistor run on the merged copy against 17.7 on the netlist as extracted, and 19.2 against 24.1 in all, with locked 1 in both and the figures within the spread of runs started from another vctrl (phase error 38.5 against 39.9 ps, spur -68.3 against -66.2 dBc).

.. list-table:: Wiring capacitance of the extracted vco (layout/vco.py as committed, `signoff extract signoff/vco.toml vco`)
   :header-rows: 1

   * - Nets
     - Extracted
     - Schematic estimate
   * - ring0 to ring4 and ringb0 to ringb4
     - 108.2 to 109.7 fF
     - 90 fF
   * - first buffer node
     - 18.8 to 19.3 fF
     - 1 fF
   * - phase outputs
     - 21.0 to 21.8 fF
     - 1 fF
   * - pbias and nbias lines
     - 339 and 227 fF
     - 20 fF

Sign-off of the drawn cell
--------------------------

`signoff run signoff/vco.toml` checks the cell against the kit's KLayout DRC deck with no error (antenna and density rules are not run), matches it against the schematic with Magic and netgen, extracts it, and runs the ring bench (teamclock/ring.py) on the extracted netlist at tt, slow and fast. The ring bench feeds the vco alone from a current source through a diode-connected PMOS, as the bias cell does in the pll, drives vctrl through the filter's rppd with its cap_cmim and each band bit through rppd, loads every phase with the spine and sampler and the tap with a div2's clock input, finds 500 MHz, and prints spacing_ps, the worst systematic spacing error. The last fresh-clone run gives 3.44, 11.28 and 9.35 ps at tt, slow and fast against the 20 ps of ring_spacing (3.48, 10.78 and 9.51 ps in the run before, whose vctrl search started from another gain and so stopped at another vctrl inside its 0.2% of 500 MHz). With the pseudo-differential ring it gives 1.66, 2.29 and 1.96 ps (build/signoff/vco).

The configuration's planted fault (tests/faults/vco_units_forgotten.patch) makes the script draw every transistor at the width of one of its m units. LVS then fails, and signoff counts the fault as caught.

Not covered
-----------

Wire resistance is not extracted, because the cell is extracted with capacitance only. Antenna and density rules are not run. The columns have no dummy neighbours, so the outer column's nets see slightly less coupling (ring4 and ringb4 carry 108.4 and 108.2 fF against 108.9 to 109.7 fF for the others). The layout holds no guard ring around the ring or the bias.

Speed against the schematic
---------------------------

The tuning bench at tt was run on three netlists of the same schematic sizes: the extracted vco (the fresh-clone sign-off run), the bare schematic, and the schematic with the estimated wire loads that it carried before the extraction (build/signoff/tune-s2 and tune-l2, `signoff sim` of the tuning bench at tt with the vco's layout key taken away and, for the loaded one, the ``Cw_`` capacitors put back). The extracted ring runs at 0.89 to 0.94 of the bare schematic and at 1.34 to 1.43 of the loaded one, so the estimated wire loads were pessimistic. The extracted ring nodes carry 80 fF of wiring against the 90 fF estimated, and the rest of the difference was not traced net by net.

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

The pseudo-differential ring (vco design failures, Complement phases apart at the skewed process) carries the latch on every node and ran slower, so its starving units were widened by 17% and 500 MHz now lies in band 6 at tt. In the tuning bench on the extracted vco (build/signoff/tun_slow and tun_fast) band 0 at 0.35 V reaches 292.5 MHz at fast, band 15 at 0.80 V reaches 642.0 MHz at slow, and the bands overlap by at least 46.7% (slow) and 52.0% (fast). temperature_hold holds with 6.25, 6.17 and 1.46% at tt, slow and fast (drift bench). The ring's extremes are now 1109.2 MHz (band 15 at vdd, fast) and 194.7 MHz (band 0 at 0 V, slow), and divider_margin is at least 3.50 (slow).

Cost of the sign-off run
------------------------

Every bench that holds the vco now simulates 373 devices and about 1370 wiring capacitors in its place, and a time point of the whole pll costs about 12 ms (13.4 CPU minutes for 69,000 points in the loop bench's transistor run at tt), with 346 of the pll's 526 transistors in the vco. The first fresh-clone run on the drawn vco took 54.6 minutes of wall time and 201 CPU minutes on the 8-core 2.45 GHz machine, about 246 CPU minutes on a 2 GHz machine, against 43 minutes and 143 CPU minutes on the schematic: over the 200 CPU minutes that a 2-core CI machine allows.

The cuts that followed change no circuit. The block runs of the loop and model benches ramp the kept band alone and run static points at the preset in the bands around it, where every band was ramped before (doc/model.rst, Tuning curves): 2.2 to 3.0 CPU minutes a corner against 5.1 to 6.4. The phases bench starts its secant search from the extracted ring's gain, takes its Kvco from a run up to 100 mV away, and reads the spacing over 13 cycles where it read 16: 1.0 to 1.1 CPU minutes a run against 1.3 to 1.8. The tuning bench reads the band ends at 60 steps a cycle, 0.13% below the 100-step figures at tt, and leaves the 500 MHz point to the phases bench. A larger step in the transistor run of the loop bench (40 ps against 20 ps at tt) saved 8% of its time, moved the spur by 3.7 dB and the spread of the edges from 6.7 to 10.8 ps, and was not kept; neither was a 10 ps step in the phases bench's final run, which saved 10% and moved the spacing error by 0.2 ps. The phases bench later kept its search's runs in one ngspice process and continued its spacing run from the search's end state (Phase spacing margin, Phases run continued from the search's end state).

A fresh-clone run between the two (commit ea2a3a7) stopped at the model bench at slow on the current-line gain (doc/failures/model.rst); it took 46.3 minutes and 163.8 CPU minutes, with the every-band static runs that the next commit dropped. The next one (commit 928754a) took 41.4 minutes of wall time and 150.3 CPU minutes (8943 s user and 76 s system) on the same machine, about 184 CPU minutes at 2 GHz. Its shares, from each command's own cpu_min: loop bench 58.5 (17.1 to 22.6 a corner, 12.9 to 17.0 of them in the transistor run), phases 26.5 (25 runs), model 19.6, the pump fault's three model runs 18.0, tuning 15.2, drift 4.4, divider and its fault 3.6, logic and its fault 0.5, and about 4 minutes for the vco's own sign-off (2.8 of them in its ring bench), the builds, the tests and signoff's own work. The wall time is over the 30 minutes aimed at, because signoff starts the loop bench after the tuning, divider and phases rows, so the 23-minute transistor run at fast ends the row checks, and the faults run after them at two jobs each.

The fresh-clone run named in the README, which adds the flow bench and the five-unit pump, took 46.0 minutes of wall time and 155.6 CPU minutes (9281 s user and 54 s system) on an 8-core Intel Xeon at 2.60 GHz (lscpu), not the AMD EPYC of the runs above, about 202 CPU minutes at 2 GHz, over the 200 that CI allows. Its shares, from each command's own cpu_min where it prints one: loop bench 56.9, phases 28.2, model 21.0, the pump fault's three model runs 17.0, tuning 16.2, drift 4.4, divider 1.6 and its fault 1.4, logic and its fault 0.5, and about 8 minutes for the flow bench (about 4.5 CPU minutes on one core in a run of its own), the vco's sign-off, the builds, the tests and signoff's own work. The two faults that run with --release only (the filter's one plate and the pump fault's phase-error entry) are not in these figures. On a 2-core machine the same work would take about 78 minutes of wall time at 2.60 GHz and about 101 at 2 GHz, inside CI's 120 minutes.

A second fresh-clone run of the same benches (the next commit, which changes only documents and the configuration's patience) took 61.0 minutes of wall time and 179.9 CPU minutes (10729 s user and 65 s system) on the same Xeon, about 234 CPU minutes at 2 GHz, over the 200 CPU minutes that CI allows. Every bench's own cpu_min rose with it (loop bench 65.0 against 56.9, the pump fault's model run at tt 11.0 against 5.7) for the same decks and figures, so the machine itself ran slower in that run. Neither run keeps inside the budget, and the loop bench, the largest share, is where time must be found next.

The fresh-clone run on the commit that brought vmon, the filter bypass, the transmission-gate band switches and the startup bench (8d00919) exited 0 in 58.3 minutes of wall time with 185.7 CPU minutes (11072 s user and 68 s system) on an 8-core AMD EPYC at 2.25 GHz, over the 180 CPU minutes and 45 minutes that CI allows. teamclock ended SIGNOFF OPEN (spec 34 of 35, faults 3 of 4, both misses pending) and the vco SIGNOFF PASS. Its shares: loop bench 72.1 (three corners, with vmon in the transistor run), phases 24.5 (45 runs, 0.54 a run, the 20 runs at skew_sf included), model 20.0, the pump fault's model runs 21.8, tuning 14.7, startup 5.5 and its fault 5.4, drift 4.8, logic 1.7 and its fault 1.8, divider 1.7 and its fault 1.6, window 0.2, and about 10 minutes for the flow bench, the vco's sign-off, the builds, the tests and signoff's own work. The loop bench is again where the time must be found, with the pump fault's model runs next.

The next commit changes no circuit. The transient decks of the oscillator, the loop, the ring's jitter runs and the start-up solve with KLU, which took 69 and 81 s of CPU against 76 and 87 s with the default solver for 100 ns of the whole pll, two pairs each run side by side on this machine, and 8.8 against 9.3 CPU minutes for the model bench at tt (gear in place of trap took 124 s). ngspice has no noise analysis under KLU, so the .noise and .ac decks keep the default. The tuning bench sends its 32 runs to one ngspice process (4.7 against 5.3 CPU minutes at tt, side by side, every band end within 0.03%), and the loop bench's idle runs stop half a feedback period after the divider's first edge (48 ns in place of 80 ns). Its fresh-clone run (88e307b), with nothing else on the machine, took 60.2 minutes for the rows alone, and the benches' own cpu_min add up to 273 CPU minutes against 145 in the run above: loop 128.0, phases 50.7, model 41.2, tuning 26.3, startup 11.6, drift 8.7, logic 3.7, divider 2.8 and window 0.4. The machine itself ran at about half its earlier speed that day. The logic bench, which runs Icarus and Python and no ngspice, took 3.7 CPU minutes against 1.7, the divider bench, whose decks did not change, 2.8 against 1.7, and one unchanged deck of the tuning bench took 14.2 s alone against about 12 s inside the earlier run. The whole run exited 0 in 90.5 minutes of wall time with 333.3 CPU minutes (19846 s user and 150 s system), teamclock SIGNOFF OPEN (spec 34 of 35, faults 3 of 4, both misses pending) and the vco SIGNOFF PASS. Other simulations (about 35 CPU minutes of phases and tuning runs of a vco under design) shared the machine during its fault runs. The cuts are therefore not measured against the budget by that run, and CI's CPU minutes stay over 180 on that machine.

The next commits simulate identical parallel transistors as one device (Extraction) and bring the pseudo-differential ring (vco design failures, Complement phases apart at the skewed process), whose extracted netlist holds 408 transistors (297 merged) against 358 (257 merged) for the single-ended ring. The fresh-clone run of 68f8c5d, with nothing else on the machine, exited 0 in 61.5 minutes of wall time with 204.5 CPU minutes (12137 s user and 131 s system) on an 8-core AMD EPYC at 2.45 GHz (/proc/cpuinfo), over the 180 CPU minutes and 45 minutes that CI allows. teamclock ended SIGNOFF OPEN (spec 35 of 35, faults 3 of 4 with the pump fault's listed miss) and the vco SIGNOFF PASS. The benches' own cpu_min add up to 193.3: loop 78.2 (26.4, 21.2 and 30.6 at tt, slow and fast, of which the transistor runs 19.0, 14.7 and 22.7), phases 28.1 (45 runs, 0.62 a run), model 26.3, the pump fault's model runs 23.2, tuning 14.7, startup 5.4 and its fault 4.3, drift 3.9, logic 2.3 and its fault 2.3, divider 2.1 and its fault 2.1, and window 0.3. The rows took 36.4 minutes and the faults 23.3. Each look at the machine during the faults found one ngspice process, the pump fault's model runs at slow and then at fast among them, so the faults' benches ran one at a time. The merged netlist took 13.5 against 17.7 CPU minutes for the loop bench's transistor run at tt on the single-ended ring, and the larger ring gives most of that back, so the loop bench remains the share to cut, with the faults' serial model runs setting the wall time.

The next commits cut three costs and change no circuit. The loop bench's transistor runs relax the truncation-error estimate (trtol 25; teamclock/loop.py gives the comparison with the default, 13.3 against 17.0 CPU minutes for the transistor run at tt side by side). The search for 500 MHz in the phases and ring benches probes band 6 first, where 500 MHz lies at tt and skew_sf, and confirms the law's band by a run of its neighbour at mid-window where the law puts that neighbour nearer, so each of the 40 mismatch runs makes one frequency run fewer. The configurations in signoff/ run side by side in .ci/run. The fresh-clone run of 17b13df exited 0 in 49.9 minutes of wall time with 167.6 CPU minutes (9941 s user and 115 s system) on the 8-core AMD EPYC at 2.45 GHz (/proc/cpuinfo); loop benches of a validation, three to five ngspice processes, shared the machine during its first 40 minutes. teamclock ended SIGNOFF OPEN (spec 35 of 35 in 1591 s, faults 3 of 4 in 1382 s with the pump fault's listed miss) and the vco SIGNOFF PASS. Its shares, from each command's own cpu_min: loop 55.2 (18.0 to 19.0 a corner, of which the transistor runs 12.1 to 12.6), phases 19.9 (45 runs, 0.44 a run), model 23.5, the pump fault's model runs 22.9, tuning 14.0, startup 4.8 and its fault 4.3, drift 3.8, logic 2.5 and its fault 2.2, divider 1.9 and its fault 2.0, window 0.2, and about 10 minutes for the flow bench, the vco's sign-off, the builds, the tests and signoff's own work.

The fresh-clone run of 9a260a9, which adds the transistor run's settling rule, the stand-in's load on vctrl, the reference's edge times to twelve digits (loop design failures, the last two sections) and temperature_hold at 5%, exited 0 in 56.2 minutes of wall time with 191.7 CPU minutes (11375 s user and 126 s system) on the same machine, with nothing else on it. teamclock ended SIGNOFF OPEN (spec 34 of 35 in 1774 s, the miss temperature_hold at fast listed in signoff/pending; faults 3 of 4 in 1568 s) and the vco SIGNOFF PASS. Its shares: loop 69.6 (22.1 to 24.2 a corner, of which the transistor runs 16.1 to 17.4), phases 20.6, model 24.7, the pump fault's model runs 26.0, tuning 14.9, startup 4.8 and its fault 4.9, drift 4.0, logic 2.3 and its fault 2.5, divider 2.4 and its fault 2.2, and window 0.3. Its transistor runs held the same number of time points as those of the run before (66,151 against 66,147 at tt), so the machine itself ran slower: a static vco deck of the model bench (band 6 at 0.70 V, tt, one ngspice process) took 8.2 and 8.4 s of CPU at the start of this work and 12.0 s during that run's faults. The two runs bracket CI's cost on this machine at 168 to 192 CPU minutes and 50 to 56 minutes of wall time. The wall time is the rows' 26 to 30 minutes, set by the loop bench at fast, and the faults' 23 to 26, set by the pump fault's three model runs, which signoff runs one after another; both stay over the 45 minutes that CI allows.

The fresh-clone run of e382512, which brings the linear bench, LOST's recovery, vmon at 0.87 V with its mismatch row and the charge curve with the loop's detector inputs, exited 0 in 70.9 minutes of wall time with 418.1 CPU minutes (24892 s user and 197 s system) on the 8-core AMD EPYC (lscpu gives no clock; /proc/cpuinfo read 1996 MHz after the run), with nothing else on the machine. teamclock ended SIGNOFF OPEN (spec 35 of 37 in 3553 s, the misses supply_jitter and temperature_hold listed; faults 4 of 5 in 660 s, the miss cp_up_twelve_units listed) and the vco SIGNOFF PASS. The faults took 19% of the rows' time. lpf_one_plate now runs on every landing through the linear bench, and no fault reruns the model or loop benches. The machine's speed on that day was not measured against a fixed deck, so the CPU minutes are not compared with the runs above.

The fresh-clone run of 0fdee56, which brings the regulator's bench and the drawn div2 and pfd with their own configurations, exited 0 in 43.0 minutes of wall time with 238.0 CPU minutes (14122.6 s user and 160.0 s system) on the 8-core AMD EPYC (/proc/cpuinfo gives 2445 MHz). The teamclock rows took 2169 s and its faults 367 s, and the configurations of div2 and pfd ended while teamclock's rows still ran. The loop bench took 25.8, 25.3 and 27.6 CPU minutes at tt, slow and fast.

Divide-by-two stage
-------------------

layout/div2.py draws div2 in 6.53 by 6.73 um (43.9 um2, the lvs check's div2.area_um2), and the divider's four stages are instances of that one cell wired in spice/divider.spice. The cell holds its 13 transistors in two rows, nmos above a vss rail along the bottom edge and pmos below a vdd rail along the top edge. A substrate tie (ptap1) lies under the vss rail and a well tie (ntap1, 1 um wide) under the vdd rail, and the n-well and both pSD areas span the whole width. The devices stand in four diffusion strips, one for each TSPC stage and one for the two output inverters. Devices in series share their diffusion, so the three stack nodes carry no wiring. Every pmos and nmos gate on one net lies in one poly column that crosses the channel between the rows, contacted once on the metal 1 lane of its net. The channel holds five lanes, from the nmos row up: first and third, second, q, qb and clk. Drains reach their lanes through straight metal 2 drops. The dynamic nodes (first, second, third) span at most 1.8 um, and q and qb run the full width side by side with the same length, so they are loaded alike. The rails, wells, pSD and the ties' implants meet the boundary, so stages placed at a pitch of 6.53 um, or mirrored about a shared rail, join their supplies. The ports are labelled on metal 1: vdd and vss on their rails, clk at the left end of its lane, q and qb at the right end of theirs.

.. image:: plots/layout_div2.png

signoff/div2.toml runs the divider bench (teamclock/divider.py, the bench of teamclock's own divider_margin row) on the extracted stage alone for the locked row div2_margin at tt, slow and fast. Its planted fault (tests/faults/div2_clock_on_second.patch) swaps two entries of the script's strip table, so that the third stage's clocked device is drawn with its gate on second and the stage becomes a plain inverter; LVS then finds clk short of one gate. The circuit fault div2_long_evaluate of signoff/teamclock.toml patches the schematic and rebuilds the layout, so its long evaluating device reaches the extracted stage.

Detector
--------

layout/pfd.py draws pfd in 81.8 by 21.9 um (1787 um2, the lvs check's pfd.area_um2), in two rows, nmos below and pmos above, with a wiring channel between them. Every device pin drops on metal 3 into the channel, where each net runs on one metal 2 track. The drop grid of the pmos row is offset by half a micron from that of the nmos row, so drops of the two rows never meet. Tracks are 1 um apart, and a ref net and its fb counterpart share one track. A substrate tie runs along the outer edge of the nmos row and a well tie along the outer edge of the pmos row. The reset NAND, its inverter and the columns of the delay resistor are placed in the middle, with the NAND's two stacks in swapped order on either side. The ref flip-flop lies to the left and the fb flip-flop to the right, drawn identically and mirrored about the middle's centre line, so every ref net and its fb counterpart carry the same wiring. Each flip-flop starts at the NAND with its clear devices, which keeps the reset net short, followed by its two stages, its sense inverter and its output paths. The delay rppd is drawn as equal segments in series, at most 17 um each, stacked under the nmos row's middle, and LVS merges them back to the schematic's value. The ports are labelled on their metal 2 tracks in the top cell.

.. image:: plots/layout_pfd.png

The reset net's wiring sets part of the reset pulse, so the delay resistor was shortened once the cell was drawn (pfd design failures, Drawn reset pulse too wide). signoff/pfd.toml runs the detector bench (teamclock/detector.py) on the extracted detector alone for the locked row reset_pulse at tt, slow and fast: ref and fb from 50 Ohm sources through kit inverters, rising together at the reference's period, with up, upb, dn and dnb loaded by kit transistors of the pump's switch sizes. Its planted fault (tests/faults/pfd_delay_shorted.patch) links the delay's segments at both ends, which shorts the resistor, and LVS finds no rppd in the layout.

Both TSPC cells are extracted with capacitance only, so wire resistance is not in their netlists, and antenna and density rules are not run. No mismatch run was made on the extracted cells.

