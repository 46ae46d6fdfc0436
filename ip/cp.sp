* cp: current-steering charge pump, Icp = 360 uA, with replica feedback through its dump branch.
* Each source always conducts: to vctrl while up (dn) is high, else into the dump node. The dump
* branch is the replica: while both sources dump (all of a locked cycle but the reset overlap) the
* op-amp trims the UP source until the dump node sits at vctrl, so Iup = Idn at vctrl's own voltage.
* hold high steers both sources to dump and parks vctrl at vmid. Positive gain: UP charges vctrl.
* Ports: up upb dn dnb hold vctrl vmid vbn vdd vss. Supply 1.2 V +-5 %, about 0.43 mA (Icp steered, never doubled).
.subckt cp up upb dn dnb hold vctrl vmid vbn vdd vss
* --- sources ---
xmn sn vbn vss vss sg13_lv_nmos w=7.6u l=0.5u ng=4        ; DN sink 3.8 units: about 365 uA at vctrl 0.6 V (a unit gives about 96 uA at its vds of 0.46 V); vds 0.3 V at vctrl 0.35 V
xmb vbpf vbn vss vss sg13_lv_nmos w=1u l=0.5u             ; half unit, about 50 uA into the PMOS bias diode
xpd vbpf vbpf vdd vdd sg13_lv_pmos w=13.3u l=0.5u ng=2    ; PMOS bias diode, Vov about 0.2 V for headroom at vctrl 0.85 V
xpf sp vbpf vdd vdd sg13_lv_pmos w=76u l=0.5u ng=8        ; fixed UP source, 5.7x diode = about 290 uA; the trim adds the rest
xpt sp td vdd vdd sg13_lv_pmos w=24u l=0.5u ng=3         ; UP trim, 6x the trim diode: about 70 uA at tt, span 0-200 uA over corners and vctrl
xtd td td vdd vdd sg13_lv_pmos w=4u l=0.5u                ; trim diode
xtc td vtr vss vss sg13_lv_nmos w=0.5u l=0.5u             ; trim control from the op-amp: its gate range (0.35-0.7 V) lies
*                                                           inside the op-amp's output range at both ends of vctrl
* --- steering switches (gate high/low from one 2-input gate each, equal delay) ---
xsu vctrl gsu sp vdd sg13_lv_pmos w=30u l=0.13u ng=4      ; UP to vctrl; about 80 mV at 360 uA, keeps the source saturated at vctrl 0.85 V
xsud dump gsud sp vdd sg13_lv_pmos w=30u l=0.13u ng=4     ; UP to dump, same size: same drop either way
xsd vctrl gsd sn vss sg13_lv_nmos w=10u l=0.13u ng=2      ; DN from vctrl; about 80 mV at 360 uA, keeps the sink saturated at vctrl 0.35 V
xsdd dump gsdd sn vss sg13_lv_nmos w=10u l=0.13u ng=2     ; DN from dump, same size
xcd dump vss cap_cmim w=36u l=36u                         ; 2 pF: dump node holds through unequal pulses
* --- switch drive: hold forces both sources to dump ---
xhp holdb hold vdd vdd sg13_lv_pmos w=2.5u l=0.13u          ; hold inverter
xhn holdb hold vss vss sg13_lv_nmos w=1.25u l=0.13u
* gsu = nand(up, holdb): low (UP switch on) when up and not hold
xg1p gsu up vdd vdd sg13_lv_pmos w=5u l=0.13u             ; drives 30u of switch gate in about 30 ps
xg1q gsu holdb vdd vdd sg13_lv_pmos w=5u l=0.13u
xg1n gsu up g1m vss sg13_lv_nmos w=5u l=0.13u             ; series pair 2x for equal fall
xg1m g1m holdb vss vss sg13_lv_nmos w=5u l=0.13u
* gsud = nor(upb, hold): high (UP dump off) when up and not hold
xg2p g2m upb vdd vdd sg13_lv_pmos w=10u l=0.13u            ; series pair, PMOS 10u for the rise
xg2q gsud hold g2m vdd sg13_lv_pmos w=10u l=0.13u
xg2n gsud upb vss vss sg13_lv_nmos w=2.5u l=0.13u
xg2m gsud hold vss vss sg13_lv_nmos w=2.5u l=0.13u
* gsd = nor(dnb, hold): high (DN switch on) when dn and not hold
xg3p g3m dnb vdd vdd sg13_lv_pmos w=7.8u l=0.13u          ; set so that a zero-error PFD cycle nets no charge at tt (UP on via nand fall, DN via this rise)
xg3q gsd hold g3m vdd sg13_lv_pmos w=7.8u l=0.13u
xg3n gsd dnb vss vss sg13_lv_nmos w=2.5u l=0.13u
xg3m gsd hold vss vss sg13_lv_nmos w=2.5u l=0.13u
* gsdd = nand(dn, holdb): low (DN dump off) when dn and not hold
xg4p gsdd dn vdd vdd sg13_lv_pmos w=5u l=0.13u
xg4q gsdd holdb vdd vdd sg13_lv_pmos w=5u l=0.13u
xg4n gsdd dn g4m vss sg13_lv_nmos w=5u l=0.13u
xg4m g4m holdb vss vss sg13_lv_nmos w=5u l=0.13u
* --- hold: vctrl to vmid ---
xtn vctrl hold vmid vss sg13_lv_nmos w=2u l=0.13u         ; about 1.5 kOhm with the PMOS, small beside vmid's 12 k
xtp vctrl holdb vmid vdd sg13_lv_pmos w=4u l=0.13u
* --- replica op-amp: rail-to-rail input (NMOS and PMOS pairs, outputs summed), slow on purpose ---
* vtr rises when dump < vctrl (Iup too small): more trim. Tails under 1 uA: gm about 10 uS, so with 4 pF the
* trim loop crosses near 1 MHz, well below the dump node's pole (about 20 MHz).
xo1 o1 vctrl on vss sg13_lv_nmos w=2u l=1u                 ; NMOS pair: works for vctrl above about 0.55 V
xo2 vtr dump on vss sg13_lv_nmos w=2u l=1u
xo3 o1 o1 vdd vdd sg13_lv_pmos w=1u l=2u                ; its mirror load: L 2u against DIBL offset, W 1u keeps vsg low so the pair has vds at vctrl 0.85 V
xo4 vtr o1 vdd vdd sg13_lv_pmos w=1u l=2u
xo5 on vbn vss vss sg13_lv_nmos w=6u l=8u                ; tail about 19 uA from vbn: the trim must follow the ring's start-up pull on vctrl within tens of ns (at 0.5 uA it took microseconds and the loop settled 161 ps off)
xo6 o2 vctrl op vdd sg13_lv_pmos w=4u l=1u                 ; PMOS pair: works for vctrl below about 0.6 V
xo7 vtr dump op vdd sg13_lv_pmos w=4u l=1u
xo8 o2 o2 vss vss sg13_lv_nmos w=1u l=2u                ; its mirror load: L 2u, W 1u (as above)
xo9 vtr o2 vss vss sg13_lv_nmos w=1u l=2u
xo10 op vbpf vdd vdd sg13_lv_pmos w=12u l=6u              ; tail about 20 uA from the PMOS bias, as xo5 (stability seen in transient runs only; an AC run of the trim loop is open)
xct vtr vss cap_cmim w=50u l=50u                          ; 3.8 pF: the trim loop's dominant pole
.ends cp
