v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=c1}
T {20 kOhm} 40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=c1}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vss}
T {24 pF, ten plates of 40 um} 240 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=vss}
T {0.25 pF, since the V-to-I's gates bring vctrl to about 0.6 pF} 440 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=preset}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=presetb}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vdd}
T {preset inverter} 640 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=presetb}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=preset}
C {lab_pin.sym} 820 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=presetb}
C {lab_pin.sym} 1020 30 0 0 {name=l17 lab=dt}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vdd}
T {sized with M4 so the switches shift the ratio by under 1%} 1040 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=dt}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=dm}
T {two 3 kOhm units above the tap and 5.6 kOhm below it put the tap at 0.48 of vdd} 1240 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R3 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l21 lab=dm}
C {lab_pin.sym} 1400 30 0 0 {name=l22 lab=tap}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R4 w=1e-6 l=21.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l23 lab=tap}
C {lab_pin.sym} 0 230 0 0 {name=l24 lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=db}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=preset}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=vctrl}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=preset}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=tap}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
T {nmos pass alone, long l, since a pmos half leaks at 125 C} 440 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=preset}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=tap}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vdd}
T {parks tap at vdd so M5 is reverse biased} 640 150 0 0 0.15 0.15 {}
C {capa.sym} 800 200 0 0 {name=Cw_vdd m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 800 230 0 0 {name=l38 lab=vss}
T {60 um of metal} 840 150 0 0 0.15 0.15 {}
C {capa.sym} 1000 200 0 0 {name=Cw_preset m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 170 0 0 {name=l39 lab=preset}
C {lab_pin.sym} 1000 230 0 0 {name=l40 lab=vss}
T {30 um of metal} 1040 150 0 0 0.15 0.15 {}
C {capa.sym} 1200 200 0 0 {name=Cw_presetb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 170 0 0 {name=l41 lab=presetb}
C {lab_pin.sym} 1200 230 0 0 {name=l42 lab=vss}
T {30 um of metal} 1240 150 0 0 0.15 0.15 {}
C {capa.sym} 1400 200 0 0 {name=Cw_dt m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 170 0 0 {name=l43 lab=dt}
C {lab_pin.sym} 1400 230 0 0 {name=l44 lab=vss}
T {10 um of metal} 1440 150 0 0 0.15 0.15 {}
C {capa.sym} 0 400 0 0 {name=Cw_dm m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 370 0 0 {name=l45 lab=dm}
C {lab_pin.sym} 0 430 0 0 {name=l46 lab=vss}
T {10 um of metal} 40 350 0 0 0.15 0.15 {}
C {capa.sym} 200 400 0 0 {name=Cw_tap m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 370 0 0 {name=l47 lab=tap}
C {lab_pin.sym} 200 430 0 0 {name=l48 lab=vss}
T {20 um of metal} 240 350 0 0 0.15 0.15 {}
C {capa.sym} 400 400 0 0 {name=Cw_db m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 370 0 0 {name=l49 lab=db}
C {lab_pin.sym} 400 430 0 0 {name=l50 lab=vss}
T {10 um of metal} 440 350 0 0 0.15 0.15 {}
C {capa.sym} 600 400 0 0 {name=Cw_c1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 370 0 0 {name=l51 lab=c1}
C {lab_pin.sym} 600 430 0 0 {name=l52 lab=vss}
T {100 um of metal} 640 350 0 0 0.15 0.15 {}
C {capa.sym} 800 400 0 0 {name=Cw_vctrl m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 370 0 0 {name=l53 lab=vctrl}
C {lab_pin.sym} 800 430 0 0 {name=l54 lab=vss}
T {200 um of metal} 840 350 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=preset}
