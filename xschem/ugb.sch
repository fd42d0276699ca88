v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=in}
C {opin.sym} -400 -320 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ib diode, long for a steady copy} 40 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M1, feeds the nmos unit} 360 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 340 30 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 340 0 0 0 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nmos unit of 10 uA, long for output resistance} 680 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 -30 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 660 30 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, one unit} 1000 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 -30 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 980 30 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M5 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low vgs lets in reach 0.35 V} 1320 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 1260 0 0 0 {name=l23 lab=out}
C {lab_pin.sym} 1300 30 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 1300 0 0 0 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M5} 1640 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l26 lab=stage}
C {lab_pin.sym} 1580 0 0 0 {name=l27 lab=in}
C {lab_pin.sym} 1620 30 0 0 {name=l28 lab=tail}
C {lab_pin.sym} 1620 0 0 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M7 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load, same unit as M9} 1960 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l31 lab=mirror}
C {lab_pin.sym} 1940 30 0 0 {name=l32 lab=mirror}
C {lab_pin.sym} 1940 0 0 0 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=M8 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M7} 2280 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2260 -30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l35 lab=mirror}
C {lab_pin.sym} 2260 30 0 0 {name=l36 lab=stage}
C {lab_pin.sym} 2260 0 0 0 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M9 l=0.5u w=5u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
T {twelve copies of M8 at 60 uA for no systematic offset} 40 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 230 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l39 lab=stage}
C {lab_pin.sym} 20 290 0 0 {name=l40 lab=out}
C {lab_pin.sym} 20 260 0 0 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M10 l=2u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
T {six units sink the 35 uA with margin} 360 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 230 0 0 {name=l42 lab=out}
C {lab_pin.sym} 300 260 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 340 290 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l45 lab=vss}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R1 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 4 kOhm, puts the zero in the left half plane} 680 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 230 0 0 {name=l46 lab=stage}
C {lab_pin.sym} 640 290 0 0 {name=l47 lab=comp}
C {sg13g2_pr/cap_cmim.sym} 960 260 0 0 {name=C1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
T {miller, with R1 keeps the step overshoot near 10% or less} 1000 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 230 0 0 {name=l48 lab=comp}
C {lab_pin.sym} 960 290 0 0 {name=l49 lab=out}
C {sg13g2_pr/cap_cmim.sym} 1280 260 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {holds dump through a 200 ps pulse} 1320 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 230 0 0 {name=l50 lab=out}
C {lab_pin.sym} 1280 290 0 0 {name=l51 lab=vss}
C {capa.sym} 1600 260 0 0 {name=Cw_ib m=1 value=3.0f footprint=1206 device="ceramic capacitor"}
T {30 um of metal1/2} 1640 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 230 0 0 {name=l52 lab=ib}
C {lab_pin.sym} 1600 290 0 0 {name=l53 lab=vss}
C {capa.sym} 1920 260 0 0 {name=Cw_in m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
T {40 um of metal1/2} 1960 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 230 0 0 {name=l54 lab=in}
C {lab_pin.sym} 1920 290 0 0 {name=l55 lab=vss}
C {capa.sym} 2240 260 0 0 {name=Cw_out m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
T {40 um of metal1/2} 2280 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 2240 230 0 0 {name=l56 lab=out}
C {lab_pin.sym} 2240 290 0 0 {name=l57 lab=vss}
C {capa.sym} 0 520 0 0 {name=Cw_vbn m=1 value=3.0f footprint=1206 device="ceramic capacitor"}
T {30 um of metal1/2} 40 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 490 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 0 550 0 0 {name=l59 lab=vss}
C {capa.sym} 320 520 0 0 {name=Cw_tail m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 360 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 490 0 0 {name=l60 lab=tail}
C {lab_pin.sym} 320 550 0 0 {name=l61 lab=vss}
C {capa.sym} 640 520 0 0 {name=Cw_mirror m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 680 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 490 0 0 {name=l62 lab=mirror}
C {lab_pin.sym} 640 550 0 0 {name=l63 lab=vss}
C {capa.sym} 960 520 0 0 {name=Cw_stage m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
T {20 um of metal1/2} 1000 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 490 0 0 {name=l64 lab=stage}
C {lab_pin.sym} 960 550 0 0 {name=l65 lab=vss}
C {capa.sym} 1280 520 0 0 {name=Cw_comp m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 1320 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 490 0 0 {name=l66 lab=comp}
C {lab_pin.sym} 1280 550 0 0 {name=l67 lab=vss}
