* rtwo_ring: the rotary traveling-wave ring of nyarotaryclock (level: instances and the ideal line).
* Ports: t0p t0n t4p t4n (conductors a/b of cells 0 and 4: 0/180 and 90/270 degrees when the
*        wave runs forward, 0 to 7), vctrl, vvar, bd0..bd3 (band code), ring_en, ring_alt (alternate launch), vbn (tap dummies),
*        vdd vss.  Supply: vdd 1.2 V +-5 %.
* Holds ring_start, eight identical rtwo_cell, the lumped ladder (one segment a cell: series L and
* R in each conductor, C between and to ground; R scaled by line_r and C by line_c, which the
* corner header sets), the crossover (a7 to b0, b7 to a0) and two tap_dummy on every cell but 0
* and 4 (those carry two tap_buf each in the level above).
* Ladder numbers printed by sizing/ring_sizing.py: TopMetal2 w 10 um, s 20 um, l 2.25 mm:
*   L_tot 1.587 nH, R_tot 6.383 ohm (Q 10 at 6.4 GHz), line C 17.7 fF a segment (differential),
*   Z_diff 21 ohm with the cells
*   l_cond = 99.2p  r_cond = 0.3989*line_r  c_ab = 8.87f*line_c  c_gnd = 17.74f*line_c
.subckt rtwo_ring t0p t0n t4p t4n vctrl vvar bd0 bd1 bd2 bd3 ring_en ring_alt vbn vdd vss
xstart ring_en ring_alt kick enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss ring_start
* cells: only cell 0's kick is driven; the others carry the same device, gate at vss. Each cell
* also kicks itself as it turns on (rtwo_cell), so the enables make a kick that travels forward
xc0 t0p t0n vctrl vvar bd0 bd1 bd2 bd3 enb0 kick vdd vss rtwo_cell
xc1 a1 b1 vctrl vvar bd0 bd1 bd2 bd3 enb1 vss vdd vss rtwo_cell
xc2 a2 b2 vctrl vvar bd0 bd1 bd2 bd3 enb2 vss vdd vss rtwo_cell
xc3 a3 b3 vctrl vvar bd0 bd1 bd2 bd3 enb3 vss vdd vss rtwo_cell
xc4 t4p t4n vctrl vvar bd0 bd1 bd2 bd3 enb4 vss vdd vss rtwo_cell
xc5 a5 b5 vctrl vvar bd0 bd1 bd2 bd3 enb5 vss vdd vss rtwo_cell
xc6 a6 b6 vctrl vvar bd0 bd1 bd2 bd3 enb6 vss vdd vss rtwo_cell
xc7 a7 b7 vctrl vvar bd0 bd1 bd2 bd3 enb7 vss vdd vss rtwo_cell
* ladder: segment k runs from cell k to cell k+1; segment 7 is the crossover
la0 t0p ma0 99.2p
ra0 ma0 a1 {0.3989*line_r}
lb0 t0n mb0 99.2p
rb0 mb0 b1 {0.3989*line_r}
cab0 t0p t0n {8.87f*line_c}
cga0 t0p vss {17.74f*line_c}
cgb0 t0n vss {17.74f*line_c}
la1 a1 ma1 99.2p
ra1 ma1 a2 {0.3989*line_r}
lb1 b1 mb1 99.2p
rb1 mb1 b2 {0.3989*line_r}
cab1 a1 b1 {8.87f*line_c}
cga1 a1 vss {17.74f*line_c}
cgb1 b1 vss {17.74f*line_c}
la2 a2 ma2 99.2p
ra2 ma2 a3 {0.3989*line_r}
lb2 b2 mb2 99.2p
rb2 mb2 b3 {0.3989*line_r}
cab2 a2 b2 {8.87f*line_c}
cga2 a2 vss {17.74f*line_c}
cgb2 b2 vss {17.74f*line_c}
la3 a3 ma3 99.2p
ra3 ma3 t4p {0.3989*line_r}
lb3 b3 mb3 99.2p
rb3 mb3 t4n {0.3989*line_r}
cab3 a3 b3 {8.87f*line_c}
cga3 a3 vss {17.74f*line_c}
cgb3 b3 vss {17.74f*line_c}
la4 t4p ma4 99.2p
ra4 ma4 a5 {0.3989*line_r}
lb4 t4n mb4 99.2p
rb4 mb4 b5 {0.3989*line_r}
cab4 t4p t4n {8.87f*line_c}
cga4 t4p vss {17.74f*line_c}
cgb4 t4n vss {17.74f*line_c}
la5 a5 ma5 99.2p
ra5 ma5 a6 {0.3989*line_r}
lb5 b5 mb5 99.2p
rb5 mb5 b6 {0.3989*line_r}
cab5 a5 b5 {8.87f*line_c}
cga5 a5 vss {17.74f*line_c}
cgb5 b5 vss {17.74f*line_c}
la6 a6 ma6 99.2p
ra6 ma6 a7 {0.3989*line_r}
lb6 b6 mb6 99.2p
rb6 mb6 b7 {0.3989*line_r}
cab6 a6 b6 {8.87f*line_c}
cga6 a6 vss {17.74f*line_c}
cgb6 b6 vss {17.74f*line_c}
la7 a7 ma7 99.2p
ra7 ma7 t0n {0.3989*line_r}
lb7 b7 mb7 99.2p
rb7 mb7 t0p {0.3989*line_r}
cab7 a7 b7 {8.87f*line_c}
cga7 a7 vss {17.74f*line_c}
cgb7 b7 vss {17.74f*line_c}
* taps: cells 0 and 4 are the ports (their conductors are t0p/t0n and t4p/t4n); the others carry two input-stage dummies, one per sense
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
