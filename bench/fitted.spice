* oscillator and the divider's first three stages in one, as a phase integrator driven by the band's
* measured tuning curve. curve carries the oscillator frequency in GHz at the present vctrl; the settling
* run writes that source beside the instance. cycles counts periods of the last stage's clock, 1 V a
* period, and clkb falls at every whole volt, so the kit inverter after it gives a real rising edge there.
.subckt vco_divider_fit vdd vss vctrl clkb curve
gcycles vss cycles value={1p*1e9/8*v(curve)}
ccycles cycles vss 1p
bclkb clkb vss v=v(vdd)*0.5*(1 - tanh(100*sin(2*pi*v(cycles))))
.ends vco_divider_fit
