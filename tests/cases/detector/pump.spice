.subckt cp vdd vss ib up upb dn dnb en out dump
XM15 out up_out pc pc sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XM23 up_out up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM25 up_out up up_nand vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM28 up_dump upb up_nor vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM33 dn_out dnb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XM35 dn_dump dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=2
.ends
