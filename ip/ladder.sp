* monitor ladder
.subckt ladder lc0 lc1 lc2 lc3 lc4 lc5 lc6 rp rn ref_hi ref_lo vdd vss
* code complements
xn0 lcb0 lc0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp0 lcb0 lc0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1 lcb1 lc1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 lcb1 lc1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 lcb2 lc2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 lcb2 lc2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn3 lcb3 lc3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 lcb3 lc3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn4 lcb4 lc4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp4 lcb4 lc4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn5 lcb5 lc5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp5 lcb5 lc5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn6 lcb6 lc6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp6 lcb6 lc6 vdd vdd sg13_lv_pmos w=1u l=0.13u

* upper string, segment k in the path when bit k is 1
* Every path holds one switch a bit, so the switches add a constant and no code error. Their
* on-resistance takes about a fifth of each string, and the XOR's replica loads carry a matching switch.
xsua0 ref_hi lcb0 ua0 vdd sg13_lv_pmos w=4u l=0.13u       ; 4 um, so a code settles in about 1 ns
xrua0 ua0 u1 vss rppd w=2u l=0.887u                      ; Ru = 150 Ohm with both 17.5 Ohm ends
xsub0 ref_hi lc0 u1 vdd sg13_lv_pmos w=4u l=0.13u
xsua1 u1 lcb1 ua1 vdd sg13_lv_pmos w=4u l=0.13u
xrua1 ua1 u2 vss rppd w=2u l=2.045u
xsub1 u1 lc1 u2 vdd sg13_lv_pmos w=4u l=0.13u
xsua2 u2 lcb2 ua2 vdd sg13_lv_pmos w=4u l=0.13u
xrua2 ua2 u3 vss rppd w=2u l=4.359u
xsub2 u2 lc2 u3 vdd sg13_lv_pmos w=4u l=0.13u
xsua3 u3 lcb3 ua3 vdd sg13_lv_pmos w=4u l=0.13u
xrua3 ua3 u4 vss rppd w=2u l=8.988u
xsub3 u3 lc3 u4 vdd sg13_lv_pmos w=4u l=0.13u
xsua4 u4 lcb4 ua4 vdd sg13_lv_pmos w=4u l=0.13u
xrua4 ua4 u5 vss rppd w=2u l=18.247u
xsub4 u4 lc4 u5 vdd sg13_lv_pmos w=4u l=0.13u
xsua5 u5 lcb5 ua5 vdd sg13_lv_pmos w=4u l=0.13u
xrua5 ua5 u6 vss rppd w=2u l=36.764u
xsub5 u5 lc5 u6 vdd sg13_lv_pmos w=4u l=0.13u
xsua6 u6 lcb6 ua6 vdd sg13_lv_pmos w=4u l=0.13u
xrua6 ua6 rn vss rppd w=2u l=73.798u
xsub6 u6 lc6 rn vdd sg13_lv_pmos w=4u l=0.13u

* lower string, segment k in the path when bit k is 0
xsla0 rn lc0 la0 vdd sg13_lv_pmos w=4u l=0.13u
xrla0 la0 l1 vss rppd w=2u l=0.887u
xslb0 rn lcb0 l1 vdd sg13_lv_pmos w=4u l=0.13u
xsla1 l1 lc1 la1 vdd sg13_lv_pmos w=4u l=0.13u
xrla1 la1 l2 vss rppd w=2u l=2.045u
xslb1 l1 lcb1 l2 vdd sg13_lv_pmos w=4u l=0.13u
xsla2 l2 lc2 la2 vdd sg13_lv_pmos w=4u l=0.13u
xrla2 la2 l3 vss rppd w=2u l=4.359u
xslb2 l2 lcb2 l3 vdd sg13_lv_pmos w=4u l=0.13u
xsla3 l3 lc3 la3 vdd sg13_lv_pmos w=4u l=0.13u
xrla3 la3 l4 vss rppd w=2u l=8.988u
xslb3 l3 lcb3 l4 vdd sg13_lv_pmos w=4u l=0.13u
xsla4 l4 lc4 la4 vdd sg13_lv_pmos w=4u l=0.13u
xrla4 la4 l5 vss rppd w=2u l=18.247u
xslb4 l4 lcb4 l5 vdd sg13_lv_pmos w=4u l=0.13u
xsla5 l5 lc5 la5 vdd sg13_lv_pmos w=4u l=0.13u
xrla5 la5 l6 vss rppd w=2u l=36.764u
xslb5 l5 lcb5 l6 vdd sg13_lv_pmos w=4u l=0.13u
xsla6 l6 lc6 la6 vdd sg13_lv_pmos w=4u l=0.13u
xrla6 la6 ref_lo vss rppd w=2u l=73.798u
xslb6 l6 lcb6 ref_lo vdd sg13_lv_pmos w=4u l=0.13u

* shunt and midpoint
* The SAR keeps the highest code whose ladder lies below the average, so rp is tapped one code
* past the strings' midpoint. rp - rn is then zero at code 64.5, and an exact quadrature reads 64
* in both chop phases.
xrh1 ref_hi rp vss rppd w=1u l=37.33u                     ; 9.7 kOhm: (64.5 Ru + switches) to (62.5 Ru + switches)
xrh2 rp ref_lo vss rppd w=1u l=36.41u

* junction match of rp to rn
* The comparator's strobe kicks rp and rn alike only if both carry the same capacitance, so rp
* gets the junctions of the three string switches that meet at rn, as off devices.
xdrp1 rp vdd rp vdd sg13_lv_pmos w=4u l=0.13u
xdrp2 rp vdd rp vdd sg13_lv_pmos w=4u l=0.13u
xdrp3 rp vdd rp vdd sg13_lv_pmos w=4u l=0.13u
.ends ladder
