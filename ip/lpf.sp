* lpf: second-order passive loop filter (review R3): R in series with C1 to vss, C2 across.
* R = 12 kOhm rppd, C1 = 26.5 pF cap_cmim, C2 = 0.70 pF in all at vctrl. The ring's sixteen
* analog varactors' source/drain already put 0.73 to 0.97 pF on vctrl at tt over 0.35-0.85 V
* (benches/osc.py, the vctrl capacitance run, band 8), more than all of C2, so this block adds no
* C2 of its own; the pole then sits at 10 to 13 MHz instead of 19 (the model bench checks the
* phase margin, a later issue).
* cap_cmim is valid from 7 to 75 um a side (about 1.5 fF/um2): C1 is four plates in parallel.
* Zero 0.50 MHz, pole 19 MHz. Ports: vctrl vss. Passive, no supply.
.subckt lpf vctrl vss
xr vctrl nz vss rppd w=2u l=92.5u        ; 12.0 kOhm (260 Ohm/sq); 2 um wide for matching and low 1/f
xc1a nz vss cap_cmim w=66.4u l=66.4u     ; C1: 4 x 6.62 pF = 26.5 pF, each plate under the 75 um limit
xc1b nz vss cap_cmim w=66.4u l=66.4u
xc1c nz vss cap_cmim w=66.4u l=66.4u
xc1d nz vss cap_cmim w=66.4u l=66.4u
.ends lpf
