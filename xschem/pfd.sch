v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1100 0 0 {name=Mref1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1070 0 0 {name=l1 sig_type=std_logic lab=ref_stack}
C {lab_pin.sym} -20 -1100 2 0 {name=l2 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 -1130 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -1100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {recovery only, near minimum} 50 -1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=Mref2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -870 0 0 {name=l5 sig_type=std_logic lab=ref_first}
C {lab_pin.sym} -20 -900 2 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -930 0 0 {name=l7 sig_type=std_logic lab=ref_stack}
C {lab_pin.sym} 20 -900 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=Mref3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l9 sig_type=std_logic lab=ref_first}
C {lab_pin.sym} -20 -700 2 0 {name=l10 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 -670 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -700 0 0 {name=l12 sig_type=std_logic lab=vss}
T {clears stage 1, wide for a short clear} 50 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1100 0 0 {name=Mref4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1070 0 0 {name=l13 sig_type=std_logic lab=ref_hold}
C {lab_pin.sym} 380 -1100 2 0 {name=l14 sig_type=std_logic lab=ref_first}
C {lab_pin.sym} 420 -1130 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -1100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {lifts the flag on reset} 450 -1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -900 0 0 {name=Mref5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -930 0 0 {name=l17 sig_type=std_logic lab=ref_hold}
C {lab_pin.sym} 380 -900 2 0 {name=l18 sig_type=std_logic lab=ref}
C {lab_pin.sym} 420 -870 0 0 {name=l19 sig_type=std_logic lab=ref_hold_stack}
C {lab_pin.sym} 420 -900 0 0 {name=l20 sig_type=std_logic lab=vss}
T {2u so the flag is fully down before the clear} 450 -950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=Mref6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l21 sig_type=std_logic lab=ref_hold_stack}
C {lab_pin.sym} 380 -700 2 0 {name=l22 sig_type=std_logic lab=ref_first}
C {lab_pin.sym} 420 -670 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -700 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1700 0 0 {name=Mref13p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1670 0 0 {name=l25 sig_type=std_logic lab=ref_sense}
C {lab_pin.sym} 780 -1700 2 0 {name=l26 sig_type=std_logic lab=ref_hold}
C {lab_pin.sym} 820 -1730 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -1700 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {fast rise into the nand, own load only} 850 -1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1500 0 0 {name=Mref13n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -1530 0 0 {name=l29 sig_type=std_logic lab=ref_sense}
C {lab_pin.sym} 780 -1500 2 0 {name=l30 sig_type=std_logic lab=ref_hold}
C {lab_pin.sym} 820 -1470 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -1500 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1100 0 0 {name=Mref7p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1070 0 0 {name=l33 sig_type=std_logic lab=ref_true}
C {lab_pin.sym} 780 -1100 2 0 {name=l34 sig_type=std_logic lab=ref_hold}
C {lab_pin.sym} 820 -1130 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -1100 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {weak pull-up delays the output rise, which trims the pulse more at slow than at fast} 850 -1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -900 0 0 {name=Mref7n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -930 0 0 {name=l37 sig_type=std_logic lab=ref_true}
C {lab_pin.sym} 780 -900 2 0 {name=l38 sig_type=std_logic lab=ref_hold}
C {lab_pin.sym} 820 -870 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -900 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1300 0 0 {name=Mref8p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1270 0 0 {name=l41 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 1180 -1300 2 0 {name=l42 sig_type=std_logic lab=ref_true}
C {lab_pin.sym} 1220 -1330 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -1300 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {delay equal to the pass gate} 1250 -1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1100 0 0 {name=Mref8n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1130 0 0 {name=l45 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 1180 -1100 2 0 {name=l46 sig_type=std_logic lab=ref_true}
C {lab_pin.sym} 1220 -1070 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -1100 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1300 0 0 {name=Mref9p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1270 0 0 {name=l49 sig_type=std_logic lab=up}
C {lab_pin.sym} 1580 -1300 2 0 {name=l50 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 1620 -1330 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -1300 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {drives the pump switch, 6 fF} 1650 -1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1100 0 0 {name=Mref9n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -1130 0 0 {name=l53 sig_type=std_logic lab=up}
C {lab_pin.sym} 1580 -1100 2 0 {name=l54 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 1620 -1070 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -1100 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=Mref10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -670 0 0 {name=l57 sig_type=std_logic lab=ref_pass}
C {lab_pin.sym} 1180 -700 2 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -730 0 0 {name=l59 sig_type=std_logic lab=ref_true}
C {lab_pin.sym} 1220 -700 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {always on, sized for equal edges at both outputs} 1250 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=Mref11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l61 sig_type=std_logic lab=ref_pass}
C {lab_pin.sym} 1180 -500 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -470 0 0 {name=l63 sig_type=std_logic lab=ref_true}
C {lab_pin.sym} 1220 -500 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=Mref12p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -670 0 0 {name=l65 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1580 -700 2 0 {name=l66 sig_type=std_logic lab=ref_pass}
C {lab_pin.sym} 1620 -730 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -700 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {same as the true output} 1650 -750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -500 0 0 {name=Mref12n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 0 {name=l69 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1580 -500 2 0 {name=l70 sig_type=std_logic lab=ref_pass}
C {lab_pin.sym} 1620 -470 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -500 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mfb1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l73 sig_type=std_logic lab=fb_stack}
C {lab_pin.sym} -20 300 2 0 {name=l74 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 270 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {recovery only, near minimum} 50 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mfb2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l77 sig_type=std_logic lab=fb_first}
C {lab_pin.sym} -20 500 2 0 {name=l78 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 470 0 0 {name=l79 sig_type=std_logic lab=fb_stack}
C {lab_pin.sym} 20 500 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=Mfb3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l81 sig_type=std_logic lab=fb_first}
C {lab_pin.sym} -20 700 2 0 {name=l82 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 730 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l84 sig_type=std_logic lab=vss}
T {clears stage 1, wide for a short clear} 50 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Mfb4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l85 sig_type=std_logic lab=fb_hold}
C {lab_pin.sym} 380 300 2 0 {name=l86 sig_type=std_logic lab=fb_first}
C {lab_pin.sym} 420 270 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {lifts the flag on reset} 450 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=Mfb5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l89 sig_type=std_logic lab=fb_hold}
C {lab_pin.sym} 380 500 2 0 {name=l90 sig_type=std_logic lab=fb}
C {lab_pin.sym} 420 530 0 0 {name=l91 sig_type=std_logic lab=fb_hold_stack}
C {lab_pin.sym} 420 500 0 0 {name=l92 sig_type=std_logic lab=vss}
T {2u so the flag is fully down before the clear} 450 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=Mfb6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l93 sig_type=std_logic lab=fb_hold_stack}
C {lab_pin.sym} 380 700 2 0 {name=l94 sig_type=std_logic lab=fb_first}
C {lab_pin.sym} 420 730 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=Mfb13p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l97 sig_type=std_logic lab=fb_sense}
C {lab_pin.sym} 780 -300 2 0 {name=l98 sig_type=std_logic lab=fb_hold}
C {lab_pin.sym} 820 -330 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -300 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {fast rise into the nand, own load only} 850 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=Mfb13n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l101 sig_type=std_logic lab=fb_sense}
C {lab_pin.sym} 780 -100 2 0 {name=l102 sig_type=std_logic lab=fb_hold}
C {lab_pin.sym} 820 -70 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=Mfb7p l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l105 sig_type=std_logic lab=fb_true}
C {lab_pin.sym} 780 300 2 0 {name=l106 sig_type=std_logic lab=fb_hold}
C {lab_pin.sym} 820 270 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {weak pull-up delays the output rise, which trims the pulse more at slow than at fast} 850 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=Mfb7n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l109 sig_type=std_logic lab=fb_true}
C {lab_pin.sym} 780 500 2 0 {name=l110 sig_type=std_logic lab=fb_hold}
C {lab_pin.sym} 820 530 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=Mfb8p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l113 sig_type=std_logic lab=fb_mid}
C {lab_pin.sym} 1180 100 2 0 {name=l114 sig_type=std_logic lab=fb_true}
C {lab_pin.sym} 1220 70 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {delay equal to the pass gate} 1250 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mfb8n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l117 sig_type=std_logic lab=fb_mid}
C {lab_pin.sym} 1180 300 2 0 {name=l118 sig_type=std_logic lab=fb_true}
C {lab_pin.sym} 1220 330 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=Mfb9p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l121 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1580 100 2 0 {name=l122 sig_type=std_logic lab=fb_mid}
C {lab_pin.sym} 1620 70 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 100 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {drives the pump switch, 6 fF} 1650 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Mfb9n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l125 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1580 300 2 0 {name=l126 sig_type=std_logic lab=fb_mid}
C {lab_pin.sym} 1620 330 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=Mfb10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 730 0 0 {name=l129 sig_type=std_logic lab=fb_pass}
C {lab_pin.sym} 1180 700 2 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 670 0 0 {name=l131 sig_type=std_logic lab=fb_true}
C {lab_pin.sym} 1220 700 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {always on, sized for equal edges at both outputs} 1250 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mfb11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l133 sig_type=std_logic lab=fb_pass}
C {lab_pin.sym} 1180 900 2 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 930 0 0 {name=l135 sig_type=std_logic lab=fb_true}
C {lab_pin.sym} 1220 900 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=Mfb12p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 730 0 0 {name=l137 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1580 700 2 0 {name=l138 sig_type=std_logic lab=fb_pass}
C {lab_pin.sym} 1620 670 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 700 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {same as the true output} 1650 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=Mfb12n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l141 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1580 900 2 0 {name=l142 sig_type=std_logic lab=fb_pass}
C {lab_pin.sym} 1620 930 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -500 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -470 0 0 {name=l145 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2180 -500 2 0 {name=l146 sig_type=std_logic lab=ref_sense}
C {lab_pin.sym} 2220 -530 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -500 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {only releases reset, near minimum} 2250 -550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -500 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -470 0 0 {name=l149 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2580 -500 2 0 {name=l150 sig_type=std_logic lab=fb_sense}
C {lab_pin.sym} 2620 -530 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -500 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l153 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2180 -200 2 0 {name=l154 sig_type=std_logic lab=ref_sense}
C {lab_pin.sym} 2220 -170 0 0 {name=l155 sig_type=std_logic lab=nand_stack_a}
C {lab_pin.sym} 2220 -200 0 0 {name=l156 sig_type=std_logic lab=vss}
T {two stacks in swapped order load both senses equally} 2250 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l157 sig_type=std_logic lab=nand_stack_a}
C {lab_pin.sym} 2180 0 2 0 {name=l158 sig_type=std_logic lab=fb_sense}
C {lab_pin.sym} 2220 30 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 0 {name=l161 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2580 -200 2 0 {name=l162 sig_type=std_logic lab=fb_sense}
C {lab_pin.sym} 2620 -170 0 0 {name=l163 sig_type=std_logic lab=nand_stack_b}
C {lab_pin.sym} 2620 -200 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l165 sig_type=std_logic lab=nand_stack_b}
C {lab_pin.sym} 2580 0 2 0 {name=l166 sig_type=std_logic lab=ref_sense}
C {lab_pin.sym} 2620 30 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=M7 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 0 {name=l169 sig_type=std_logic lab=reset_fast}
C {lab_pin.sym} 2980 -300 2 0 {name=l170 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 3020 -330 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -300 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {strong rise so the resistor sets the delay} 3050 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=M8 l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 0 {name=l173 sig_type=std_logic lab=reset_fast}
C {lab_pin.sym} 2980 -100 2 0 {name=l174 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 3020 -70 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -100 0 0 {name=l176 sig_type=std_logic lab=vss}
T {release only, light load on the nand} 3050 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3400 -600 0 0 {name=R1 w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -630 0 0 {name=l177 sig_type=std_logic lab=reset_fast}
C {lab_pin.sym} 3400 -570 0 0 {name=l178 sig_type=std_logic lab=reset}
T {reset delay, length centres the extracted pulse over corners} 3430 -650 0 0 0.15 0.15 {}
C {iopin.sym} -400 -1800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1780 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1760 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -1740 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -1720 0 0 {name=p5 lab=up}
C {opin.sym} -400 -1700 0 0 {name=p6 lab=upb}
C {opin.sym} -400 -1680 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -1660 0 0 {name=p8 lab=dnb}
