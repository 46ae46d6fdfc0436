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

* dummy switches
* Half a switch on each side, driven by the opposite gate, takes back each edge's charge.
xdu vctrl gsud vctrl vdd sg13_lv_pmos w=15u l=0.13u ng=2
xdd vctrl gsdd vctrl vss sg13_lv_nmos w=5u l=0.13u
xdud dump gsu dump vdd sg13_lv_pmos w=15u l=0.13u ng=2
xddd dump gsd dump vss sg13_lv_nmos w=5u l=0.13u

* dump capacitance
* Tie the dump to ground, never to vctrl. Coupled to vctrl, it pulls each phase error's charge
* back out of the filter until the trim loop rebalances it, which puts the trim loop inside the PLL.
xcd dump vss cap_cmim w=26u l=26u                         ; 1 pF

* hold inverter
xhp holdb hold vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xhn holdb hold vss vss sg13_lv_nmos w=1.25u l=0.13u

* DN input delay
* The PMOS switches need one inversion more than the NMOS ones. Always-on transmission gates give
* the DN side about that delay, so both sources leave and rejoin the dump together.
xi1a dni vss dn vdd sg13_lv_pmos w=4u l=0.13u
xi1b dni vdd dn vss sg13_lv_nmos w=2u l=0.13u
xi2a dnbi vss dnb vdd sg13_lv_pmos w=4u l=0.13u
xi2b dnbi vdd dnb vss sg13_lv_nmos w=2u l=0.13u

* delayed complements
* Each is three inverters from the edge that starts its own transition, so both edges of a
* switch pair see the same make-before-break gap whatever the PFD's skew. upd and dnd are the
* slower pair, because a dump switch's first stage lets go through three PMOS in series.
xe0a e0a upb vdd vdd sg13_lv_pmos w=2u l=0.2u
xe0b e0a upb vss vss sg13_lv_nmos w=1u l=0.2u
xe0c e0b e0a vdd vdd sg13_lv_pmos w=2u l=0.13u
xe0d e0b e0a vss vss sg13_lv_nmos w=1u l=0.13u
xe0e upd e0b vdd vdd sg13_lv_pmos w=4u l=0.13u
xe0f upd e0b vss vss sg13_lv_nmos w=2u l=0.13u
xe1a e1a up vdd vdd sg13_lv_pmos w=6u l=0.13u
xe1b e1a up vss vss sg13_lv_nmos w=3u l=0.13u
xe1c e1b e1a vdd vdd sg13_lv_pmos w=6u l=0.13u
xe1d e1b e1a vss vss sg13_lv_nmos w=3u l=0.13u
xe1e upbd e1b vdd vdd sg13_lv_pmos w=8u l=0.13u
xe1f upbd e1b vss vss sg13_lv_nmos w=4u l=0.13u
xe2a e2a dnbi vdd vdd sg13_lv_pmos w=2u l=0.25u           ; longer than the UP chain's, so both sides hand vctrl equal charge
xe2b e2a dnbi vss vss sg13_lv_nmos w=1u l=0.25u
xe2c e2b e2a vdd vdd sg13_lv_pmos w=2u l=0.13u
xe2d e2b e2a vss vss sg13_lv_nmos w=1u l=0.13u
xe2e dnd e2b vdd vdd sg13_lv_pmos w=4u l=0.13u
xe2f dnd e2b vss vss sg13_lv_nmos w=2u l=0.13u
xe3a e3a dni vdd vdd sg13_lv_pmos w=6u l=0.13u
xe3b e3a dni vss vss sg13_lv_nmos w=3u l=0.13u
xe3c e3b e3a vdd vdd sg13_lv_pmos w=6u l=0.13u
xe3d e3b e3a vss vss sg13_lv_nmos w=3u l=0.13u
xe3e dnbd e3b vdd vdd sg13_lv_pmos w=8u l=0.13u
xe3f dnbd e3b vss vss sg13_lv_nmos w=4u l=0.13u

* first stages, vctrl switches: not((x | xd) & holdb)
xa1a a1n up a1c vss sg13_lv_nmos w=2u l=0.13u
xa1b a1n upd a1c vss sg13_lv_nmos w=2u l=0.13u
xa1c a1c holdb vss vss sg13_lv_nmos w=8u l=0.13u
xa1d a1s up vdd vdd sg13_lv_pmos w=10u l=0.13u
xa1e a1n upd a1s vdd sg13_lv_pmos w=10u l=0.13u
xa1f a1n holdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xa3a a3n dni a3c vss sg13_lv_nmos w=2u l=0.13u
xa3b a3n dnd a3c vss sg13_lv_nmos w=2u l=0.13u
xa3c a3c holdb vss vss sg13_lv_nmos w=8u l=0.13u
xa3d a3s dni vdd vdd sg13_lv_pmos w=10u l=0.13u
xa3e a3n dnd a3s vdd sg13_lv_pmos w=10u l=0.13u
xa3f a3n holdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* first stages, dump switches: not(xb | xbd | hold)
xa2a a2n upb vss vss sg13_lv_nmos w=2u l=0.13u
xa2b a2n upbd vss vss sg13_lv_nmos w=2u l=0.13u
xa2c a2n hold vss vss sg13_lv_nmos w=1u l=0.13u
xa2d a2s upb vdd vdd sg13_lv_pmos w=12u l=0.13u
xa2e a2t upbd a2s vdd sg13_lv_pmos w=12u l=0.13u
xa2f a2n hold a2t vdd sg13_lv_pmos w=12u l=0.13u
xa4a a4n dnbi vss vss sg13_lv_nmos w=2u l=0.13u
xa4b a4n dnbd vss vss sg13_lv_nmos w=2u l=0.13u
xa4c a4n hold vss vss sg13_lv_nmos w=1u l=0.13u
xa4d a4s dnbi vdd vdd sg13_lv_pmos w=12u l=0.13u
xa4e a4t dnbd a4s vdd sg13_lv_pmos w=12u l=0.13u
xa4f a4n hold a4t vdd sg13_lv_pmos w=12u l=0.13u

* switch drivers
* Every first stage drives a 12u/6u inverter and every switch gate an inverter of its own, so the
* gate edges stay short against the overlap. Both sides start on x rising and end on xb rising.
xb1a b1n a1n vdd vdd sg13_lv_pmos w=12u l=0.13u
xb1b b1n a1n vss vss sg13_lv_nmos w=6u l=0.13u
xb1c gsu b1n vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4     ; 45u of PMOS gates
xb1d gsu b1n vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xb2a b2n a2n vdd vdd sg13_lv_pmos w=12u l=0.13u
xb2b b2n a2n vss vss sg13_lv_nmos w=6u l=0.13u
xb2c gsud b2n vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
xb2d gsud b2n vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xb3a gsd a3n vdd vdd sg13_lv_pmos w=12u l=0.13u
xb3b gsd a3n vss vss sg13_lv_nmos w=6u l=0.13u
xb4a gsdd a4n vdd vdd sg13_lv_pmos w=12u l=0.13u
xb4b gsdd a4n vss vss sg13_lv_nmos w=6u l=0.13u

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
