* cml2cmos: CML at about 3.2 GHz (the cml_div2 outputs) to a rail-to-rail CMOS clock.
* Ports: inp inn (CML, about vdd-0.25 V common mode, 0.25-0.4 V single-ended swing)
*        out (CMOS, in phase with inp, duty cycle near 50 %) vbn (unit-device bias) vdd vss.
* Supply: vdd 1.2 V +-5 %; about 1.1 mA at tt (0.6 mA pre-amp, the rest class-A inverters).
* A resistively loaded pre-amplifier lifts the swing: a self-biased inverter has no small-signal
* gain left at 3.75 GHz at ss (0 dB, against 10 dB at 0.5 GHz). Each side is then AC-coupled
* into an inverter held at its own trip point by a feedback resistor (so no common mode or offset
* moves the duty cycle) and three more inverters; a weak cross-coupled pair on the fourth keeps
* the sides complementary; both sides carry the same load.
.subckt cml2cmos inp inn out vbn vdd vss
xm1 pn inp ps vss sg13_lv_nmos w=10u l=0.13u ng=2  ; pre-amp pair: wide, gm R about 5, steers fully with 0.15 V
xm2 pp inn ps vss sg13_lv_nmos w=10u l=0.13u ng=2  ; twin of xm1
xm3 ps vbn vss vss sg13_lv_nmos w=2u l=0.5u m=6   ; 600 uA, 6 unit devices at vbn
xr1 vdd pn vss rppd w=0.5u l=3.5u b=0     ; 2 k: 0.6 mA steered would give 1.2 V, the pair's triode clips it to about 0.6 V
xr2 vdd pp vss rppd w=0.5u l=3.5u b=0     ; twin of xr1
xc1 pp a1 cap_cmim w=5u l=5u              ; 38 fF, 4x the first inverter's gate and Miller C: the pre-amp sits at 0.8 V, the inverter at vdd/2
xc2 pn a2 cap_cmim w=5u l=5u              ; twin of xc1
xr3 b1 a1 vss rppd w=0.5u l=38u b=0       ; 20 k self-bias at the trip point (short: its own C loads the node); high-pass 20 k x 45 fF = 180 MHz
xr4 b2 a2 vss rppd w=0.5u l=38u b=0       ; twin of xr3
xm4 b1 a1 vss vss sg13_lv_nmos w=1u l=0.13u       ; first inverter, small: a light load on the pre-amp
xm5 b1 a1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u     ; PMOS 2.5x for a trip point near vdd/2
xm6 b2 a2 vss vss sg13_lv_nmos w=1u l=0.13u       ; twin of xm4
xm7 b2 a2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u     ; twin of xm5
xm8 c1 b1 vss vss sg13_lv_nmos w=1u l=0.13u       ; second inverter (gain about 1.2 at 3.75 GHz at ss)
xm9 c1 b1 vdd vdd sg13_lv_pmos w=2.5u l=0.13u     ; as xm5
xm10 c2 b2 vss vss sg13_lv_nmos w=1u l=0.13u      ; twin of xm8
xm11 c2 b2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u    ; twin of xm9
xm12 d1 c1 vss vss sg13_lv_nmos w=1.5u l=0.13u    ; third inverter
xm13 d1 c1 vdd vdd sg13_lv_pmos w=3.75u l=0.13u   ; as xm5
xm14 d2 c2 vss vss sg13_lv_nmos w=1.5u l=0.13u    ; twin of xm12
xm15 d2 c2 vdd vdd sg13_lv_pmos w=3.75u l=0.13u   ; twin of xm13
xm24 e1 d1 vss vss sg13_lv_nmos w=1.5u l=0.13u    ; fourth inverter: to the rails at 3.75 GHz at ss
xm25 e1 d1 vdd vdd sg13_lv_pmos w=3.75u l=0.13u   ; as xm5
xm26 e2 d2 vss vss sg13_lv_nmos w=1.5u l=0.13u    ; twin of xm24
xm27 e2 d2 vdd vdd sg13_lv_pmos w=3.75u l=0.13u   ; twin of xm25
xm16 e1 e2 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; weak cross-coupled pair: a fifth of the drive, aligns e1 and e2
xm17 e1 e2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u   ; as xm16
xm18 e2 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; twin of xm16
xm19 e2 e1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u   ; twin of xm17
xm20 out e2 vss vss sg13_lv_nmos w=2u l=0.13u     ; output inverter (e2 follows inn, so out follows inp): drives the first tspc_div2's clock
xm21 out e2 vdd vdd sg13_lv_pmos w=5u l=0.13u     ; as xm5
xm22 dum e1 vss vss sg13_lv_nmos w=2u l=0.13u     ; dummy output inverter: e1 carries e2's load
xm23 dum e1 vdd vdd sg13_lv_pmos w=5u l=0.13u     ; twin of xm21
.ends cml2cmos
