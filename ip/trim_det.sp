* pump trim-ready detector
.subckt trim_det vrep vctrl trim_lo trim_hi vbn vdd vss
* Each pair's diode side is narrower, 6.7u against 8u, so it trips about 6 mV past balance.
* With the trim loop open, each mV of vrep - vctrl is 0.03-0.06 % of UP to DN mismatch over the
* locked corners, so 5 mV and 2-3 mV of comparator offset keep "ready" within 0.5 %.
* Both are NMOS pairs, because a PMOS pair at vctrl 0.85 V and 1.14 V has no headroom. The long
* tails run at about 1 uA so the pairs stay in weak inversion down to vctrl 0.35 V.

* high comparator, vrep above vctrl
xh1 ha vrep ht vss sg13_lv_nmos w=6.7u l=1u        ; diode side, narrow, so vrep must lead by the threshold
xh2 ho vctrl ht vss sg13_lv_nmos w=8u l=1u
xh3 ha ha vdd vdd sg13_lv_pmos w=1u l=1u
xh4 ho ha vdd vdd sg13_lv_pmos w=1u l=1u
xh5 ht vbn vss vss sg13_lv_nmos w=0.5u l=12u       ; tail about 1 uA
xh6 hh ha vdd vdd sg13_lv_pmos w=0.15u l=4u        ; hysteresis, a few percent of the load current
xh7 ho hob hh vdd sg13_lv_pmos w=0.5u l=0.13u
xh8 hob ho vdd vdd sg13_lv_pmos w=2u l=0.5u
xh9 hob ho vss vss sg13_lv_nmos w=0.3u l=1u
xh10 trim_hi hob vdd vdd sg13_lv_pmos w=1u l=0.13u
xh11 trim_hi hob vss vss sg13_lv_nmos w=0.5u l=0.13u

* low comparator, vctrl above vrep
xl1 la vctrl lt vss sg13_lv_nmos w=6.7u l=1u
xl2 lo vrep lt vss sg13_lv_nmos w=8u l=1u
xl3 la la vdd vdd sg13_lv_pmos w=1u l=1u
xl4 lo la vdd vdd sg13_lv_pmos w=1u l=1u
xl5 lt vbn vss vss sg13_lv_nmos w=0.5u l=12u
xl6 lh la vdd vdd sg13_lv_pmos w=0.15u l=4u
xl7 lo lob lh vdd sg13_lv_pmos w=0.5u l=0.13u
xl8 lob lo vdd vdd sg13_lv_pmos w=2u l=0.5u
xl9 lob lo vss vss sg13_lv_nmos w=0.3u l=1u
xl10 trim_lo lob vdd vdd sg13_lv_pmos w=1u l=0.13u
xl11 trim_lo lob vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends trim_det
