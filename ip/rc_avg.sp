* rc_avg: two-pole rppd/cap_cmim average of the XOR's differential output, one ladder a side.
* Poles near 210 and 160 MHz (5 kOhm with 150 and 200 fF); designed to cut the 12.8 GHz ripple to
* ~0.1 mV (0.03 ps); settles within 0.1 mV in ~10 ns. C2 is the larger to swallow comparator kickback.
* Ports: inp inn (XOR out)  outp outn (to the comparator's chop switches)  vss
* Supply: passive; no DC current (the comparator's gates load it).
.subckt rc_avg inp inn outp outn vss
xr1p inp m1p vss rppd w=0.5u l=9.5u                       ; 5 kOhm: ~20x RL, so the XOR output is not loaded
xc1p m1p vss cap_cmim w=10u l=10u                         ; 150 fF: first pole 210 MHz
xr2p m1p outp vss rppd w=0.5u l=9.5u                      ; 5 kOhm
xc2p outp vss cap_cmim w=11.5u l=11.5u                    ; 200 fF: second pole; kickback of 1 fC moves it 5 mV at most
xr1n inn m1n vss rppd w=0.5u l=9.5u                       ; as xr1p
xc1n m1n vss cap_cmim w=10u l=10u                         ; as xc1p
xr2n m1n outn vss rppd w=0.5u l=9.5u                      ; as xr2p
xc2n outn vss cap_cmim w=11.5u l=11.5u                    ; as xc2p
.ends rc_avg
