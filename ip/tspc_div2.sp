* tspc_div2: true single-phase clock divide-by-2 (positive-edge TSPC flip-flop, D = its own QB).
* Ports: clk (CMOS) q (CMOS, toggles on each rising edge of clk, buffered) vdd vss.
* Supply: vdd 1.2 V +-5 %; dynamic only, about 0.11 mW at a 3.2 GHz clock, tt.
* clk low: x = not qb, y precharged high, qb held; clk rising: y = qb, qb = not qb.
.subckt tspc_div2 clk q vdd vss
xm1 n1 qb vdd vdd sg13_lv_pmos w=2u l=0.13u       ; stage 1, two PMOS in series: 2x the single-device width
xm2 x clk n1 vdd sg13_lv_pmos w=2u l=0.13u        ; stage 1 clock switch
xm3 x qb vss vss sg13_lv_nmos w=0.6u l=0.13u      ; stage 1 pull-down: x falls within the first stage's half period
xm4 y clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u     ; stage 2 precharge while clk low
xm5 y x n2 vss sg13_lv_nmos w=1.5u l=0.13u        ; stage 2 evaluate, two NMOS in series
xm6 n2 clk vss vss sg13_lv_nmos w=1.5u l=0.13u    ; stage 2 clock foot
xm7 qb y vdd vdd sg13_lv_pmos w=2u l=0.13u        ; stage 3 pull-up
xm8 qb clk n3 vss sg13_lv_nmos w=1.5u l=0.13u     ; stage 3 clock, two NMOS in series
xm9 n3 y vss vss sg13_lv_nmos w=1.5u l=0.13u      ; stage 3 pull-down
xm10 q qb vss vss sg13_lv_nmos w=1u l=0.13u       ; output inverter: keeps the dynamic node qb off the next stage's clock (about 8 fF)
xm11 q qb vdd vdd sg13_lv_pmos w=2u l=0.13u       ; PMOS 2x for equal edges
.ends tspc_div2
