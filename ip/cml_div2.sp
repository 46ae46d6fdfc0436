* cml_div2: CML master-slave divide-by-2 on rppd loads, 5.5 to 7.5 GHz in, from a tap_buf output.
* Ports: inp inn (CML clock, about vdd-0.2 V common mode, 0.3-0.4 V single-ended swing, AC-coupled)
*        outp outn (CML at half the input rate: the slave latch's outputs, about 0.35 V swing)
*        vbn (unit-device bias: 100 uA in sg13_lv_nmos w=2u l=0.5u) vdd vss.
* Supply: vdd 1.2 V +-5 %; 1.9 mA at tt (2.3 mW).
* Tail-less latches: at 1.2 V a tail, a clock device and a pair do not stack under a 0.4 V swing,
* so each clock device sits on vss and its current is set by its gate bias vcb, a mirror of vbn
* (replica xm23), onto which the clock is AC-coupled.
.subckt cml_div2 inp inn outp outn vbn vdd vss
* clock coupling and bias
xc1 inp ckp cap_cmim w=6u l=6u            ; 55 fF, about 4x the two clock gates': 80 % of the swing reaches them
xc2 inn ckn cap_cmim w=6u l=6u            ; twin of xc1
xr1 vcb ckp vss rppd w=0.5u l=38u b=0     ; 20 k: high-pass at 20 k x 70 fF = 110 MHz
xr2 vcb ckn vss rppd w=0.5u l=38u b=0     ; twin of xr1
xm20 pb vbn vss vss sg13_lv_nmos w=2u l=0.5u        ; 100 uA, one unit device at vbn
xm21 pb pb vdd vdd sg13_lv_pmos w=16u l=0.5u        ; PMOS diode; wide so xm22 stays saturated above vcb
xm22 vcb pb vdd vdd sg13_lv_pmos w=16u l=0.5u       ; mirrors 100 uA into the clock replica
xm23 vcb vcb vss vss sg13_lv_nmos w=2u l=0.13u      ; replica at 1/4 of a clock device: 400 uA a clock device at the crossing
* master latch: transparent while inp is high; its d is the slave's output inverted (divide by 2)
xm1 mp outp msd vss sg13_lv_nmos w=16u l=0.13u ng=4   ; sense pair: wide for gm/ID 12 at 0.4 V of headroom
xm2 mn outn msd vss sg13_lv_nmos w=16u l=0.13u ng=4   ; twin of xm1
xm3 mp mn msh vss sg13_lv_nmos w=16u l=0.13u ng=4     ; hold pair: gm R about 2.5, holds at ss down to 4 GHz
xm4 mn mp msh vss sg13_lv_nmos w=16u l=0.13u ng=4     ; twin of xm3
xm5 msd ckp vss vss sg13_lv_nmos w=8u l=0.13u ng=2    ; clock device: 4x the replica
xm6 msh ckn vss vss sg13_lv_nmos w=8u l=0.13u ng=2    ; twin of xm5
xr3 vdd mp vss rppd w=1u l=2.2u b=0       ; 630 Ohm: 0.6 mA steered gives 0.38 V; R x 35 fF = 22 ps, divides to 8 GHz at ss
xr4 vdd mn vss rppd w=1u l=2.2u b=0       ; twin of xr3
xr9 mn vss vss rppd w=0.5u l=190u b=0     ; 100 k: 10 uA (2 % of the load current) breaks the simulator's balanced start; silicon's mismatch is larger
* slave latch: transparent while inn is high; its outputs are the ports
xm7 outp mn ssd vss sg13_lv_nmos w=16u l=0.13u ng=4   ; sense pair, as xm1
xm8 outn mp ssd vss sg13_lv_nmos w=16u l=0.13u ng=4   ; twin of xm7
xm9 outp outn ssh vss sg13_lv_nmos w=16u l=0.13u ng=4 ; hold pair, as xm3
xm10 outn outp ssh vss sg13_lv_nmos w=16u l=0.13u ng=4 ; twin of xm9
xm11 ssd ckn vss vss sg13_lv_nmos w=8u l=0.13u ng=2   ; clock device, as xm5
xm12 ssh ckp vss vss sg13_lv_nmos w=8u l=0.13u ng=2   ; twin of xm11
xr5 vdd outp vss rppd w=1u l=2.2u b=0     ; 630 Ohm, as xr3
xr6 vdd outn vss rppd w=1u l=2.2u b=0     ; twin of xr5
.ends cml_div2
