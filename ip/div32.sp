* div32: the PLL's feedback divider, N = 32: cml_div2, cml2cmos and four tspc_div2 (level netlist).
* Ports: inp inn (the 0 degree tap_buf's outputs, CML, 5.5-7.5 GHz) div_clk (CMOS, f_in/32, about
*        200 MHz, to the PFD) vbn (unit-device bias) vdd vss.
* Supply: vdd 1.2 V +-5 %; about 3.2 mA at tt (3.8 mW). Only instances and stated wire loads.
.subckt div32 inp inn div_clk vbn vdd vss
xd2 inp inn h2p h2n vbn vdd vss cml_div2          ; 6.4 -> 3.2 GHz, CML
xcc h2p h2n c2 vbn vdd vss cml2cmos               ; 3.2 GHz CML -> CMOS
xt1 c2 c4 vdd vss tspc_div2                       ; 3.2 -> 1.6 GHz
xt2 c4 c8 vdd vss tspc_div2                       ; 1.6 -> 0.8 GHz
xt3 c8 c16 vdd vss tspc_div2                      ; 0.8 -> 0.4 GHz
xt4 c16 div_clk vdd vss tspc_div2                 ; 0.4 -> 0.2 GHz
* stated wire loads (until drawn): blocks abut, about 20 um of metal a hop; div_clk runs to the PFD
cw1 h2p vss 3f                                    ; cml_div2 to cml2cmos, each side
cw2 h2n vss 3f
cw3 c2 vss 3f                                     ; cml2cmos to the first TSPC
cw4 c4 vss 2f                                     ; TSPC to TSPC
cw5 c8 vss 2f
cw6 c16 vss 2f
cw7 div_clk vss 15f                               ; about 150 um to the PFD
.ends div32
