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
