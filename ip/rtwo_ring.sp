* rotary ring
.subckt rtwo_ring t0p t0n t4p t4n vctrl vvar bd0 bd1 bd2 bd3 ring_en ring_alt vbn vdd vss
* ladder per segment, as printed by sizing/ring_sizing.py
.param l_cond=156.7p r_cond={0.6301*line_r} c_ab={8.70f*line_c} c_gnd={17.40f*line_c}

* launch
xstart ring_en ring_alt enb kick0 kick1 kick2 kick3 kick4 kick5 kick6 kick7 vdd vss ring_start

* vvar route
xvr vvar f1 f2 f3 f4 f5 f6 f7 vss vvar_route

* cells
xc0 t0p t0n vctrl vvar bd0 bd1 bd2 bd3 enb kick0 vdd vss rtwo_cell
xc1 a1 b1 vctrl f1 bd0 bd1 bd2 bd3 enb kick1 vdd vss rtwo_cell
xc2 a2 b2 vctrl f2 bd0 bd1 bd2 bd3 enb kick2 vdd vss rtwo_cell
xc3 a3 b3 vctrl f3 bd0 bd1 bd2 bd3 enb kick3 vdd vss rtwo_cell
xc4 t4p t4n vctrl f4 bd0 bd1 bd2 bd3 enb kick4 vdd vss rtwo_cell
xc5 a5 b5 vctrl f5 bd0 bd1 bd2 bd3 enb kick5 vdd vss rtwo_cell
xc6 a6 b6 vctrl f6 bd0 bd1 bd2 bd3 enb kick6 vdd vss rtwo_cell
xc7 a7 b7 vctrl f7 bd0 bd1 bd2 bd3 enb kick7 vdd vss rtwo_cell

* line, segment 7 crosses over (a7 to b0, b7 to a0)
la0 t0p ma0 {l_cond}
ra0 ma0 a1 {r_cond}
lb0 t0n mb0 {l_cond}
rb0 mb0 b1 {r_cond}
cab0 t0p t0n {c_ab}
cga0 t0p vss {c_gnd}
cgb0 t0n vss {c_gnd}
la1 a1 ma1 {l_cond}
ra1 ma1 a2 {r_cond}
lb1 b1 mb1 {l_cond}
rb1 mb1 b2 {r_cond}
cab1 a1 b1 {c_ab}
cga1 a1 vss {c_gnd}
cgb1 b1 vss {c_gnd}
la2 a2 ma2 {l_cond}
ra2 ma2 a3 {r_cond}
lb2 b2 mb2 {l_cond}
rb2 mb2 b3 {r_cond}
cab2 a2 b2 {c_ab}
cga2 a2 vss {c_gnd}
cgb2 b2 vss {c_gnd}
la3 a3 ma3 {l_cond}
ra3 ma3 t4p {r_cond}
lb3 b3 mb3 {l_cond}
rb3 mb3 t4n {r_cond}
cab3 a3 b3 {c_ab}
cga3 a3 vss {c_gnd}
cgb3 b3 vss {c_gnd}
la4 t4p ma4 {l_cond}
ra4 ma4 a5 {r_cond}
lb4 t4n mb4 {l_cond}
rb4 mb4 b5 {r_cond}
cab4 t4p t4n {c_ab}
cga4 t4p vss {c_gnd}
cgb4 t4n vss {c_gnd}
la5 a5 ma5 {l_cond}
ra5 ma5 a6 {r_cond}
lb5 b5 mb5 {l_cond}
rb5 mb5 b6 {r_cond}
cab5 a5 b5 {c_ab}
cga5 a5 vss {c_gnd}
cgb5 b5 vss {c_gnd}
la6 a6 ma6 {l_cond}
ra6 ma6 a7 {r_cond}
lb6 b6 mb6 {l_cond}
rb6 mb6 b7 {r_cond}
cab6 a6 b6 {c_ab}
cga6 a6 vss {c_gnd}
cgb6 b6 vss {c_gnd}
la7 a7 ma7 {l_cond}
ra7 ma7 t0n {r_cond}
lb7 b7 mb7 {l_cond}
rb7 mb7 t0p {r_cond}
cab7 a7 b7 {c_ab}
cga7 a7 vss {c_gnd}
cgb7 b7 vss {c_gnd}

* tap dummies on the cells without buffers, one per sense
xd1p a1 b1 vbn vdd vss tap_dummy
xd1n b1 a1 vbn vdd vss tap_dummy
xd2p a2 b2 vbn vdd vss tap_dummy
xd2n b2 a2 vbn vdd vss tap_dummy
xd3p a3 b3 vbn vdd vss tap_dummy
xd3n b3 a3 vbn vdd vss tap_dummy
xd5p a5 b5 vbn vdd vss tap_dummy
xd5n b5 a5 vbn vdd vss tap_dummy
xd6p a6 b6 vbn vdd vss tap_dummy
xd6n b6 a6 vbn vdd vss tap_dummy
xd7p a7 b7 vbn vdd vss tap_dummy
xd7n b7 a7 vbn vdd vss tap_dummy
.ends rtwo_ring

* vvar route to the cells' gate feeds
* TopMetal2 beside the line, 2 um wide and 0.35 mm from cell to cell (0.011 Ohm/sq, 37.5 fF a cell)
.subckt vvar_route f0 f1 f2 f3 f4 f5 f6 f7 vss
rv1 f0 f1 1.93
rv2 f1 f2 1.93
rv3 f2 f3 1.93
rv4 f3 f4 1.93
rv5 f4 f5 1.93
rv6 f5 f6 1.93
rv7 f6 f7 1.93
cv0 f0 vss 37.5f
cv1 f1 vss 37.5f
cv2 f2 vss 37.5f
cv3 f3 vss 37.5f
cv4 f4 vss 37.5f
cv5 f5 vss 37.5f
cv6 f6 vss 37.5f
cv7 f7 vss 37.5f
.ends vvar_route
