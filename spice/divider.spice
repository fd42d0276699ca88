* divide-by-16: four tspc divide-by-two stages
.subckt divider vdd vss clk out
x1 vdd vss clk d1 d1b div2
x2 vdd vss d1 d2 d2b div2
x3 vdd vss d2 d3 d3b div2
x4 vdd vss d3 out outb div2

* wire loads between stages, about 20 um of metal2 each
cw_d1 d1 vss 2f
cw_d2 d2 vss 2f
cw_d3 d3 vss 2f
.ends divider
