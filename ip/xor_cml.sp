* xor_cml: symmetric CML Gilbert XOR of the 0 and 90 degree taps, for the quadrature monitor.
* Two half-current Gilbert cores on one pair of rppd loads: core A takes a on its lower pair and
* b on its upper quad, core B the reverse, so every input drives one upper and one lower port and
* the lower port's later arrival (C_x/gm) cancels between the cores (design review R2).
* Lower-pair gates are AC-coupled (cap_cmim) and biased at vlo = 2/3 vdd: the same level shift for
* a and b; a source follower (Vgs 0.55 V) would leave the tails no headroom (they sit at ~0.2 V).
* mean(outp - outn) = eta*Ix*RL*4f*dt, dt the lag of b beyond a quarter period; Ix*RL ~0.21 V at
* tt; eta (switching of 0.2 V a side) 0.77 with sine drive at tt, 0.69 ss, 0.83 ff.
* Ports: ap an bp bn (CML in, cm ~vdd-0.2 V)  outp outn (CML out)  en (1 = on, CMOS)  vbn vdd vss
* Supply: vdd 1.2 V +-5 %; ~0.85 mA (tails) + 38 uA (vlo divider) at tt when en is high, leakage when low.
.subckt xor_cml ap an bp bn outp outn en vbn vdd vss
* enable: the tails' gate line follows vbn when en is high and is grounded when low
xmi1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u          ; inverter for en, minimum logic
xmi2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u            ; 2:1 for equal edges
xmpass vbn en vbg vss sg13_lv_nmos w=1u l=0.13u           ; passes vbn (~0.69 V) to the tails' gates, no DC current
xmgnd vbg enb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; holds the tails off when en is low
* loads: one rppd a side from vdd; output cm vdd - Ix*RL/2 ~ 1.09 V, the ladder's mid-code level
xrlp vdd outp vss rppd w=4u l=4u                         ; RL ~270 Ohm: ~0.21 V at 0.8 mA, 4.1 mV/ps at tt (sine drive)
xrln vdd outn vss rppd w=4u l=4u                         ; same as xrlp
* lower-pair bias: vlo = 2/3 vdd, switched off with en
xrb1 vdd vlo vss rppd w=0.5u l=20u                        ; 10.4 kOhm; with xrb2 (20.8 kOhm) 38 uA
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
* core A: a lower (AC-coupled), b upper (direct); current to outp when a and b agree, so outp - outn rises as b lags
xma1 xa1 lap ta vss sg13_lv_nmos w=8u l=0.13u ng=4        ; 0.5 mA at gm/ID ~8: switched by 0.2 V of the 0.37 V a side
xma2 xa2 lan ta vss sg13_lv_nmos w=8u l=0.13u ng=4        ; same
xma3 outp bp xa1 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; upper quad as wide as the lower pair: Vx ~0.65 V leaves the lower pair saturated
xma4 outn bn xa1 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; same
xma5 outn bp xa2 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; same
xma6 outp bn xa2 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; same
xmta ta vbg vss vss sg13_lv_nmos w=2u l=0.5u m=5          ; half tail: 5 bias units (~0.43 mA at vds ~0.2 V); the ladder's replica tail sits at the same vds
* core B: b lower, a upper; the same devices, ports swapped
xmb1 xb1 lbp tb vss sg13_lv_nmos w=8u l=0.13u ng=4        ; as xma1
xmb2 xb2 lbn tb vss sg13_lv_nmos w=8u l=0.13u ng=4        ; as xma2
xmb3 outp ap xb1 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; as xma3
xmb4 outn an xb1 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; as xma4
xmb5 outn ap xb2 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; as xma5
xmb6 outp an xb2 vss sg13_lv_nmos w=8u l=0.13u ng=4       ; as xma6
xmtb tb vbg vss vss sg13_lv_nmos w=2u l=0.5u m=5          ; half tail, as xmta
.ends xor_cml
