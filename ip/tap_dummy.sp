* tap_dummy: the input load of one tap_buf, for a ring cell that carries no buffer.
* Ports: inp inn (ring conductors, AC-coupled) vbn (unused: kept for the tap_buf footprint) vdd vss.
* Supply: vdd 1.2 V +-5 %; 60 uA in the gate-bias divider, no tail (0.07 mW at tt).
* The coupling caps, the gate bias and its feed are tap_buf's; the input pair is replaced by MOS
* capacitors (source and drain at vss, gate at tap_buf's 1.05 V bias, so strongly inverted) whose
* width gives the ring tap_buf's input capacitance under the ring's swing (the fundamental of the
* input current at 0.5 V a side, 6.4 GHz, benches/blk_tap.py): 17.46 and 17.95 fF at widths 17 and
* 18 um against tap_buf's 17.67 fF at tt (17.66/18.18 against 17.82 at ss); 17.5 um gives 17.61 fF at tt. A copy of the whole
* stage would burn tap_buf's 2 mA twelve times over (28 mW), which the power row cannot carry.
.subckt tap_dummy inp inn vbn vdd vss
xc1 inp gp cap_cmim w=5u l=5u             ; tap_buf's coupling cap
xc2 inn gn cap_cmim w=5u l=5u             ; twin of xc1
xr1 vdd vbi vss rppd w=0.5u l=4.5u b=0    ; tap_buf's gate bias divider, vbi = 0.88 vdd
xr2 vbi vss vss rppd w=0.5u l=32.3u b=0   ; twin of tap_buf's xr2
xr3 vbi gp vss rppd w=0.5u l=76u b=0      ; tap_buf's 40 k gate feed
xr4 vbi gn vss rppd w=0.5u l=76u b=0      ; twin of xr3
xm1 vss gp vss vss sg13_lv_nmos w=17.5u l=0.13u ng=5  ; MOS cap: 17.5u inverted matches the 20u pair's Cgs plus Miller under the ring's swing
xm2 vss gn vss vss sg13_lv_nmos w=17.5u l=0.13u ng=5  ; twin of xm1
.ends tap_dummy
