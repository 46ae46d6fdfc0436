* xor_cml: symmetric CML Gilbert XOR of the 0 and 90 degree taps, for the quadrature monitor.
* Two half-current Gilbert cores on one pair of rppd loads: core A takes a on its lower pair and
* b on its upper quad, core B the reverse, so every input drives one upper and one lower port and
* the lower port's later arrival (C_x/gm) cancels between the cores (design review R2).
* Lower-pair gates are AC-coupled (cap_cmim) and biased at vlo = 2/3 vdd: the same level shift for
* a and b, and 0.5 V of tail headroom that a source follower (Vgs 0.55 V) would not leave.
* outp - outn = Ix*RL*(4 f dt) on average, dt the lag of b beyond a quarter period (Ix = 1 mA).
* Ports: ap an bp bn (CML in, cm ~vdd-0.2 V)  outp outn (CML out)  en (1 = on, CMOS)  vbn vdd vss
* Supply: vdd 1.2 V +-5 %; 1.0 mA + 20 uA from vdd when en is high, leakage only when low.
.subckt xor_cml ap an bp bn outp outn en vbn vdd vss
* enable: the tails' gate line follows vbn when en is high and is grounded when low
xmi1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u          ; inverter for en, minimum logic
xmi2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u            ; 2:1 for equal edges
xmpass vbn en vbg vss sg13_lv_nmos w=1u l=0.13u           ; passes vbn (~0.69 V) to the tails' gates, no DC current
xmgnd vbg enb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; holds the tails off when en is low
* loads: common rppd from vdd then one per side; RL = 13 ladder units (same l, 1/13 the width)
xrcm vdd vtop vss rppd w=8u l=0.5u                        ; ~25 Ohm x 1 mA: moves the output cm to the ladder's mid-code level
xrlp vtop outp vss rppd w=4u l=4u                         ; RL ~270 Ohm: 0.27 V full swing at 1 mA, about 7 mV/ps
xrln vtop outn vss rppd w=4u l=4u                         ; same as xrlp
* lower-pair bias: vlo = 2/3 vdd, switched off with en
xrb1 vdd vlo vss rppd w=0.5u l=20u                        ; 10.7 kOhm, with xrb2 20 uA
xrb2 vlo vlsw vss rppd w=0.5u l=40u                       ; 21 kOhm: vlo = 0.8 V, lower gates' high 1.0 V
xmbsw vlsw en vss vss sg13_lv_nmos w=1u l=0.13u           ; cuts the divider when en is low
xcd vlo vss cap_cmim w=10u l=10u                          ; 150 fF: holds vlo against the AC coupling's common kicks
* AC coupling of the lower ports: C 150 fF against ~12 fF of gate, corner 1/(2 pi 10k 150f) = 106 MHz
xcap ap lap cap_cmim w=10u l=10u                          ; 150 fF, 93 % of the swing reaches the gate
xcan an lan cap_cmim w=10u l=10u                          ; same
xcbp bp lbp cap_cmim w=10u l=10u                          ; same
xcbn bn lbn cap_cmim w=10u l=10u                          ; same
xrap lap vlo vss rppd w=0.5u l=19u                        ; 10 kOhm bias; settles in 1.5 ns
xran lan vlo vss rppd w=0.5u l=19u                        ; same
xrbp lbp vlo vss rppd w=0.5u l=19u                        ; same
xrbn lbn vlo vss rppd w=0.5u l=19u                        ; same
* core A: a lower (AC-coupled), b upper (direct); current to outn when a and b agree
xma1 xa1 lap ta vss sg13_lv_nmos w=8u l=0.13u ng=4        ; 0.5 mA at gm/ID ~8: switched by 0.2 V of the 0.37 V a side
xma2 xa2 lan ta vss sg13_lv_nmos w=8u l=0.13u ng=4        ; same
xma3 outn bp xa1 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; upper quad as wide as the lower pair: Vx ~0.65 V leaves the lower pair saturated
xma4 outp bn xa1 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; same
xma5 outp bp xa2 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; same
xma6 outn bn xa2 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; same
xmta ta vbg vss vss sg13_lv_nmos w=2u l=0.5u m=5          ; half tail: 5 bias units = 0.5 mA, vds ~0.5 V
* core B: b lower, a upper; the same devices, ports swapped
xmb1 xb1 lbp tb vss sg13_lv_nmos w=8u l=0.13u ng=4        ; as xma1
xmb2 xb2 lbn tb vss sg13_lv_nmos w=8u l=0.13u ng=4        ; as xma2
xmb3 outn ap xb1 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; as xma3
xmb4 outp an xb1 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; as xma4
xmb5 outp ap xb2 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; as xma5
xmb6 outn an xb2 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; as xma6
xmtb tb vbg vss vss sg13_lv_nmos w=2u l=0.5u m=5          ; half tail, as xmta
.ends xor_cml
