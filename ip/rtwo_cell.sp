* rotary ring cell
.subckt rtwo_cell a b vctrl vvar bd0 bd1 bd2 bd3 enb kick vdd vss
* head switch
xmh vp enb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16  ; about 15 ohm on, the light starving that sets amplitude and current

* cross-coupled pair
xmn1 b a vss vss sg13_lv_nmos w=36u l=0.26u ng=9     ; small-signal margin about 1.4 over the line at ss, near all that the tuning share leaves
xmp1 b a vp vdd sg13_lv_pmos w=28u l=0.26u ng=7      ; the line's common mode sits near 0.4 vdd, so the PMOS has the larger overdrive
xmn2 a b vss vss sg13_lv_nmos w=36u l=0.26u ng=9
xmp2 a b vp vdd sg13_lv_pmos w=28u l=0.26u ng=7

* start-up kick
* The kicks arrive in order 0 to 7 at the wave's section delay, so they add in the forward wave
* and cancel in the backward one.
xmk a gk vss vss sg13_lv_nmos w=16u l=0.13u ng=4     ; a few mA while gk is up pulls a well below b
xmkd b vss vss vss sg13_lv_nmos w=16u l=0.13u ng=4   ; off twin, so a and b carry the same junction C
xck kick gk cap_cmim w=10u l=10u                     ; 150 fF against about 25 fF of gate: gk rises about 0.9 V
xrk gk vss vss rppd w=0.5u l=1.7u b=0                ; 1 kOhm: the pulse decays in about 170 ps

* band bank, LSB first
xb0a bd0 a bd0 vss sg13_lv_nmos w=3.95u l=0.5u ng=1
xb0b bd0 b bd0 vss sg13_lv_nmos w=3.95u l=0.5u ng=1
xb1a bd1 a bd1 vss sg13_lv_nmos w=7.9u l=0.5u ng=2
xb1b bd1 b bd1 vss sg13_lv_nmos w=7.9u l=0.5u ng=2
xb2a bd2 a bd2 vss sg13_lv_nmos w=15.8u l=0.5u ng=4
xb2b bd2 b bd2 vss sg13_lv_nmos w=15.8u l=0.5u ng=4
xb3a bd3 a bd3 vss sg13_lv_nmos w=31.6u l=0.5u ng=8
xb3b bd3 b bd3 vss sg13_lv_nmos w=31.6u l=0.5u ng=8

* analog varactor pair, gates biased at vvar
xca a ga cap_cmim w=13.4u l=13.4u                    ; 270 fF, about five times the varactor's largest C
xcb b gb cap_cmim w=13.4u l=13.4u
xra vvar ga vss rppd w=0.5u l=19.3u b=0              ; 10 kOhm: with the sixteen feeds in phase on the buffered vvar the doublet sits at 40-50 MHz
xrb vvar gb vss rppd w=0.5u l=19.3u b=0
xva vctrl ga vctrl vss sg13_lv_nmos w=10.8u l=0.5u ng=2
xvb vctrl gb vctrl vss sg13_lv_nmos w=10.8u l=0.5u ng=2
.ends rtwo_cell
