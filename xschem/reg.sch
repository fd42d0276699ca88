v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {ib diode, short enough that ib stays near 0.6 V at slow, where the bias cell's mirror needs headroom, and long for matching} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {en low turns every copy of ib off} 360 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R1 w=0.5e-6 l=1000e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=nref}
T {reference divider from vdd; R9 over R1 sets vreg at 0.875 of vdd at dc, high enough for band 15 at slow, the same at every process and temperature} 1000 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R9 w=0.5e-6 l=328e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=nref}
C {lab_pin.sym} 1280 30 0 0 {name=l16 lab=vss}
T {reference divider to vss, about 1 uA through both, on while en is low so the filter is settled before en} 1320 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2 w=0.5e-6 l=2000e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l19 lab=nref}
C {lab_pin.sym} 1600 30 0 0 {name=l20 lab=vref}
T {with C1 about 20 kHz, so vdd's ripple stops here and only its slow drift reaches vreg} 1640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l21 lab=vref}
C {lab_pin.sym} 0 290 0 0 {name=l22 lab=vss}
T {reference filter, 7.4 pF} 40 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M5 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 300 260 0 0 {name=l24 lab=ib}
C {lab_pin.sym} 340 290 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 340 260 0 0 {name=l26 lab=vdd}
T {tail, one copy of ib} 360 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=M6 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 620 260 0 0 {name=l28 lab=vref}
C {lab_pin.sym} 660 290 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 660 260 0 0 {name=l30 lab=vdd}
T {input pair, pmos for the 0.29 V reference} 680 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=M7 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 940 260 0 0 {name=l32 lab=fbn}
C {lab_pin.sym} 980 290 0 0 {name=l33 lab=o}
C {lab_pin.sym} 980 260 0 0 {name=l34 lab=vdd}
T {input pair, area for about 1 mV of offset} 1000 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=M8 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l35 lab=d1}
C {lab_pin.sym} 1260 260 0 0 {name=l36 lab=d1}
C {lab_pin.sym} 1300 290 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l38 lab=vss}
T {mirror load, ground-referenced so o carries no vdd} 1320 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M9 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l39 lab=o}
C {lab_pin.sym} 1580 260 0 0 {name=l40 lab=d1}
C {lab_pin.sym} 1620 290 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l42 lab=vss}
T {mirror load} 1640 200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R3 w=0.5e-6 l=300e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l43 lab=vreg}
C {lab_pin.sym} 0 550 0 0 {name=l44 lab=fbn}
T {sense divider, about 3.7 uA} 40 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 520 0 0 {name=R4 w=0.5e-6 l=116.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 490 0 0 {name=l45 lab=fbn}
C {lab_pin.sym} 320 550 0 0 {name=l46 lab=vss}
T {sense divider, vreg = 3.58 vref, centred over the corners} 360 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 520 0 0 {name=R5 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 490 0 0 {name=l47 lab=o}
C {lab_pin.sym} 640 550 0 0 {name=l48 lab=z}
T {lag zero near 1.5 MHz, sets the gain at the crossover} 680 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 520 0 0 {name=C2 model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 490 0 0 {name=l49 lab=z}
C {lab_pin.sym} 960 550 0 0 {name=l50 lab=vss}
T {lag capacitor, dc gain for load regulation} 1000 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=M10 l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l51 lab=g}
C {lab_pin.sym} 1260 520 0 0 {name=l52 lab=o}
C {lab_pin.sym} 1300 550 0 0 {name=l53 lab=sr}
C {lab_pin.sym} 1300 520 0 0 {name=l54 lab=vss}
T {gate driver, sinks 1/40 of the load, small so that o carries little capacitance} 1320 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=M11 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l55 lab=sd}
C {lab_pin.sym} 1580 520 0 0 {name=l56 lab=en}
C {lab_pin.sym} 1620 550 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=l58 lab=vss}
T {driver off with en low} 1640 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M12 l=0.26u w=90u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l60 lab=g}
C {lab_pin.sym} 20 810 0 0 {name=l61 lab=g}
C {lab_pin.sym} 20 780 0 0 {name=l62 lab=vdd}
T {gate diode, 1/40 of M14, holds g on vdd} 40 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 300 780 0 0 {name=l64 lab=en}
C {lab_pin.sym} 340 810 0 0 {name=l65 lab=g}
C {lab_pin.sym} 340 780 0 0 {name=l66 lab=vdd}
T {pass device off with en low} 360 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=M14 l=0.26u w=3600u ng=360 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 780 0 0 {name=l68 lab=g}
C {lab_pin.sym} 660 810 0 0 {name=l69 lab=vreg}
C {lab_pin.sym} 660 780 0 0 {name=l70 lab=vdd}
T {pass device, 10 um fingers at twice the minimum length; 3600 um so that band 15 at slow keeps vreg at 0.875 of 1.14 V} 680 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 780 0 0 {name=C3 model=cap_cmim w=258e-6 l=258e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 750 0 0 {name=l71 lab=vreg}
C {lab_pin.sym} 960 810 0 0 {name=l72 lab=vss}
T {decoupling, 100 pF} 1000 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1280 780 0 0 {name=C4 model=cap_cmim w=258e-6 l=258e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l73 lab=vreg}
C {lab_pin.sym} 1280 810 0 0 {name=l74 lab=vss}
T {decoupling, 100 pF} 1320 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 780 0 0 {name=C5 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 750 0 0 {name=l105 lab=vreg}
C {lab_pin.sym} 1600 810 0 0 {name=l106 lab=fbn}
T {lead across R3, zero below the crossover for phase margin} 1640 720 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1920 520 0 0 {name=R7 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 490 0 0 {name=l107 lab=sr}
C {lab_pin.sym} 1920 550 0 0 {name=l108 lab=sd}
T {degeneration, holds the driver's gm near 1/R7 at the largest current for the phase margin} 1960 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1920 780 0 0 {name=C6 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 750 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1920 810 0 0 {name=l110 lab=fbn}
T {vdd fed forward to the sense node, so the loop takes back the pass device's feedthrough; at 3.5 um it stops short of overcorrecting 15.6 MHz} 1960 720 0 0 0.15 0.15 {}
C {capa.sym} 0 1040 0 0 {name=Cw_vdd m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1010 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 0 1070 0 0 {name=l76 lab=vss}
T {100 um of metal} 40 990 0 0 0.15 0.15 {}
C {capa.sym} 320 1040 0 0 {name=Cw_en m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1010 0 0 {name=l77 lab=en}
C {lab_pin.sym} 320 1070 0 0 {name=l78 lab=vss}
T {30 um of metal} 360 990 0 0 0.15 0.15 {}
C {capa.sym} 640 1040 0 0 {name=Cw_ib m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1010 0 0 {name=l79 lab=ib}
C {lab_pin.sym} 640 1070 0 0 {name=l80 lab=vss}
T {30 um of metal} 680 990 0 0 0.15 0.15 {}
C {capa.sym} 960 1040 0 0 {name=Cw_nref m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 1010 0 0 {name=l81 lab=nref}
C {lab_pin.sym} 960 1070 0 0 {name=l82 lab=vss}
T {10 um of metal} 1000 990 0 0 0.15 0.15 {}
C {capa.sym} 1600 1040 0 0 {name=Cw_vref m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1010 0 0 {name=l85 lab=vref}
C {lab_pin.sym} 1600 1070 0 0 {name=l86 lab=vss}
T {20 um of metal} 1640 990 0 0 0.15 0.15 {}
C {capa.sym} 0 1240 0 0 {name=Cw_tail m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1210 0 0 {name=l87 lab=tail}
C {lab_pin.sym} 0 1270 0 0 {name=l88 lab=vss}
T {10 um of metal} 40 1190 0 0 0.15 0.15 {}
C {capa.sym} 320 1240 0 0 {name=Cw_d1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1210 0 0 {name=l89 lab=d1}
C {lab_pin.sym} 320 1270 0 0 {name=l90 lab=vss}
T {10 um of metal} 360 1190 0 0 0.15 0.15 {}
C {capa.sym} 640 1240 0 0 {name=Cw_o m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1210 0 0 {name=l91 lab=o}
C {lab_pin.sym} 640 1270 0 0 {name=l92 lab=vss}
T {20 um of metal} 680 1190 0 0 0.15 0.15 {}
C {capa.sym} 960 1240 0 0 {name=Cw_fbn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 1210 0 0 {name=l93 lab=fbn}
C {lab_pin.sym} 960 1270 0 0 {name=l94 lab=vss}
T {20 um of metal} 1000 1190 0 0 0.15 0.15 {}
C {capa.sym} 1280 1240 0 0 {name=Cw_z m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1280 1210 0 0 {name=l95 lab=z}
C {lab_pin.sym} 1280 1270 0 0 {name=l96 lab=vss}
T {20 um of metal} 1320 1190 0 0 0.15 0.15 {}
C {capa.sym} 1600 1240 0 0 {name=Cw_sd m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1210 0 0 {name=l97 lab=sd}
C {lab_pin.sym} 1600 1270 0 0 {name=l98 lab=vss}
T {10 um of metal} 1640 1190 0 0 0.15 0.15 {}
C {capa.sym} 0 1440 0 0 {name=Cw_g m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1410 0 0 {name=l99 lab=g}
C {lab_pin.sym} 0 1470 0 0 {name=l100 lab=vss}
T {gate line along the pass device} 40 1390 0 0 0.15 0.15 {}
C {capa.sym} 320 1440 0 0 {name=Cw_vreg m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1410 0 0 {name=l101 lab=vreg}
C {lab_pin.sym} 320 1470 0 0 {name=l102 lab=vss}
T {300 um of wide metal} 360 1390 0 0 0.15 0.15 {}
