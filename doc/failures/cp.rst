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

With seven source and sink units (35 uA at tt) and the up source's overshoot, the model gave 4.20 MHz of bandwidth at the ff process with 125 C and 1.14 V, over the 4 MHz of the bandwidth row, and 46.7 deg of phase margin at slow. The pump was cut to six units (about 30 uA at tt), which kept the overshoot and its written reason above but took the loop gain back to what the filter was sized for. It has five units now, for the reason in the last section.

Sink above its replica at the hot crossing
------------------------------------------

At ff with 125 C and 1.14 V the down sink gave 48.2 to 48.7 uA against 47.1 to 47.5 uA from the up source, -3.27% over the control window against the plan's 3%. An operating point at 0.575 V put the source within 0.2% of three times its replica and the sink 2.1% above it, because the replica's cascode (M11) held only 76 mV from drain to source and had left saturation. Its drain sits at the gate of the low-voltage cascode diode (M12), which needs only 0.25 V of gate voltage on the fast process at 125 C, while M12's own drain sits at 0.18 V. Widening the triode devices under the cascode gates (M4 and M6) to lower vcn made it worse (-3.31 to -5.02% from 2 to 4 um), because the sink's cascode then lost headroom. Narrowing them (1.2 to 0.6 um) made it worse too (-3.53 to -6.19%), because M12's drain rose and took the rest of M11's drain voltage. M12 and M20 are now 3 um wide and 2 um long in place of 4 by 1 um. Their larger gate voltage keeps M11 saturated, and their gate area grows by half, which helps their matching. With the five-unit pump of the next section the worst crossing is -2.25% (ff_hot_low, doc/crossings.rst), and what remains is the sink's finite output resistance and the up source's headroom at the top of the window, both of which grow with out.

Loop gain over the bandwidth row with bcs passives at ss and 125 C
------------------------------------------------------------------

With six units and the sink above, the model gave 4.17 MHz of bandwidth at ss with 1.14 V, 125 C and bcs resistors and capacitors (ss_rc_bcs), over the bandwidth row's 4 MHz, with 45.9 deg of phase margin. The constant-gm cell's current goes as 1/R^2, so the bcs resistors give the pump 45 uA there, and near zero offset the detector and pump moved 100 uA-equivalent of charge per unit of offset, 2.2 times their DC current. Over the six crossings the bandwidth spanned 1.41 MHz (ss_cold) to 4.17 MHz, a ratio of 3.0 inside the row's ratio of 4, so the span was too high rather than too wide. Five source and sink units (about 25 uA at tt) scale it by 5/6, which puts its geometric middle near 2 MHz. The model then gave 1.18 MHz at ss_cold, 3.58 MHz with 50.5 deg at ss_rc_bcs, and 1.84, 2.43 and 1.50 MHz at tt, slow and fast. The phase margin at slow rose from 54.8 to 58.5 deg, and the jitter estimate at fast rose from 6.73 to 7.61 ps. These are single runs of the model bench at each corner with ``signoff sim``, outside CI, on the extracted vco and the schematic of every other block.
