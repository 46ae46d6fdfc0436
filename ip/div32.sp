* feedback divider
.subckt div32 inp inn div_clk vbn vdd vss

* stages
xd2 inp inn h2p h2n vbn vdd vss cml_div2
xcc h2p h2n c2 vbn vdd vss cml2cmos
xt1 c2 c4 vdd vss tspc_div2
xt2 c4 c8 vdd vss tspc_div2
xt3 c8 c16 vdd vss tspc_div2
xt4 c16 c32 vdd vss tspc_div2

* div_clk driver, a tapered inverter pair
* The PFD's DN flop answers a slow edge late, so div_clk must rise about as fast as ref_clk (30 ps
* 20-80 %). The last stage's own 1u/2u inverter gave 52 ps and left the loop settled 19 ps early.
xin1 c32b c32 vss vss sg13_lv_nmos w=1.5u l=0.13u     ; 1.5 times the TSPC stage's inverter, a sharp edge into the second
xip1 c32b c32 vdd vdd sg13_lv_pmos w=3u l=0.13u
xin2 div_clk c32b vss vss sg13_lv_nmos w=3u l=0.13u     ; about 27 ps 20-80 % into the wire and the PFD's pin
xip2 div_clk c32b vdd vdd sg13_lv_pmos w=6u l=0.13u

* stated wire loads until drawn
* The blocks abut with about 20 um of metal a hop, and div_clk runs about 150 um to the PFD.
* The drawn cml_div2 carries its own output wiring up to its port labels.
cw3 c2 vss 3f
cw4 c4 vss 2f
cw5 c8 vss 2f
cw6 c16 vss 2f
cw8 c32 vss 1f
cw9 c32b vss 1f
cw7 div_clk vss 15f
.ends div32
