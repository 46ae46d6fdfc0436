* CML divide-by-2
.subckt cml_div2 inp inn outp outn vbn vdd vss

* clock coupling and bias
* Each clock device sits on vss with no tail, because a tail, a clock device and a pair do not
* stack under the swing at 1.14 V. Its current is set by the gate bias vcb from the replica xm23.
xc1 inp ckp cap_cmim w=10u l=10u          ; 150 fF, four times the gates and wiring behind it, so the clock devices switch
xc2 inn ckn cap_cmim w=10u l=10u
xr1 vcb ckp vss rppd w=0.5u l=38u b=0     ; 19 k: high-pass near 50 MHz
xr2 vcb ckn vss rppd w=0.5u l=38u b=0
xm20 pb vbn vss vss sg13_lv_nmos w=0.5u l=0.5u    ; quarter unit, 25 uA
xm21 pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u
xm22 vcb pb vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 ; 3x: 75 uA into the replica
xm23 vcb vcb vss vss sg13_lv_nmos w=2u l=0.13u    ; one finger of a clock device: 300 uA each at the crossing

* master latch, transparent while inp is high
xm1 mp outp msd vss sg13_lv_nmos w=4u l=0.13u ng=2
xm2 mn outn msd vss sg13_lv_nmos w=4u l=0.13u ng=2
xm3 mp mn msh vss sg13_lv_nmos w=4u l=0.13u ng=2  ; hold pair as wide as the sense pair: a narrower one loses the state below 5.5 GHz at ss
xm4 mn mp msh vss sg13_lv_nmos w=4u l=0.13u ng=2
xm5 msd ckp vss vss sg13_lv_nmos w=8u l=0.13u ng=4   ; low overdrive, so the clock swing nearly turns it off
xm6 msh ckn vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xr3 vdd mp vss rppd w=0.5u l=3.3u b=0     ; 1.8 k at the kit's least rppd width
xr4 vdd mn vss rppd w=0.5u l=3.3u b=0

* slave latch, transparent while inn is high
xm7 outp mn ssd vss sg13_lv_nmos w=4u l=0.13u ng=2
xm8 outn mp ssd vss sg13_lv_nmos w=4u l=0.13u ng=2
xm9 outp outn ssh vss sg13_lv_nmos w=4u l=0.13u ng=2
xm10 outn outp ssh vss sg13_lv_nmos w=4u l=0.13u ng=2
xm11 ssd ckn vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xm12 ssh ckp vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xr5 vdd outp vss rppd w=0.5u l=3.3u b=0
xr6 vdd outn vss rppd w=0.5u l=3.3u b=0
.ends cml_div2
