* teamclock top cell
.subckt pll vdd vss ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 fb band3 band2 band1 band0 cp_en preset bias_en low high
* the bias cell's regulator leg (ib_reg) is tied to vss, so it carries no current, until the ring moves onto reg
xbias vdd vss bias_en ib_vco ib_cp ib_ugb vss bias
xvco vdd vss vctrl ib_vco band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 tap preset vco
xdivider vdd vss tap fb divider
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss ib_cp up upb dn dnb cp_en vctrl dump cp
xugb vdd vss ib_ugb vctrl dump ugb
xlpf vdd vss vctrl preset lpf
xvmon vdd vss bias_en vctrl low high vmon

* wire loads between blocks
* bias lines run about 100 um, detector outputs and vctrl about 50 um, tap and fb about 80 um, low and high
* to the logic about 100 um
cw_ib_vco ib_vco vss 10f
cw_ib_cp ib_cp vss 10f
cw_ib_ugb ib_ugb vss 10f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vctrl vctrl vss 6f
cw_dump dump vss 6f
cw_tap tap vss 8f
cw_fb fb vss 8f
cw_low low vss 10f
cw_high high vss 10f
.ends pll
