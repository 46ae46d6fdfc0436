* pfd: tristate phase-frequency detector of two kit flip-flops (sg13g2_dfrbp_1, D tied high) and an
* AND: both outputs high clear both flops through nand2 and two inverters (a short added reset delay,
* so that the clear reaches both flops and the pump's switches see a full pulse).
* The reset overlap is the flops' clear time plus these gates (review R5): about 0.5 ns at tt.
* Ports: ref div up upb dn dnb vdd vss. up rises on ref, dn on div. Supply 1.2 V +-5 %.
.subckt pfd ref div up upb dn dnb vdd vss
xfu up upb ref vdd rstb vdd vss sg13g2_dfrbp_1   ; UP flop: Q up, Q_N upb; D high
xfd dn dnb div vdd rstb vdd vss sg13g2_dfrbp_1   ; DN flop: Q dn, Q_N dnb; D high
xan r0 up dn vdd vss sg13g2_nand2_1              ; AND of up and dn (inverted)
xi1 r1 r0 vdd vss sg13g2_inv_1                   ; added reset delay, two inverters (about 60 ps)
xi2 rstb r1 vdd vss sg13g2_inv_1                 ; rstb low clears both flops
.ends pfd
