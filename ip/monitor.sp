* monitor: quadrature-spacing monitor of nyarotaryclock: symmetric CML XOR of the 0 and 90 degree
* taps, two-pole RC average, chopped StrongARM against an rppd ladder code.
* Reading: the code where out flips in each chop phase; mean of both (chop-1 bit inverted) is
*   spacing error = (code - 64) * 0.30 ps at 6.4 GHz (positive: 90 degree tap late).
* Ports: p0p p0n p90p p90n (tap buffer outs)  mon_en (1 = currents on)  mon_chop  lc0..lc6 (code)
*        cmp_strobe (high evaluates)  cmp_out (CMOS)  vbn vdd vss
* Supply: vdd 1.2 V +-5 %; 0.92 mA at tt with mon_en high, under 1 uA when low (designer bench).
.subckt monitor p0p p0n p90p p90n mon_en mon_chop lc0 lc1 lc2 lc3 lc4 lc5 lc6 cmp_strobe cmp_out
+ vbn vdd vss
xxor p0p p0n p90p p90n xp xn mon_en vbn vdd vss xor_cml
xavg xp xn avp avn vss rc_avg
xlad lc0 lc1 lc2 lc3 lc4 lc5 lc6 rp rn mon_en vbn vdd vss ladder
xcmp avp avn rp rn mon_chop cmp_strobe cmp_out vdd vss strongarm
* stated wire loads until the monitor is drawn (short local wires, ~0.1 fF/um)
cwxp xp vss 5f                                            ; XOR out to the average, ~50 um a side
cwxn xn vss 5f
cwavp avp vss 10f                                         ; average to the comparator, ~100 um a side
cwavn avn vss 10f
cwrp rp vss 10f                                           ; ladder to the comparator, ~100 um a side
cwrn rn vss 10f
.ends monitor
