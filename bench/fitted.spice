* oscillator and divide-by-16 in one, fitted to a corner's own vco runs: f = f0 + kvco (vctrl - v0);
* a quadrature oscillator at f / 16 gives fb directly, so no ring-speed signal is simulated
.subckt vco_divider_fit vdd vss vctrl fb params: f0=500e6 v0=0.55 kvco=300e6
bomega omega 0 v = 2*pi*({f0} + {kvco}*(v(vctrl) - {v0}))/16*1e-9
cx x 0 1p
cy y 0 1p
gx 0 x value={1p*1e9*(-v(omega)*v(y) + 0.01*(1 - v(x)*v(x) - v(y)*v(y))*v(x))}
gy 0 y value={1p*1e9*(v(omega)*v(x) + 0.01*(1 - v(x)*v(x) - v(y)*v(y))*v(y))}
bfb fb vss v = v(vdd)*0.5*(1 + tanh(50*v(y)))
.ends vco_divider_fit
