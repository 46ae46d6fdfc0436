# Block interfaces

nyarotaryclock is built from hand-written SPICE subcircuits, one in each file ip/NAME.sp, and a
few levels that only place them. This page gives the ports of every block as pll_top and the
benches use them. Every subcircuit lists its supplies last as `vdd vss`, and every signal at
oscillator rate is a differential pair `*p`/`*n`. The supply is 1.2 V +-5 % throughout. The pins
of pll_top itself are in the signal table of the README.

## Bias convention

`vbn` is the one current bias, and every block that needs a tail or a mirror takes it. It is the
gate voltage of a diode-connected unit device, `sg13_lv_nmos w=2u l=0.5u` (ng=1, m=1), fed the
bias block's master current of 100 uA at tt. You take a block's current as a multiple of that
unit (a 2 mA tail is `m=20` of the unit device, or the same total W at l=0.5u).

The master current is a reference voltage over an rppd resistor, so every current moves inversely
with rppd R and tracks the loop filter's R. The reference mixes 0.24 vdd and 0.60 vbn so that
Icp R stays within 2.2 % over the three corners. The bias bench (benches/blk_bias.py, schematic)
measures a unit's current as follows.

| corner | vds 0.3 V | vds 0.6 V |
|---|---|---|
| tt | 89.7 uA | 100.6 uA |
| ss | 76.9 uA | 90.1 uA |
| ff | 103 uA | 114 uA |

## Leaf blocks

| block | ports | what it does |
|---|---|---|
| rtwo_cell | a b vctrl vvar bd0 bd1 bd2 bd3 enb kick vdd vss | One ring section. A cross-coupled inverter pair sits between conductors a and b behind a PMOS head switch (on when enb is low). A kick device on a is driven by ring_start. The 4-bit binary varactor bank puts a bit's varactors at vdd when bdK is high (less C, higher frequency). One analog varactor pair has its gates AC-coupled to the line and biased at vvar through 15 kOhm, with source and drain on vctrl. |
| ring_start | ring_en alt enb kick0 kick1 kick2 kick3 kick4 kick5 kick6 kick7 vdd vss | On ring_en rising, every head switch turns on at once (enb falls). Then kick0 to kick7 rise in equal steps near the wave's section delay (9.8 ps at tt) through separate RC branches, so the cells' kicks add into the forward wave. With alt high the steps are about 17 % longer, which is the restart's alternate launch. |
| tap_buf | inp inn outp outn vbn vdd vss | NMOS CML buffer with its inputs AC-coupled and biased near vdd - 0.3 V, 290 Ohm rppd loads and a 1.6 mA tail (16 units). It swings about 0.26 V a side at tt. |
| tap_dummy | inp inn vbn vdd vss | The input load of one tap_buf (its coupling caps and inverted MOS capacitors, no current), placed on each cell that has no buffer. |
| div_dummy | inp inn vss | The load of one cml_div2 clock port, inverted MOS capacitors sized for equal buffer delay. |
| dir_dummy | inp inn vss | The load of one dir_sampler clock and data port, sized in the same way. |
| xor_dummy | inp inn vss | The load of one upper and one lower xor_cml port, sized in the same way. |
| dir_sampler | clkp clkn dp dn q vbn vdd vss | CML flip-flop that samples d on clk's rising edge, with a CMOS-level output q (1 when d is high). |
| cml_div2 | inp inn outp outn vbn vdd vss | CML master-slave divide-by-2 with tail-less latches, whose clock pair is biased by a one-finger replica. It is drawn (layout/cml_div2.py) and simulated from its extracted netlist. It divides 5.5 GHz up to 7.75 GHz at ss (9.0 at tt, 10 and above at ff). |
| cml2cmos | inp inn out vbn vdd vss | CML to rail-to-rail CMOS. A mirror-loaded pair is AC-coupled into a self-biased inverter, then two inverters. |
| tspc_div2 | clk q vdd vss | TSPC divide-by-2, q toggles on clk's rising edge. |
| refdiv4 | ref rst_n clk_q vdd vss | ref divided by 4 in kit flip-flops (sg13g2_dfrbp_1). rst_n low holds clk_q low, and clk_q changes two clock-to-Q delays after ref's rising edge. |
| pfd | ref div up upb dn dnb vdd vss | Tristate PFD of two sg13g2_dfrbp_1 and an AND with a short reset delay. up rises on ref and dn on div. |
| cp | up upb dn dnb hold vctrl vmid vbn vdd vss | Current-steering pump of 360 uA, with a replica branch held at vctrl by an op-amp. hold high parks vctrl at vmid. |
| lpf | vctrl vss | R = 12 kOhm rppd in series with C1 = 26.5 pF cap_cmim, and C2 to vss (0.70 pF in all, less what the varactors' source/drain and wiring give). The zero is at 0.50 MHz. |
| bias | vbn vmid vvar vref_lo vref_hi vdd vss | rppd-referenced generator with a start-up branch, drawing about 0.2 mA. It gives vbn (above), vmid 0.6 V, vvar = 0.6 V + Vth of a diode-connected sg13_lv_nmos replica, and the window thresholds 0.35 and 0.85 V. |
| vwin | vctrl vref_lo vref_hi vwin_lo vwin_hi vbn vdd vss | Window comparator of about 20 uA with a few mV of hysteresis. vwin_lo = 1 when vctrl < vref_lo, and vwin_hi = 1 when vctrl > vref_hi. |
| xor_cml | ap an bp bn chop outp outn ref_hi ref_lo en vbn vdd vss | Symmetric CML Gilbert XOR. Two half-current cores share one pair of loads with their ports swapped, and two quarter-size replica cores, each driven in phase by one tap, set the ladder's span on ref_hi and ref_lo (their loads carry a PMOS switch like the ladder's). Every core has a second, crossed lower pair. chop steers each tail to the crossed pairs, which inverts the average and the span. en low turns the tails off. |
| rc_avg | inp inn outp outn vss | Two-pole rppd/cap_cmim average of the XOR output. |
| strongarm | ap an rp rn clk out en vbn vdd vss | Static preamp biased from vbn (the ladder pair at twice the average pair's gm) and a clocked StrongARM with a NOR latch. out = 1 when (ap-an) > 2(rp-rn). en low turns the preamp's tails off. |
| ladder | lc0 lc1 lc2 lc3 lc4 lc5 lc6 rp rn ref_hi ref_lo vdd vss | rppd string between ref_hi and ref_lo with rp - rn = step x (code - 64.5), so the step follows the XOR's switching. With the preamp's weight of 2 the code-to-ps gain is about 0.293 ps a code. |

cml_div2 has no start-up device. A deck that runs it must set one latch node by .ic
(v(PATH.xd2.mn)=0.7 through div32).

## Levels

The levels hold only instances and stated wire loads. Decks .include them like the leaf blocks.

| level | ports |
|---|---|
| rtwo_ring | t0p t0n t4p t4n vctrl vvar bd0 bd1 bd2 bd3 ring_en ring_alt vbn vdd vss |
| div32 | inp inn div_clk vbn vdd vss |
| monitor | p0p p0n p90p p90n mon_en mon_chop lc0 lc1 lc2 lc3 lc4 lc5 lc6 cmp_strobe cmp_out vbn vdd vss |
| pll_core | ref_clk rst_n bd0 bd1 bd2 bd3 cp_hold ring_en ring_alt ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n div_clk clk_q dir dir_n vwin_lo vwin_hi vctrl vbn vdd vss |
| pll_top | the pins of the README's signal table |

rtwo_ring holds ring_start, the eight rtwo_cell, the line and its crossover (a7 to b0, b7 to a0),
and two tap_dummy on each cell other than 0 and 4. The line is a ladder of one segment a cell,
with series L and R in each conductor and C between and to ground. R is scaled by the corner's
line_r and C by line_c.

The taps t0p and t0n are conductors a and b of cell 0 (0 and 180 degrees). t4p and t4n are those
of cell 4, at 90 and 270 degrees when the wave runs forward (0 to 7). Cells 0 and 4 each carry two
tap_buf in pll_core, one per sense. pll_top adds the monitor on its own supply pin vdd_mon, so that
you can power it down and read its share of the power apart.
