* bias generator
.subckt bias vbn vmid vvar vref_lo vref_hi vdd vss

* reference vr
* vr = 0.24 vdd + 0.60 vbn (0.70 V at tt). The vbn share, a Vgs that rises when slow and hot,
* offsets the mirrors' loss at ss and gain at ff, so Icp R holds within a few % over corners.
xr1 vdd vr vss rppd w=0.5u l=79.4u    ; 41.3 kOhm: 0.242 of the conductance to vdd
xr3 vbn vr vss rppd w=0.5u l=32.1u    ; 16.7 kOhm: 0.60 to vbn, about 1 uA either way
xr2 vr vss vss rppd w=0.5u l=121.7u   ; 63.3 kOhm: 0.158 to vss

* master loop, I0 = vr/Rb
xrb x vss vss rppd w=1u l=53.85u       ; Rb 14 kOhm, 50 uA, the same rppd as the filter's R
xmp x vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4   ; Vov about 0.2 V for headroom, L 1u for mirror match
xmp2 vbn vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ; 2x master, 100 uA into the unit diode
xmn vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u      ; the unit device
xcn vbn vss cap_cmim w=36u l=36u                  ; 2 pF against the kick-back of 60 gates

* OTA
xa1 d1 x ta vss sg13_lv_nmos w=4u l=1u            ; x side, diode load: x up raises vbp
xa2 vbp vr ta vss sg13_lv_nmos w=4u l=1u
xa3 d1 d1 vdd vdd sg13_lv_pmos w=2u l=1u
xa4 vbp d1 vdd vdd sg13_lv_pmos w=2u l=1u
xa5 ta vbn vss vss sg13_lv_nmos w=0.4u l=0.5u     ; tail about 15 uA from vbn, self-biased
xcp vdd vbp cap_cmim w=25u l=25u                  ; 1 pF: the master loop's dominant pole

* start-up
* The OTA's tail hangs on vbn, so xs1 pulls vbp down until vbn is up and xs3 turns it off.
xs1 vbp su vss vss sg13_lv_nmos w=0.5u l=0.5u
xs2 su vss vdd vdd sg13_lv_pmos w=0.15u l=10u     ; weak pull-up, well under 1 uA
xs3 su vbn vss vss sg13_lv_nmos w=1u l=0.5u

* varactor bias, vvar = vmid + Vth
xmp3 vvar vbp vdd vdd sg13_lv_pmos w=0.5u l=1u    ; about 1.5 uA, a constant-current Vth
xrep vvar vvar vmid vss sg13_lv_nmos w=1u l=0.26u ; replica of the ring's varactor device, body at vss as there
xcv vvar vss cap_cmim w=25u l=25u                 ; 1 pF under the 200 kOhm varactor feeds

* reference ladder
xl1 vdd vref_hi vss rppd w=1u l=33.65u   ; 8.75 k: 0.35 V at 40 uA
xl2 vref_hi vmid vss rppd w=1u l=24.04u  ; 6.25 k: 0.25 V at 40 uA
xl3 vmid vref_lo vss rppd w=1u l=23.15u  ; 6.02 k: 0.25 V at 41.5 uA, ladder and replica
xl4 vref_lo vss vss rppd w=1u l=32.4u    ; 8.43 k: 0.35 V at 41.5 uA

* vmid decoupling
* The hold switch parks vctrl on vmid while the ring starts, and the varactors' channels pull
* charge through it. 10 pF keeps the step near 10 mV instead of a ladder tap's 90.
xcm1 vmid vss cap_cmim w=58u l=58u       ; 5 pF
xcm2 vmid vss cap_cmim w=58u l=58u
.ends bias
