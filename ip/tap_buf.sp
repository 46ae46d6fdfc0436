* tap_buf: NMOS CML tap buffer of the rotary ring (one per tap: 0, 90, 180, 270 degrees).
* Ports: inp inn (ring conductors, AC-coupled) outp outn (CML out, about vdd-0.2 V common mode,
*        about 0.33 V single-ended swing into 100 fF distribution load plus 20 fF of ports)
*        vbn (unit-device bias: 100 uA in sg13_lv_nmos w=2u l=0.5u) vdd vss.
* Supply: vdd 1.2 V +-5 %; 2 mA tail plus 60 uA of gate bias, 2.5 mW at tt. outp follows inp.
.subckt tap_buf inp inn outp outn vbn vdd vss
* input coupling: the ring sits at vdd/2; the pair's gates sit at 0.88 vdd so the tail keeps 0.3 V
xc1 inp gp cap_cmim w=5u l=5u             ; 38 fF, about the gate's C: half the ring swing reaches the gate, the ring sees 18 fF
xc2 inn gn cap_cmim w=5u l=5u             ; twin of xc1
xr1 vdd vbi vss rppd w=0.5u l=4.5u b=0    ; 2.4 k from vdd: with xr2, vbi = 0.88 vdd (1.05 V at tt), 60 uA
xr2 vbi vss vss rppd w=0.5u l=32.3u b=0   ; 17 k to vss
xr3 vbi gp vss rppd w=0.5u l=76u b=0      ; 40 k gate feed: high-pass at 40 k x 70 fF = 60 MHz, far below 6.4 GHz
xr4 vbi gn vss rppd w=0.5u l=76u b=0      ; twin of xr3
* switching pair: 1 mA a side, fully steered by the halved ring swing (0.25 V a side)
xm1 outn gp cs vss sg13_lv_nmos w=20u l=0.13u ng=4   ; min L for speed; W for vgs 0.7 V at 1 mA (tail vds 0.3 V); W past 20u only adds C
xm2 outp gn cs vss sg13_lv_nmos w=20u l=0.13u ng=4   ; twin of xm1 (duty cycle: keep the pair symmetric)
* tail: 20 unit devices at vbn
xm3 cs vbn vss vss sg13_lv_nmos w=2u l=0.5u m=20    ; 2 mA = 20 x the 100 uA unit
* loads: 2 mA x 200 Ohm = 0.4 V full swing; 200 Ohm x 140 fF = 28 ps keeps 0.33 V at 6.4 GHz
xr5 vdd outp vss rppd w=4u l=3.3u b=0     ; 200 Ohm (0.83 sq + contacts); 4 um wide for 1 mA
xr6 vdd outn vss rppd w=4u l=3.3u b=0     ; twin of xr5
.ends tap_buf
