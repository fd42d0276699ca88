* behavioural stand-ins for the leaf cells, with the leaves' ports
* they close the loop before the transistor cells exist and never enter the ip

.subckt bias vdd vss en ib_vco ib_cp ib_ugb ib_reg
gvco ib_vco vss value={20u*(v(en) > 0.6)}
gcp ib_cp vss value={10u*(v(en) > 0.6)}
gugb ib_ugb vss value={10u*(v(en) > 0.6)}
greg ib_reg vss value={10u*(v(en) > 0.6)}
.ends bias

* quadrature oscillator held at unit amplitude, f = (6 + band) * g(vctrl)
.subckt vco vdd vss vctrl ib band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 tap preset
bband band 0 v = (v(band0) > 0.6) + 2*(v(band1) > 0.6) + 4*(v(band2) > 0.6) + 8*(v(band3) > 0.6)
bomega omega 0 v = 2*pi*(6 + v(band))*29.0e6*(1 + 0.667*(v(vctrl) - 0.35))*1e-9
cx x 0 1p
cy y 0 1p
gx 0 x value={1p*1e9*(-v(omega)*v(y) + 0.1*(1 - v(x)*v(x) - v(y)*v(y))*v(x))}
gy 0 y value={1p*1e9*(v(omega)*v(x) + 0.1*(1 - v(x)*v(x) - v(y)*v(y))*v(y))}
bp0 ph0 vss v = v(vdd)*0.5*(1 + tanh(8*(v(y)*cos(0*pi/5) - v(x)*sin(0*pi/5))))
bp1 ph1 vss v = v(vdd)*0.5*(1 + tanh(8*(v(y)*cos(-1*pi/5) - v(x)*sin(-1*pi/5))))
bp2 ph2 vss v = v(vdd)*0.5*(1 + tanh(8*(v(y)*cos(-2*pi/5) - v(x)*sin(-2*pi/5))))
bp3 ph3 vss v = v(vdd)*0.5*(1 + tanh(8*(v(y)*cos(-3*pi/5) - v(x)*sin(-3*pi/5))))
bp4 ph4 vss v = v(vdd)*0.5*(1 + tanh(8*(v(y)*cos(-4*pi/5) - v(x)*sin(-4*pi/5))))
bp5 ph5 vss v = v(vdd)*0.5*(1 + tanh(8*(v(y)*cos(-5*pi/5) - v(x)*sin(-5*pi/5))))
bp6 ph6 vss v = v(vdd)*0.5*(1 + tanh(8*(v(y)*cos(-6*pi/5) - v(x)*sin(-6*pi/5))))
bp7 ph7 vss v = v(vdd)*0.5*(1 + tanh(8*(v(y)*cos(-7*pi/5) - v(x)*sin(-7*pi/5))))
bp8 ph8 vss v = v(vdd)*0.5*(1 + tanh(8*(v(y)*cos(-8*pi/5) - v(x)*sin(-8*pi/5))))
bp9 ph9 vss v = v(vdd)*0.5*(1 + tanh(8*(v(y)*cos(-9*pi/5) - v(x)*sin(-9*pi/5))))
btap tap vss v = v(vdd)*0.5*(1 + tanh(8*v(y)))
.ends vco

.model standin_adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model standin_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model standin_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model standin_and d_and(rise_delay=150p fall_delay=20p)
.model standin_inv d_inverter(rise_delay=1p fall_delay=1p)

.subckt div2 vdd vss clk q qb
aclk [clk] [dclk] standin_adc
aff dqb dclk null null dq dqb standin_dff
aout [dq dqb] [q qb] standin_dac
.ends div2

.subckt pfd vdd vss ref fb up upb dn dnb
ain [ref fb] [dref dfb] standin_adc
aone one pullup
.model pullup d_pullup(load=1p)
aup one dref null reset dup dupb standin_dff
adn one dfb null reset ddn ddnb standin_dff
areset [dup ddn] reset standin_and
aout [dup dupb ddn ddnb] [up upb dn dnb] standin_dac
.ends pfd

.subckt cp vdd vss ib up upb dn dnb en out dump
gpump 0 out value={35u*(v(en) > 0.6)*(0.5*(1 + tanh(20*(v(up) - 0.6))) - 0.5*(1 + tanh(20*(v(dn) - 0.6))))}
.ends cp

.subckt ugb vdd vss ib in out
efollow drive vss in vss 1
rout drive out 100
.ends ugb

.subckt lpf vdd vss vctrl preset
rzero vctrl c1 20k
cone c1 vss 24p
ctwo vctrl vss 0.5p
epreset third vss vdd vss 0.3333
spreset third vctrl preset vss standin_switch
.model standin_switch sw(vt=0.6 vh=0.05 ron=1k roff=1e12)
.ends lpf
