* PLL core
.subckt pll_core ref_clk rst_n bd0 bd1 bd2 bd3 cp_hold ring_en ring_alt
+ ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n
+ div_clk clk_q dir dir_n vwin_lo vwin_hi trim_lo trim_hi vctrl vbn vdd vss
* Benches that leave a port's block out state its load with these values, the large-signal
* port capacitances a side at 6.4 GHz and tt (benches/blk_ports.py).
+ params: c_div_in=10f c_smp_clk=13f c_smp_d=4f c_xor_port=21f
xbias vbn vmid vvar vref_lo vref_hi vdd vss bias
xring t0p t0n t4p t4n vctrl vvar bd0 bd1 bd2 bd3 ring_en ring_alt vbn vdd vss rtwo_ring

* tap buffers, one per sense
xb0   t0p t0n ck0p   ck0n   vbn vdd vss tap_buf
xb180 t0n t0p ck180p ck180n vbn vdd vss tap_buf
xb90  t4p t4n ck90p  ck90n  vbn vdd vss tap_buf
xb270 t4n t4p ck270p ck270n vbn vdd vss tap_buf

* distribution loads, 100 fF a side
cd0p ck0p vss 100f
cd0n ck0n vss 100f
cd90p ck90p vss 100f
cd90n ck90n vss 100f
cd180p ck180p vss 100f
cd180n ck180n vss 100f
cd270p ck270p vss 100f
cd270n ck270n vss 100f

* stated port wiring, about 50 um a side on every tap
cw0p ck0p vss 5f
cw0n ck0n vss 5f
cw90p ck90p vss 5f
cw90n ck90n vss 5f
cw180p ck180p vss 5f
cw180n ck180n vss 5f
cw270p ck270p vss 5f
cw270n ck270n vss 5f

* feedback divider on 0, its port dummies on the others
xdiv ck0p ck0n div_clk vbn vdd vss div32
xdd90 ck90p ck90n vss div_dummy
xdd180 ck180p ck180n vss div_dummy
xdd270 ck270p ck270n vss div_dummy

* direction samplers on 0 and 90, one clock and one data port each
xdir   ck90p ck90n ck0p  ck0n  dir   vbn vdd vss dir_sampler
xdirn  ck0p  ck0n  ck90p ck90n dir_n vbn vdd vss dir_sampler
xsd180 ck180p ck180n vss dir_dummy
xsd270 ck270p ck270n vss dir_dummy

* XOR port dummies on 180 and 270; the monitor's XOR loads 0 and 90 in pll_top
xxd180 ck180p ck180n vss xor_dummy
xxd270 ck270p ck270n vss xor_dummy

* reference path, phase detector, pump, filter, window
xrdiv ref_clk rst_n clk_q vdd vss refdiv4
xpfd ref_clk div_clk up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_hold vctrl vmid vrep vbn vdd vss cp
xlpf vctrl vss lpf
xwin vctrl vref_lo vref_hi vwin_lo vwin_hi vbn vdd vss vwin
xtrd vrep vctrl trim_lo trim_hi vbn vdd vss trim_det
.ends pll_core
