Unity-gain buffer design failures
=================================

Wide output device outside the model range
------------------------------------------

The output PMOS M9 was first drawn as one finger of 24 um and then 60 um. At the slow corner a single 60 um finger needed 0.70 V of gate drive for 60 uA, against 0.45 V for twelve 5 um devices at the same current density. The first stage output then fell to 0.43 V and pushed the input pair into triode, so the offset reached -23 mV with 24 um and -110 mV with 60 um at in = 0.80 V. M9 is now twelve copies of the 5 um load device M8 (m=12), and every wide device in the buffer and the pump keeps its fingers at 10 um or less. The offset is now below 1 mV over the window at every corner.
