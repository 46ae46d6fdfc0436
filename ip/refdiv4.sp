* reference divide-by-4
.subckt refdiv4 ref rst_n clk_q vdd vss
* toggle flops, each D from its own Q_N
xf1 q1 q1n ref q1n rst_n vdd vss sg13g2_dfrbp_1
xf2 clk_q q2n q1 q2n rst_n vdd vss sg13g2_dfrbp_1      ; clocked by q1
.ends refdiv4
