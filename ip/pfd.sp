* pfd: tristate phase-frequency detector of two kit flip-flops (sg13g2_dfrbp_1, D tied high) and an
* AND: both outputs high clear both flops through nand2 and two inverters (a short added reset delay,
* so that the clear reaches both flops and the pump's switches see a full pulse).
* The reset overlap is the flops' clear time plus these gates (review R5): about 0.44 ns at tt.
* Complements come from Q alone: up through two inverters, upb through an always-on transmission
* gate and one inverter, so up and upb switch within a few tens of ps of each other; the pump
* starts and ends both of its pulses on the same pair of edges, so the remaining skew cancels.
* Ports: ref div up upb dn dnb vdd vss. up rises on ref, dn on div. Supply 1.2 V +-5 %.
.subckt pfd ref div up upb dn dnb vdd vss
xfu qu qnu ref vdd rstb vdd vss sg13g2_dfrbp_1   ; UP flop, D high
xfd qd qnd div vdd rstb vdd vss sg13g2_dfrbp_1   ; DN flop, D high
xan r0 qu qd vdd vss sg13g2_nand2_1              ; AND of the two (inverted)
xi1 r1 r0 vdd vss sg13g2_inv_1                   ; added reset delay, two inverters (about 60 ps)
xi2 rstb r1 vdd vss sg13g2_inv_1                 ; rstb low clears both flops
* output stage, UP side: strong final inverters for the pump's gate and delay-line load
xuc nqb qu vdd vdd sg13_lv_pmos w=2u l=0.13u
xud nqb qu vss vss sg13_lv_nmos w=1u l=0.13u
xug nqt vss qu vdd sg13_lv_pmos w=2u l=0.13u     ; always-on TG in place of the inverter beside it
xuh nqt vdd qu vss sg13_lv_nmos w=1u l=0.13u
xua up nqb vdd vdd sg13_lv_pmos w=12u l=0.13u
xub up nqb vss vss sg13_lv_nmos w=6u l=0.13u
xue upb nqt vdd vdd sg13_lv_pmos w=12u l=0.13u
xuf upb nqt vss vss sg13_lv_nmos w=6u l=0.13u
* output stage, DN side, the same
xdc ndb qd vdd vdd sg13_lv_pmos w=2u l=0.13u
xdd ndb qd vss vss sg13_lv_nmos w=1u l=0.13u
xdg ndt vss qd vdd sg13_lv_pmos w=2u l=0.13u
xdh ndt vdd qd vss sg13_lv_nmos w=1u l=0.13u
xda dn ndb vdd vdd sg13_lv_pmos w=12u l=0.13u
xdb dn ndb vss vss sg13_lv_nmos w=6u l=0.13u
xde dnb ndt vdd vdd sg13_lv_pmos w=12u l=0.13u
xdf dnb ndt vss vss sg13_lv_nmos w=6u l=0.13u
.ends pfd
