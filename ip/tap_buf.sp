* tap buffer
.subckt tap_buf inp inn outp outn vbn vdd vss
* input coupling and gate bias
xc1 inp gp cap_cmim w=5u l=5u             ; 38 fF, about the gate's C: half the ring's swing reaches the gate
xc2 inn gn cap_cmim w=5u l=5u
xr1 vdd vbi vss rppd w=0.5u l=13.5u b=0   ; with xr2, vbi = 0.88 vdd at 21 uA; the pair's gates sit high so the tail keeps 0.3 V
xr2 vbi vss vss rppd w=0.5u l=97u b=0
xr3 vbi gp vss rppd w=0.5u l=76u b=0      ; 40 k feed, high-pass near 60 MHz
xr4 vbi gn vss rppd w=0.5u l=76u b=0

* switching pair
xm1 outn gp cs vss sg13_lv_nmos w=20u l=0.13u ng=4   ; held at 20 um: its gate C is the ring's tap load, which tap_dummy copies
xm2 outp gn cs vss sg13_lv_nmos w=20u l=0.13u ng=4

* tail, 16 bias units
xm3 cs vbn vss vss sg13_lv_nmos w=2u l=0.5u m=16

* loads
xr5 vdd outp vss rppd w=4u l=4.2u b=0     ; 290 ohm: 0.45 V steered at 1.55 mA, about 0.27 V at 6.4 GHz into 185 fF
xr6 vdd outn vss rppd w=4u l=4.2u b=0
.ends tap_buf
