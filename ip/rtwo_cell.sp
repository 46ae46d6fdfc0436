* rtwo_cell: one section of the rotary traveling-wave ring (nyarotaryclock oscillator).
* Ports: a b (the two line conductors), vctrl (loop filter: analog varactors' source/drain),
*        vvar (analog varactor gate bias, 0.6 V + Vth), bd0..bd3 (band bits, high = that bit's
*        varactors at vdd = less C = higher frequency), enb (head switch, low = on),
*        kick (high pulls a low: the start-up kick; driven on cell 0 only), vdd vss.
*        Each cell also kicks itself (b up) as enb falls: see the enable-edge kick below.
* Supply: vdd 1.2 V +-5 %; about 1.9 mA at tt. Every cell of the ring is this cell.
* Sizes come from sizing/ring_sizing.py (tables of sizing/kit_tables.py); see the comments.
.subckt rtwo_cell a b vctrl vvar bd0 bd1 bd2 bd3 enb kick vdd vss
* head switch: shared by both inverters' PMOS; its on-resistance is the light starving that sets amplitude
xmh vp enb vdd vdd sg13_lv_pmos w=120u l=0.13u ng=30 ; about 8 ohm on: at 40 um the drop starved the ring dead at ss
* cross-coupled inverter pair, L 2x min for flicker and symmetry
xmn1 b a vss vss sg13_lv_nmos w=64u l=0.26u ng=16    ; with xmp1: the widths that start band 0 at ss (benches/osc.py)
xmp1 b a vp vdd sg13_lv_pmos w=48u l=0.26u ng=12     ; at the line's 0.40 V common mode the PMOS has the larger overdrive
xmn2 a b vss vss sg13_lv_nmos w=64u l=0.26u ng=16    ; twin of xmn1
xmp2 a b vp vdd sg13_lv_pmos w=48u l=0.26u ng=12     ; twin of xmp1 (start-up conductance: tables/cellparts.csv, core_small)
* start-up kick: pulls a low for about half a period (driven on cell 0 only)
xmk a kick vss vss sg13_lv_nmos w=24u l=0.13u ng=6   ; a few mA for ~50 ps: pulls a of cell 0 well below b
xmkd b vss vss vss sg13_lv_nmos w=24u l=0.13u ng=6   ; off twin on b: a and b carry the same junction C (tap spacing)
* enable-edge kick: as enb falls, gk dips and b is pushed up while a is not; the enables fall
* 0 to 7 at about the wave's speed, so the eight kicks add into a forward wave (a phased array:
* the backward sum cancels) and work from a cold line (b is pulled up, not down)
xpk b gk vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6     ; a few mA for ~100 ps while the cell turns on
xpkd a vdd vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6   ; off twin on a: same junction C on both conductors
xcg enb gk cap_cmim w=7u l=7u                        ; 74 fF: enb's 1.2 V fall pulls gk about 0.7 V below vdd
xrg vdd gk vss rppd w=0.5u l=3.5u b=0                ; about 2 kOhm: gk returns to vdd in ~200 ps
* 4-bit binary band bank: back-to-back inversion-mode varactors, source/drain on the bit
* (sizes: sizing/ring_sizing.py plan(); C per um from tables/varactor.csv at the line's swing)
xb0a bd0 a bd0 vss sg13_lv_nmos w=5.6u l=0.5u ng=1   ; LSB: 5.6 um at 4.2 fF/um inverted, 1.5 off: 7.5 fF diff a step
xb0b bd0 b bd0 vss sg13_lv_nmos w=5.6u l=0.5u ng=1    ; twin on b (the pair is two C in series a-b)
xb1a bd1 a bd1 vss sg13_lv_nmos w=11.2u l=0.5u ng=2   ; 2 LSB
xb1b bd1 b bd1 vss sg13_lv_nmos w=11.2u l=0.5u ng=2   ; twin on b
xb2a bd2 a bd2 vss sg13_lv_nmos w=22.4u l=0.5u ng=4   ; 4 LSB
xb2b bd2 b bd2 vss sg13_lv_nmos w=22.4u l=0.5u ng=4   ; twin on b
xb3a bd3 a bd3 vss sg13_lv_nmos w=44.8u l=0.5u ng=8   ; 8 LSB
xb3b bd3 b bd3 vss sg13_lv_nmos w=44.8u l=0.5u ng=8   ; twin on b
* analog varactor pair: gates AC-coupled to the line, biased at vvar, source/drain on vctrl (review R6)
xca a ga cap_cmim w=16u l=16u                        ; 384 fF, 5x the varactor's largest C (78 fF at vctrl 0.3 V)
xcb b gb cap_cmim w=16u l=16u                        ; twin on b
xra vvar ga vss rppd w=0.5u l=40u b=9                ; about 210 kOhm: bias feed, corner at 2.6 MHz, far below the line
xrb vvar gb vss rppd w=0.5u l=40u b=9                ; twin on b
xva vctrl ga vctrl vss sg13_lv_nmos w=14u l=0.5u ng=2 ; 78 fF to 23 fF over vctrl 0.3-0.9 V: about 250 MHz/V in mid band
xvb vctrl gb vctrl vss sg13_lv_nmos w=14u l=0.5u ng=2 ; twin on b
.ends rtwo_cell
