* pll_core: nyarotaryclock without its monitor (level: instances and stated wire loads only).
* Ports: ref_clk rst_n bd0..bd3 cp_hold ring_en ring_alt ck0p ck0n ck90p ck90n ck180p ck180n
*        ck270p ck270n div_clk clk_q dir dir_n vwin_lo vwin_hi vctrl vbn vdd vss
* Supply: vdd 1.2 V +-5 %.  Taps: 0/180 degrees on ring cell 0, 90/270 on cell 4.
* Stated loads (until drawn): every tap output side carries 100 fF of distribution
* load (the specification's stated load); the taps that lack a real divider,
* sampler or XOR port carry a stated capacitor for it, so all four see the same.
.subckt pll_core ref_clk rst_n bd0 bd1 bd2 bd3 cp_hold ring_en ring_alt
+ ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n
+ div_clk clk_q dir dir_n vwin_lo vwin_hi vctrl vbn vdd vss
* stated input capacitances of the ports that dummies stand for (first cut, from the
* blocks' own benches; replaced by dummy stages when the taps bench is built)
+ params: c_div_in=15f c_smp_clk=5f c_smp_d=5f c_xor_port=8f
xbias vbn vmid vvar vref_lo vref_hi vdd vss bias
xring t0p t0n t4p t4n vctrl vvar bd0 bd1 bd2 bd3 ring_en ring_alt vbn vdd vss rtwo_ring
* four CML tap buffers, one per sense, so each conductor of cells 0 and 4 sees two inputs
xb0   t0p t0n ck0p   ck0n   vbn vdd vss tap_buf
xb180 t0n t0p ck180p ck180n vbn vdd vss tap_buf
xb90  t4p t4n ck90p  ck90n  vbn vdd vss tap_buf
xb270 t4n t4p ck270p ck270n vbn vdd vss tap_buf
* distribution loads: 100 fF to ground on each output side (specification, stated load)
cd0p ck0p vss 100f
cd0n ck0n vss 100f
cd90p ck90p vss 100f
cd90n ck90n vss 100f
cd180p ck180p vss 100f
cd180n ck180n vss 100f
cd270p ck270p vss 100f
cd270n ck270n vss 100f
* feedback divider on 0 degrees; stated divider-input loads on the other three taps
xdiv ck0p ck0n div_clk vbn vdd vss div32
cdv90p ck90p vss {c_div_in}
cdv90n ck90n vss {c_div_in}
cdv180p ck180p vss {c_div_in}
cdv180n ck180n vss {c_div_in}
cdv270p ck270p vss {c_div_in}
cdv270n ck270n vss {c_div_in}
* direction samplers: 90 clocks sampling 0 reads 1 when forward (dir); the reverse reads 0 (dir_n)
xdir   ck90p ck90n ck0p  ck0n  dir   vbn vdd vss dir_sampler
xdirn  ck0p  ck0n  ck90p ck90n dir_n vbn vdd vss dir_sampler
* stated sampler clock and data loads on 180 and 270 (dummies)
csm180p ck180p vss {c_smp_clk+c_smp_d}
csm180n ck180n vss {c_smp_clk+c_smp_d}
csm270p ck270p vss {c_smp_clk+c_smp_d}
csm270n ck270n vss {c_smp_clk+c_smp_d}
* stated XOR dummy ports on 180 and 270 (the real XOR is on 0 and 90, in the monitor)
cxr180p ck180p vss {2*c_xor_port}
cxr180n ck180n vss {2*c_xor_port}
cxr270p ck270p vss {2*c_xor_port}
cxr270n ck270n vss {2*c_xor_port}
* reference path, phase detector, pump, filter, window
xrdiv ref_clk rst_n clk_q vdd vss refdiv4
xpfd ref_clk div_clk up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_hold vctrl vmid vbn vdd vss cp
xlpf vctrl vss lpf
xwin vctrl vref_lo vref_hi vwin_lo vwin_hi vbn vdd vss vwin
.ends pll_core
