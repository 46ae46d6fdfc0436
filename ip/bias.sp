* bias: rppd-referenced bias generator with a start-up branch.
* Master current I0 = vr/Rb, held by an OTA across an rppd resistor, so every current tracks the
* filter's rppd R; vr mixes a share of vdd and of vbn (below). Outputs: vbn (gate of a diode-connected unit
* sg13_lv_nmos w=2u l=0.5u at 100 uA), vmid (0.5 vdd = 0.6 V), vvar (vmid + Vth of a diode replica
* of the ring's analog varactor), vref_lo / vref_hi (0.35 / 0.85 V, rppd ladder).
* Ports: vbn vmid vvar vref_lo vref_hi vdd vss. Supply 1.2 V +-5 %, about 0.2 mA.
.subckt bias vbn vmid vvar vref_lo vref_hi vdd vss
* reference vr = 0.24 vdd + 0.60 vbn (0.70 V at tt): three rppd to one node. The vdd share makes the
* current a voltage over rppd; the vbn share (a Vgs, higher when slow and hot) offsets the mirrors'
* loss at ss and gain at ff, so Icp*R holds within a few % at the three corners.
xr1 vdd vr vss rppd w=0.5u l=79.4u    ; 41.3 kOhm: 0.242 of the conductance to vdd
xr3 vbn vr vss rppd w=0.5u l=32.1u    ; 16.7 kOhm: 0.60 to vbn (about 1 uA either way: vbn barely loaded)
xr2 vr vss vss rppd w=0.5u l=121.7u   ; 63.3 kOhm: 0.158 to vss
* master loop: OTA forces x = vr, so I0 = vr/Rb = 50 uA
xrb x vss vss rppd w=1u l=53.85u       ; Rb 14 kOhm: 0.70 V / 14 k = 50 uA, same rppd as the filter's R
xmp x vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4   ; master 50 uA; Vov about 0.2 V for headroom, L 1u for mirror match
xmp2 vbn vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ; 2x master = 100 uA into the unit diode
xmn vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u      ; the unit device, diode-connected at 100 uA: defines vbn
xcn vbn vss cap_cmim w=36u l=36u                  ; 2 pF: holds vbn against kick-back from 60 gates
* OTA: NMOS pair (inputs near 0.7 V), PMOS mirror load, tail from vbn
xa1 d1 x ta vss sg13_lv_nmos w=4u l=1u            ; input (x side, diode load): x up raises vbp (negative loop)
xa2 vbp vr ta vss sg13_lv_nmos w=4u l=1u          ; input (reference side), drives vbp
xa3 d1 d1 vdd vdd sg13_lv_pmos w=2u l=1u          ; mirror load diode
xa4 vbp d1 vdd vdd sg13_lv_pmos w=2u l=1u         ; mirror load output
xa5 ta vbn vss vss sg13_lv_nmos w=0.4u l=0.5u     ; tail about 15 uA, from vbn (self-biased, hence start-up)
xcp vdd vbp cap_cmim w=25u l=25u                  ; 1 pF on vbp: dominant pole of the master loop, decoupling
* start-up: while vbn is low, xs1 pulls vbp down; once vbn is up, xs3 turns it off
xs1 vbp su vss vss sg13_lv_nmos w=0.5u l=0.5u     ; start-up pull on vbp
xs2 su vss vdd vdd sg13_lv_pmos w=0.15u l=10u     ; weak pull-up of su (well under 1 uA)
xs3 su vbn vss vss sg13_lv_nmos w=1u l=0.5u       ; holds su low once vbn is up
* varactor bias: diode replica of the ring's analog varactor, source at vmid
xmp3 vvar vbp vdd vdd sg13_lv_pmos w=0.5u l=1u    ; about 1.5 uA: replica near threshold (constant-current Vth)
xrep vvar vvar vmid vss sg13_lv_nmos w=1u l=0.26u ; replica of the varactor device: vvar = vmid + Vth (body at vss, as in the ring)
xcv vvar vss cap_cmim w=25u l=25u                 ; 1 pF: quiet vvar for the 200 kOhm varactor feeds
* ladder vdd - vref_hi - vmid - vref_lo - vss, 40 uA; the lower half also carries the replica's current
xl1 vdd vref_hi vss rppd w=1u l=33.65u   ; 8.75 k: 0.35 V at 40 uA
xl2 vref_hi vmid vss rppd w=1u l=24.04u  ; 6.25 k: 0.25 V at 40 uA
xl3 vmid vref_lo vss rppd w=1u l=23.15u  ; 6.02 k: 0.25 V at 41.5 uA (ladder + replica current)
xl4 vref_lo vss vss rppd w=1u l=32.4u    ; 8.43 k: 0.35 V at 41.5 uA
* vmid decoupling: the hold switch parks vctrl here while the ring starts and pulls charge
* through the varactors' channels; 10 pF keeps that to about 10 mV instead of a ladder tap's 90
xcm1 vmid vss cap_cmim w=58u l=58u       ; 5 pF
xcm2 vmid vss cap_cmim w=58u l=58u       ; 5 pF
.ends bias
