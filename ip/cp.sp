* charge pump with replica trim
.subckt cp up upb dn dnb hold vctrl vmid vbn vdd vss

* sources
xmn sn vbn vss vss sg13_lv_nmos w=7.6u l=0.5u ng=4        ; 3.8 units
xmb vbpf vbn vss vss sg13_lv_nmos w=1u l=0.5u             ; half unit into the PMOS bias diode
xpd vbpf vbpf vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2      ; Vov about 0.15 V, so the UP source stays saturated at vctrl 0.85 V at ss
xpf sp vbpf vdd vdd sg13_lv_pmos w=114u l=0.5u ng=8       ; fixed UP share, 5.7x the diode
xpt sp td vdd vdd sg13_lv_pmos w=36u l=0.5u ng=3          ; trim share, 6x the trim diode
xtd td td vdd vdd sg13_lv_pmos w=6u l=0.5u

* trim control
xtc td vtr ts vss sg13_lv_nmos w=2u l=0.5u
xts ts vss vss rppd w=0.5u l=19u                          ; 10 kOhm sets the trim gain, and with it the trim loop's crossing

* steering switches
xsu vctrl gsu sp vdd sg13_lv_pmos w=30u l=0.13u ng=4      ; about 80 mV at 360 uA
xsud dump gsud sp vdd sg13_lv_pmos w=30u l=0.13u ng=4
xsd vctrl gsd sn vss sg13_lv_nmos w=10u l=0.13u ng=2
xsdd dump gsdd sn vss sg13_lv_nmos w=10u l=0.13u ng=2

* dummy switches: half a switch on each side, driven by the opposite gate, takes back the
* charge and feedthrough of every switching edge
xdu vctrl gsud vctrl vdd sg13_lv_pmos w=15u l=0.13u ng=2
xdd vctrl gsdd vctrl vss sg13_lv_nmos w=5u l=0.13u
xdud dump gsu dump vdd sg13_lv_pmos w=15u l=0.13u ng=2
xddd dump gsd dump vss sg13_lv_nmos w=5u l=0.13u
xcd dump vss cap_cmim w=14u l=14u                         ; 0.3 pF only: a larger dump capacitance is the trim loop's second pole

* hold inverter
xhp holdb hold vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xhn holdb hold vss vss sg13_lv_nmos w=1.25u l=0.13u

* delayed complements
* Each is three inverters from the edge that starts its own transition, so both edges of a
* switch pair see the same make-before-break gap whatever the PFD's up/upb skew.
xe0a e0a upb vdd vdd sg13_lv_pmos w=1u l=0.13u
xe0b e0a upb vss vss sg13_lv_nmos w=0.5u l=0.13u
xe0c e0b e0a vdd vdd sg13_lv_pmos w=1u l=0.13u
xe0d e0b e0a vss vss sg13_lv_nmos w=0.5u l=0.13u
xe0e upd e0b vdd vdd sg13_lv_pmos w=4u l=0.13u
xe0f upd e0b vss vss sg13_lv_nmos w=2u l=0.13u
xe1a e1a up vdd vdd sg13_lv_pmos w=1u l=0.13u
xe1b e1a up vss vss sg13_lv_nmos w=0.5u l=0.13u
xe1c e1b e1a vdd vdd sg13_lv_pmos w=1u l=0.13u
xe1d e1b e1a vss vss sg13_lv_nmos w=0.5u l=0.13u
xe1e upbd e1b vdd vdd sg13_lv_pmos w=4u l=0.13u
xe1f upbd e1b vss vss sg13_lv_nmos w=2u l=0.13u
xe2a e2a dnb vdd vdd sg13_lv_pmos w=1u l=0.13u
xe2b e2a dnb vss vss sg13_lv_nmos w=0.5u l=0.13u
xe2c e2b e2a vdd vdd sg13_lv_pmos w=1u l=0.13u
xe2d e2b e2a vss vss sg13_lv_nmos w=0.5u l=0.13u
xe2e dnd e2b vdd vdd sg13_lv_pmos w=4u l=0.13u
xe2f dnd e2b vss vss sg13_lv_nmos w=2u l=0.13u
xe3a e3a dn vdd vdd sg13_lv_pmos w=1u l=0.13u
xe3b e3a dn vss vss sg13_lv_nmos w=0.5u l=0.13u
xe3c e3b e3a vdd vdd sg13_lv_pmos w=1u l=0.13u
xe3d e3b e3a vss vss sg13_lv_nmos w=0.5u l=0.13u
xe3e dnbd e3b vdd vdd sg13_lv_pmos w=4u l=0.13u
xe3f dnbd e3b vss vss sg13_lv_nmos w=2u l=0.13u

* UP gates: gsu = nor(up, upd), gsud = nor(upb, upbd)
* The switch turning on is driven by the direct input, the one turning off waits for the delayed
* complement, so both UP switches conduct through every transition and sp never floats.
* Both gates are built alike, the hold devices included, so that their edges match and the
* pulse's width does not move with vctrl; the pull-downs are sized to match the three-high pull-ups.
xg1n gsu up g1m vss sg13_lv_nmos w=4u l=0.13u
xg1o gsu upd g1m vss sg13_lv_nmos w=4u l=0.13u
xg1m g1m holdb vss vss sg13_lv_nmos w=8u l=0.13u
xg1p g1a up vdd vdd sg13_lv_pmos w=24u l=0.13u
xg1q g1b upd g1a vdd sg13_lv_pmos w=24u l=0.13u
xg1r gsu hold g1b vdd sg13_lv_pmos w=24u l=0.13u
xg1h gsu holdb vdd vdd sg13_lv_pmos w=1u l=0.13u          ; holds gsu high
xg2n gsud upb g2m vss sg13_lv_nmos w=4u l=0.13u
xg2o gsud upbd g2m vss sg13_lv_nmos w=4u l=0.13u
xg2m g2m holdb vss vss sg13_lv_nmos w=8u l=0.13u
xg2p g2a upb vdd vdd sg13_lv_pmos w=24u l=0.13u
xg2q g2b upbd g2a vdd sg13_lv_pmos w=24u l=0.13u
xg2r gsud hold g2b vdd sg13_lv_pmos w=24u l=0.13u
xg2h gsud hold vss vss sg13_lv_nmos w=1u l=0.13u          ; holds gsud low

* DN gates, first stage: n1 = nor(dn, dnd), m1 = nor(dnb, dnbd)
* Two stages on the DN side, so that its transitions start on dn and dnb rising as the UP side's
* start on up and upb rising; the PFD's output skew then shifts both pulses alike.
xf1a f1a dn vdd vdd sg13_lv_pmos w=8u l=0.13u
xf1b n1 dnd f1a vdd sg13_lv_pmos w=8u l=0.13u
xf1c n1 dn vss vss sg13_lv_nmos w=2u l=0.13u
xf1d n1 dnd vss vss sg13_lv_nmos w=2u l=0.13u
xf2a f2a dnb vdd vdd sg13_lv_pmos w=8u l=0.13u
xf2b m1 dnbd f2a vdd sg13_lv_pmos w=8u l=0.13u
xf2c m1 dnb vss vss sg13_lv_nmos w=2u l=0.13u
xf2d m1 dnbd vss vss sg13_lv_nmos w=2u l=0.13u

* DN gates, second stage: gsd = not(n1), gsdd = not(m1)
xg3p g3a n1 vdd vdd sg13_lv_pmos w=16u l=0.13u
xg3r gsd hold g3a vdd sg13_lv_pmos w=16u l=0.13u
xg3n gsd n1 g3m vss sg13_lv_nmos w=8u l=0.13u
xg3m g3m holdb vss vss sg13_lv_nmos w=8u l=0.13u
xg3h gsd hold vss vss sg13_lv_nmos w=1u l=0.13u           ; holds gsd low
xg4p g4a m1 vdd vdd sg13_lv_pmos w=16u l=0.13u
xg4r gsdd hold g4a vdd sg13_lv_pmos w=16u l=0.13u
xg4n gsdd m1 g4m vss sg13_lv_nmos w=8u l=0.13u
xg4m g4m holdb vss vss sg13_lv_nmos w=8u l=0.13u
xg4h gsdd holdb vdd vdd sg13_lv_pmos w=1u l=0.13u         ; holds gsdd high

* hold switch to vmid
xtn vctrl hold vmid vss sg13_lv_nmos w=6u l=0.13u          ; about 0.5 kOhm with the PMOS
xtp vctrl holdb vmid vdd sg13_lv_pmos w=12u l=0.13u

* replica op-amp, NMOS pair
xo1 o1 vctrl on vss sg13_lv_nmos w=4u l=2u
xo2 vtr dump on vss sg13_lv_nmos w=4u l=2u
xo3 o1 o1 vdd vdd sg13_lv_pmos w=8u l=4u                  ; W/L 2 at the 2 uA tail keeps o1 near 0.7 V, so the pair has headroom at vctrl 0.85 V
xo4 vtr o1 vdd vdd sg13_lv_pmos w=8u l=4u
xo5 on vbn vss vss sg13_lv_nmos w=1u l=12u                ; about 2 uA

* replica op-amp, PMOS pair
xo6 o2 vctrl op vdd sg13_lv_pmos w=8u l=2u
xo7 vtr dump op vdd sg13_lv_pmos w=8u l=2u
xo8 o2 o2 vss vss sg13_lv_nmos w=2u l=4u
xo9 vtr o2 vss vss sg13_lv_nmos w=2u l=4u
xo10 op vbpf vdd vdd sg13_lv_pmos w=8u l=2u               ; about 4 uA: the trim at the window's ends settles within the lock time

* trim compensation
xrz vtr cz vss rppd w=1u l=12u                            ; 3.1 kOhm: zero near 7 MHz lifts the phase where both pairs conduct
xct cz vss cap_cmim w=70u l=70u                           ; 7.4 pF
.ends cp
