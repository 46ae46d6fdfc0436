* replica-fed charge pump
.subckt cp up upb dn dnb hold vctrl vmid vrep vbn vdd vss

* bias from vbn
xmb vbpf vbn vss vss sg13_lv_nmos w=1u l=0.5u             ; half unit, 50 uA into the PMOS diode
xpd vbpf vbpf vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4      ; 1.25 uA/um, Vdsat near 0.1 V for the UP source's headroom
xcbf vdd vbpf cap_cmim w=64u l=64u                        ; 6 pF against the kick of sp through the UP source's Cgd
xma vbpa vbn vss vss sg13_lv_nmos w=1u l=0.5u             ; the amplifiers' own PMOS bias, so the dump's swings never reach vbpf
xpa vbpa vbpa vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
xca vdd vbpa cap_cmim w=20u l=20u                         ; 0.6 pF
xmc vbpc vbn vss vss sg13_lv_nmos w=0.4u l=1u             ; about 10 uA
xpc vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=0.5u            ; four times the cascodes' density, so the fold sources keep about 0.2 V

* dump buffer bias
* The folds are long for their match, so they and the tails hang on a long diode of their own.
xmf vbpl vbn vss vss sg13_lv_nmos w=1u l=0.5u             ; 50 uA
xpl vbpl vbpl vdd vdd sg13_lv_pmos w=56u l=2u ng=8
xcl vdd vbpl cap_cmim w=20u l=20u                         ; 0.6 pF
xml vbnl vbpl vdd vdd sg13_lv_pmos w=11.2u l=2u           ; 10 uA
xnl vbnl vbnl vss vss sg13_lv_nmos w=40u l=2u ng=4        ; 0.5 uA/sq, so the tails need only about 0.1 V
xmd vbpd vbn vss vss sg13_lv_nmos w=0.4u l=1u             ; about 10 uA
xpe vbpd vbpd vdd vdd sg13_lv_pmos w=1u l=0.5u            ; eight times the cascodes' density, so the long folds keep about 0.25 V

* DN bias
* The main and replica DN sources are long, for their match, so they share a long diode of their own.
xpn vbnd vbpf vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4      ; 50 uA
xnd vbnd vbnd vss vss sg13_lv_nmos w=10.4u l=2u
xcnd vbnd vss cap_cmim w=36u l=36u                        ; 2 pF against the kick of sn through the DN source's Cgd

* DN source
xmn sn vbnd vss vss sg13_lv_nmos w=76u l=2u ng=8          ; 152 um2, Icp, Vov about 0.25 V

* UP source, fixed and trimmed shares
xpf sp vbpf vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20      ; 5x the diode, about 0.7 of Icp
xpt sp td vdd vdd sg13_lv_pmos w=100u l=0.5u ng=8         ; 5x the trim diode
xtd td td vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xcbt vdd td cap_cmim w=64u l=64u                          ; 6 pF, the same for the trim share

* trim control
xtc td vtr ts vss sg13_lv_nmos w=4u l=0.5u
xts ts vss vss rppd w=0.5u l=19u                          ; 10 kOhm sets the trim gain, and with it the trim loop's crossing

* replica branch, a quarter of the pump, always on
xpfr spr vbpf vdd vdd sg13_lv_pmos w=50u l=0.5u ng=5
xptr spr td vdd vdd sg13_lv_pmos w=25u l=0.5u ng=2
xsur vrep vss spr vdd sg13_lv_pmos w=7.5u l=0.13u         ; the UP switch's quarter, gate at its low level
xsdr vrep vdd snr vss sg13_lv_nmos w=2.5u l=0.13u         ; the DN switch's quarter, gate at its high level
xmnr snr vbnd vss vss sg13_lv_nmos w=19u l=2u ng=2

* trim amplifier, first stage
* The replica's midpoint drives the diode side, so after the second stage's inversion a high
* midpoint lowers vtr and takes current out of the UP trim share.
* Split tails with the degeneration between them, so the tails keep their headroom at vctrl 0.35 V.
* The 1.1-1.5 uA tail slews vtr through xct at over 100 mV/us from power-on, and the degeneration keeps
* the pair's gm, and with it the crossing, near the old 0.1 uA tail's.
xtta tna vbnl vss vss sg13_lv_nmos w=4.5u l=4u            ; 0.5-0.8 uA each over the corners
xttb tnb vbnl vss vss sg13_lv_nmos w=4.5u l=4u
xtr tna tnb vss rppd w=0.5u l=1330u                       ; 700 kOhm, 350 kOhm a side
xt1 tf1 vrep tna vss sg13_lv_nmos w=24u l=3u              ; 72 um2 each, for the offset
xt2 tf2 vctrl tnb vss sg13_lv_nmos w=24u l=3u
xt3 tf1 vbpa vdd vdd sg13_lv_pmos w=13u l=4u              ; 2 uA folds, long for the offset
xt4 tf2 vbpa vdd vdd sg13_lv_pmos w=13u l=4u
xt6 ta vbpc tf1 vdd sg13_lv_pmos w=4u l=2u
xt7 to vbpc tf2 vdd sg13_lv_pmos w=4u l=2u
xt8 ta ta vss vss sg13_lv_nmos w=8u l=16u                 ; 1.25 uA
xt9 to ta vss vss sg13_lv_nmos w=8u l=16u

* trim amplifier, second stage
xt10 vtr to vss vss sg13_lv_nmos w=8u l=16u m=4          ; four times the mirror
xt11 vtr vbpa vdd vdd sg13_lv_pmos w=13u l=4u m=4         ; four folds
xt12 vtr vbnl vss vss sg13_lv_nmos w=4.5u l=4u m=4          ; less four half tails, so xt10 runs at the mirror's density
xtz to tz vss rppd w=0.5u l=38u                           ; 20 kOhm, about 1/gm of the second stage
xct tz vtr cap_cmim w=73u l=73u                           ; 8 pF Miller, the trim loop's dominant pole

* dump buffer, first stage
* A folded cascode, because an NMOS pair at vctrl 0.85 V and 1.14 V leaves no room for a PMOS
* mirror above it. vctrl drives the output side, so the second stage's inversion closes the loop.
xft ft vbnl vss vss sg13_lv_nmos w=480u l=2u ng=48        ; 120 uA, long for the common-mode rejection
xf1 ff1 dump ft vss sg13_lv_nmos w=160u l=1u ng=16        ; 160 um2 for the offset, weak inversion for the tail's headroom at 0.35 V
xf2 ff2 vctrl ft vss sg13_lv_nmos w=160u l=1u ng=16
xf3 ff1 vbpl vdd vdd sg13_lv_pmos w=120u l=2u ng=12       ; 110 uA folds, 50 uA in each cascode for the fold nodes' pole
xf4 ff2 vbpl vdd vdd sg13_lv_pmos w=120u l=2u ng=12
xf6 fa vbpd ff1 vdd sg13_lv_pmos w=32u l=0.5u ng=4
xf7 fo vbpd ff2 vdd sg13_lv_pmos w=32u l=0.5u ng=4
xf8 fa fa vss vss sg13_lv_nmos w=8u l=2u                  ; long for the match, small for the mirror's pole
xf9 fo fa vss vss sg13_lv_nmos w=8u l=2u

* dump buffer, second stage
xf10 dump fo vss vss sg13_lv_nmos w=40u l=0.5u ng=4       ; the mirror's density at 400 uA, so fo sits where fa does
xf11 dump vbpa vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32   ; 400 uA, the dump's pole above the crossing
xfz fo fz vss rppd w=1u l=4u                              ; about 1 kOhm, a zero that lifts the phase at ff
xfc fz dump cap_cmim w=28.5u l=28.5u                      ; 1.1 pF Miller

* dump capacitance
* The sources never leave the dump at exactly the same instant, and each picosecond between them
* kicks the dump by 0.36 fC. 1 pF turns that into about 0.4 mV, so the make-before-break overlap
* at the pulse's end carries little of it into vctrl.
xcd dump vss cap_cmim w=26u l=26u                         ; 1 pF

* steering switches
xsu vctrl gsu sp vdd sg13_lv_pmos w=30u l=0.13u ng=4       ; about 80 mV at 360 uA, sized with its drivers for the edge timing
xsud dump gsud sp vdd sg13_lv_pmos w=30u l=0.13u ng=4
xsd vctrl gsd sn vss sg13_lv_nmos w=10u l=0.13u ng=4       ; four fingers, so the replica's quarter is one of them
xsdd dump gsdd sn vss sg13_lv_nmos w=10u l=0.13u ng=4

* dummy switches
* Half a switch on each side, driven by the opposite gate, takes back each edge's charge.
xdu vctrl gsud vctrl vdd sg13_lv_pmos w=15u l=0.13u ng=2
xdd vctrl gsdd vctrl vss sg13_lv_nmos w=3.5u l=0.13u       ; under half, from the locked runs at ff, where 5u left -10 ps at 0.35 V
xdud dump gsu dump vdd sg13_lv_pmos w=15u l=0.13u ng=2
xddd dump gsd dump vss sg13_lv_nmos w=5u l=0.13u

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
xb1c gsu b1n vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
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
.ends cp
