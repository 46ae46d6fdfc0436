* ladder: reference of the quadrature monitor, an rppd ladder selected by the 7-bit code lc6..lc0.
* One branch carries a replica of one XOR bias unit (1/10 of the XOR's tail, through a 1/5-scale
* copy of one core's on-path) through two binary-weighted rppd strings: the upper one holds code
* units, the lower one the complement, so the total and the bottom node y stay fixed. rn is the
* node between them; rp is the midpoint of a divider across the whole branch. So
*   rp - rn = I_str * Ru * (code - 64),   I_str = I_unit * Rsh/(Rsh + Rstrings) (a ratio of rppd),
* I_unit = Ix/10 (the same bias unit as the XOR's tails), so the step tracks the XOR's Ix*RL:
* 1.24 mV a code = 0.30 ps at the XOR's 4.1 mV/ps (6.4 GHz, sine drive, tt). Through and bypass
* switches are the same device, so every path carries seven of them; the lower string's are 1.3x
* wider to match the upper string's Ron at a 0.15 V lower potential.
* Ports: lc0..lc6 (code, CMOS)  rp rn (reference out, ~vdd-0.12 V)  en (1 = on)  vbn vdd vss
* Supply: vdd 1.2 V +-5 %; ~0.13 mA when en is high, leakage only when low.
.subckt ladder lc0 lc1 lc2 lc3 lc4 lc5 lc6 rp rn en vbn vdd vss
* enable: the replica tail's gate follows vbn when en is high
xmi1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u          ; inverter for en, minimum logic
xmi2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u            ; 2:1 for equal edges
xmpass vbn en vbg vss sg13_lv_nmos w=1u l=0.13u           ; passes vbn to the replica tail, no DC current
xmgnd vbg enb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; holds the tail off when en is low
* code complements (each bit drives one through and one bypass switch in each string)
xn0 lcb0 lc0 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; bit 0 inverter, minimum logic (DC path)
xp0 lcb0 lc0 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; bit 0 inverter
xn1 lcb1 lc1 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; bit 1 inverter, minimum logic (DC path)
xp1 lcb1 lc1 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; bit 1 inverter
xn2 lcb2 lc2 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; bit 2 inverter, minimum logic (DC path)
xp2 lcb2 lc2 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; bit 2 inverter
xn3 lcb3 lc3 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; bit 3 inverter, minimum logic (DC path)
xp3 lcb3 lc3 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; bit 3 inverter
xn4 lcb4 lc4 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; bit 4 inverter, minimum logic (DC path)
xp4 lcb4 lc4 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; bit 4 inverter
xn5 lcb5 lc5 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; bit 5 inverter, minimum logic (DC path)
xp5 lcb5 lc5 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; bit 5 inverter
xn6 lcb6 lc6 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; bit 6 inverter, minimum logic (DC path)
xp6 lcb6 lc6 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; bit 6 inverter
xrtop vdd vt vss rppd w=1u l=1.0u                          ; ~300 Ohm x 1 unit: sets rp/rn at the XOR's output cm, so both pairs of the comparator share one gm
* upper string, vt to rn: segment k is in the path when bit k = 1
xsua0 vt lcb0 ua0 vdd sg13_lv_pmos w=20u l=0.13u     ; through switch, bit 0 = 1; ~100 Ohm, the same in every path
xrua0 ua0 u1 vss rppd w=1u l=1.392u                       ; 1 Ru = 397 Ohm (l from rsh 260 and the 35 Ohm um contact term)
xsub0 vt lc0 u1 vdd sg13_lv_pmos w=20u l=0.13u     ; bypass switch, bit 0 = 0; same device as the through switch
xsua1 u1 lcb1 ua1 vdd sg13_lv_pmos w=20u l=0.13u     ; through switch, bit 1 = 1; ~100 Ohm, the same in every path
xrua1 ua1 u2 vss rppd w=1u l=2.919u                       ; 2 Ru = 794 Ohm (l from rsh 260 and the 35 Ohm um contact term)
xsub1 u1 lc1 u2 vdd sg13_lv_pmos w=20u l=0.13u     ; bypass switch, bit 1 = 0; same device as the through switch
xsua2 u2 lcb2 ua2 vdd sg13_lv_pmos w=20u l=0.13u     ; through switch, bit 2 = 1; ~100 Ohm, the same in every path
xrua2 ua2 u3 vss rppd w=1u l=5.973u                       ; 4 Ru = 1588 Ohm (l from rsh 260 and the 35 Ohm um contact term)
xsub2 u2 lc2 u3 vdd sg13_lv_pmos w=20u l=0.13u     ; bypass switch, bit 2 = 0; same device as the through switch
xsua3 u3 lcb3 ua3 vdd sg13_lv_pmos w=20u l=0.13u     ; through switch, bit 3 = 1; ~100 Ohm, the same in every path
xrua3 ua3 u4 vss rppd w=1u l=12.081u                      ; 8 Ru = 3176 Ohm (l from rsh 260 and the 35 Ohm um contact term)
xsub3 u3 lc3 u4 vdd sg13_lv_pmos w=20u l=0.13u     ; bypass switch, bit 3 = 0; same device as the through switch
xsua4 u4 lcb4 ua4 vdd sg13_lv_pmos w=20u l=0.13u     ; through switch, bit 4 = 1; ~100 Ohm, the same in every path
xrua4 ua4 u5 vss rppd w=1u l=24.296u                      ; 16 Ru = 6352 Ohm (l from rsh 260 and the 35 Ohm um contact term)
xsub4 u4 lc4 u5 vdd sg13_lv_pmos w=20u l=0.13u     ; bypass switch, bit 4 = 0; same device as the through switch
xsua5 u5 lcb5 ua5 vdd sg13_lv_pmos w=20u l=0.13u     ; through switch, bit 5 = 1; ~100 Ohm, the same in every path
xrua5 ua5 u6 vss rppd w=1u l=48.727u                      ; 32 Ru = 12704 Ohm (l from rsh 260 and the 35 Ohm um contact term)
xsub5 u5 lc5 u6 vdd sg13_lv_pmos w=20u l=0.13u     ; bypass switch, bit 5 = 0; same device as the through switch
xsua6 u6 lcb6 ua6 vdd sg13_lv_pmos w=20u l=0.13u     ; through switch, bit 6 = 1; ~100 Ohm, the same in every path
xrua6 ua6 rn vss rppd w=1u l=97.588u                      ; 64 Ru = 25408 Ohm (l from rsh 260 and the 35 Ohm um contact term)
xsub6 u6 lc6 rn vdd sg13_lv_pmos w=20u l=0.13u     ; bypass switch, bit 6 = 0; same device as the through switch
* lower string, rn to y: segment k is in the path when bit k = 0
xsla0 rn lc0 la0 vdd sg13_lv_pmos w=26u l=0.13u     ; 1.3x the upper switches: same Ron ~0.15 V lower; through switch, bit 0 = 0
xrla0 la0 l1 vss rppd w=1u l=1.392u                       ; 1 Ru = 397 Ohm (l from rsh 260 and the 35 Ohm um contact term)
xslb0 rn lcb0 l1 vdd sg13_lv_pmos w=26u l=0.13u     ; 1.3x the upper switches; bypass switch, bit 0 = 1
xsla1 l1 lc1 la1 vdd sg13_lv_pmos w=26u l=0.13u     ; 1.3x the upper switches: same Ron ~0.15 V lower; through switch, bit 1 = 0
xrla1 la1 l2 vss rppd w=1u l=2.919u                       ; 2 Ru = 794 Ohm (l from rsh 260 and the 35 Ohm um contact term)
xslb1 l1 lcb1 l2 vdd sg13_lv_pmos w=26u l=0.13u     ; 1.3x the upper switches; bypass switch, bit 1 = 1
xsla2 l2 lc2 la2 vdd sg13_lv_pmos w=26u l=0.13u     ; 1.3x the upper switches: same Ron ~0.15 V lower; through switch, bit 2 = 0
xrla2 la2 l3 vss rppd w=1u l=5.973u                       ; 4 Ru = 1588 Ohm (l from rsh 260 and the 35 Ohm um contact term)
xslb2 l2 lcb2 l3 vdd sg13_lv_pmos w=26u l=0.13u     ; 1.3x the upper switches; bypass switch, bit 2 = 1
xsla3 l3 lc3 la3 vdd sg13_lv_pmos w=26u l=0.13u     ; 1.3x the upper switches: same Ron ~0.15 V lower; through switch, bit 3 = 0
xrla3 la3 l4 vss rppd w=1u l=12.081u                      ; 8 Ru = 3176 Ohm (l from rsh 260 and the 35 Ohm um contact term)
xslb3 l3 lcb3 l4 vdd sg13_lv_pmos w=26u l=0.13u     ; 1.3x the upper switches; bypass switch, bit 3 = 1
xsla4 l4 lc4 la4 vdd sg13_lv_pmos w=26u l=0.13u     ; 1.3x the upper switches: same Ron ~0.15 V lower; through switch, bit 4 = 0
xrla4 la4 l5 vss rppd w=1u l=24.296u                      ; 16 Ru = 6352 Ohm (l from rsh 260 and the 35 Ohm um contact term)
xslb4 l4 lcb4 l5 vdd sg13_lv_pmos w=26u l=0.13u     ; 1.3x the upper switches; bypass switch, bit 4 = 1
xsla5 l5 lc5 la5 vdd sg13_lv_pmos w=26u l=0.13u     ; 1.3x the upper switches: same Ron ~0.15 V lower; through switch, bit 5 = 0
xrla5 la5 l6 vss rppd w=1u l=48.727u                      ; 32 Ru = 12704 Ohm (l from rsh 260 and the 35 Ohm um contact term)
xslb5 l5 lcb5 l6 vdd sg13_lv_pmos w=26u l=0.13u     ; 1.3x the upper switches; bypass switch, bit 5 = 1
xsla6 l6 lc6 la6 vdd sg13_lv_pmos w=26u l=0.13u     ; 1.3x the upper switches: same Ron ~0.15 V lower; through switch, bit 6 = 0
xrla6 la6 l7 vss rppd w=1u l=97.588u                      ; 64 Ru = 25408 Ohm (l from rsh 260 and the 35 Ohm um contact term)
xslb6 l6 lcb6 l7 vdd sg13_lv_pmos w=26u l=0.13u     ; 1.3x the upper switches; bypass switch, bit 6 = 1
xrbot l7 y vss rppd w=1u l=1.392u                         ; one Ru more below than above: rp - rn is zero at code 64
* midpoint divider across the branch: rp = (vt + y)/2; draws ~3 % of the branch current, a ratio of rppd
xrsh vt y vss rppd w=1u l=8.39u                          ; shunt ~2.2 kOhm sets the step (~I_unit*Rsh/128): the strings take 1/25 of the unit, so Ru = 397 Ohm >> Ron
xrh1 vt rp vss rppd w=0.5u l=100u                        ; ~52 kOhm, equal halves
xrh2 rp y vss rppd w=0.5u l=100u                          ; same
xcrp rp vss cap_cmim w=11.5u l=11.5u                      ; 200 fF: matches rn's kickback filter
xcrn rn vss cap_cmim w=11.5u l=11.5u                      ; 200 fF
* replica of one bias unit's path through an XOR core (1/5 of a core's on-path devices)
xrdh1 vdd vhi vss rppd w=0.5u l=8u                         ; vhi = 0.82 vdd: the lower gates' high level (vlo + 0.18 V)
xrdh2 vhi vhsw vss rppd w=0.5u l=36u                       ; ~19 kOhm; with xrdh1 ~50 uA
xmdsw vhsw en vss vss sg13_lv_nmos w=1u l=0.13u            ; cuts the divider when en is low
xmru y vdd yx vss sg13_lv_nmos w=1.6u l=0.13u              ; upper device, gate at vdd like the on side of the quad
xmrl yx vhi yt vss sg13_lv_nmos w=1.6u l=0.13u             ; lower device at the lower pair's high level
xmrt yt vbg vss vss sg13_lv_nmos w=2u l=0.5u               ; 1 bias unit, vds as the XOR tails'
.ends ladder
