* chopped StrongARM comparator
.subckt strongarm ap an rp rn chop clk out vdd vss
* With chop high both pairs' inputs are swapped, so out is 1 when (ap - an) < (rp - rn) and the
* offset changes sign. The logic inverts that phase's bit and averages both codes.
* chop switches: PMOS passes the ~1.05 V inputs with |Vgs| ~1 V; equal devices on all eight paths
xci1 chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u       ; chop inverter, minimum logic
xci2 chopb chop vdd vdd sg13_lv_pmos w=1u l=0.13u         ; 2:1 for equal edges
xs1 ap chop g1 vdd sg13_lv_pmos w=2u l=0.13u              ; chop 0: ap to pair A left gate; ~1 kOhm into a few fF of gate
xs2 an chop g2 vdd sg13_lv_pmos w=2u l=0.13u              ; chop 0: an to pair A's right gate
xs3 rn chop g3 vdd sg13_lv_pmos w=2u l=0.13u              ; chop 0: rn to pair B's left gate
xs4 rp chop g4 vdd sg13_lv_pmos w=2u l=0.13u              ; chop 0: rp to pair B's right gate
xs5 an chopb g1 vdd sg13_lv_pmos w=2u l=0.13u             ; chop 1: swapped
xs6 ap chopb g2 vdd sg13_lv_pmos w=2u l=0.13u             ; chop 1: swapped
xs7 rp chopb g3 vdd sg13_lv_pmos w=2u l=0.13u             ; chop 1: swapped
xs8 rn chopb g4 vdd sg13_lv_pmos w=2u l=0.13u             ; chop 1: swapped
* StrongARM core: left drains d1 take g1 and g3, right drains d2 take g2 and g4
xm1 d1 g1 tl vss sg13_lv_nmos w=2u l=0.13u             ; small pairs kick the ladder and the average less; their offset is chopped
xm2 d2 g2 tl vss sg13_lv_nmos w=2u l=0.13u
xm3 d1 g3 tl vss sg13_lv_nmos w=2u l=0.13u             ; pair B, the same device, so both pairs have one gm
xm4 d2 g4 tl vss sg13_lv_nmos w=2u l=0.13u
xmt tl clk vss vss sg13_lv_nmos w=4u l=0.13u              ; clocked tail, ~0.6 mA peak while evaluating
xm5 o1 o2 d1 vss sg13_lv_nmos w=2u l=0.13u                ; cross-coupled NMOS, regenerates in ~30 ps
xm6 o2 o1 d2 vss sg13_lv_nmos w=2u l=0.13u                ; cross-coupled NMOS
xm7 o1 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u               ; cross-coupled PMOS
xm8 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u               ; cross-coupled PMOS
xp1 o1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u              ; reset of o1 while clk is low
xp2 o2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u              ; reset of o2
xp3 d1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u              ; reset of d1: no memory of the last decision
xp4 d2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u              ; reset of d2
* o1/o2 buffers: the latch's gates load o1 and o2 by its state (a held 0 leaves one NMOS's channel
* on), which skews the common-mode fall and flips close decisions; inverters load both equally
xb1 s1 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u             ; s1 = not o1: rises when the left side wins
xb2 s1 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u               ; 2:1
xb3 s2 o2 vss vss sg13_lv_nmos w=0.5u l=0.13u             ; s2 = not o2
xb4 s2 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u               ; 2:1
* NOR SR latch: s1 high sets q, s2 high resets it; both low (reset phase) holds
xl1 nq1 s2 vdd vdd sg13_lv_pmos w=2u l=0.13u              ; q = NOR(s2, qb): series pull-up, 2x for the stack
xl2 q qb nq1 vdd sg13_lv_pmos w=2u l=0.13u                ; same
xl3 q s2 vss vss sg13_lv_nmos w=0.5u l=0.13u              ; parallel pull-down
xl4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u              ; parallel pull-down
xl5 nq2 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u              ; qb = NOR(s1, q): series pull-up
xl6 qb q nq2 vdd sg13_lv_pmos w=2u l=0.13u                ; same
xl7 qb s1 vss vss sg13_lv_nmos w=0.5u l=0.13u             ; parallel pull-down
xl8 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u              ; parallel pull-down
* output inverters, one on each latch node so both carry the same load
xo1 out qb vss vss sg13_lv_nmos w=0.5u l=0.13u            ; out = q, minimum logic
xo2 out qb vdd vdd sg13_lv_pmos w=1u l=0.13u              ; 2:1
xo3 qd q vss vss sg13_lv_nmos w=0.5u l=0.13u              ; dummy load on q
xo4 qd q vdd vdd sg13_lv_pmos w=1u l=0.13u                ; dummy load on q
.ends strongarm
