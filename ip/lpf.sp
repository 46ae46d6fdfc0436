* loop filter
.subckt lpf vctrl vss
* The ring's analog varactors already put 0.73 to 0.97 pF on vctrl at tt, more than all of C2,
* so no C2 is placed here. The pole then sits at 10 to 13 MHz instead of 19.
xr vctrl nz vss rppd w=2u l=92.5u        ; 12.0 kOhm, 2 um wide for matching and low 1/f

* C1, four plates
xc1a nz vss cap_cmim w=66.4u l=66.4u     ; 6.62 pF each, under cap_cmim's 75 um limit a side
xc1b nz vss cap_cmim w=66.4u l=66.4u
xc1c nz vss cap_cmim w=66.4u l=66.4u
xc1d nz vss cap_cmim w=66.4u l=66.4u
.ends lpf
