* oscillator and divide-by-16 in one, as a phase integrator driven by the band's measured tuning curve
* curve carries the oscillator frequency in GHz at the present vctrl; the settling run writes that
* source beside the instance. cycles counts fb periods, 1 V a period, so fb rises at every whole volt.
.subckt vco_divider_fit vdd vss vctrl fb curve
gcycles vss cycles value={1p*1e9/16*v(curve)}
ccycles cycles vss 1p
bfb fb vss v=v(vdd)*0.5*(1 + tanh(100*sin(2*pi*v(cycles))))
.ends vco_divider_fit
