v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=up}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=upb}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=dn}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=dnb}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=en}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=out}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=dump}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {ib diode, two units, narrower than the copies to offset its higher vds} 40 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M2 l=1u w=8.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit into the vcn stack} 360 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 340 30 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 340 0 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M3 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as a sink cascode unit} 680 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 -30 0 0 {name=l19 lab=vcn}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vcn}
C {lab_pin.sym} 660 30 0 0 {name=l21 lab=vcn_x}
C {lab_pin.sym} 660 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {triode, its drop sets the sink drain voltage} 1000 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 -30 0 0 {name=l23 lab=vcn_x}
C {lab_pin.sym} 940 0 0 0 {name=l24 lab=vcn}
C {lab_pin.sym} 980 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M5 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copies the vcn stack current} 1320 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l27 lab=vcp}
C {lab_pin.sym} 1260 0 0 0 {name=l28 lab=vcn}
C {lab_pin.sym} 1300 30 0 0 {name=l29 lab=vcp_x}
C {lab_pin.sym} 1300 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M6 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M4} 1640 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l31 lab=vcp_x}
C {lab_pin.sym} 1580 0 0 0 {name=l32 lab=vcn}
C {lab_pin.sym} 1620 30 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=M7 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as a source cascode unit} 1960 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 -30 0 0 {name=l35 lab=vcp_y}
C {lab_pin.sym} 1900 0 0 0 {name=l36 lab=vcp}
C {lab_pin.sym} 1940 30 0 0 {name=l37 lab=vcp}
C {lab_pin.sym} 1940 0 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {triode, its drop sets the source drain voltage} 2280 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2260 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l40 lab=vcp}
C {lab_pin.sym} 2260 30 0 0 {name=l41 lab=vcp_y}
C {lab_pin.sym} 2260 0 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M9 l=1u w=8.4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {two source units at the pump bias} 40 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l44 lab=ib}
C {lab_pin.sym} 20 290 0 0 {name=l45 lab=rep_p}
C {lab_pin.sym} 20 260 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M10 l=0.3u w=6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {two cascode units} 360 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 230 0 0 {name=l47 lab=rep_p}
C {lab_pin.sym} 300 260 0 0 {name=l48 lab=vcp}
C {lab_pin.sym} 340 290 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 340 260 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M11 l=1u w=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {two cascode units} 680 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 230 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 620 260 0 0 {name=l52 lab=vcn}
C {lab_pin.sym} 660 290 0 0 {name=l53 lab=rep_n}
C {lab_pin.sym} 660 260 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=M12 l=2u w=3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {low-voltage cascode diode, two sink units, 3/2 so that M11 stays saturated at ff and 125 C} 1000 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 230 0 0 {name=l55 lab=rep_n}
C {lab_pin.sym} 940 260 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 980 290 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=M13 l=1u w=8.4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
T {five units give 25 uA, since the source's overshoot lifts the gain near lock} 1320 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1260 260 0 0 {name=l60 lab=ib}
C {lab_pin.sym} 1300 290 0 0 {name=l61 lab=pa}
C {lab_pin.sym} 1300 260 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=M14 l=0.3u w=6u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
T {cascode, five units} 1640 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 230 0 0 {name=l63 lab=pa}
C {lab_pin.sym} 1580 260 0 0 {name=l64 lab=vcp}
C {lab_pin.sym} 1620 290 0 0 {name=l65 lab=pc}
C {lab_pin.sym} 1620 260 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 260 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bulk on pc keeps the drop low at out = 0.35 V} 1960 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 230 0 0 {name=l67 lab=pc}
C {lab_pin.sym} 1900 260 0 0 {name=l68 lab=up_out}
C {lab_pin.sym} 1940 290 0 0 {name=l69 lab=out}
C {lab_pin.sym} 1940 260 0 0 {name=l70 lab=pc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 260 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as the out switch} 2280 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 2260 230 0 0 {name=l71 lab=pc}
C {lab_pin.sym} 2220 260 0 0 {name=l72 lab=up_dump}
C {lab_pin.sym} 2260 290 0 0 {name=l73 lab=dump}
C {lab_pin.sym} 2260 260 0 0 {name=l74 lab=pc}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum length for low injection} 40 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 490 0 0 {name=l75 lab=out}
C {lab_pin.sym} -20 520 0 0 {name=l76 lab=dn_out}
C {lab_pin.sym} 20 550 0 0 {name=l77 lab=nc}
C {lab_pin.sym} 20 520 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the out switch} 360 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 490 0 0 {name=l79 lab=dump}
C {lab_pin.sym} 300 520 0 0 {name=l80 lab=dn_dump}
C {lab_pin.sym} 340 550 0 0 {name=l81 lab=nc}
C {lab_pin.sym} 340 520 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M19 l=1u w=10u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
T {cascode, five units} 680 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 490 0 0 {name=l83 lab=nc}
C {lab_pin.sym} 620 520 0 0 {name=l84 lab=vcn}
C {lab_pin.sym} 660 550 0 0 {name=l85 lab=na}
C {lab_pin.sym} 660 520 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=M20 l=2u w=3u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
T {five units mirror the replica} 1000 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 490 0 0 {name=l87 lab=na}
C {lab_pin.sym} 940 520 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 980 550 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 980 520 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter, static} 1320 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 490 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1260 520 0 0 {name=l92 lab=en}
C {lab_pin.sym} 1300 550 0 0 {name=l93 lab=enb}
C {lab_pin.sym} 1300 520 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter, static} 1640 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 490 0 0 {name=l95 lab=enb}
C {lab_pin.sym} 1580 520 0 0 {name=l96 lab=en}
C {lab_pin.sym} 1620 550 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 520 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak rise, switches break late} 1960 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 490 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1900 520 0 0 {name=l100 lab=up}
C {lab_pin.sym} 1940 550 0 0 {name=l101 lab=up_out}
C {lab_pin.sym} 1940 520 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 520 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable leg, static} 2280 460 0 0 0.15 0.15 {}
C {lab_pin.sym} 2260 490 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2220 520 0 0 {name=l104 lab=en}
C {lab_pin.sym} 2260 550 0 0 {name=l105 lab=up_out}
C {lab_pin.sym} 2260 520 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong fall, switches make early} 40 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 750 0 0 {name=l107 lab=up_out}
C {lab_pin.sym} -20 780 0 0 {name=l108 lab=up}
C {lab_pin.sym} 20 810 0 0 {name=l109 lab=up_nand}
C {lab_pin.sym} 20 780 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series with M25, same size} 360 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 750 0 0 {name=l111 lab=up_nand}
C {lab_pin.sym} 300 780 0 0 {name=l112 lab=en}
C {lab_pin.sym} 340 810 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 340 780 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series with M28, same size} 680 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 750 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 620 780 0 0 {name=l116 lab=enb}
C {lab_pin.sym} 660 810 0 0 {name=l117 lab=up_nor}
C {lab_pin.sym} 660 780 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 780 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak rise, switches break late} 1000 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 750 0 0 {name=l119 lab=up_nor}
C {lab_pin.sym} 940 780 0 0 {name=l120 lab=upb}
C {lab_pin.sym} 980 810 0 0 {name=l121 lab=up_dump}
C {lab_pin.sym} 980 780 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong fall, switches make early} 1320 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 750 0 0 {name=l123 lab=up_dump}
C {lab_pin.sym} 1260 780 0 0 {name=l124 lab=upb}
C {lab_pin.sym} 1300 810 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1300 780 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable leg, static} 1640 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 750 0 0 {name=l127 lab=up_dump}
C {lab_pin.sym} 1580 780 0 0 {name=l128 lab=enb}
C {lab_pin.sym} 1620 810 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 780 0 0 {name=M31 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series with M32, same size} 1960 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 750 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1900 780 0 0 {name=l132 lab=enb}
C {lab_pin.sym} 1940 810 0 0 {name=l133 lab=dn_nor}
C {lab_pin.sym} 1940 780 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 780 0 0 {name=M32 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rise matched to the up out fall} 2280 720 0 0 0.15 0.15 {}
C {lab_pin.sym} 2260 750 0 0 {name=l135 lab=dn_nor}
C {lab_pin.sym} 2220 780 0 0 {name=l136 lab=dnb}
C {lab_pin.sym} 2260 810 0 0 {name=l137 lab=dn_out}
C {lab_pin.sym} 2260 780 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M33 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fall matched to the up out rise over corners} 40 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1010 0 0 {name=l139 lab=dn_out}
C {lab_pin.sym} -20 1040 0 0 {name=l140 lab=dnb}
C {lab_pin.sym} 20 1070 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable leg, static} 360 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 1010 0 0 {name=l143 lab=dn_out}
C {lab_pin.sym} 300 1040 0 0 {name=l144 lab=enb}
C {lab_pin.sym} 340 1070 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 340 1040 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong rise, switches make early} 680 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 1010 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 620 1040 0 0 {name=l148 lab=dn}
C {lab_pin.sym} 660 1070 0 0 {name=l149 lab=dn_dump}
C {lab_pin.sym} 660 1040 0 0 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1040 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable leg, static} 1000 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 980 1010 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 940 1040 0 0 {name=l152 lab=en}
C {lab_pin.sym} 980 1070 0 0 {name=l153 lab=dn_dump}
C {lab_pin.sym} 980 1040 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1040 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak fall, switches break late} 1320 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 1010 0 0 {name=l155 lab=dn_dump}
C {lab_pin.sym} 1260 1040 0 0 {name=l156 lab=dn}
C {lab_pin.sym} 1300 1070 0 0 {name=l157 lab=dn_nand}
C {lab_pin.sym} 1300 1040 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series with M37, same size} 1640 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1010 0 0 {name=l159 lab=dn_nand}
C {lab_pin.sym} 1580 1040 0 0 {name=l160 lab=en}
C {lab_pin.sym} 1620 1070 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1620 1040 0 0 {name=l162 lab=vss}
C {capa.sym} 1920 1040 0 0 {name=Cw_ib m=1 value=3.0f footprint=1206 device="ceramic capacitor"}
T {30 um of metal1/2} 1960 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 1010 0 0 {name=l163 lab=ib}
C {lab_pin.sym} 1920 1070 0 0 {name=l164 lab=vss}
C {capa.sym} 2240 1040 0 0 {name=Cw_up m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
T {20 um of metal1/2} 2280 980 0 0 0.15 0.15 {}
C {lab_pin.sym} 2240 1010 0 0 {name=l165 lab=up}
C {lab_pin.sym} 2240 1070 0 0 {name=l166 lab=vss}
C {capa.sym} 0 1300 0 0 {name=Cw_upb m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
T {20 um of metal1/2} 40 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1270 0 0 {name=l167 lab=upb}
C {lab_pin.sym} 0 1330 0 0 {name=l168 lab=vss}
C {capa.sym} 320 1300 0 0 {name=Cw_dn m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
T {20 um of metal1/2} 360 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1270 0 0 {name=l169 lab=dn}
C {lab_pin.sym} 320 1330 0 0 {name=l170 lab=vss}
C {capa.sym} 640 1300 0 0 {name=Cw_dnb m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
T {20 um of metal1/2} 680 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 1270 0 0 {name=l171 lab=dnb}
C {lab_pin.sym} 640 1330 0 0 {name=l172 lab=vss}
C {capa.sym} 960 1300 0 0 {name=Cw_en m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
T {40 um of metal1/2} 1000 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 1270 0 0 {name=l173 lab=en}
C {lab_pin.sym} 960 1330 0 0 {name=l174 lab=vss}
C {capa.sym} 1280 1300 0 0 {name=Cw_enb m=1 value=3.0f footprint=1206 device="ceramic capacitor"}
T {30 um of metal1/2} 1320 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1270 0 0 {name=l175 lab=enb}
C {lab_pin.sym} 1280 1330 0 0 {name=l176 lab=vss}
C {capa.sym} 1600 1300 0 0 {name=Cw_out m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
T {40 um of metal1/2} 1640 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1270 0 0 {name=l177 lab=out}
C {lab_pin.sym} 1600 1330 0 0 {name=l178 lab=vss}
C {capa.sym} 1920 1300 0 0 {name=Cw_dump m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
T {40 um of metal1/2} 1960 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 1270 0 0 {name=l179 lab=dump}
C {lab_pin.sym} 1920 1330 0 0 {name=l180 lab=vss}
C {capa.sym} 2240 1300 0 0 {name=Cw_vcn m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
T {40 um of metal1/2} 2280 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2240 1270 0 0 {name=l181 lab=vcn}
C {lab_pin.sym} 2240 1330 0 0 {name=l182 lab=vss}
C {capa.sym} 0 1560 0 0 {name=Cw_vcp m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
T {40 um of metal1/2} 40 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1530 0 0 {name=l183 lab=vcp}
C {lab_pin.sym} 0 1590 0 0 {name=l184 lab=vss}
C {capa.sym} 320 1560 0 0 {name=Cw_vbn m=1 value=4.0f footprint=1206 device="ceramic capacitor"}
T {40 um of metal1/2} 360 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1530 0 0 {name=l185 lab=vbn}
C {lab_pin.sym} 320 1590 0 0 {name=l186 lab=vss}
C {capa.sym} 640 1560 0 0 {name=Cw_rep_p m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 680 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 1530 0 0 {name=l187 lab=rep_p}
C {lab_pin.sym} 640 1590 0 0 {name=l188 lab=vss}
C {capa.sym} 960 1560 0 0 {name=Cw_rep_n m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 1000 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 1530 0 0 {name=l189 lab=rep_n}
C {lab_pin.sym} 960 1590 0 0 {name=l190 lab=vss}
C {capa.sym} 1280 1560 0 0 {name=Cw_vcn_x m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
T {5 um of metal1/2} 1320 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1530 0 0 {name=l191 lab=vcn_x}
C {lab_pin.sym} 1280 1590 0 0 {name=l192 lab=vss}
C {capa.sym} 1600 1560 0 0 {name=Cw_vcp_x m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
T {5 um of metal1/2} 1640 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1530 0 0 {name=l193 lab=vcp_x}
C {lab_pin.sym} 1600 1590 0 0 {name=l194 lab=vss}
C {capa.sym} 1920 1560 0 0 {name=Cw_vcp_y m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
T {5 um of metal1/2} 1960 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 1530 0 0 {name=l195 lab=vcp_y}
C {lab_pin.sym} 1920 1590 0 0 {name=l196 lab=vss}
C {capa.sym} 2240 1560 0 0 {name=Cw_pa m=1 value=3.0f footprint=1206 device="ceramic capacitor"}
T {30 um of metal1/2} 2280 1500 0 0 0.15 0.15 {}
C {lab_pin.sym} 2240 1530 0 0 {name=l197 lab=pa}
C {lab_pin.sym} 2240 1590 0 0 {name=l198 lab=vss}
C {capa.sym} 0 1820 0 0 {name=Cw_pc m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
T {20 um of metal1/2} 40 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1790 0 0 {name=l199 lab=pc}
C {lab_pin.sym} 0 1850 0 0 {name=l200 lab=vss}
C {capa.sym} 320 1820 0 0 {name=Cw_nc m=1 value=2.0f footprint=1206 device="ceramic capacitor"}
T {20 um of metal1/2} 360 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1790 0 0 {name=l201 lab=nc}
C {lab_pin.sym} 320 1850 0 0 {name=l202 lab=vss}
C {capa.sym} 640 1820 0 0 {name=Cw_na m=1 value=3.0f footprint=1206 device="ceramic capacitor"}
T {30 um of metal1/2} 680 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 1790 0 0 {name=l203 lab=na}
C {lab_pin.sym} 640 1850 0 0 {name=l204 lab=vss}
C {capa.sym} 960 1820 0 0 {name=Cw_up_out m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 1000 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 1790 0 0 {name=l205 lab=up_out}
C {lab_pin.sym} 960 1850 0 0 {name=l206 lab=vss}
C {capa.sym} 1280 1820 0 0 {name=Cw_up_dump m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 1320 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1790 0 0 {name=l207 lab=up_dump}
C {lab_pin.sym} 1280 1850 0 0 {name=l208 lab=vss}
C {capa.sym} 1600 1820 0 0 {name=Cw_dn_out m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 1640 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1790 0 0 {name=l209 lab=dn_out}
C {lab_pin.sym} 1600 1850 0 0 {name=l210 lab=vss}
C {capa.sym} 1920 1820 0 0 {name=Cw_dn_dump m=1 value=1.0f footprint=1206 device="ceramic capacitor"}
T {10 um of metal1/2} 1960 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 1790 0 0 {name=l211 lab=dn_dump}
C {lab_pin.sym} 1920 1850 0 0 {name=l212 lab=vss}
C {capa.sym} 2240 1820 0 0 {name=Cw_up_nand m=1 value=0.2f footprint=1206 device="ceramic capacitor"}
T {2 um of metal1/2} 2280 1760 0 0 0.15 0.15 {}
C {lab_pin.sym} 2240 1790 0 0 {name=l213 lab=up_nand}
C {lab_pin.sym} 2240 1850 0 0 {name=l214 lab=vss}
C {capa.sym} 0 2080 0 0 {name=Cw_up_nor m=1 value=0.2f footprint=1206 device="ceramic capacitor"}
T {2 um of metal1/2} 40 2020 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2050 0 0 {name=l215 lab=up_nor}
C {lab_pin.sym} 0 2110 0 0 {name=l216 lab=vss}
C {capa.sym} 320 2080 0 0 {name=Cw_dn_nor m=1 value=0.2f footprint=1206 device="ceramic capacitor"}
T {2 um of metal1/2} 360 2020 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2050 0 0 {name=l217 lab=dn_nor}
C {lab_pin.sym} 320 2110 0 0 {name=l218 lab=vss}
C {capa.sym} 640 2080 0 0 {name=Cw_dn_nand m=1 value=0.2f footprint=1206 device="ceramic capacitor"}
T {2 um of metal1/2} 680 2020 0 0 0.15 0.15 {}
C {lab_pin.sym} 640 2050 0 0 {name=l219 lab=dn_nand}
C {lab_pin.sym} 640 2110 0 0 {name=l220 lab=vss}
