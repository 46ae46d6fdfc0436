* tap input dummy
.subckt tap_dummy inp inn vbn vdd vss
* vbn is left unconnected, kept for the ring's wiring
* input coupling as in tap_buf
xc1 inp gp cap_cmim w=5u l=5u
xc2 inn gn cap_cmim w=5u l=5u

* gate feed from vdd, no divider, so the dummy draws no current
xr3 vdd gp vss rppd w=0.5u l=76u b=0
xr4 vdd gn vss rppd w=0.5u l=76u b=0

* inverted MOS caps in place of the pair
xm1 vss gp vss vss sg13_lv_nmos w=16u l=0.13u ng=5  ; tap_buf's input C under the ring's swing (benches/blk_tap.py)
xm2 vss gn vss vss sg13_lv_nmos w=16u l=0.13u ng=5
.ends tap_dummy
