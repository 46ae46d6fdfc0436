* feedback divider
.subckt div32 inp inn div_clk vbn vdd vss

* stages
xd2 inp inn h2p h2n vbn vdd vss cml_div2
xcc h2p h2n c2 vbn vdd vss cml2cmos
xt1 c2 c4 vdd vss tspc_div2
xt2 c4 c8 vdd vss tspc_div2
xt3 c8 c16 vdd vss tspc_div2
xt4 c16 div_clk vdd vss tspc_div2

* stated wire loads until drawn
* The blocks abut with about 20 um of metal a hop, and div_clk runs about 150 um to the PFD.
* The drawn cml_div2 carries its own output wiring up to its port labels.
cw3 c2 vss 3f
cw4 c4 vss 2f
cw5 c8 vss 2f
cw6 c16 vss 2f
cw7 div_clk vss 15f
.ends div32
