v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 sig_type=std_logic lab=first_stack}
C {lab_pin.sym} -20 -300 2 0 {name=l2 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {input pull-up, 2x nmos for the stack} 50 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l5 sig_type=std_logic lab=first}
C {lab_pin.sym} -20 -100 2 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -130 0 0 {name=l7 sig_type=std_logic lab=first_stack}
C {lab_pin.sym} 20 -100 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {clocked pull-up, same as m1} 50 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 sig_type=std_logic lab=first}
C {lab_pin.sym} -20 100 2 0 {name=l10 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input pull-down, near minimum} 50 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l13 sig_type=std_logic lab=second}
C {lab_pin.sym} 380 -300 2 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -330 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {precharge, 1u gives 3.5 GHz at slow} 450 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l17 sig_type=std_logic lab=second}
C {lab_pin.sym} 380 -100 2 0 {name=l18 sig_type=std_logic lab=first}
C {lab_pin.sym} 420 -70 0 0 {name=l19 sig_type=std_logic lab=second_stack}
C {lab_pin.sym} 420 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {evaluate, stacked, same as m6} 450 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l21 sig_type=std_logic lab=second_stack}
C {lab_pin.sym} 380 100 2 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 130 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {clocked foot} 450 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l25 sig_type=std_logic lab=third}
C {lab_pin.sym} 780 -300 2 0 {name=l26 sig_type=std_logic lab=second}
C {lab_pin.sym} 820 -330 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {output pull-up, equal to m8 and m9} 850 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l29 sig_type=std_logic lab=third}
C {lab_pin.sym} 780 -100 2 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 -70 0 0 {name=l31 sig_type=std_logic lab=third_stack}
C {lab_pin.sym} 820 -100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {clocked, stacked} 850 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l33 sig_type=std_logic lab=third_stack}
C {lab_pin.sym} 780 100 2 0 {name=l34 sig_type=std_logic lab=second}
C {lab_pin.sym} 820 130 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l36 sig_type=std_logic lab=vss}
T {output pull-down, stacked} 850 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 0 {name=l37 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 -300 2 0 {name=l38 sig_type=std_logic lab=third}
C {lab_pin.sym} 1220 -330 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {buffers the dynamic node, drives next clk} 1250 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 -100 2 0 {name=l42 sig_type=std_logic lab=third}
C {lab_pin.sym} 1220 -70 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -100 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 0 {name=l45 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 -300 2 0 {name=l46 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 -330 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -300 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {sized as m1 and m3 so q and qb load equally} 1650 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l49 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 -100 2 0 {name=l50 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 -70 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -100 0 0 {name=l52 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -440 0 0 {name=p4 lab=q}
C {opin.sym} -400 -420 0 0 {name=p5 lab=qb}
