Bias cell design failures
=========================

Output current moved with the consumer voltage
----------------------------------------------

With simple NMOS mirror outputs of 2 um length, ib_vco changed by 8% between 0.45 and 0.80 V at tt, and by 6% with 6 um length. The short-channel output conductance of the mirror devices and the different drain voltage of the core diode caused it. Every output was given a cascode, and the core diode M9 got the same cascode (M8) so that it sees the outputs' drain voltage. The cascode gate nc comes from a 5 uA branch into a long diode (M12). The current now moves by less than 1% from 0.45 to 0.80 V at every corner.

Cascode gate set too low
------------------------

A wide cascode-bias diode (2 um by 3 um) put nc near 0.54 V, which drove M9 into triode and doubled the core current. M12 was narrowed to 0.8 um by 4 um so that M9 keeps about 0.15 to 0.3 V across it at every corner.

Output noise above the estimate
-------------------------------

The first core gave 9.1 pA/sqrt(Hz) at 1 MHz into a PMOS diode load at tt, against an estimate of 6 pA/sqrt(Hz). The PMOS mirror M6 and M7 was in weak inversion, and the beta multiplier's positive loop amplifies its noise about threefold. Source degeneration of about 8 kOhm (R2, R3, and four times that for M11) cut the total to 6.1 pA/sqrt(Hz) at 1 MHz, where the core diode M9 and R1 now dominate.
