* direction sampler port dummy
.subckt dir_dummy inp inn vss
* inverted MOS caps, sized for equal delay
xm1 vss inp vss vss sg13_lv_nmos w=8.8u l=0.13u ng=4   ; one dir_sampler clock port and one data port
xm2 vss inn vss vss sg13_lv_nmos w=8.8u l=0.13u ng=4
.ends dir_dummy
