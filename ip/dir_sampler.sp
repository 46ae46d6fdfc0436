* ring direction sampler
* The flip-flop's output is static while the ring runs, so the CMOS stage after it is slow and
* small. The latches have no tails, as in cml_div2: each clock device sits on vss.
.subckt dir_sampler clkp clkn dp dn q vbn vdd vss
* clock coupling and bias
xc1 clkp ckp cap_cmim w=6u l=6u           ; 55 fF, about 3x the two clock gates and the feed's C: 75 % of the swing reaches them
xc2 clkn ckn cap_cmim w=6u l=6u           ; twin of xc1
xr1 vcb ckp vss rppd w=0.5u l=38u b=0     ; 20 k (short: its own C loads the gate): high-pass 20 k x 75 fF = 110 MHz
xr2 vcb ckn vss rppd w=0.5u l=38u b=0     ; twin of xr1
xm20 pb vbn vss vss sg13_lv_nmos w=2u l=0.5u        ; 100 uA, one unit device at vbn
xm21 pb pb vdd vdd sg13_lv_pmos w=16u l=0.5u        ; PMOS diode; wide so xm22 stays saturated above vcb
xm22 vcb pb vdd vdd sg13_lv_pmos w=16u l=0.5u       ; mirrors 100 uA into the clock replica
xm23 vcb vcb vss vss sg13_lv_nmos w=2u l=0.13u      ; replica at half a clock device: 200 uA a clock device at the crossing
* master latch: tracks d while clk is low, holds from clk's rising edge; mn = d
xm1 mp dp msd vss sg13_lv_nmos w=2u l=0.13u   ; data pair: small, so the port's C (2.5-4 fF) moves little with the wave's direction
xm2 mn dn msd vss sg13_lv_nmos w=2u l=0.13u   ; twin of xm1
xm3 mp mn msh vss sg13_lv_nmos w=1.5u l=0.13u ; hold pair, weaker than the data pair so tracking overturns a half-on hold
xm4 mn mp msh vss sg13_lv_nmos w=1.5u l=0.13u ; twin of xm3
xm5 msd ckn vss vss sg13_lv_nmos w=4u l=0.13u ; clock device: 2x the replica
xm6 msh ckp vss vss sg13_lv_nmos w=4u l=0.13u ; twin of xm5
xr3 vdd mp vss rppd w=0.5u l=4.6u b=0     ; 2.5 k: 0.2 mA steered gives 0.5 V
xr4 vdd mn vss rppd w=0.5u l=4.6u b=0     ; twin of xr3
* slave latch: tracks the master while clk is high, holds while it is low: a static output
xm7 sp mp ssd vss sg13_lv_nmos w=4u l=0.13u   ; slave sense pair: sp = not mp = d
xm8 sn mn ssd vss sg13_lv_nmos w=4u l=0.13u   ; twin of xm7
xm9 sp sn ssh vss sg13_lv_nmos w=3u l=0.13u   ; slave hold pair: gm R about 2, holds the static output
xm10 sn sp ssh vss sg13_lv_nmos w=3u l=0.13u  ; twin of xm9
xm11 ssd ckp vss vss sg13_lv_nmos w=4u l=0.13u ; clock device, as xm5
xm12 ssh ckn vss vss sg13_lv_nmos w=4u l=0.13u ; twin of xm11
xr5 vdd sp vss rppd w=0.5u l=4.6u b=0     ; 2.5 k, as xr3
xr6 vdd sn vss rppd w=0.5u l=4.6u b=0     ; twin of xr5
* to CMOS: a static level, so one unit of current and a mirror load
xm13 ob sp os vss sg13_lv_nmos w=2u l=0.26u   ; pair: 2x min L for gain; sp high pulls ob low
xm14 oa sn os vss sg13_lv_nmos w=2u l=0.26u   ; twin of xm13
xm15 os vbn vss vss sg13_lv_nmos w=2u l=0.5u  ; 100 uA, one unit device
xm16 oa oa vdd vdd sg13_lv_pmos w=2u l=0.26u  ; mirror diode
xm17 ob oa vdd vdd sg13_lv_pmos w=2u l=0.26u  ; mirror out: ob swings near the rails
xm18 q ob vss vss sg13_lv_nmos w=0.5u l=0.13u ; output inverter: q = not ob = 1 when sp high
xm19 q ob vdd vdd sg13_lv_pmos w=1u l=0.13u   ; PMOS 2x
.ends dir_sampler
