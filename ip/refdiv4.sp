* refdiv4: the reference divided by 4 for the logic's clock (clk_q = fref/4, about 50 MHz).
* Two kit flip-flops (sg13g2_dfrbp_1), each toggling through its own Q_N; the second clocked by the
* first's Q. rst_n low clears both (clk_q low). clk_q changes on ref's rising edge (two clock-to-Q).
* Ports: ref rst_n clk_q vdd vss. Supply 1.2 V +-5 %.
.subckt refdiv4 ref rst_n clk_q vdd vss
xf1 q1 q1n ref q1n rst_n vdd vss sg13g2_dfrbp_1        ; ref/2: D = Q_N toggles on each ref rise
xf2 clk_q q2n q1 q2n rst_n vdd vss sg13g2_dfrbp_1      ; ref/4: toggles on each q1 rise
.ends refdiv4
