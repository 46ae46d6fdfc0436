# Block interfaces

The ports of every block of nyarotaryclock, as pll_top and the benches use them. Every subcircuit
lists its supplies last as `vdd vss`. Signals at oscillator rate are differential pairs `*p`/`*n`.

## Bias convention

`vbn` is the one current bias distributed to every block that needs a tail or a mirror. It is the
gate voltage of a diode-connected unit device, `sg13_lv_nmos w=2u l=0.5u` (ng=1, m=1), fed the
bias block's master current of 100 uA at tt. A block takes its current as a multiple of that unit
(a 2 mA tail is `m=20` of the unit device, or the same total W at l=0.5u). The master current is
a reference voltage over an rppd resistor (the reference mixes 0.24 vdd and 0.60 vbn so that Icp R
stays within 2.2 % over the three corners), so every current moves inversely with rppd R and
tracks the loop filter's R. As measured (benches/blk_bias.py), a unit carries 89.7 / 100.6 uA at
vds 0.3 / 0.6 V at tt, 76.9 / 90.1 uA at ss and 103 / 114 uA at ff.

## Leaf blocks (ip/NAME.sp, one .subckt each)

| block | ports | what it does |
|---|---|---|
| rtwo_cell | a b vctrl vvar bd0 bd1 bd2 bd3 enb kick vdd vss | one ring section: cross-coupled inverter pair between conductors a and b, PMOS head switch (on when enb low), a kick device on a (driven on every cell by ring_start), 4-bit binary varactor bank (bdK high = that bit's varactors at vdd, less C, higher frequency) and one analog varactor pair whose gates are AC-coupled to the line and biased at vvar through 15 kOhm, source and drain on vctrl |
| ring_start | ring_en alt enb kick0 kick1 kick2 kick3 kick4 kick5 kick6 kick7 vdd vss | on ring_en rising every head switch turns on at once (enb falls), then kick0 to kick7 rise in equal steps near the wave's section delay (9.8 ps at tt) through separate RC branches, so the cells' kicks add into the forward wave; alt high lengthens the steps by about 17 %, the restart's alternate launch |
| tap_buf | inp inn outp outn vbn vdd vss | NMOS CML buffer, inputs AC-coupled and biased near vdd - 0.3 V, 290 Ohm rppd loads, 1.6 mA tail (16 units); about 0.26 V a side at tt |
| tap_dummy | inp inn vbn vdd vss | the input load of one tap_buf (its coupling caps and inverted MOS capacitors, no current), on each cell that has no buffer |
| div_dummy | inp inn vss | the load of one cml_div2 clock port, inverted MOS capacitors sized for equal buffer delay |
| dir_dummy | inp inn vss | the load of one dir_sampler clock and data port, as above |
| xor_dummy | inp inn vss | the load of one upper and one lower xor_cml port, as above |
| dir_sampler | clkp clkn dp dn q vbn vdd vss | CML latch that samples d on clk's rising edge, with a CMOS-level output q (1 when d is high) |
| cml_div2 | inp inn outp outn vbn vdd vss | CML master-slave divide-by-2 with tail-less latches whose clock pair is biased by a one-finger replica; drawn (layout/cml_div2.py), and simulated from its extracted netlist; divides 5.5 GHz up to 7.75 GHz at ss (9.0 at tt, 10 and above at ff); no start-up device, so a deck sets one latch node by .ic (v(PATH.xd2.mn)=0.7 through div32) |
| cml2cmos | inp inn out vbn vdd vss | CML to rail-to-rail CMOS: a mirror-loaded pair AC-coupled into a self-biased inverter, then two inverters |
| tspc_div2 | clk q vdd vss | TSPC divide-by-2; q toggles on clk's rising edge |
| refdiv4 | ref rst_n clk_q vdd vss | ref divided by 4 in kit flip-flops (sg13g2_dfrbp_1) |
| pfd | ref div up upb dn dnb vdd vss | tristate PFD of two sg13g2_dfrbp_1 and an AND with a short reset delay |
| cp | up upb dn dnb hold vctrl vmid vbn vdd vss | current-steering pump, 360 uA, replica branch held at vctrl by an op-amp; hold high parks vctrl at vmid |
| lpf | vctrl vss | R = 12 kOhm rppd in series with C1 = 26.5 pF cap_cmim, and C2 to vss (0.70 pF in all, less what the varactors' source/drain and wiring give) |
| bias | vbn vmid vvar vref_lo vref_hi vdd vss | rppd-referenced generator with a start-up branch: vbn (above), vmid 0.6 V, vvar = 0.6 V + Vth of a diode-connected sg13_lv_nmos replica, window thresholds 0.35 and 0.85 V |
| vwin | vctrl vref_lo vref_hi vwin_lo vwin_hi vbn vdd vss | window comparator: vwin_lo = 1 when vctrl < vref_lo, vwin_hi = 1 when vctrl > vref_hi |
| xor_cml | ap an bp bn chop outp outn ref_hi ref_lo en vbn vdd vss | symmetric CML Gilbert XOR: two half-current cores on one pair of loads with the ports swapped, and two quarter-size replica cores, each driven in phase by one tap, whose outputs ref_hi and ref_lo set the ladder's span (their loads carry a PMOS switch like the ladder's); every core has a second, crossed lower pair, and chop steers each tail to the crossed pairs, which inverts the average and the span; en low turns its tails off |
| rc_avg | inp inn outp outn vss | two-pole rppd/cap_cmim average of the XOR output |
| strongarm | ap an rp rn clk out en vbn vdd vss | static preamp biased from vbn (the ladder pair at twice the average pair's gm) and a clocked StrongARM with a NOR latch: out = 1 when (ap-an) > 2(rp-rn); en low turns the preamp's tails off |
| ladder | lc0 lc1 lc2 lc3 lc4 lc5 lc6 rp rn ref_hi ref_lo vdd vss | rppd string between ref_hi and ref_lo: rp - rn = step x (code - 64.5), so the step follows the XOR's switching; with the preamp's weight of 2 the code-to-ps gain is about 0.293 ps a code |

## Levels (ip/NAME.sp, .included by decks; only instances and stated wire loads)

| level | ports |
|---|---|
| rtwo_ring | t0p t0n t4p t4n vctrl vvar bd0 bd1 bd2 bd3 ring_en ring_alt vbn vdd vss |
| div32 | inp inn div_clk vbn vdd vss |
| monitor | p0p p0n p90p p90n mon_en mon_chop lc0 lc1 lc2 lc3 lc4 lc5 lc6 cmp_strobe cmp_out vbn vdd vss |
| pll_top | see ip/pll_top.sp |

rtwo_ring holds ring_start, the eight rtwo_cell, the ladder (series L and R in each conductor, C
between and to ground, one segment per cell, R scaled by the corner's line_r and C by line_c), the
crossover (a7 to b0, b7 to a0) and two tap_dummy on each cell other than 0 and 4. Taps: t0p/t0n
are conductors a/b of cell 0 (0 and 180 degrees), t4p/t4n those of cell 4 (90 and 270 degrees when
the wave runs forward, 0 to 7). Cells 0 and 4 each carry two tap_buf in pll_top (one per sense).
