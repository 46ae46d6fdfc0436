* cml_div2 extracted alone
.subckt cml_div2 inp inn outp outn vbn vdd vss
xr1 vdd outp vss rppd w=0.5u l=3.3u b=0
xr2 vdd outn vss rppd w=0.5u l=3.3u b=0
.ends cml_div2
