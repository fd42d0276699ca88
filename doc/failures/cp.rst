Charge pump design failures
===========================

Pump current low at tt
----------------------

The first cut delivered 32.6 uA at tt instead of 35 uA. The ib diode M1 sits at about 0.5 V of source-drain voltage while the copies sit near 0.2 V behind their cascodes, and with a 0.5 um length the difference cost 7% of the current. Every PMOS mirror unit was lengthened to 1 um, and the copies (M2, M9, M13) were made 8.4 um wide against 8 um for M1. The pump now delivers 34.5 uA at tt.

Cascode gates did not track the corners
---------------------------------------

The cascode gates vcn and vcp first came from single long diodes. Their voltage moved differently from the cascodes over the corners, so at the slow corner only 50 mV was left across the sink cascode at out = 0.35 V, and the up/down mismatch reached 3.9% at 0.80 V. Each gate now comes from a stack of one cascode unit over a triode device of the same type (M3 and M4, M7 and M8), which keeps 0.13 to 0.2 V across the sink and the source at every corner. The mismatch is now at most 1.6% over the control window.

Net charge at lock
------------------

With a 0.25 um pull-down in the NOR that drives the down switch to out (M33), the down switch stayed on about 10 ps longer than the up switch. The pump then left -0.77 fC on the filter per reference cycle at zero phase error, a static phase offset of -22 ps at tt. M33 was widened to 0.8 um, which centres the offset between the corners. A short bench that integrated only 5 ns after the first pulse disagreed with the steady cycle by up to 0.4 fC, so the pump was tuned on whole 32 ns cycles after two cycles of settling.

Detector and pump gain above the DC current
-------------------------------------------

Near lock every up and down pulse lasts about one reset pulse (170 to 210 ps), and the up source has not settled by the time that reset ends it. At tt the current into the output overshoots to about 44 uA some 100 ps after the up switch turns on and rings for about 300 ps before it settles at 34.6 uA, so the current at the end of a short pulse, which sets the charge per unit of offset, lies above the DC value. Measured on the detector and pump together within 30 ps of zero offset, the gain is 45.1, 62.3 and 37.5 uA-equivalent at tt, slow and fast, against 34.6, 40.4 and 32.5 uA of DC up current (1.30, 1.54 and 1.15 times).

The overshoot is kept, because the model takes the measured charge curve at every corner instead of the DC current, and with it the bandwidth and phase margin rows hold at tt, slow and fast (3.73 MHz and 46.7 deg at slow, the tightest). The slow corner keeps only 1.7 deg of phase margin, so any change that raises the loop gain there must be checked on the model first. At the hot crossing (ff, 125 C, 1.14 V) the bandwidth row fails with the overshoot (4.20 MHz) and would hold with the DC current alone (3.33 MHz), so that crossing needs either a pump that settles inside the reset pulse or a lower pump current, as the Crossings section of the loop model reference sets out.

Loop gain over the bandwidth row at the hot crossing
----------------------------------------------------

With seven source and sink units (35 uA at tt) and the up source's overshoot, the model gave 4.20 MHz of bandwidth at the ff process with 125 C and 1.14 V, over the 4 MHz of the bandwidth row, and 46.7 deg of phase margin at slow. The pump now has six units (about 30 uA at tt), which keeps the overshoot and its written reason above but takes the loop gain back to what the filter was sized for. The model's bandwidth and phase margin after the change are in the loop model reference, at the corners and at both crossings.
