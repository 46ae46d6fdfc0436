* vctrl window comparator
.subckt vwin vctrl vref_lo vref_hi vwin_lo vwin_hi vbn vdd vss

* high comparator, NMOS pair
xh1 ha vctrl ht vss sg13_lv_nmos w=2u l=0.5u       ; diode side: vctrl up pulls ho up
xh2 ho vref_hi ht vss sg13_lv_nmos w=2u l=0.5u
xh3 ha ha vdd vdd sg13_lv_pmos w=1u l=1u
xh4 ho ha vdd vdd sg13_lv_pmos w=1u l=1u
xh5 ht vbn vss vss sg13_lv_nmos w=0.5u l=2u        ; tail about 6 uA
xh6 hh ha vdd vdd sg13_lv_pmos w=0.15u l=1u        ; hysteresis, about 1/7 of the load current
xh7 ho hob hh vdd sg13_lv_pmos w=0.5u l=0.13u      ; adds it to ho while vwin_hi is high
xh8 hob ho vdd vdd sg13_lv_pmos w=2u l=0.5u        ; trips near ha, so the pair trips balanced
xh9 hob ho vss vss sg13_lv_nmos w=0.3u l=1u
xh10 vwin_hi hob vdd vdd sg13_lv_pmos w=1u l=0.13u
xh11 vwin_hi hob vss vss sg13_lv_nmos w=0.5u l=0.13u

* low comparator, PMOS pair
xb1 pb vbn vss vss sg13_lv_nmos w=0.5u l=2u        ; about 6 uA
xb2 pb pb vdd vdd sg13_lv_pmos w=2u l=1u
xl5 lt pb vdd vdd sg13_lv_pmos w=2u l=1u
xl1 la vctrl lt vdd sg13_lv_pmos w=4u l=0.5u       ; diode side: vctrl down pulls lo down
xl2 lo vref_lo lt vdd sg13_lv_pmos w=4u l=0.5u
xl3 la la vss vss sg13_lv_nmos w=1u l=1u
xl4 lo la vss vss sg13_lv_nmos w=1u l=1u
xl6 lh la vss vss sg13_lv_nmos w=0.15u l=1u        ; hysteresis, about 1/7 of the load current
xl7 lo vwin_lo lh vss sg13_lv_nmos w=0.3u l=0.13u  ; pulls it from lo while vwin_lo is high
xl8 vwin_lo lo vdd vdd sg13_lv_pmos w=0.3u l=1u    ; trips near la
xl9 vwin_lo lo vss vss sg13_lv_nmos w=2u l=0.5u
.ends vwin
