Regulator design failures
=========================

Gate driver that could not turn off
-----------------------------------

The first cut took the error amplifier as an NMOS pair with a PMOS mirror load, a reference of 0.97 V made of the bias current through an rppd and an NMOS vgs, unity feedback, and an NMOS driver sinking the current of a PMOS diode that the pass device mirrors. With the ring's current at 2 mA at tt, vreg sat at 1.19 V, on the supply. The amplifier's output cannot fall below its tail node, about 0.5 V with 1 V at the inputs, and the driver still conducts there. A source follower between the two cured that but not the next failure.

Supply ripple through the amplifier's output
--------------------------------------------

With the follower in place the loop gain at 1 MHz was 28 dB at tt and the rejection only 3 dB. With the loop held open at its input, vdd reached the amplifier's output with a gain of 2 at 1 MHz and the pass device's gate with 0.9. The output of a PMOS-loaded stage follows vdd in part, through the load's output conductance, while the driver below it is referred to ground, so supply ripple enters the loop as if it were an error at the input. The reference made it worse: its copy of ib feeds 100 kOhm, and the mirror's output conductance put 0.2 V of ripple per volt of vdd on it at 1 MHz.

The amplifier is now a PMOS pair with an NMOS mirror load (M6 to M9), so its output is referred to ground like the driver, and the reference is the vgs of one NMOS diode (M4) at 0.29 V with vreg set to 3.39 times it by an rppd divider. The vgs moves 8 mV per volt of vdd at 1 MHz where the current through an rppd moved 80 mV, because the bias cell's output current itself carries about 15% of ripple per volt of vdd at 1 MHz.

Wide devices drawn as one finger
--------------------------------

A PMOS diode of 66.7 um drawn as one finger carried 0.48 uA at the vsg where the same width in seven fingers carried 152 uA and the pass device of 200 fingers 2 mA (tt, on the kit's model alone). The kit's model does not hold a single finger that wide. Every device in reg keeps its fingers at 10 um or less.

Loop broken at a floating node
------------------------------

The first loop-gain deck drove the sense input through a source in series with the breaking inductor, so that the source had no return and the input floated with its gate capacitance. It read 28 dB at 1 MHz where the loop had far less. The bench now holds the sense node through 1 F from a grounded source and feeds it vreg's DC through 1 MH, with the sense resistor of the divider (R3) moved to that node in a copy of the cell.

Slow recovery and settling from the lag capacitor
-------------------------------------------------

The lag network on the amplifier's output (R5 with C2) gives high gain at DC for load regulation and a low gain at the crossover. With C2 at 21.6 pF (120 um square) and its zero near 250 kHz, the regulator bench read 35 cycles of recovery after a band step and 67 cycles of settling from en at tt: the doublet left a tail of a few microseconds, and the amplifier's 10 uA charged C2 slowly at start-up. C2 is now 60 um square with its zero near 1.5 MHz, and the reference filter (R2 with C1) is at about 1.4 MHz in place of 0.9 MHz, which had left the slow corner at 34 cycles of settling.

Phase margin at the smallest current
------------------------------------

The gate pole moves with the diode's current, which is the ring's current over the mirror ratio, so it is lowest in band 0. With the diode at 1/50 of the pass device and C2 at 50 um square, the phase margin at 0.6 mA was 39 deg at tt and 36 deg at fast. The diode is now 1/40 of the pass device, which costs about 11 uA of quiescent current at the lock band, and C2 at 60 um moves the lag zero below the crossover.

Supply rejection below its row
------------------------------

The rejection row is not met. With the changes below the regulator bench on the schematic at ffb58aa reads 16.2, 15.3 and 17.0 dB at 1, 4 and 15.6 MHz at tt, 10.7, 10.9 and 15.1 dB at slow and 19.7, 17.5 and 16.7 dB at fast, the worst of the three ring currents at each frequency (runs build/signoff/reg3_tt, reg3_slow and reg3_fast), where the first design read 12.3, 8.1 and 9.9 dB at tt. Three causes remain, in this order of weight.

The pass device works on 0.14 to 0.26 V of vds, and at the largest current it is near triode at every corner, so the largest current gives the worst figure at 1 and 4 MHz everywhere. Read on the kit's model alone at 2 mA, a pass device of 2000 by 0.26 um has 1.3, 3.0 and 1.2 mS of output conductance at tt, slow and fast with 4.1 pF on its gate, 2000 by 0.5 um has 1.0, 3.4 and 0.8 mS with 7.9 pF, and 4000 by 0.5 um 0.8, 2.3 and 0.7 mS with 14 pF. At slow, 125 C and 0.14 V of vds a device in weak inversion keeps about exp(-4) of its current per thermal voltage as output conductance, so no width brings it below about 1 mS, and a longer device loads the gate pole more than it saves.

The reference's own supply path sets a floor near 10 kHz of 20 dB at tt and 16 dB at slow. The bias cell's ib_reg rises about 4% per 100 mV of vdd at DC, the vgs of M4 follows by about 24 mV per volt, and the divider multiplies that by 3.58, so the floor is still about 0.08 of vdd at 1 MHz, where the reference filter has not yet begun to act.

The loop crosses at 5 to 30 MHz over the corners and currents with 46.0 deg of phase margin at the largest current at fast, and the gate pole of the smallest current (15 uA in the gate diode against the pass device's gate) leaves 17.0 dB at 15.6 MHz at tt in band 0. More crossover needs more current in the gate diode than the quiescent row leaves.

Reference filtered below 1 MHz
------------------------------

On the extracted vco at the lock band (band 12 at 0.60 V at slow, band 8 at 0.58 V at tt, band 4 at 0.58 V at fast, with the bias cell and reg of ffb58aa in a copy of each corner's netlist), vdd reached vreg at -16.0, -13.8, -14.9 and -17.8 dB at 10 kHz, 1, 4 and 15.6 MHz at slow, -19.9, -17.8, -18.0 and -23.6 dB at tt and -22.6, -20.5, -19.4 and -24.8 dB at fast. With vref held by a source at its operating point, slow read -27.8 dB at 10 kHz and -16.0 dB at 1 MHz, so the reference's own supply path set the figure below 1 MHz.

R2 is now 2000 um long and C1 70 um square (about 7.4 pF), a corner of 21 kHz on the kit's typical models, whose time constant of about 7.6 us would hold vref far behind the bias cell's start-up. An NMOS switch (M15) therefore shorts R2 until a timer from en (R8 with C7 into an inverter) reaches its threshold. With R8 at 500 um and M15 1 um wide the switch opened 0.35 us after en, while the bias cell was still rising, and left vref 7 mV below nref, so settling read 44 cycles at tt (build/signoff/r4a_tt). R8 is now 800 um, about 0.6 us, and M15 4 um wide. Two MOS diodes in anti-parallel across R2 were not tried, because by estimate below about 0.2 V of difference they conduct too little to bring vref within the 1.4 mV that 5 mV at vreg allows before the filter's own time constant takes over.

On the extracted vco, with C5 at 9 um square, vdd reaches vreg at -17.2, -16.4, -16.4 and -17.8 dB at 10 kHz, 1, 4 and 15.6 MHz at slow, -20.8, -22.8, -21.6 and -20.4 dB at tt and -23.2, -27.6, -24.8 and -19.7 dB at fast, with no peak above -7.1 dB. The regulator bench on the schematic reads the figures of the table below (runs build/signoff/r5_tt, r5_slow and r5_fast), the worst of the three ring currents, where band 0 sets 15.6 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 MHz (dB)
     - 4 MHz (dB)
     - 15.6 MHz (dB)
     - Phase margin (deg)
     - Settling (cycles)
     - Recovery (cycles)
   * - tt
     - 20.6
     - 18.3
     - 16.1
     - 58.9
     - 14
     - 9
   * - slow
     - 12.7
     - 11.7
     - 15.5
     - 72.4
     - 17
     - 12
   * - fast
     - 26.6
     - 22.8
     - 14.9
     - 49.5
     - 10
     - 6

The filtered reference gave up some of 15.6 MHz at tt and fast, because vref no longer carries the share of vdd that the gate-to-well capacitance of M6 had put on it in step with the pass device's feedthrough. C5 at 10 um square left 44.8 deg of phase margin at fast with the filtered reference, so it is 9 um square. The target of -26 dB on the extracted vco is not met at any corner. The loop's gain at 1 to 4 MHz is the limit at slow, where the pass device's output conductance is highest.

Loop without the lag network
----------------------------

Without R5 and C2, a rppd from the amplifier's output to its mirror's diode (R9, tried at 83, 333 and 1000 um) lowers the output's impedance, but the driver's gate then moves about 0.1 V over the ring's current range with no integrator to take it back. On the extracted vco at slow, vreg read 0.875, 0.940 and 0.966 V, and at 1000 um the transfer peaked at +13.6 dB. A lag zero moved up to 2.5 MHz (R5 at 150 um, C2 at 20 um square) gave -22.7 and -22.0 dB at 1 and 4 MHz on the extracted vco at slow, but the regulator bench read 31.5 deg of phase margin at tt and 23.2 deg at fast, and 10.9 dB at 15.6 MHz in band 0 at fast (runs build/signoff/r4b_tt and r4b_fast). Both were taken back.

Two other trials on the filtered reference were taken back (runs build/signoff/t7_* and t8_* to t9_*). R7 at two squares with R5 at 130 um, to hold the driver's gm at fast while raising the gain at slow, cost load regulation, so vreg read 0.968 V at slow, and the rejection fell at every corner. Half the reference current in M3 and M4 with one and a half times the tail current in M5, at the same quiescent current, raised the pair's gm and gave -18.8, -18.9 and -19.4 dB at 1, 4 and 15.6 MHz on the extracted vco at slow, but lost 2 dB at tt and fast at 15.6 MHz, left 42.1 deg of phase margin at fast, took settling from en to 34 cycles at tt, and with the divider centred again vreg read 1.028 V at tt.

On the extracted vco alone, a PMOS from vdd to the pass device's gate with its own gate on a tap of the divider near 0.6 V, which lowers the driver's share as vdd rises and so cancels part of the pass device's output conductance, gained 0.8 dB at slow and 1.9 dB at tt at 1 MHz at 1 um wide but lost 2.9 dB at tt and 4.2 dB at fast at 15.6 MHz, and its current spread from 1.7 uA at slow to 6.7 uA at fast. C6 at 2 um square gave the worst of the three frequencies -15.2, -20.2 and -23.7 dB at slow, tt and fast, and at 5 um square -16.5, -15.0 and -14.0 dB, so it stays at 3.5 um square.

Reference that leans on the corners' temperatures
-------------------------------------------------

The vgs of M4 falls with temperature and rises with the ss process, and the corners pair ss with 125 C and ff with -40 C, so at this size the two shifts cancel at slow and at fast, and vreg at the lock band's current reads 1.018, 0.985 and 0.983 V at tt, slow and fast (regulator bench on the schematic at 927614c). Run at one process across temperature (``--at temp=-40,27,125``, same commit) it reads 1.091, 1.018 and 0.908 V at tt, about -1.1 mV/K, and 1.116 V at ss and 0.919 V at ff at 27 C. The corner rows hold, but the slope is far from the small tuned slope that the temperature row could use, and a part at ss and 27 C would sit 12% high. R1 adds a share of the bias current through an rppd that rises with temperature, but the constant-gm current rises too little to cancel the vgs at 0.29 V. A reference whose process spread does not depend on the corners' temperatures needs a bandgap, for example on the kit's HBTs.

At 0bf3dc8 (``--at temp=-40,27,125``, runs build/signoff/reg2_temp_tt, reg2_temp_slow and reg2_temp_fast) vreg at the lock band's current reads 1.109, 1.015 and 0.887 V at tt's process, about -1.3 mV/K, and 0.992, 0.906 and 0.801 V at ff's, about -1.2 mV/K. At ss's process it reads 0.991 V at 125 C, but at 27 and -40 C the reference asks for more than the supply can give, so the pass device is in dropout at 1.11 and 1.12 V and the loop has no gain. The crossings fail the same way: ss_cold leaves the loop in dropout at 1.10 to 1.13 V, and ff_hot_low regulates at 0.77 to 0.83 V with 100.7 uA of quiescent current (build/crossings/regulator-ss_cold and regulator-ff_hot_low). With the reference filtered at 938a81e (C1 at 60 um square) tt's process reads the same three figures across temperature (build/signoff/r4_temp_tt), because R2 carries no DC current. The tempco knob is R1 beside M4, and it cannot cancel -1.3 mV/K with the constant-gm current, so this stays open until the reference is a bandgap.

Offset beyond the band at 3 sigma
---------------------------------

Six seeded mismatch samples at tt (``--samples 6``, same commit) give vreg at the lock band's current a sigma of 3.7 mV, with the pair of 10 by 1 um, the mirror of 4 by 4 um and M4 of 8 by 1 um, which the divider multiplies by 3.39. The mean plus three sigma at the smallest current is 1.038 V, above the band's 1.025 V, because the corners and the load already take 24.2 of the 25 mV above 1.00 V.

At 0bf3dc8 six samples (build/signoff/x_mismatch) give a sigma of 6.0 mV at the lock band's current with the divider at 3.58, and the mean plus three sigma at the smallest current is 1.045 V. M1, M3 and M5 at 8 by 1 um gave 6.7 mV, and at 16 by 2 um 6.0 mV, so the input pair, its mirror and M4 set most of it. With the reference filtered at 938a81e (C1 at 60 um square, six samples in build/signoff/r4_mismatch) the sigma is 6.05 mV and settling from en reads 12 to 13 cycles in every sample. This is not fixed.

Dropout read from the reference's supply slope
----------------------------------------------

At fast the dropout sweep with the largest current lets vreg fall 10 mV by the time vdd reaches 1.14 V, so the headroom reads -1.2 mV (regulator bench at 927614c) while the pass device is still far from triode. vref rises 1.2 mV from 1.20 to 1.26 V of vdd, which the divider makes about 75 mV per volt at vreg, because the bias cell's output current rises with vdd and the vgs of M4 follows it. At tt and slow the headroom holds with 14.1 and 16.8 mV.

At ffb58aa the headroom reads 14.1, 37.4 and -8.9 mV at tt, slow and fast (reg3_tt, reg3_slow, reg3_fast). The extra gain after the lag zero and R7 move the amplifier's output with the load, which cost fast a few millivolts, and the ib diode at 16 by 2 um gave some of them back. The cause is still the reference's supply slope.

Driver too strong at 125 C and light load
-----------------------------------------

At 125 C the driver M10 carries the 15 uA of band 0 with so little gate voltage that the amplifier's output falls to 0.16 V, where its NMOS mirror leaves saturation and its gain collapses. vreg then reads 0.955 V at 0.6 mA and 0.895 V at 4.5 mA at tt and 125 C (``--at temp=125`` at 927614c, where the sense input stands 19 mV off the reference at 0.6 mA), and the slow corner loses 14 mV between 0.6 and 2 mA the same way. A driver twice as long raised the output's level but cost load regulation and phase margin at the three corners, so M10 stays at 0.5 um and this is not fixed.

Reference starved at slow
-------------------------

The ib diode M1 of 4 by 4 um needed 0.92 V of vsg at slow for its 10 uA, so the bias cell's ib_reg leg, whose drain is that diode's gate, sat at 0.22 V in triode. Its current then followed vdd, and vref moved 116 mV per volt of vdd, so vdd reached vreg at -7 dB near 10 kHz at slow with 40 dB of loop gain (build/signoff/b_slow). With M1, its copy M3 and the tail M5 at 8 by 1 um, ib sat at 0.59 V at slow and the floor there rose to 16 dB. They are now 16 by 2 um for matching, with the same ratio of width to length. The vgs of M4 then no longer fell at slow, so M4 went from 8 to 12 um to keep vreg at slow and at fast equal, and the divider went to 3.58.

Loop gain after the lag zero
----------------------------

The amplifier's gain above the lag zero (about gm of the pair times R5) set a loop crossover of 2 to 13 MHz with the phase 30 to 50 deg below -90 there, so the loop amplified vdd near 15.6 MHz. R5 at twice its length raised the rejection at 4 MHz by 4 dB at tt but left 35 deg of phase margin at the largest current, where the pole of the amplifier's output with the driver's gate (24 by 0.5 um) had come down to an estimated 15 MHz. The driver is now 8 by 0.26 um, a cap_cmim of 10 um square (C5) across the sense resistor R3 adds a zero near the crossover, R5 is 100 um long with C2 at 35 um square to keep the lag zero near 1.5 MHz, and R7 (one square of rppd) degenerates the driver, so that the loop's gain at the largest current, where the driver's gm is highest, stays below the phase margin's limit. The bench's loop break now moves every rppd or cap_cmim from vreg to another node of the cell, C5 with R3.

Supply fed forward to the sense node
------------------------------------

The wells of the input pair sit on vdd, and the well of M7 puts a little of vdd on the sense node, which the loop answers by turning the pass device down as vdd rises. A cap_cmim from vdd to the sense node (C6) adds to that share. At 3.5 um square it raised the worst rejection by 1.1, 0.7 and 0.3 dB at tt, slow and fast (ffb58aa against 0bf3dc8), and at 6 um square it raised 1 and 4 MHz further but took 15.6 MHz at tt to 10.8 dB (ff1_*), because the share fed forward does not fall with frequency as the pass device's feedthrough into the decoupling does.

Attempts that did not pay
-------------------------

Each of these was run on the schematic between 54a7e46 and ffb58aa and taken back. The runs before f69e188 gave the ring 20 pF in the rejection runs.

- Three quarters of the reference current from vreg through an rppd (R6, 135 um) raised the floor near 10 kHz from 20 to 28 dB at tt, but with one divider vreg read 0.964, 0.909 and 0.943 V at tt, slow and fast, because the rppd's corners and the temperature move that current in other directions than ib. With half from vreg the corners needed M4 at 7 um, and the tt run then drifted at the end of its settling run (runs build/signoff/a_*, p_*, q_*, r_*).
- A pass device of 3000 um with its gate diode at 1/40 raised the worst rejection at tt by 0.6 dB and lowered fast's at 15.6 MHz from 17.4 to 14.3 dB in band 0, where the larger gate slows the gate pole (t_*).
- Decoupling of two plates of 290 um square (about 250 pF) lost loop gain at 4 MHz and left 41.6 deg of phase margin at fast (i_*).
- A lead capacitor of 14 um square left 31 deg of phase margin at fast (v_*).
- The reference filter at 0.9 MHz (R2 at 320 um) gained 0.3 dB at 1 MHz and took settling from en to 36 cycles at slow (u_*).
- The input pair's n-well on its tail in place of vdd. Above about 3 MHz vdd reaches vref mostly through the gate-to-well capacitance of M6 and not through R2, so R2 with C1 takes only 3.3 dB off vref's ripple at 10 MHz, and vref carries about -30 dB of vdd from 10 to 100 MHz at tt. With both wells on the tail the worst rejection rose 0.6 dB at tt but fell 0.3 dB at slow and 1.6 dB at fast, where 15.6 MHz lost the share of vdd that the well of M7 had put on the sense node against the pass device's (y_*). With only M6's well on the tail the pair's body effect differed by side, and vreg left its band at every corner (z_*).

Reference from a divider of vdd
-------------------------------

With the two-supply vco drawing its real currents from reg, the drift bench at fast (build/signoff/int_drift_fast, on the reference of the vgs of M4) read a margin of -20.7%: band 4, chosen at -40 C, ran 405 MHz at 0.35 V and 397 MHz at 0.80 V at 125 C, because vreg had fallen to about 0.80 V at ff's process and 125 C and the V-to-I ran out of headroom, so the band no longer tuned upward. A reference whose slope moves vreg by 0.2 V over the temperature range cannot carry the ring, whatever the loop does. The kit's MOS devices and rppd give no reference flat in both process and temperature within the ring's headroom, so the reference is now a divider of vdd in rppd (R1 of 1000 um over R9 of 311.3 um), filtered by R2 and C1 near 20 kHz, and vreg sits at 0.85 of vdd at DC at every process and temperature. Below the filter's corner vdd's drift reaches vreg in proportion, which the PLL's loop takes out as it takes out any slow drift of the ring, and above it the filter and the regulator's loop reject it. The timer that bypassed R2 while the bias cell started is gone, because the divider stays on while en is low and the filter has settled before en rises. On the extracted vco at slow (band 12 at 0.60 V, the harness of the third round) the rejection at 1 and 4 MHz went from -16.3 to -21.4 and -21.5 dB, and at 10 kHz it is -2.6 dB, the proportion itself. The plan's reference from the bias cell, whose slope the temperature row could have used, is given up for this.

The regulator bench (regulator at tt, slow and fast, build/signoff/teamclock.sim.regulator, schematic) then gives the figures of its rows with the ring's draws of the drawn vco (band 0 at 0.35 V, the band nearest 500 MHz, band 15 at 0.80 V at each corner, 2.9 to 7.0 mA, in place of the first estimate of 0.6 to 4.5 mA). The rejection still misses its row at every corner, because at the lock band's draw the pass device runs with 0.15 to 0.2 V of vds and the loop's crossover is held by the lag network that load regulation needs. The quiescent current misses too, because the gate diode carries 1/40 of the pass current, about 100 uA at the lock band's 4 mA. A diode of 1/80 brought the quiescent current down but lost 5 dB at 15.6 MHz on the extracted vco at slow (-17.9 to -13.0 dB), where the gate pole falls with the diode's current, so the diode stays at 1/40. The headroom at 1.14 V misses by a few millivolts at slow and fast with the largest draw, where vreg at 0.85 of 1.14 V leaves 0.17 V to the pass device at up to 7 mA.

At 0.85 of vdd the tuning bench at slow on the extracted vco read range_high 525.9 MHz (build/signoff/v_tuning_slow of the first divider), below its row, because vreg under band 15's draw sat at 0.948 V where the vco was centred for 0.975 V. The divider now sets 0.875 of vdd (R9 at 328 um), and the pass device is 3600 um with its gate diode at 90 um, so that the largest draw at slow keeps regulation at 0.99 V. The regulator bench (build/signoff/teamclock.sim.regulator at tt, slow and fast) then reads vreg at 0.874 to 0.878 of vdd and a phase margin of 56.8 deg at worst, but the pass device at slow now has about 0.15 V, and the rejection there fell from 14.8 to 11.9 dB. range_high and the supply rejection pull the rail in opposite directions at 1.14 V, and range_high is the locked row, so the rail follows it.

Pass device, pair and tail widened
----------------------------------

Three variants of the regulator at 0.875 of vdd were run on the regulator bench at tt, slow and fast (schematic of reg and the bias cell, runs build/signoff/rx1_CORNER to rx3_CORNER) against the committed design (build/signoff/reg_CORNER), and each was taken back. The figures are the worst of the three ring currents.

.. list-table::
   :header-rows: 1

   * - Variant
     - Rejection at 1, 4 and 15.6 MHz, tt (dB)
     - The same at slow (dB)
     - The same at fast (dB)
     - headroom_mv at tt, slow and fast
   * - committed: pass device 3600 um, pair 10 by 1 um, ib diode and tail 16 by 2 um
     - 18.3, 15.5, 14.8
     - 13.9, 12.8, 11.9
     - 21.2, 16.4, 17.5
     - 8.7, 7.0, 5.6
   * - pass device 4800 um with its gate diode at 120 um
     - 19.1, 16.4, 12.6
     - 14.8, 13.7, 10.1
     - 21.7, 17.1, 15.0
     - 9.2, 7.7, 5.9
   * - pair 30 by 1 um, ib diode and tail 32 by 2 um
     - 20.8, 17.9, 7.0
     - 16.0, 16.5, 7.0
     - 22.8, 18.3, 7.5
     - 8.4, 4.2, 7.6
   * - ib diode and tail 32 by 2 um alone
     - 18.3, 15.5, 14.8
     - 13.9, 12.8, 11.9
     - 21.2, 16.5, 17.5
     - 8.7, 7.1, 5.6

The wider pass device barely moved the dropout (143 against 144 mV at tt), because with a proportional reference vreg tracks vdd with a slope of about 0.90 to 0.92 and an offset of -45 to -53 mV over the top of the sweep, so the pass device's vds shrinks only slowly as vdd falls, and its larger gate lowered the gate pole and cost 15.6 MHz. The wider pair gained 1.6 to 3.7 dB at 1 and 4 MHz but lost 5 to 10 dB at 15.6 MHz, through the gate-to-well capacitance of a pair whose well sits on vdd (Supply fed forward to the sense node). A tail with more headroom changed nothing, so the amplifier's tail is not what limits the loop near 1 V.
