* divider port dummy
.subckt div_dummy inp inn vss
* inverted MOS caps, no current
* Sized for equal delay rather than equal charge. Matched to the port's large-signal C at the
* fundamental (11 fF then), the dummy made its buffer about 0.2 ps later than the real port's.
xm1 vss inp vss vss sg13_lv_nmos w=15.6u l=0.13u ng=2  ; one clock port of the drawn cml_div2, its wiring included (30.8 fF)
xm2 vss inn vss vss sg13_lv_nmos w=15.6u l=0.13u ng=2
.ends div_dummy
