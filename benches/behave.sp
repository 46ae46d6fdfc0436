* behavioural stand-ins
* XSPICE digital parts carry explicit 1 ps delays, because their default is 1 ns.

* oscillator, phase integrated on 1 F
.subckt beh_rtwo_ring t0p t0n t4p t4n vctrl vvar bd0 bd1 bd2 bd3 ring_en ring_alt vbn vdd vss
+ params: f0=6.4e9 kvco=210e6 vc0=0.6 amp=0.45
bphi 0 phid i = {kvco}*(v(vctrl)-{vc0})
cphi phid 0 1
rphi phid 0 1e15
bt0p t0p 0 v = 0.6 + {amp}*tanh(3*sin(2*pi*({f0}*time + v(phid))))
bt0n t0n 0 v = 0.6 - {amp}*tanh(3*sin(2*pi*({f0}*time + v(phid))))
bt4p t4p 0 v = 0.6 + {amp}*tanh(3*sin(2*pi*({f0}*time + v(phid)) - pi/2))
bt4n t4n 0 v = 0.6 - {amp}*tanh(3*sin(2*pi*({f0}*time + v(phid)) - pi/2))
.ends beh_rtwo_ring

* limiting CML buffer
.subckt beh_tap_buf inp inn outp outn vbn vdd vss
bp op 0 v = v(vdd) - 0.2 + 0.2*tanh(8*(v(inp)-v(inn)))
bn on 0 v = v(vdd) - 0.2 - 0.2*tanh(8*(v(inp)-v(inn)))
rp op outp 100
rn on outn 100
.ends beh_tap_buf

* divide by 32 of a differential input
.subckt beh_div32 inp inn div_clk vbn vdd vss
bd dd 0 v = v(inp) - v(inn)
aadc [dd] [dclk] adc_diff
a1 q1n dclk NULL NULL q1 q1n dff_tog
a2 q2n q1 NULL NULL q2 q2n dff_tog
a3 q3n q2 NULL NULL q3 q3n dff_tog
a4 q4n q3 NULL NULL q4 q4n dff_tog
a5 q5n q4 NULL NULL q5 q5n dff_tog
adac [q5] [div_clk] dac_vdd
.model adc_diff adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
.model dff_tog d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dac_vdd dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.ends beh_div32

* tristate PFD with 300 ps reset delay
.subckt beh_pfd ref div up upb dn dnb vdd vss
aadc [ref div] [dref ddiv] adc_half
apu hi pullup1
aup hi dref NULL rst qup qupb dff_pfd
adn hi ddiv NULL rst qdn qdnb dff_pfd
aand [qup qdn] rst and_rst
adac [qup qupb qdn qdnb] [up upb dn dnb] dac_vdd
.model adc_half adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
.model pullup1 d_pullup(load=0)
.model dff_pfd d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model and_rst d_and(rise_delay=300e-12 fall_delay=1e-12)
.model dac_vdd dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.ends beh_pfd

* ideal pump
.subckt beh_cp up upb dn dnb hold vctrl vmid vbn vdd vss params: icp=360u
bcp 0 vctrl i = (v(hold) < 0.6) * {icp} * (0.5*(1+tanh(40*(v(up)-0.6))) - 0.5*(1+tanh(40*(v(dn)-0.6))))
shold vctrl vmid hold 0 sw_hold
.model sw_hold sw(vt=0.6 vh=0.05 ron=1k roff=1e12)
.ends beh_cp

* ideal second-order filter
.subckt beh_lpf vctrl vss
r1 vctrl nz 12k
c1 nz vss 26.5p
c2 vctrl vss 0.70p
.ends beh_lpf

* ideal bias
.subckt beh_bias vbn vmid vvar vref_lo vref_hi vdd vss
ib vdd vbn 100u
xu vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u
vm vmid vss 0.6
vv vvar vss 1.0
vl vref_lo vss 0.35
vh vref_hi vss 0.85
.ends beh_bias

* ideal window comparator
.subckt beh_vwin vctrl vref_lo vref_hi vwin_lo vwin_hi vbn vdd vss
bl vwin_lo 0 v = v(vdd)*(v(vctrl) < v(vref_lo))
bh vwin_hi 0 v = v(vdd)*(v(vctrl) > v(vref_hi))
.ends beh_vwin

* ideal direction sampler, forward
.subckt beh_dir_sampler clkp clkn dp dn q vbn vdd vss
bq q 0 v = v(vdd)
.ends beh_dir_sampler

* reference divided by 4
.subckt beh_refdiv4 ref rst_n clk_q vdd vss
aadc [ref] [dref] adc_ref
a1 q1n dref NULL NULL q1 q1n dff_ref
a2 q2n q1 NULL NULL q2 q2n dff_ref
adac [q2] [clk_q] dac_ref
.model adc_ref adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
.model dff_ref d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model dac_ref dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.ends beh_refdiv4
