v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable inverter} 40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {pmos gates to vdd when off} 440 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {nmos gates to vss when off} 640 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=nc}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=1u w=6u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=sa}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
T {core mirror} 1040 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M7 l=1u w=6u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=sb}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1400 30 0 0 {name=l30 lab=sa}
T {degeneration for lower mirror noise} 1440 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l32 lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M8 l=0.5u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=nc}
C {lab_pin.sym} 220 230 0 0 {name=l35 lab=xb}
C {lab_pin.sym} 220 200 0 0 {name=l36 lab=vss}
T {cascode so M9 sees the outputs' vds} 240 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M9 l=2u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l37 lab=xb}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 420 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l40 lab=vss}
T {two units, 20 uA} 440 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M10 l=2u w=3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=ns}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
T {k = 4 against M9} 640 150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R1 w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l45 lab=ns}
C {lab_pin.sym} 800 230 0 0 {name=l46 lab=vss}
T {about 5.6 kOhm, sets gm of M9 near 1/R} 840 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M11 l=1u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l47 lab=sc}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=pb}
C {lab_pin.sym} 1020 230 0 0 {name=l49 lab=nc}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=vdd}
T {5 uA} 1040 150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R4 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1200 230 0 0 {name=l52 lab=sc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M12 l=4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l53 lab=nc}
C {lab_pin.sym} 1380 200 0 0 {name=l54 lab=nc}
C {lab_pin.sym} 1420 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l56 lab=vss}
T {sets nc near vgs + 0.2 V} 1440 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 20 430 0 0 {name=l59 lab=st}
C {lab_pin.sym} 20 400 0 0 {name=l60 lab=vdd}
T {weak pull-up, under 1 uA} 40 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M14 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l61 lab=st}
C {lab_pin.sym} 180 400 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 220 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l64 lab=vss}
T {pulls st low once the core runs} 240 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l65 lab=st}
C {lab_pin.sym} 380 400 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 420 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 580 400 0 0 {name=l70 lab=st}
C {lab_pin.sym} 620 430 0 0 {name=l71 lab=nb}
C {lab_pin.sym} 620 400 0 0 {name=l72 lab=vss}
T {injects until the core conducts} 640 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M17 l=2u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l73 lab=xv}
C {lab_pin.sym} 780 400 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 820 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l76 lab=vss}
T {outputs repeat M9 and M8} 840 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M18 l=0.5u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l77 lab=ib_vco}
C {lab_pin.sym} 980 400 0 0 {name=l78 lab=nc}
C {lab_pin.sym} 1020 430 0 0 {name=l79 lab=xv}
C {lab_pin.sym} 1020 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M19 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=xc}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M20 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l85 lab=ib_cp}
C {lab_pin.sym} 1380 400 0 0 {name=l86 lab=nc}
C {lab_pin.sym} 1420 430 0 0 {name=l87 lab=xc}
C {lab_pin.sym} 1420 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M21 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l89 lab=xu}
C {lab_pin.sym} -20 600 0 0 {name=l90 lab=nb}
C {lab_pin.sym} 20 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M22 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l93 lab=ib_ugb}
C {lab_pin.sym} 180 600 0 0 {name=l94 lab=nc}
C {lab_pin.sym} 220 630 0 0 {name=l95 lab=xu}
C {lab_pin.sym} 220 600 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M23 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l133 lab=xr}
C {lab_pin.sym} 1580 400 0 0 {name=l134 lab=nb}
C {lab_pin.sym} 1620 430 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l136 lab=vss}
T {one unit for the regulator} 1640 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M24 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l137 lab=ib_reg}
C {lab_pin.sym} 1780 400 0 0 {name=l138 lab=nc}
C {lab_pin.sym} 1820 430 0 0 {name=l139 lab=xr}
C {lab_pin.sym} 1820 400 0 0 {name=l140 lab=vss}
C {capa.sym} 400 600 0 0 {name=Cw_vdd m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 400 630 0 0 {name=l98 lab=vss}
T {80 um of metal} 440 550 0 0 0.15 0.15 {}
C {capa.sym} 600 600 0 0 {name=Cw_en m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 570 0 0 {name=l99 lab=en}
C {lab_pin.sym} 600 630 0 0 {name=l100 lab=vss}
T {30 um of metal} 640 550 0 0 0.15 0.15 {}
C {capa.sym} 800 600 0 0 {name=Cw_enb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 570 0 0 {name=l101 lab=enb}
C {lab_pin.sym} 800 630 0 0 {name=l102 lab=vss}
T {30 um of metal} 840 550 0 0 0.15 0.15 {}
C {capa.sym} 1000 600 0 0 {name=Cw_pb m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 570 0 0 {name=l103 lab=pb}
C {lab_pin.sym} 1000 630 0 0 {name=l104 lab=vss}
T {40 um of metal} 1040 550 0 0 0.15 0.15 {}
C {capa.sym} 1200 600 0 0 {name=Cw_nb m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 570 0 0 {name=l105 lab=nb}
C {lab_pin.sym} 1200 630 0 0 {name=l106 lab=vss}
T {60 um of metal} 1240 550 0 0 0.15 0.15 {}
C {capa.sym} 1400 600 0 0 {name=Cw_nc m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 570 0 0 {name=l107 lab=nc}
C {lab_pin.sym} 1400 630 0 0 {name=l108 lab=vss}
T {60 um of metal} 1440 550 0 0 0.15 0.15 {}
C {capa.sym} 0 800 0 0 {name=Cw_xb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 0 {name=l109 lab=xb}
C {lab_pin.sym} 0 830 0 0 {name=l110 lab=vss}
T {10 um of metal} 40 750 0 0 0.15 0.15 {}
C {capa.sym} 200 800 0 0 {name=Cw_sa m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 770 0 0 {name=l111 lab=sa}
C {lab_pin.sym} 200 830 0 0 {name=l112 lab=vss}
T {10 um of metal} 240 750 0 0 0.15 0.15 {}
C {capa.sym} 400 800 0 0 {name=Cw_sb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 770 0 0 {name=l113 lab=sb}
C {lab_pin.sym} 400 830 0 0 {name=l114 lab=vss}
T {10 um of metal} 440 750 0 0 0.15 0.15 {}
C {capa.sym} 600 800 0 0 {name=Cw_sc m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 770 0 0 {name=l115 lab=sc}
C {lab_pin.sym} 600 830 0 0 {name=l116 lab=vss}
T {10 um of metal} 640 750 0 0 0.15 0.15 {}
C {capa.sym} 800 800 0 0 {name=Cw_ns m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 770 0 0 {name=l117 lab=ns}
C {lab_pin.sym} 800 830 0 0 {name=l118 lab=vss}
T {20 um of metal} 840 750 0 0 0.15 0.15 {}
C {capa.sym} 1000 800 0 0 {name=Cw_st m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 770 0 0 {name=l119 lab=st}
C {lab_pin.sym} 1000 830 0 0 {name=l120 lab=vss}
T {20 um of metal} 1040 750 0 0 0.15 0.15 {}
C {capa.sym} 1200 800 0 0 {name=Cw_xv m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 770 0 0 {name=l121 lab=xv}
C {lab_pin.sym} 1200 830 0 0 {name=l122 lab=vss}
T {10 um of metal} 1240 750 0 0 0.15 0.15 {}
C {capa.sym} 1400 800 0 0 {name=Cw_xc m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 770 0 0 {name=l123 lab=xc}
C {lab_pin.sym} 1400 830 0 0 {name=l124 lab=vss}
T {10 um of metal} 1440 750 0 0 0.15 0.15 {}
C {capa.sym} 0 1000 0 0 {name=Cw_xu m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 970 0 0 {name=l125 lab=xu}
C {lab_pin.sym} 0 1030 0 0 {name=l126 lab=vss}
T {10 um of metal} 40 950 0 0 0.15 0.15 {}
C {capa.sym} 200 1000 0 0 {name=Cw_ib_vco m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 970 0 0 {name=l127 lab=ib_vco}
C {lab_pin.sym} 200 1030 0 0 {name=l128 lab=vss}
T {200 um of metal} 240 950 0 0 0.15 0.15 {}
C {capa.sym} 400 1000 0 0 {name=Cw_ib_cp m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 970 0 0 {name=l129 lab=ib_cp}
C {lab_pin.sym} 400 1030 0 0 {name=l130 lab=vss}
T {200 um of metal} 440 950 0 0 0.15 0.15 {}
C {capa.sym} 600 1000 0 0 {name=Cw_ib_ugb m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 970 0 0 {name=l131 lab=ib_ugb}
C {lab_pin.sym} 600 1030 0 0 {name=l132 lab=vss}
T {200 um of metal} 640 950 0 0 0.15 0.15 {}
C {capa.sym} 800 1000 0 0 {name=Cw_ib_reg m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 970 0 0 {name=l141 lab=ib_reg}
C {lab_pin.sym} 800 1030 0 0 {name=l142 lab=vss}
T {200 um of metal} 840 950 0 0 0.15 0.15 {}
C {capa.sym} 1000 1000 0 0 {name=Cw_xr m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 970 0 0 {name=l143 lab=xr}
C {lab_pin.sym} 1000 1030 0 0 {name=l144 lab=vss}
T {10 um of metal} 1040 950 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {opin.sym} -400 -340 0 0 {name=p4 lab=ib_vco}
C {opin.sym} -400 -320 0 0 {name=p5 lab=ib_cp}
C {opin.sym} -400 -300 0 0 {name=p6 lab=ib_ugb}
C {opin.sym} -400 -280 0 0 {name=p7 lab=ib_reg}
