* CML to CMOS converter
.subckt cml2cmos inp inn out vbn vdd vss

* mirror-loaded pair
* Both inputs see the same pair gates, so the divider's outputs stay equally loaded.
xm1 d inn ps vss sg13_lv_nmos w=3u l=0.13u ng=2
xm2 o inp ps vss sg13_lv_nmos w=3u l=0.13u ng=2
xm3 ps vbn vss vss sg13_lv_nmos w=2u l=0.5u m=4   ; 400 uA: o slews 0.6 V in a quarter period at 4.5 GHz, ss
xm4 d d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm5 o d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* self-biased inverter
* The pair's output level moves with corner and its edges are unequal, so o is AC-coupled into
* an inverter held at its own trip point, which keeps the duty cycle near 50 %.
xc1 o a cap_cmim w=5u l=5u                ; 37 fF, about 4x the inverter's input
xr1 b a vss rppd w=0.5u l=38u b=0         ; 19 k feedback
xm6 b a vss vss sg13_lv_nmos w=2u l=0.13u
xm7 b a vdd vdd sg13_lv_pmos w=5u l=0.13u

* output inverters
xm8 c b vss vss sg13_lv_nmos w=2u l=0.13u
xm9 c b vdd vdd sg13_lv_pmos w=5u l=0.13u
xm10 out c vss vss sg13_lv_nmos w=3u l=0.13u     ; drives the first tspc_div2's clock
xm11 out c vdd vdd sg13_lv_pmos w=7.5u l=0.13u
.ends cml2cmos
