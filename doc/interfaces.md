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
| rtwo_cell | a b vctrl vvar bd0 bd1 bd2 bd3 enb kick vdd vss | one ring section: cross-coupled inverter pair between conductors a and b, PMOS head switch (on when enb low), 4-bit binary varactor bank (bdK high = that bit's varactors at vdd on source/drain), analog varactor pair AC-coupled to a/b and biased at vvar, source/drain at vctrl; kick high pulls a low |
| ring_start | ring_en alt kick enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss | on ring_en rising: a one-shot kick of about half a period (an RC differentiator) and the cells' enables in the order 0 to 7 along an RC line, 10 to 28 ps a step at tt; each cell also kicks itself as its enable arrives |
| tap_buf | inp inn outp outn vbn vdd vss | NMOS CML buffer, inputs AC-coupled and biased near vdd-0.3 V, rppd loads, 2 mA |
| tap_dummy | inp inn vbn vdd vss | the input stage of one tap_buf, as a load on a cell that has no buffer |
| dir_sampler | clkp clkn dp dn q vbn vdd vss | CML latch that samples d on clk's rising edge, with a CMOS-level output q (1 when d is high) |
| cml_div2 | inp inn outp outn vbn vdd vss | CML master-slave divide-by-2, 5.5 to 7.5 GHz at every corner |
| cml2cmos | inp inn out vbn vdd vss | CML to rail-to-rail CMOS |
| tspc_div2 | clk q vdd vss | TSPC divide-by-2; q toggles on clk's rising edge |
| refdiv4 | ref rst_n clk_q vdd vss | ref divided by 4 in kit flip-flops (sg13g2_dfrbp_1) |
| pfd | ref div up upb dn dnb vdd vss | tristate PFD of two sg13g2_dfrbp_1 and an AND with a short reset delay |
| cp | up upb dn dnb hold vctrl vmid vbn vdd vss | current-steering pump, 360 uA, replica branch held at vctrl by an op-amp; hold high parks vctrl at vmid |
| lpf | vctrl vss | R = 12 kOhm rppd in series with C1 = 26.5 pF cap_cmim, and C2 to vss (0.70 pF in all, less what the varactors' source/drain and wiring give) |
| bias | vbn vmid vvar vref_lo vref_hi vdd vss | rppd-referenced generator with a start-up branch: vbn (above), vmid 0.6 V, vvar = 0.6 V + Vth of a diode-connected sg13_lv_nmos replica, window thresholds 0.35 and 0.85 V |
| vwin | vctrl vref_lo vref_hi vwin_lo vwin_hi vbn vdd vss | window comparator: vwin_lo = 1 when vctrl < vref_lo, vwin_hi = 1 when vctrl > vref_hi |
| xor_cml | ap an bp bn outp outn en vbn vdd vss | symmetric CML Gilbert XOR: two half-current cores on one pair of loads with the ports swapped; en low turns its tails off |
| rc_avg | inp inn outp outn vss | two-pole rppd/cap_cmim average of the XOR output |
| strongarm | ap an rp rn chop clk out vdd vss | clocked StrongARM with chop switches at its inputs and a NOR latch: out = 1 when (ap-an) > (rp-rn) with chop low |
| ladder | lc0 lc1 lc2 lc3 lc4 lc5 lc6 rp rn en vbn vdd vss | rppd ladder: rp - rn = step x (code - 64), the step from a replica of the XOR's current and load |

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
