* ring direction sampler
.subckt dir_sampler clkp clkn dp dn q vbn vdd vss

* clock coupling and bias
* The latches have no tails, as in cml_div2, so each clock device sits on vss and its current is
* set by the gate bias vcb from the replica xm23.
xc1 clkp ckp cap_cmim w=6u l=6u           ; 55 fF, about 3x the two clock gates and the feed: 75 % of the swing reaches them
xc2 clkn ckn cap_cmim w=6u l=6u
xr1 vcb ckp vss rppd w=0.5u l=38u b=0     ; 20 k, short because its own C loads the gate: high-pass near 110 MHz
xr2 vcb ckn vss rppd w=0.5u l=38u b=0
xm20 pb vbn vss vss sg13_lv_nmos w=2u l=0.5u        ; one unit, 100 uA
xm21 pb pb vdd vdd sg13_lv_pmos w=16u l=0.5u        ; wide, so xm22 stays saturated above vcb
xm22 vcb pb vdd vdd sg13_lv_pmos w=16u l=0.5u
xm23 vcb vcb vss vss sg13_lv_nmos w=2u l=0.13u      ; half a clock device: 200 uA a clock device at the crossing

* master latch, tracks d while clk is low
xm1 mp dp msd vss sg13_lv_nmos w=2u l=0.13u   ; small, so the port's C (2.5-4 fF) moves little with the wave's direction
xm2 mn dn msd vss sg13_lv_nmos w=2u l=0.13u
xm3 mp mn msh vss sg13_lv_nmos w=1.5u l=0.13u ; weaker than the data pair, so tracking overturns a half-on hold
xm4 mn mp msh vss sg13_lv_nmos w=1.5u l=0.13u
xm5 msd ckn vss vss sg13_lv_nmos w=4u l=0.13u ; 2x the replica
xm6 msh ckp vss vss sg13_lv_nmos w=4u l=0.13u
xr3 vdd mp vss rppd w=0.5u l=4.6u b=0     ; 2.5 k: 0.5 V at 0.2 mA
xr4 vdd mn vss rppd w=0.5u l=4.6u b=0

* slave latch, tracks the master while clk is high
xm7 sp mp ssd vss sg13_lv_nmos w=4u l=0.13u
xm8 sn mn ssd vss sg13_lv_nmos w=4u l=0.13u
xm9 sp sn ssh vss sg13_lv_nmos w=3u l=0.13u   ; gm R about 2 holds the static output
xm10 sn sp ssh vss sg13_lv_nmos w=3u l=0.13u
xm11 ssd ckp vss vss sg13_lv_nmos w=4u l=0.13u
xm12 ssh ckn vss vss sg13_lv_nmos w=4u l=0.13u
xr5 vdd sp vss rppd w=0.5u l=4.6u b=0
xr6 vdd sn vss rppd w=0.5u l=4.6u b=0

* CMOS output
* The flip-flop's output is static while the ring runs, so this stage is slow and small.
xm13 ob sp os vss sg13_lv_nmos w=2u l=0.26u   ; 2x the least L for gain
xm14 oa sn os vss sg13_lv_nmos w=2u l=0.26u
xm15 os vbn vss vss sg13_lv_nmos w=2u l=0.5u  ; one unit, 100 uA
xm16 oa oa vdd vdd sg13_lv_pmos w=2u l=0.26u
xm17 ob oa vdd vdd sg13_lv_pmos w=2u l=0.26u
xm18 q ob vss vss sg13_lv_nmos w=0.5u l=0.13u
xm19 q ob vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends dir_sampler
