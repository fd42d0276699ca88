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

The rejection row is not met. The pass device works at 0.14 to 0.26 V of vds, close to triode at slow, and its output conductance there is 1 to 10 mS, while 220 pF on vreg is 21.6 mS at 15.6 MHz. At 15.6 MHz the gate also follows vdd only as well as the diode's conductance holds it against the pass device's gate-drain capacitance, and the small difference times the pass device's 30 to 60 mS of transconductance is of the same order as its output conductance. At 1 and 4 MHz the loop gain is set by the gate pole, which needs the gate diode's current: a crossover near 15 MHz with the 6 pF of the pass device's gate needs about 100 uA in the diode at the lock band's current, which the 100 uA quiescent row cannot hold with the amplifier and the reference. With the present sizes the loop crosses at 1.9 to 12.9 MHz.

Reference that leans on the corners' temperatures
-------------------------------------------------

The vgs of M4 falls with temperature and rises with the ss process, and the corners pair ss with 125 C and ff with -40 C, so at this size the two shifts cancel at slow and at fast, and vreg at the lock band's current reads 1.018, 0.985 and 0.983 V at tt, slow and fast (regulator bench on the schematic at 927614c). Run at one process across temperature (``--at temp=-40,27,125``, same commit) it reads 1.091, 1.018 and 0.908 V at tt, about -1.1 mV/K, and 1.116 V at ss and 0.919 V at ff at 27 C. The corner rows hold, but the slope is far from the small tuned slope that the temperature row could use, and a part at ss and 27 C would sit 12% high. R1 adds a share of the bias current through an rppd that rises with temperature, but the constant-gm current rises too little to cancel the vgs at 0.29 V. A reference whose process spread does not depend on the corners' temperatures needs a bandgap, for example on the kit's HBTs.

Offset beyond the band at 3 sigma
---------------------------------

Six seeded mismatch samples at tt (``--samples 6``, same commit) give vreg at the lock band's current a sigma of 3.7 mV, with the pair of 10 by 1 um, the mirror of 4 by 4 um and M4 of 8 by 1 um, which the divider multiplies by 3.39. The mean plus three sigma at the smallest current is 1.038 V, above the band's 1.025 V, because the corners and the load already take 24.2 of the 25 mV above 1.00 V.

Dropout read from the reference's supply slope
----------------------------------------------

At fast the dropout sweep with the largest current lets vreg fall 10 mV by the time vdd reaches 1.14 V, so the headroom reads -1.2 mV (regulator bench at 927614c) while the pass device is still far from triode. vref rises 1.2 mV from 1.20 to 1.26 V of vdd, which the divider makes about 75 mV per volt at vreg, because the bias cell's output current rises with vdd and the vgs of M4 follows it. At tt and slow the headroom holds with 14.1 and 16.8 mV.

Driver too strong at 125 C and light load
-----------------------------------------

At 125 C the driver M10 carries the 15 uA of band 0 with so little gate voltage that the amplifier's output falls to 0.16 V, where its NMOS mirror leaves saturation and its gain collapses. vreg then reads 0.955 V at 0.6 mA and 0.895 V at 4.5 mA at tt and 125 C (``--at temp=125`` at 927614c, where the sense input stands 19 mV off the reference at 0.6 mA), and the slow corner loses 14 mV between 0.6 and 2 mA the same way. A driver twice as long raised the output's level but cost load regulation and phase margin at the three corners, so M10 stays at 0.5 um and this is not fixed.
