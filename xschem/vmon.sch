v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vctrl}
C {opin.sym} -400 -320 0 0 {name=p5 lab=low}
C {opin.sym} -400 -300 0 0 {name=p6 lab=high}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter, static} 40 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter, static} 360 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ladder switch, wide so that it drops about 2 mV} 680 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vl}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R1 w=0.5e-6 l=106.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {with R3 and M4 places t87 at 0.87 V, shorter than for 0.85 V to raise the diode's current with its tap} 1000 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=vl}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=t87}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R2 w=0.5e-6 l=2.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 mV of hysteresis at 6 uA} 1320 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=t87}
C {lab_pin.sym} 1280 30 0 0 {name=l16 lab=t86}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R3 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {a larger share of the supply than for 0.85 V, which with the wider diode narrows the spread over the crossings} 1640 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=t86}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M4 l=4u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode at about 40 uA/sq, its vgs rises at ss and with heat, which holds t87 as vdd moves} 1960 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 -30 0 0 {name=l19 lab=x}
C {lab_pin.sym} 1900 0 0 0 {name=l20 lab=x}
C {lab_pin.sym} 1940 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {x to vss when off} 2280 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2260 -30 0 0 {name=l23 lab=x}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 2260 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R4 w=0.5e-6 l=735e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {low branch of 1.5 uA hung from t86, so the low taps share its correction, longer as t86 rose} 40 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 230 0 0 {name=l27 lab=t86}
C {lab_pin.sym} 0 290 0 0 {name=l28 lab=t31}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R5 w=0.5e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 mV of hysteresis at 1.5 uA} 360 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=t31}
C {lab_pin.sym} 320 290 0 0 {name=l30 lab=t30}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R6 w=0.5e-6 l=388.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {places t30 at 0.30 V} 680 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 230 0 0 {name=l31 lab=t30}
C {lab_pin.sym} 640 290 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=M6 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a fifth of the diode's current into the pmos line} 1000 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 230 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 940 260 0 0 {name=l34 lab=x}
C {lab_pin.sym} 980 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos line diode} 1320 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1260 260 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 1300 290 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 1300 260 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pb to vdd when off} 1640 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 260 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1620 290 0 0 {name=l43 lab=pb}
C {lab_pin.sym} 1620 260 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 260 0 0 {name=M9 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, a fifth of the diode's current} 1960 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 230 0 0 {name=l45 lab=th}
C {lab_pin.sym} 1900 260 0 0 {name=l46 lab=x}
C {lab_pin.sym} 1940 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1940 260 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 260 0 0 {name=M10 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twice the area of 0.5 um square for 1.4 times less offset, long rather than wide for less overlap on vctrl} 2280 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 2260 230 0 0 {name=l49 lab=ha}
C {lab_pin.sym} 2220 260 0 0 {name=l50 lab=vctrl}
C {lab_pin.sym} 2260 290 0 0 {name=l51 lab=th}
C {lab_pin.sym} 2260 260 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M11 l=1u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M10} 40 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 490 0 0 {name=l53 lab=hb}
C {lab_pin.sym} -20 520 0 0 {name=l54 lab=rh}
C {lab_pin.sym} 20 550 0 0 {name=l55 lab=th}
C {lab_pin.sym} 20 520 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=M12 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode load of gain near 1, so ha moves little and M10 kicks little back, square so that ha sits high enough to keep M10 saturated up to 0.95 V at ff, 125 C and 1.14 V, 16 um2 for its match} 360 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 490 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 300 520 0 0 {name=l58 lab=ha}
C {lab_pin.sym} 340 550 0 0 {name=l59 lab=ha}
C {lab_pin.sym} 340 520 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=M13 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M12} 680 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 490 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 620 520 0 0 {name=l62 lab=hb}
C {lab_pin.sym} 660 550 0 0 {name=l63 lab=hb}
C {lab_pin.sym} 660 520 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=M14 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M12, long for its match} 1000 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 490 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 940 520 0 0 {name=l66 lab=ha}
C {lab_pin.sym} 980 550 0 0 {name=l67 lab=hx}
C {lab_pin.sym} 980 520 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=M15 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M13} 1320 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 490 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1260 520 0 0 {name=l70 lab=hb}
C {lab_pin.sym} 1300 550 0 0 {name=l71 lab=hy}
C {lab_pin.sym} 1300 520 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=M16 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror diode, long for gain, 16 um2 so that the mirror adds 1.3 mV of offset, not 2.6} 1640 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 490 0 0 {name=l73 lab=hy}
C {lab_pin.sym} 1580 520 0 0 {name=l74 lab=hy}
C {lab_pin.sym} 1620 550 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=M17 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M16} 1960 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 490 0 0 {name=l77 lab=hx}
C {lab_pin.sym} 1900 520 0 0 {name=l78 lab=hy}
C {lab_pin.sym} 1940 550 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1940 520 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 520 0 0 {name=M18 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, so that its crowbar stays under 1 uA} 2280 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 2260 490 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2220 520 0 0 {name=l82 lab=hx}
C {lab_pin.sym} 2260 550 0 0 {name=l83 lab=hxb}
C {lab_pin.sym} 2260 520 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M19 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long, so that its crowbar stays under 1 uA} 40 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 750 0 0 {name=l85 lab=hxb}
C {lab_pin.sym} -20 780 0 0 {name=l86 lab=hx}
C {lab_pin.sym} 20 810 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=M20 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output nor, high held low while en is low} 360 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 750 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 300 780 0 0 {name=l90 lab=enb}
C {lab_pin.sym} 340 810 0 0 {name=l91 lab=hn}
C {lab_pin.sym} 340 780 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=M21 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output nor, series with M20} 680 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 750 0 0 {name=l93 lab=hn}
C {lab_pin.sym} 620 780 0 0 {name=l94 lab=hxb}
C {lab_pin.sym} 660 810 0 0 {name=l95 lab=high}
C {lab_pin.sym} 660 780 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=M22 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output nor} 1000 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 750 0 0 {name=l97 lab=high}
C {lab_pin.sym} 940 780 0 0 {name=l98 lab=hxb}
C {lab_pin.sym} 980 810 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 980 780 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output nor, enable leg} 1320 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 750 0 0 {name=l101 lab=high}
C {lab_pin.sym} 1260 780 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 1300 810 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1300 780 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hx to vss when off} 1640 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 750 0 0 {name=l105 lab=hx}
C {lab_pin.sym} 1580 780 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 1620 810 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 780 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives M28 in antiphase to M27} 1960 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 750 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1900 780 0 0 {name=l110 lab=high}
C {lab_pin.sym} 1940 810 0 0 {name=l111 lab=highb}
C {lab_pin.sym} 1940 780 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 780 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives M28 in antiphase to M27} 2280 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 2260 750 0 0 {name=l113 lab=highb}
C {lab_pin.sym} 2220 780 0 0 {name=l114 lab=high}
C {lab_pin.sym} 2260 810 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2260 780 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum size, its charge on rh cancels that of M28} 40 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1010 0 0 {name=l117 lab=t87}
C {lab_pin.sym} -20 1040 0 0 {name=l118 lab=high}
C {lab_pin.sym} 20 1070 0 0 {name=l119 lab=rh}
C {lab_pin.sym} 20 1040 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M27} 360 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1010 0 0 {name=l121 lab=t86}
C {lab_pin.sym} 300 1040 0 0 {name=l122 lab=highb}
C {lab_pin.sym} 340 1070 0 0 {name=l123 lab=rh}
C {lab_pin.sym} 340 1040 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=M29 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, copy of M7} 680 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 1010 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 620 1040 0 0 {name=l126 lab=pb}
C {lab_pin.sym} 660 1070 0 0 {name=l127 lab=tl}
C {lab_pin.sym} 660 1040 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1040 0 0 {name=M30 l=0.6u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {area of 0.5 um square, narrower for less overlap on vctrl} 1000 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1010 0 0 {name=l129 lab=tl}
C {lab_pin.sym} 940 1040 0 0 {name=l130 lab=vctrl}
C {lab_pin.sym} 980 1070 0 0 {name=l131 lab=la}
C {lab_pin.sym} 980 1040 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1040 0 0 {name=M31 l=0.6u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M30} 1320 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 1010 0 0 {name=l133 lab=tl}
C {lab_pin.sym} 1260 1040 0 0 {name=l134 lab=rl}
C {lab_pin.sym} 1300 1070 0 0 {name=l135 lab=lb}
C {lab_pin.sym} 1300 1040 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=M32 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode load of gain near 1, so la moves little and M30 kicks little back, 8 um2 for its match} 1640 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1010 0 0 {name=l137 lab=la}
C {lab_pin.sym} 1580 1040 0 0 {name=l138 lab=la}
C {lab_pin.sym} 1620 1070 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1620 1040 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1040 0 0 {name=M33 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M32} 1960 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 1010 0 0 {name=l141 lab=lb}
C {lab_pin.sym} 1900 1040 0 0 {name=l142 lab=lb}
C {lab_pin.sym} 1940 1070 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1940 1040 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1040 0 0 {name=M34 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of M33, long for its match} 2280 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 2260 1010 0 0 {name=l145 lab=lx}
C {lab_pin.sym} 2220 1040 0 0 {name=l146 lab=lb}
C {lab_pin.sym} 2260 1070 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2260 1040 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M35 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of M32} 40 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1270 0 0 {name=l149 lab=ly}
C {lab_pin.sym} -20 1300 0 0 {name=l150 lab=la}
C {lab_pin.sym} 20 1330 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1300 0 0 {name=M36 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode, long for gain, 16 um2 for its match} 360 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1270 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 300 1300 0 0 {name=l154 lab=ly}
C {lab_pin.sym} 340 1330 0 0 {name=l155 lab=ly}
C {lab_pin.sym} 340 1300 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1300 0 0 {name=M37 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M36} 680 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 1270 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 620 1300 0 0 {name=l158 lab=ly}
C {lab_pin.sym} 660 1330 0 0 {name=l159 lab=lx}
C {lab_pin.sym} 660 1300 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=M38 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, so that its crowbar stays under 1 uA} 1000 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1270 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 940 1300 0 0 {name=l162 lab=lx}
C {lab_pin.sym} 980 1330 0 0 {name=l163 lab=lxb}
C {lab_pin.sym} 980 1300 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1300 0 0 {name=M39 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long, so that its crowbar stays under 1 uA} 1320 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 1270 0 0 {name=l165 lab=lxb}
C {lab_pin.sym} 1260 1300 0 0 {name=l166 lab=lx}
C {lab_pin.sym} 1300 1330 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1300 1300 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=M40 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output nor, low held low while en is low} 1640 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1270 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1580 1300 0 0 {name=l170 lab=enb}
C {lab_pin.sym} 1620 1330 0 0 {name=l171 lab=ln}
C {lab_pin.sym} 1620 1300 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1300 0 0 {name=M41 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output nor, series with M40} 1960 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 1270 0 0 {name=l173 lab=ln}
C {lab_pin.sym} 1900 1300 0 0 {name=l174 lab=lxb}
C {lab_pin.sym} 1940 1330 0 0 {name=l175 lab=low}
C {lab_pin.sym} 1940 1300 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1300 0 0 {name=M42 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output nor} 2280 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2260 1270 0 0 {name=l177 lab=low}
C {lab_pin.sym} 2220 1300 0 0 {name=l178 lab=lxb}
C {lab_pin.sym} 2260 1330 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 2260 1300 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output nor, enable leg} 40 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1530 0 0 {name=l181 lab=low}
C {lab_pin.sym} -20 1560 0 0 {name=l182 lab=enb}
C {lab_pin.sym} 20 1590 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1560 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lx to vss when off} 360 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1530 0 0 {name=l185 lab=lx}
C {lab_pin.sym} 300 1560 0 0 {name=l186 lab=enb}
C {lab_pin.sym} 340 1590 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 340 1560 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1560 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives M47 in antiphase to M48} 680 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 1530 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 620 1560 0 0 {name=l190 lab=low}
C {lab_pin.sym} 660 1590 0 0 {name=l191 lab=lowb}
C {lab_pin.sym} 660 1560 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1560 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives M47 in antiphase to M48} 1000 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1530 0 0 {name=l193 lab=lowb}
C {lab_pin.sym} 940 1560 0 0 {name=l194 lab=low}
C {lab_pin.sym} 980 1590 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 980 1560 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1560 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum size, its charge on rl cancels that of M48} 1320 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 1530 0 0 {name=l197 lab=rl}
C {lab_pin.sym} 1260 1560 0 0 {name=l198 lab=lowb}
C {lab_pin.sym} 1300 1590 0 0 {name=l199 lab=t30}
C {lab_pin.sym} 1300 1560 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=M48 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M47} 1640 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1530 0 0 {name=l201 lab=rl}
C {lab_pin.sym} 1580 1560 0 0 {name=l202 lab=low}
C {lab_pin.sym} 1620 1590 0 0 {name=l203 lab=t31}
C {lab_pin.sym} 1620 1560 0 0 {name=l204 lab=vss}
C {capa.sym} 1920 1560 0 0 {name=Cw_vctrl m=1 value=1.5f footprint=1206 device="ceramic capacitor"}
T {15 um of metal1/2} 1960 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 1530 0 0 {name=l205 lab=vctrl}
C {lab_pin.sym} 1920 1590 0 0 {name=l206 lab=vss}
C {capa.sym} 2240 1560 0 0 {name=Cw_en m=1 value=3.0f footprint=1206 device="ceramic capacitor"}
T {30 um of metal1/2} 2280 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 2240 1530 0 0 {name=l207 lab=en}
C {lab_pin.sym} 2240 1590 0 0 {name=l208 lab=vss}
C {capa.sym} 0 1820 0 0 {name=Cw_enb m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
T {40 um of metal1/2} 40 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1790 0 0 {name=l209 lab=enb}
C {lab_pin.sym} 0 1850 0 0 {name=l210 lab=vss}
C {capa.sym} 320 1820 0 0 {name=Cw_vl m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
T {20 um of metal1/2} 360 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1790 0 0 {name=l211 lab=vl}
C {lab_pin.sym} 320 1850 0 0 {name=l212 lab=vss}
C {capa.sym} 640 1820 0 0 {name=Cw_t87 m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
T {20 um of metal1/2} 680 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 1790 0 0 {name=l213 lab=t87}
C {lab_pin.sym} 640 1850 0 0 {name=l214 lab=vss}
C {capa.sym} 960 1820 0 0 {name=Cw_t86 m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
T {20 um of metal1/2} 1000 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 1790 0 0 {name=l215 lab=t86}
C {lab_pin.sym} 960 1850 0 0 {name=l216 lab=vss}
C {capa.sym} 1280 1820 0 0 {name=Cw_x m=1 value=3.0f footprint=1206 device="ceramic capacitor"}
T {30 um of metal1/2} 1320 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1790 0 0 {name=l217 lab=x}
C {lab_pin.sym} 1280 1850 0 0 {name=l218 lab=vss}
C {capa.sym} 1600 1820 0 0 {name=Cw_t31 m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
T {20 um of metal1/2} 1640 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1790 0 0 {name=l219 lab=t31}
C {lab_pin.sym} 1600 1850 0 0 {name=l220 lab=vss}
C {capa.sym} 1920 1820 0 0 {name=Cw_t30 m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 1960 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 1790 0 0 {name=l221 lab=t30}
C {lab_pin.sym} 1920 1850 0 0 {name=l222 lab=vss}
C {capa.sym} 2240 1820 0 0 {name=Cw_pb m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
T {20 um of metal1/2} 2280 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 2240 1790 0 0 {name=l223 lab=pb}
C {lab_pin.sym} 2240 1850 0 0 {name=l224 lab=vss}
C {capa.sym} 0 2080 0 0 {name=Cw_th m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
T {5 um of metal1/2} 40 2020 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2050 0 0 {name=l225 lab=th}
C {lab_pin.sym} 0 2110 0 0 {name=l226 lab=vss}
C {capa.sym} 320 2080 0 0 {name=Cw_ha m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 360 2020 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2050 0 0 {name=l227 lab=ha}
C {lab_pin.sym} 320 2110 0 0 {name=l228 lab=vss}
C {capa.sym} 640 2080 0 0 {name=Cw_hb m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 680 2020 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 2050 0 0 {name=l229 lab=hb}
C {lab_pin.sym} 640 2110 0 0 {name=l230 lab=vss}
C {capa.sym} 960 2080 0 0 {name=Cw_hx m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 1000 2020 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 2050 0 0 {name=l231 lab=hx}
C {lab_pin.sym} 960 2110 0 0 {name=l232 lab=vss}
C {capa.sym} 1280 2080 0 0 {name=Cw_hy m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 1320 2020 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 2050 0 0 {name=l233 lab=hy}
C {lab_pin.sym} 1280 2110 0 0 {name=l234 lab=vss}
C {capa.sym} 1600 2080 0 0 {name=Cw_hxb m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
T {5 um of metal1/2} 1640 2020 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 2050 0 0 {name=l235 lab=hxb}
C {lab_pin.sym} 1600 2110 0 0 {name=l236 lab=vss}
C {capa.sym} 1920 2080 0 0 {name=Cw_hn m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
T {5 um of metal1/2} 1960 2020 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 2050 0 0 {name=l237 lab=hn}
C {lab_pin.sym} 1920 2110 0 0 {name=l238 lab=vss}
C {capa.sym} 2240 2080 0 0 {name=Cw_high m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 2280 2020 0 0 0.15 0.15 {}
C {lab_pin.sym} 2240 2050 0 0 {name=l239 lab=high}
C {lab_pin.sym} 2240 2110 0 0 {name=l240 lab=vss}
C {capa.sym} 0 2340 0 0 {name=Cw_highb m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
T {5 um of metal1/2} 40 2280 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2310 0 0 {name=l241 lab=highb}
C {lab_pin.sym} 0 2370 0 0 {name=l242 lab=vss}
C {capa.sym} 320 2340 0 0 {name=Cw_rh m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 360 2280 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2310 0 0 {name=l243 lab=rh}
C {lab_pin.sym} 320 2370 0 0 {name=l244 lab=vss}
C {capa.sym} 640 2340 0 0 {name=Cw_tl m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
T {5 um of metal1/2} 680 2280 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 2310 0 0 {name=l245 lab=tl}
C {lab_pin.sym} 640 2370 0 0 {name=l246 lab=vss}
C {capa.sym} 960 2340 0 0 {name=Cw_la m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 1000 2280 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 2310 0 0 {name=l247 lab=la}
C {lab_pin.sym} 960 2370 0 0 {name=l248 lab=vss}
C {capa.sym} 1280 2340 0 0 {name=Cw_lb m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 1320 2280 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 2310 0 0 {name=l249 lab=lb}
C {lab_pin.sym} 1280 2370 0 0 {name=l250 lab=vss}
C {capa.sym} 1600 2340 0 0 {name=Cw_lx m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 1640 2280 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 2310 0 0 {name=l251 lab=lx}
C {lab_pin.sym} 1600 2370 0 0 {name=l252 lab=vss}
C {capa.sym} 1920 2340 0 0 {name=Cw_ly m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 1960 2280 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 2310 0 0 {name=l253 lab=ly}
C {lab_pin.sym} 1920 2370 0 0 {name=l254 lab=vss}
C {capa.sym} 2240 2340 0 0 {name=Cw_lxb m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
T {5 um of metal1/2} 2280 2280 0 0 0.15 0.15 {}
C {lab_pin.sym} 2240 2310 0 0 {name=l255 lab=lxb}
C {lab_pin.sym} 2240 2370 0 0 {name=l256 lab=vss}
C {capa.sym} 0 2600 0 0 {name=Cw_ln m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
T {5 um of metal1/2} 40 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2570 0 0 {name=l257 lab=ln}
C {lab_pin.sym} 0 2630 0 0 {name=l258 lab=vss}
C {capa.sym} 320 2600 0 0 {name=Cw_low m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 360 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2570 0 0 {name=l259 lab=low}
C {lab_pin.sym} 320 2630 0 0 {name=l260 lab=vss}
C {capa.sym} 640 2600 0 0 {name=Cw_lowb m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
T {5 um of metal1/2} 680 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 2570 0 0 {name=l261 lab=lowb}
C {lab_pin.sym} 640 2630 0 0 {name=l262 lab=vss}
C {capa.sym} 960 2600 0 0 {name=Cw_rl m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 1000 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 2570 0 0 {name=l263 lab=rl}
C {lab_pin.sym} 960 2630 0 0 {name=l264 lab=vss}
