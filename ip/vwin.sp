* vwin: window comparator on vctrl for the logic (band check, loss of lock): two continuous
* comparators with a few mV of hysteresis and CMOS outputs. vwin_lo = 1 when vctrl < vref_lo (0.35 V),
* vwin_hi = 1 when vctrl > vref_hi (0.85 V). vctrl, vref_lo and vref_hi see gates only.
* Ports: vctrl vref_lo vref_hi vwin_lo vwin_hi vbn vdd vss. Supply 1.2 V +-5 %, about 20 uA.
.subckt vwin vctrl vref_lo vref_hi vwin_lo vwin_hi vbn vdd vss
* --- high comparator: NMOS pair (inputs near 0.85 V), PMOS mirror load ---
xh1 ha vctrl ht vss sg13_lv_nmos w=2u l=0.5u       ; input pair, diode side: vctrl up pulls ho up
xh2 ho vref_hi ht vss sg13_lv_nmos w=2u l=0.5u     ; input pair, output side
xh3 ha ha vdd vdd sg13_lv_pmos w=1u l=1u           ; mirror load diode
xh4 ho ha vdd vdd sg13_lv_pmos w=1u l=1u           ; mirror load output
xh5 ht vbn vss vss sg13_lv_nmos w=0.5u l=2u        ; tail about 6 uA from vbn
xh6 hh ha vdd vdd sg13_lv_pmos w=0.15u l=1u        ; hysteresis leg: about 1/7 of the load current ...
xh7 ho hob hh vdd sg13_lv_pmos w=0.5u l=0.13u      ; ... added to ho while vwin_hi is high (a few mV)
xh8 hob ho vdd vdd sg13_lv_pmos w=2u l=0.5u        ; first inverter, trip set near the load diode's level (ha) so the pair trips balanced
xh9 hob ho vss vss sg13_lv_nmos w=0.3u l=1u
xh10 vwin_hi hob vdd vdd sg13_lv_pmos w=1u l=0.13u ; output inverter
xh11 vwin_hi hob vss vss sg13_lv_nmos w=0.5u l=0.13u
* --- low comparator: PMOS pair (inputs near 0.35 V), NMOS mirror load ---
xb1 pb vbn vss vss sg13_lv_nmos w=0.5u l=2u        ; about 6 uA for the PMOS tail's bias
xb2 pb pb vdd vdd sg13_lv_pmos w=2u l=1u           ; PMOS bias diode
xl5 lt pb vdd vdd sg13_lv_pmos w=2u l=1u           ; tail, same as the diode: about 6 uA
xl1 la vctrl lt vdd sg13_lv_pmos w=4u l=0.5u       ; input pair, diode side: vctrl down pulls lo down
xl2 lo vref_lo lt vdd sg13_lv_pmos w=4u l=0.5u     ; input pair, output side
xl3 la la vss vss sg13_lv_nmos w=1u l=1u           ; mirror load diode
xl4 lo la vss vss sg13_lv_nmos w=1u l=1u           ; mirror load output
xl6 lh la vss vss sg13_lv_nmos w=0.15u l=1u        ; hysteresis leg: about 1/7 of the load current ...
xl7 lo vwin_lo lh vss sg13_lv_nmos w=0.3u l=0.13u  ; ... pulled from lo while vwin_lo is high
xl8 vwin_lo lo vdd vdd sg13_lv_pmos w=0.3u l=1u    ; output inverter: lo low gives vwin_lo high; trip near the load diode's level (la)
xl9 vwin_lo lo vss vss sg13_lv_nmos w=2u l=0.5u
.ends vwin
