* XOR port dummy
.subckt xor_dummy inp inn vss
* inverted MOS caps, sized for equal delay
xm1 vss inp vss vss sg13_lv_nmos w=23.2u l=0.13u ng=8  ; one upper and one lower xor_cml port, en high
xm2 vss inn vss vss sg13_lv_nmos w=23.2u l=0.13u ng=8
.ends xor_dummy
