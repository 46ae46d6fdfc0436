* two-pole average
.subckt rc_avg inp inn outp outn vss
xr1p inp m1p vss rppd w=0.5u l=4.59u                      ; 2.5 kOhm
xc1p m1p vss cap_cmim w=8.16u l=8.16u                     ; 100 fF: first pole 640 MHz
xr2p m1p outp vss rppd w=0.5u l=4.59u                     ; 2.5 kOhm
xc2p outp vss cap_cmim w=10u l=10u                        ; 150 fF: second pole 420 MHz, and the comparator's kick moves it less
xr1n inn m1n vss rppd w=0.5u l=4.59u
xc1n m1n vss cap_cmim w=8.16u l=8.16u
xr2n m1n outn vss rppd w=0.5u l=4.59u
xc2n outn vss cap_cmim w=10u l=10u
.ends rc_avg
