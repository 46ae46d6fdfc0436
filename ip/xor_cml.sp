* chopped symmetric Gilbert XOR with in-phase replica
.subckt xor_cml ap an bp bn outp outn ref_hi ref_lo en chop vbn vdd vss
* enable
xmi1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpass vbn en vbg vss sg13_lv_nmos w=1u l=0.13u           ; passes vbn to the tails' gates, no DC current
xmgnd vbg enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* chop phases
* With chop high every core's crossed lower pair takes the tail, so the XOR average and the
* replica's span both change sign while the upper quads' and loads' offsets do not. The logic
* inverts that phase's decisions and averages both codes, which cancels those offsets and the
* comparator's own.
xmci1 chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u
xmci2 chopb chop vdd vdd sg13_lv_pmos w=1u l=0.13u

* loads
* The common resistor lowers the output common mode to the replica's, so both comparator pairs
* work at one common mode and have one gm.
xrcm vdd vcm vss rppd w=8u l=3.15u                        ; 111 Ohm
xrlp vcm outp vss rppd w=4u l=6.36u                       ; RL 430 Ohm
xrln vcm outn vss rppd w=4u l=6.36u

* lower-pair bias, vlo = 2/3 vdd
xrb1 vdd vlo vss rppd w=0.5u l=20u                        ; 10.4 kOhm
xrb2 vlo vlsw vss rppd w=0.5u l=40u                       ; 21 kOhm
xmbsw vlsw en vss vss sg13_lv_nmos w=1u l=0.13u           ; cuts the divider when en is low
xcd vlo vss cap_cmim w=10u l=10u

* AC coupling of the main cores' lower ports
xcap ap lap cap_cmim w=8.66u l=8.66u                      ; 112 fF, 12 times the gate
xcan an lan cap_cmim w=8.66u l=8.66u
xcbp bp lbp cap_cmim w=8.66u l=8.66u
xcbn bn lbn cap_cmim w=8.66u l=8.66u
xrap lap vlo vss rppd w=0.5u l=25.7u                      ; 13.3 kOhm, corner 100 MHz
xran lan vlo vss rppd w=0.5u l=25.7u
xrbp lbp vlo vss rppd w=0.5u l=25.7u
xrbn lbn vlo vss rppd w=0.5u l=25.7u

* core A: a lower, b upper
xma1 xa1 lap ta0 vss sg13_lv_nmos w=6u l=0.13u ng=3       ; the replica cores copy this density
xma2 xa2 lan ta0 vss sg13_lv_nmos w=6u l=0.13u ng=3
xma7 xa1 lan ta1 vss sg13_lv_nmos w=6u l=0.13u ng=3
xma8 xa2 lap ta1 vss sg13_lv_nmos w=6u l=0.13u ng=3
xma3 outp bp xa1 vss sg13_lv_nmos w=6u l=0.13u ng=3
xma4 outn bn xa1 vss sg13_lv_nmos w=6u l=0.13u ng=3
xma5 outn bp xa2 vss sg13_lv_nmos w=6u l=0.13u ng=3
xma6 outp bn xa2 vss sg13_lv_nmos w=6u l=0.13u ng=3
xmsa0 ta0 chopb ta vss sg13_lv_nmos w=8u l=0.13u ng=2     ; steering switch, 24 mV at tt, as in the replica cores
xmsa1 ta1 chop ta vss sg13_lv_nmos w=8u l=0.13u ng=2
xmta ta vbg vss vss sg13_lv_nmos w=4u l=1u m=3             ; four times the bias unit's area: the tails set the XOR's gain against the replica's

* core B: b lower, a upper
* The lower port reaches the output later (C_x/gm, about 3 ps), so the two cores must take the
* taps in opposite ports for that delay to cancel.
xmb1 xb1 lbp tb0 vss sg13_lv_nmos w=6u l=0.13u ng=3
xmb2 xb2 lbn tb0 vss sg13_lv_nmos w=6u l=0.13u ng=3
xmb7 xb1 lbn tb1 vss sg13_lv_nmos w=6u l=0.13u ng=3
xmb8 xb2 lbp tb1 vss sg13_lv_nmos w=6u l=0.13u ng=3
xmb3 outp ap xb1 vss sg13_lv_nmos w=6u l=0.13u ng=3
xmb4 outn an xb1 vss sg13_lv_nmos w=6u l=0.13u ng=3
xmb5 outn ap xb2 vss sg13_lv_nmos w=6u l=0.13u ng=3
xmb6 outp an xb2 vss sg13_lv_nmos w=6u l=0.13u ng=3
xmsb0 tb0 chopb tb vss sg13_lv_nmos w=8u l=0.13u ng=2
xmsb1 tb1 chop tb vss sg13_lv_nmos w=8u l=0.13u ng=2
xmtb tb vbg vss vss sg13_lv_nmos w=4u l=1u m=3

* replica loads and filter
* The replica cores take one tap on both ports, so their mean output is the XOR's in-phase level.
* That level and the quadrature slope fall together as the cores switch less fully, so the ladder
* spans this voltage and the code-to-ps gain holds.
xrrh vdd rh vss rppd w=2u l=11u                           ; 1.46 kOhm: with its switch, 25 mV under the main outputs' common mode at tt
xrrl vdd rl vss rppd w=2u l=11u
* The ladder's switches shrink its step as they slow at ss. A switch of the same kind and bias in
* each replica load widens the span by the same share, so the step holds over corners.
xsrh rh vss ref_hi vdd sg13_lv_pmos w=3u l=0.13u          ; 750-870 Ohm in the monitor bench at tt
xsrl rl vss ref_lo vdd sg13_lv_pmos w=3u l=0.13u
xcrh ref_hi vss cap_cmim w=14u l=14u                      ; 290 fF: the in-phase output dips at 12.8 GHz
xcrl ref_lo vss cap_cmim w=14u l=14u

* replica coupling
xccp ap lcp cap_cmim w=5u l=5u                            ; 37 fF, a quarter of the main coupling
xccn an lcn cap_cmim w=5u l=5u
xcdp bp ldp cap_cmim w=5u l=5u
xcdn bn ldn cap_cmim w=5u l=5u
xrcp lcp vlo vss rppd w=0.5u l=77.6u                      ; 40 kOhm
xrcn lcn vlo vss rppd w=0.5u l=77.6u
xrdp ldp vlo vss rppd w=0.5u l=77.6u
xrdn ldn vlo vss rppd w=0.5u l=77.6u

* core C: a on both ports, a third of core A
xmc1 xc1 lcp tc0 vss sg13_lv_nmos w=2u l=0.13u
xmc2 xc2 lcn tc0 vss sg13_lv_nmos w=2u l=0.13u
xmc7 xc1 lcn tc1 vss sg13_lv_nmos w=2u l=0.13u
xmc8 xc2 lcp tc1 vss sg13_lv_nmos w=2u l=0.13u
xmc3 ref_lo ap xc1 vss sg13_lv_nmos w=2u l=0.13u
xmc4 ref_hi an xc1 vss sg13_lv_nmos w=2u l=0.13u
xmc5 ref_hi ap xc2 vss sg13_lv_nmos w=2u l=0.13u
xmc6 ref_lo an xc2 vss sg13_lv_nmos w=2u l=0.13u
xmsc0 tc0 chopb tc vss sg13_lv_nmos w=2.66u l=0.13u
xmsc1 tc1 chop tc vss sg13_lv_nmos w=2.66u l=0.13u
xmtc tc vbg vss vss sg13_lv_nmos w=4u l=1u

* core D: b on both ports
xmd1 xd1 ldp td0 vss sg13_lv_nmos w=2u l=0.13u
xmd2 xd2 ldn td0 vss sg13_lv_nmos w=2u l=0.13u
xmd7 xd1 ldn td1 vss sg13_lv_nmos w=2u l=0.13u
xmd8 xd2 ldp td1 vss sg13_lv_nmos w=2u l=0.13u
xmd3 ref_lo bp xd1 vss sg13_lv_nmos w=2u l=0.13u
xmd4 ref_hi bn xd1 vss sg13_lv_nmos w=2u l=0.13u
xmd5 ref_hi bp xd2 vss sg13_lv_nmos w=2u l=0.13u
xmd6 ref_lo bn xd2 vss sg13_lv_nmos w=2u l=0.13u
xmsd0 td0 chopb td vss sg13_lv_nmos w=2.66u l=0.13u
xmsd1 td1 chop td vss sg13_lv_nmos w=2.66u l=0.13u
xmtd td vbg vss vss sg13_lv_nmos w=4u l=1u
.ends xor_cml
