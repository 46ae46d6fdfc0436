* TSPC divide-by-2
.subckt tspc_div2 clk q vdd vss

* first stage: x follows qb while clk is low
xm1 n1 qb vdd vdd sg13_lv_pmos w=2u l=0.13u       ; two PMOS in series, so twice the width
xm2 x clk n1 vdd sg13_lv_pmos w=2u l=0.13u
xm3 x qb vss vss sg13_lv_nmos w=0.6u l=0.13u

* second stage: y precharged while clk is low
xm4 y clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm5 y x n2 vss sg13_lv_nmos w=1.5u l=0.13u
xm6 n2 clk vss vss sg13_lv_nmos w=1.5u l=0.13u

* third stage: qb toggles on the rising edge of clk
xm7 qb y vdd vdd sg13_lv_pmos w=2u l=0.13u
xm8 qb clk n3 vss sg13_lv_nmos w=1.5u l=0.13u
xm9 n3 y vss vss sg13_lv_nmos w=1.5u l=0.13u

* output inverter
* The dynamic node qb must not carry the next stage's clock load, so it is buffered.
xm10 q qb vss vss sg13_lv_nmos w=1u l=0.13u
xm11 q qb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends tspc_div2
