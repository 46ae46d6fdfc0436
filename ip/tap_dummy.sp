* tap_dummy: the input stage of one tap_buf, as the load of a ring cell that carries no buffer.
* Ports: inp inn (ring conductors, AC-coupled) vbn (unit-device bias) vdd vss.
* Supply: vdd 1.2 V +-5 %; 2 mA tail plus 60 uA, 2.5 mW at tt (the same as tap_buf).
* Every device is tap_buf's, and each output carries tap_buf's load (200 Ohm to vdd and 120 fF),
* so the drain swing, the Miller charge and the input capacitance are tap_buf's.
.subckt tap_dummy inp inn vbn vdd vss
xc1 inp gp cap_cmim w=5u l=5u             ; tap_buf's coupling cap
xc2 inn gn cap_cmim w=5u l=5u             ; twin of xc1
xr1 vdd vbi vss rppd w=0.5u l=4.5u b=0    ; tap_buf's gate bias divider, vbi = 0.88 vdd
xr2 vbi vss vss rppd w=0.5u l=32.3u b=0   ; twin of tap_buf's xr2
xr3 vbi gp vss rppd w=0.5u l=76u b=0      ; tap_buf's 40 k gate feed
xr4 vbi gn vss rppd w=0.5u l=76u b=0      ; twin of xr3
xm1 outn gp cs vss sg13_lv_nmos w=20u l=0.13u ng=4   ; tap_buf's input pair
xm2 outp gn cs vss sg13_lv_nmos w=20u l=0.13u ng=4   ; twin of xm1
xm3 cs vbn vss vss sg13_lv_nmos w=2u l=0.5u m=20    ; tap_buf's 2 mA tail: the pair's bias, hence its C, is the same
xr5 vdd outp vss rppd w=4u l=3.3u b=0     ; tap_buf's 200 Ohm load
xr6 vdd outn vss rppd w=4u l=3.3u b=0     ; twin of xr5
xc5 outp vss cap_cmim w=9u l=9u           ; 123 fF: tap_buf's 100 fF distribution load plus 20 fF of ports
xc6 outn vss cap_cmim w=9u l=9u           ; twin of xc5
.ends tap_dummy
