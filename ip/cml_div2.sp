* cml_div2: CML master-slave divide-by-2 on rppd loads, 5.5 to 7.5 GHz in, from a tap_buf output.
* Ports: inp inn (CML clock, about vdd-0.2 V common mode, 0.3-0.4 V single-ended swing, AC-coupled)
*        outp outn (CML at half the input rate: the slave latch's outputs, about 0.4 V swing)
*        vbn (unit-device bias: 100 uA in sg13_lv_nmos w=2u l=0.5u) vdd vss.
* Supply: vdd 1.2 V +-5 %; about 1.7 mA at tt.
* Tail-less latches: at 1.2 V a tail, a clock pair and a data pair do not stack under a 0.4 V
* swing, so the clock pair sits on vss and its current is set by its gate bias vcb, a mirror of
* vbn (diode xm22 at 2 x 100 uA), onto which the clock is AC-coupled.
.subckt cml_div2 inp inn outp outn vbn vdd vss
* clock coupling and bias
xc1 inp ckp cap_cmim w=6u l=6u            ; 55 fF, 5x the two clock gates': 85 % of the swing reaches them
xc2 inn ckn cap_cmim w=6u l=6u            ; twin of xc1
xr1 vcb ckp vss rppd w=0.5u l=38u b=0     ; 20 k: high-pass at 20 k x 65 fF = 120 MHz
xr2 vcb ckn vss rppd w=0.5u l=38u b=0     ; twin of xr1
xm20 pb vbn vss vss sg13_lv_nmos w=2u l=0.5u m=2     ; 200 uA, 2 unit devices at vbn
xm21 pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u          ; PMOS diode of the 200 uA
xm22 vcb pb vdd vdd sg13_lv_pmos w=4u l=0.5u         ; mirrors 200 uA into the clock replica
xm23 vcb vcb vss vss sg13_lv_nmos w=2u l=0.13u       ; replica of one clock device at 1/2 size: 400 uA a clock device at the crossing
* master latch: transparent while inp is high; its d is the slave's output inverted (divide by 2)
xm1 mp outp msd vss sg13_lv_nmos w=6u l=0.13u ng=2    ; sense pair: gm R about 3 at 0.4 mA
xm2 mn outn msd vss sg13_lv_nmos w=6u l=0.13u ng=2    ; twin of xm1
xm3 mp mn msh vss sg13_lv_nmos w=6u l=0.13u ng=2    ; hold pair: loop gain about 3, regenerates within a half cycle
xm4 mn mp msh vss sg13_lv_nmos w=6u l=0.13u ng=2    ; twin of xm3
xm5 msd ckp vss vss sg13_lv_nmos w=8u l=0.13u ng=2  ; clock device: 2x the replica
xm6 msh ckn vss vss sg13_lv_nmos w=8u l=0.13u ng=2  ; twin of xm5
xr3 vdd mp vss rppd w=1u l=1.3u b=0       ; 500 Ohm: 0.8 mA x 500 = 0.4 V swing
xr4 vdd mn vss rppd w=1u l=1.3u b=0       ; twin of xr3
xr9 mn vss vss rppd w=0.5u l=190u b=0     ; 100 k: 10 uA (1 % of the load current) breaks the simulator's balanced start; silicon's mismatch is larger
* slave latch: transparent while inn is high; its outputs are the ports
xm7 outp mn ssd vss sg13_lv_nmos w=6u l=0.13u ng=2    ; sense pair, as xm1
xm8 outn mp ssd vss sg13_lv_nmos w=6u l=0.13u ng=2    ; twin of xm7
xm9 outp outn ssh vss sg13_lv_nmos w=6u l=0.13u ng=2    ; hold pair, as xm3
xm10 outn outp ssh vss sg13_lv_nmos w=6u l=0.13u ng=2   ; twin of xm9
xm11 ssd ckn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; clock device, as xm5
xm12 ssh ckp vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; twin of xm11
xr5 vdd outp vss rppd w=1u l=1.3u b=0       ; 500 Ohm, as xr3
xr6 vdd outn vss rppd w=1u l=1.3u b=0       ; twin of xr5
.ends cml_div2
