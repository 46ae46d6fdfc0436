* comparator with preamp
.subckt strongarm ap an rp rn clk out en vbn vdd vss
* preamp enable
xmi1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpass vbn en vbg vss sg13_lv_nmos w=1u l=0.13u
xmgnd vbg enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* preamp: average pair and ladder pair on shared loads
* The ladder pair is two units to the average pair's one, each pair with its own tail units,
* so a ladder code counts twice and the ladder spans twice the spacing error. The offset left
* after the preamp then stays clear of the ladder's ends in both chop phases.
xpa1 p1 ap sa vss sg13_lv_nmos w=6u l=0.5u                ; unit: 3 um2 for Vth match, about 15 uA
xpa2 p2 an sa vss sg13_lv_nmos w=6u l=0.5u
xpb1 p1 rn sb vss sg13_lv_nmos w=6u l=0.5u m=2
xpb2 p2 rp sb vss sg13_lv_nmos w=6u l=0.5u m=2
xta sa vbg vss vss sg13_lv_nmos w=1u l=1.25u              ; tail unit, about 29 uA at tt
xtb sb vbg vss vss sg13_lv_nmos w=1u l=1.25u m=2
xrl1 vdd p1 vss rppd w=1u l=31.5u                         ; 8 kOhm: 0.31 V drop, gain 1.3 from the average
xrl2 vdd p2 vss rppd w=1u l=31.5u

* StrongARM core: p2 rises with ap, so it drives the left side
xm1 d1 p2 tl vss sg13_lv_nmos w=4u l=0.26u                ; input pair, twice the minimum length for match
xm2 d2 p1 tl vss sg13_lv_nmos w=4u l=0.26u
xmt tl clk vss vss sg13_lv_nmos w=4u l=0.13u
xm5 o1 o2 d1 vss sg13_lv_nmos w=2u l=0.13u
xm6 o2 o1 d2 vss sg13_lv_nmos w=2u l=0.13u
xm7 o1 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm8 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* reset while clk is low
* d1 and d2 are reset too, so no decision remembers the last one.
xp1 o1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 o2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xp3 d1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xp4 d2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u

* o1 and o2 buffers
* The latch's gates would load o1 and o2 by its held state and flip close decisions, so each
* side drives an inverter of equal size.
xb1 s1 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2 s1 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb3 s2 o2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb4 s2 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* NOR SR latch, held while both inputs are low
xl1 nq1 s2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xl2 q qb nq1 vdd sg13_lv_pmos w=2u l=0.13u
xl3 q s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xl5 nq2 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xl6 qb q nq2 vdd sg13_lv_pmos w=2u l=0.13u
xl7 qb s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl8 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u

* output, with a dummy on q for equal loads
xo1 out qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xo2 out qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xo3 qd q vss vss sg13_lv_nmos w=0.5u l=0.13u
xo4 qd q vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends strongarm
