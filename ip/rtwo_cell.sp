* rtwo_cell: one section of the rotary traveling-wave ring (nyarotaryclock oscillator).
* Ports: a b (the two line conductors), vctrl (loop filter: analog varactors' source/drain),
*        vvar (analog varactor gate bias, 0.6 V + Vth), bd0..bd3 (band bits, high = that bit's
*        varactors at vdd = less C = higher frequency), enb (head switch, low = on),
*        kick (high pulls a low: the start-up kick; driven on cell 0 only), vdd vss.
* Supply: vdd 1.2 V +-5 %; about 1.3 mA at tt. Every cell of the ring is this cell.
* Sizes come from sizing/ring_sizing.py (tables of sizing/kit_tables.py); see the comments.
.subckt rtwo_cell a b vctrl vvar bd0 bd1 bd2 bd3 enb kick vdd vss
* head switch: shared by both inverters' PMOS; its on-resistance is the light starving that sets amplitude
xmh vp enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10  ; about 25 ohm on: 40-60 mV drop at the 2 mA peak
* cross-coupled inverter pair, L 2x min for flicker and symmetry
xmn1 b a vss vss sg13_lv_nmos w=24u l=0.26u ng=8     ; 3.7 mS at ss_hot mid-rail (gm/ID 7, 22 uA/um)
xmp1 b a vp vdd sg13_lv_pmos w=72u l=0.26u ng=24     ; 3.1 mS at ss_hot; 3x N width balances the switching point
xmn2 a b vss vss sg13_lv_nmos w=24u l=0.26u ng=8     ; twin of xmn1
xmp2 a b vp vdd sg13_lv_pmos w=72u l=0.26u ng=24     ; twin of xmp1: gm 6.8 mS, start-up margin 2 at ss_hot (Q 7.4)
* start-up kick: pulls a low for about a quarter period
xmk a kick vss vss sg13_lv_nmos w=8u l=0.13u ng=4    ; about 2 mA at 1.2 V gate: a 40 ps pulse moves a by 0.3 V
* 4-bit binary band bank: back-to-back inversion-mode varactors, source/drain on the bit
xb0a bd0 a bd0 vss sg13_lv_nmos w=3.5u l=0.5u ng=1   ; LSB: 12.7 fF step per device (18.2 fF inv. / 5.2 fF off), 6.4 fF diff
xb0b bd0 b bd0 vss sg13_lv_nmos w=3.5u l=0.5u ng=1   ; twin on b
xb1a bd1 a bd1 vss sg13_lv_nmos w=7u l=0.5u ng=2     ; 2 LSB
xb1b bd1 b bd1 vss sg13_lv_nmos w=7u l=0.5u ng=2     ; twin on b
xb2a bd2 a bd2 vss sg13_lv_nmos w=14u l=0.5u ng=4    ; 4 LSB
xb2b bd2 b bd2 vss sg13_lv_nmos w=14u l=0.5u ng=4    ; twin on b
xb3a bd3 a bd3 vss sg13_lv_nmos w=28u l=0.5u ng=8    ; 8 LSB
xb3b bd3 b bd3 vss sg13_lv_nmos w=28u l=0.5u ng=8    ; twin on b
* analog varactor pair: gates AC-coupled to the line, biased at vvar, source/drain on vctrl (review R6)
xca a ga cap_cmim w=13u l=13u                        ; 254 fF, 5x the varactor's largest C (about 47 fF)
xcb b gb cap_cmim w=13u l=13u                        ; twin on b
xra vvar ga vss rppd w=0.5u l=40u b=9                ; about 210 kOhm: bias feed, corner at 3 MHz, far below the line
xrb vvar gb vss rppd w=0.5u l=40u b=9                ; twin on b
xva vctrl ga vctrl vss sg13_lv_nmos w=8u l=0.5u ng=4 ; 47 fF inverted to 12 fF off over vctrl 0.2-1.0 V at the line's swing
xvb vctrl gb vctrl vss sg13_lv_nmos w=8u l=0.5u ng=4 ; twin on b
* fast settle of the varactor gates: the line's common mode jumps from 0 to about vdd/2 at start,
* which the coupling caps carry onto ga/gb (R x C = 60 ns); bypass the feed until ~2 ns after enb falls
xsi en enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; en = not enb; pull-up fast (bypass turns on with the ring off)
xni en enb rs vss sg13_lv_nmos w=0.5u l=0.13u        ; pull-down through xrs: the slow release edge
xrs rs vss vss rppd w=0.5u l=38u b=0                 ; about 20 kOhm: with xcs, 1.5 ns release
xcs en vss cap_cmim w=7u l=7u                        ; 74 fF timing cap
xsa ga en vvar vdd sg13_lv_pmos w=1u l=0.13u         ; bypass of xra, 2-3 kOhm on: 0.25 mS diff load while on, 0.9 ns settle
xsb gb en vvar vdd sg13_lv_pmos w=1u l=0.13u         ; twin on b
.ends rtwo_cell
