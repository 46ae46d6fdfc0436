* quadrature monitor
.subckt monitor p0p p0n p90p p90n mon_en mon_chop lc0 lc1 lc2 lc3 lc4 lc5 lc6 cmp_strobe cmp_out
+ vbn vdd vss
xxor p0p p0n p90p p90n xp xn ref_hi ref_lo mon_en mon_chop vbn vdd vss xor_cml
xavg xp xn avp avn vss rc_avg
xlad lc0 lc1 lc2 lc3 lc4 lc5 lc6 rp rn ref_hi ref_lo vdd vss ladder
xcmp avp avn rp rn cmp_strobe cmp_out mon_en vbn vdd vss strongarm

* stated wire loads until the monitor is drawn, about 0.1 fF/um
cwxp xp vss 5f                                            ; XOR to the average, 50 um a side
cwxn xn vss 5f
cwavp avp vss 10f                                         ; average to the comparator, 100 um a side
cwavn avn vss 10f
cwrp rp vss 10f                                           ; ladder to the comparator, 100 um a side
cwrn rn vss 10f
cwrh ref_hi vss 10f                                       ; replica to the ladder, 100 um a side
cwrl ref_lo vss 10f
.ends monitor
