* pfd: tristate phase-frequency detector of two kit flip-flops (sg13g2_dfrbp_1, D tied high) and an
* AND: both outputs high clear both flops through nand2 and two inverters (a short added reset delay,
* so that the clear reaches both flops and the pump's switches see a full pulse).
* The reset overlap is the flops' clear time plus these gates (review R5): about 0.46 ns at tt.
* Complements come from Q alone: upb through an inverter, up through an always-on transmission gate
* of about the same delay, so up and upb (and dn, dnb) switch together at every corner (Q_N is later
* than Q by about 10 ps, which the pump would read as a phase offset).
* Ports: ref div up upb dn dnb vdd vss. up rises on ref, dn on div. Supply 1.2 V +-5 %.
.subckt pfd ref div up upb dn dnb vdd vss
xfu qu qnu ref vdd rstb vdd vss sg13g2_dfrbp_1   ; UP flop, D high
xfd qd qnd div vdd rstb vdd vss sg13g2_dfrbp_1   ; DN flop, D high
xan r0 qu qd vdd vss sg13g2_nand2_1              ; AND of the two (inverted)
xi1 r1 r0 vdd vss sg13g2_inv_1                   ; added reset delay, two inverters (about 60 ps)
xi2 rstb r1 vdd vss sg13g2_inv_1                 ; rstb low clears both flops
* output stage, UP side: the pump's two gate inputs load each output alike
xup1 upb qu vdd vdd sg13_lv_pmos w=4u l=0.13u    ; upb = not Q; 4u/2u: as fast as the TG beside it into the pump's gate load
xun1 upb qu vss vss sg13_lv_nmos w=2u l=0.13u
xup2 up vss qu vdd sg13_lv_pmos w=2u l=0.13u     ; up = Q through an always-on TG: delay matched to the inverter
xun2 up vdd qu vss sg13_lv_nmos w=1u l=0.13u
* output stage, DN side, the same
xdp1 dnb qd vdd vdd sg13_lv_pmos w=4u l=0.13u
xdn1 dnb qd vss vss sg13_lv_nmos w=2u l=0.13u
xdp2 dn vss qd vdd sg13_lv_pmos w=2u l=0.13u
xdn2 dn vdd qd vss sg13_lv_nmos w=1u l=0.13u
.ends pfd
