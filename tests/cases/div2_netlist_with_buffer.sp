* cml_div2 and tap_buf in one netlist
.SUBCKT cml_div2 inp inn outp outn vbn vdd vss
xr1 vdd outp vss rppd w=0.5u l=3.3u b=0
xr2 vdd outn vss rppd w=0.5u l=3.3u b=0
.ENDS cml_div2

.subckt TAP_BUF inp inn outp outn vbn vdd vss
xr5 vdd outp vss rppd w=4u l=4.2u b=0
xr6 vdd outn vss rppd w=4u l=4.2u b=0
.ends TAP_BUF
