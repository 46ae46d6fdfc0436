* cml_div2 with a broken device line
.subckt cml_div2 inp inn outp outn vbn vdd vss
xr1 vdd outp vss rppd w=0.5u l=
xm1 outp inp
.ends cml_div2
