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

* quiet midpoint
* vvar takes its reference from its own divider, because the hold switch parks vctrl on vmid
* while the ring starts and moves it by several mV.
xq1 vdd vq vss rppd w=2u l=57.69u         ; 7.5 kOhm
xq2 vq vss vss rppd w=2u l=54.16u         ; 7.0 kOhm: vvar 1.028 V at tt with the replica
xcq vq vss cap_cmim w=36u l=36u           ; 2 pF

* varactor bias reference, vr1 = vq + Vth
* xmp3 sits in the 0.1-0.2 V left above vr1, so it mirrors a weak-inversion diode fed from the
* master loop and stays saturated there. xfr takes its 3 uA out of the replica's leg.
xmp3 vr1 vbr vdd vdd sg13_lv_pmos w=40u l=1u ng=8    ; 6 uA, saturated from about 80 mV
xpr vbr vbr vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xnr vbr nd vss vss sg13_lv_nmos w=4u l=2u            ; 2x xfs, 6 uA
xrep vr1 vr1 vq vss sg13_lv_nmos w=2u l=0.5u ng=2    ; the ring's varactor length, body at vss as there, 3 uA
xfr vs vs vr1 vdd sg13_lv_pmos w=0.72u l=0.5u        ; xf1's current density, so vvar = vr1
xmp4 nd vbp vdd vdd sg13_lv_pmos w=1u l=1u           ; about 3 uA
xnd nd nd vss vss sg13_lv_nmos w=2u l=2u
xfs vs nd vss vss sg13_lv_nmos w=2u l=2u
xcr vr1 vss cap_cmim w=36u l=36u                     ; 2 pF

* reference filter
* The reference chain's 3 uA devices put about 50 nV/rtHz on vs up to 3 MHz, where the loop
* crosses, so an RC near 0.4 MHz keeps it off xf1's gate. The gate draws no current.
xrf vs vin vss rppd w=0.5u l=200u b=0              ; about 100 kOhm
xcin1 vin vss cap_cmim w=36u l=36u                 ; 4 pF
xcin2 vin vss cap_cmim w=36u l=36u

* varactor bias buffer
* A flipped-voltage follower, because the sixteen gate feeds draw in phase and each sees sixteen
* times vvar's impedance beside its own 10 kOhm. Its loop holds vvar near 40 Ohm to 50 MHz at tt
* and 60 Ohm at ss; a plain follower would need several hundred uA for that.
xf1 fx vin vvar vdd sg13_lv_pmos w=24u l=0.5u ng=4 ; vvar = vin + Vsg
xf2 vvar fx vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; shunt device, saturated at the 0.13 V left above vvar at ss_cold
xfb fx vbf vss vss sg13_lv_nmos w=2u l=0.5u         ; 100 uA, the unit device
xrbf vbn vbf vss rppd w=0.5u l=200u b=0            ; about 100 kOhm, because vbn's noise reaches vvar as gm(xfb)/gm(xf1)
xcbf vbf vss cap_cmim w=36u l=36u                  ; 2 pF
xcv vz vss cap_cmim w=36u l=36u                    ; 2 pF
xrz vvar vz vss rppd w=2u l=2.1u b=0               ; 300 Ohm, sized at ff

* reference ladder
xl1 vdd vref_hi vss rppd w=1u l=33.65u   ; 8.75 k: 0.35 V at 40 uA
xl2 vref_hi vmid vss rppd w=1u l=24.04u  ; 6.25 k: 0.25 V at 40 uA
xl3 vmid vref_lo vss rppd w=1u l=24.04u  ; 6.25 k
xl4 vref_lo vss vss rppd w=1u l=33.65u   ; 8.75 k

* vmid decoupling
* The hold switch parks vctrl on vmid while the ring starts, and the varactors' channels pull
* charge through it. 10 pF keeps the step near 10 mV instead of a ladder tap's 90.
xcm1 vmid vss cap_cmim w=58u l=58u       ; 5 pF
xcm2 vmid vss cap_cmim w=58u l=58u
.ends bias
