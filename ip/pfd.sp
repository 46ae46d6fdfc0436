* phase-frequency detector
.subckt pfd ref div up upb dn dnb vdd vss

* flops and reset
* The reset overlap is the flops' clear time plus these gates, about 0.44 ns at tt, so that the
* clear reaches both flops and the pump's switches see a full pulse.
xfu qu qnu ref vdd rstb vdd vss sg13g2_dfrbp_1   ; UP, D high
xfd qd qnd div vdd rstb vdd vss sg13g2_dfrbp_1   ; DN, D high
xan r0 qu qd vdd vss sg13g2_nand2_1
xi1 r1 r0 vdd vss sg13g2_inv_1                   ; added reset delay, about 60 ps with xi2
xi2 rstb r1 vdd vss sg13g2_inv_1

* UP output stage
* Both complements come from Q, up through two inverters and upb through an always-on
* transmission gate and one inverter, so they switch within a few tens of ps of each other.
xuc nqb qu vdd vdd sg13_lv_pmos w=2u l=0.13u
xud nqb qu vss vss sg13_lv_nmos w=1u l=0.13u
xug nqt vss qu vdd sg13_lv_pmos w=2u l=0.13u
xuh nqt vdd qu vss sg13_lv_nmos w=1u l=0.13u
xua up nqb vdd vdd sg13_lv_pmos w=12u l=0.13u    ; the pump's gates and delay lines
xub up nqb vss vss sg13_lv_nmos w=6u l=0.13u
xue upb nqt vdd vdd sg13_lv_pmos w=12u l=0.13u
xuf upb nqt vss vss sg13_lv_nmos w=6u l=0.13u

* DN output stage
xdc ndb qd vdd vdd sg13_lv_pmos w=2u l=0.13u
xdd ndb qd vss vss sg13_lv_nmos w=1u l=0.13u
xdg ndt vss qd vdd sg13_lv_pmos w=2u l=0.13u
xdh ndt vdd qd vss sg13_lv_nmos w=1u l=0.13u
xda dn ndb vdd vdd sg13_lv_pmos w=12u l=0.13u
xdb dn ndb vss vss sg13_lv_nmos w=6u l=0.13u
xde dnb ndt vdd vdd sg13_lv_pmos w=12u l=0.13u
xdf dnb ndt vss vss sg13_lv_nmos w=6u l=0.13u
.ends pfd
