* direction sampler port dummy
.subckt dir_dummy inp inn vss
* inverted MOS caps, no current, sized on the taps bench for equal delay (see div_dummy)
xm1 vss inp vss vss sg13_lv_nmos w=8.8u l=0.13u ng=4   ; one dir_sampler clock port and one data port
xm2 vss inn vss vss sg13_lv_nmos w=8.8u l=0.13u ng=4
.ends dir_dummy
