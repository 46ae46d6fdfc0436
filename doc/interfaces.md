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
| rtwo_cell | a b vctrl vvar bd0 bd1 bd2 bd3 enb kick vdd vss | One ring section. A cross-coupled inverter pair sits between conductors a and b behind a PMOS head switch (on when enb is low). A kick device on a is driven by ring_start. The 4-bit binary varactor bank puts a bit's varactors at vdd when bdK is high (less C, higher frequency). One analog varactor pair has its gates AC-coupled to the line and biased at vvar through 10 kOhm, with source and drain on vctrl. |
| ring_start | ring_en alt enb kick0 kick1 kick2 kick3 kick4 kick5 kick6 kick7 vdd vss | On ring_en rising, every head switch turns on at once (enb falls). Then kick0 to kick7 rise in equal steps near the wave's section delay (9.8 ps at tt) through separate RC branches, so the cells' kicks add into the forward wave. With alt high the steps are about 17 % longer, which is the restart's alternate launch. |
| tap_buf | inp inn outp outn vbn vdd vss | NMOS CML buffer with its inputs AC-coupled and biased near vdd - 0.3 V, 290 Ohm rppd loads and a 1.6 mA tail (16 units). It swings about 0.26 V a side at tt. |
| tap_dummy | inp inn vbn vdd vss | The input load of one tap_buf (its coupling caps and inverted MOS capacitors, no current), placed on each cell that has no buffer. |
| div_dummy | inp inn vss | The load of one cml_div2 clock port, inverted MOS capacitors sized for equal buffer delay. |
| dir_dummy | inp inn vss | The load of one dir_sampler clock and data port, sized in the same way. |
| xor_dummy | inp inn vss | The load of one upper and one lower xor_cml port, sized in the same way. |
| dir_sampler | clkp clkn dp dn q vbn vdd vss | CML flip-flop that samples d on clk's rising edge, with a CMOS-level output q (1 when d is high). |
| cml_div2 | inp inn outp outn vbn vdd vss | CML master-slave divide-by-2 with tail-less latches, whose clock devices are AC-coupled through 150 fF and biased by a one-finger replica at a low overdrive. It is drawn (layout/cml_div2.py) and simulated from its extracted netlist, whose clock port is about 31 fF at 6.4 GHz. Through a tap buffer it divides 5.5 GHz up to 8.5 GHz at ss (10 and above at tt and ff), and div32 counts exactly 32 from 5.5 to 7.5 GHz at the ring's tap swing at tt, ss, ff and ff_hot. |
| cml2cmos | inp inn out vbn vdd vss | CML to rail-to-rail CMOS. A mirror-loaded pair is AC-coupled into a self-biased inverter, then two inverters. |
| tspc_div2 | clk q vdd vss | TSPC divide-by-2, q toggles on clk's rising edge. |
| refdiv4 | ref rst_n clk_q vdd vss | ref divided by 4 in kit flip-flops (sg13g2_dfrbp_1). rst_n low holds clk_q low, and clk_q changes two clock-to-Q delays after ref's rising edge. |
| pfd | ref div up upb dn dnb vdd vss | Tristate PFD of two sg13g2_dfrbp_1 and an AND with a short reset delay. up rises on ref and dn on div. |
| cp | up upb dn dnb hold vctrl vmid vrep vbn vdd vss | Current-steering pump of 365 uA. The idle current flows into a dump that a two-stage buffer holds at vctrl, and an always-on quarter-scale replica, whose midpoint (vrep) a slow two-stage amplifier (crossing under 0.3 MHz, slewing from a 1.1-1.5 uA degenerated tail) holds at vctrl by trimming the UP sources, sets the match. hold high parks vctrl at vmid. |
| lpf | vctrl vss | R = 12 kOhm rppd in series with C1 = 26.5 pF cap_cmim, and C2 to vss (0.70 pF in all, less what the varactors' source/drain and wiring give). The zero is at 0.50 MHz. |
| bias | vbn vmid vvar vref_lo vref_hi vdd vss | rppd-referenced generator with a start-up branch, drawing about 0.4 mA. It gives vbn (above), vmid 0.6 V, the window thresholds 0.35 and 0.85 V, and vvar = vq + Vth of a diode-connected sg13_lv_nmos replica at the ring varactor's length (0.5 um), taken from a divider of its own (not vmid, which the hold switch disturbs). The replica is fed from a weak-inversion PMOS mirror of the master loop at 4.1-6.0 uA over the corners. vvar is driven by a flipped-voltage follower of 100 uA compensated by 300 Ohm in series with its 2 pF. With vvar's route and the sixteen feeds as load the bias bench reads 66-123 degrees of loop margin and 30-54 Ohm up to 50 MHz, except 299 Ohm at ff_hot. |
| vwin | vctrl vref_lo vref_hi vwin_lo vwin_hi vbn vdd vss | Window comparator of about 20 uA with a few mV of hysteresis. vwin_lo = 1 when vctrl < vref_lo, and vwin_hi = 1 when vctrl > vref_hi. |
| trim_det | vrep vctrl trim_lo trim_hi vbn vdd vss | Trim-ready comparator pair of about 2-9 uA. trim_lo = 1 when vrep is below vctrl by more than about 6 mV, and trim_hi = 1 when it is above by more. The pump's trim is ready when both are 0. |
| xor_cml | ap an bp bn chop outp outn ref_hi ref_lo en vbn vdd vss | Symmetric CML Gilbert XOR. Two half-current cores share one pair of loads with their ports swapped, and two quarter-size replica cores, each driven in phase by one tap, set the ladder's span on ref_hi and ref_lo (their loads carry a PMOS switch like the ladder's). Every core has a second, crossed lower pair. chop steers each tail to the crossed pairs, which inverts the average and the span. en low turns the tails off. |
| rc_avg | inp inn outp outn vss | Two-pole rppd/cap_cmim average of the XOR output. |
| strongarm | ap an rp rn clk out en vbn vdd vss | Static preamp biased from vbn (the ladder pair at twice the average pair's gm) and a clocked StrongARM with a NOR latch. out = 1 when (ap-an) > 2(rp-rn). en low turns the preamp's tails off. |
| ladder | lc0 lc1 lc2 lc3 lc4 lc5 lc6 rp rn ref_hi ref_lo vdd vss | rppd string between ref_hi and ref_lo with rp - rn = step x (code - 64.5), so the step follows the XOR's switching. With the preamp's weight of 2 the code-to-ps gain is about 0.293 ps a code. A mean code above 64 means that ck90 lags ck0 by more than a quarter period. |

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

## Block benches

Each block has a designer bench of its own in benches/, a script that writes a plain ngspice deck,
runs it and prints its figures. You run one by hand with the corners as arguments, for example
`build/venv/bin/python benches/blk_cp.py tt ss`, and it keeps its decks and waveforms under
build/. Under `signoff`, a command bench finds the corner's model header in $SIGNOFF_HEADER and
the leaf blocks in $SIGNOFF_NETLIST. Run by hand, the same header is written from the corner
table of the locked limits file and the leaf blocks are included from ip/. Every ngspice run has
one thread and one folder.

| bench | default corners | what it drives and prints |
|---|---|---|
| blk_bias | tt ss ff | The bias block's DC outputs, the unit current under a 60-gate load and the supply current. |
| bias | CORNER | The bias block with vbn's 60-gate load, vvar's route (ip/rtwo_ring.sp) and the sixteen gate feeds at their cells. It prints vvar, vr1, vvar - vr1, the replica's current and vdd - vvar against xf2's saturation voltage, the follower's loop broken at xf2's gate with a copy of xf2 kept on fx (margin and crossing), the largest of vvar's impedance from 1 kHz to 50 MHz, and the dip and rise after a 50 uA load step. `make bias CORNER=ss` runs it. |
| blk_cp | tt | The pump with the bias block, vctrl from an ideal source. After idling it gets a 5 ns pulse of both UP and DN, a 0.5 ns pulse of both (a locked cycle's reset overlap), a 5 ns UP pulse and a 5 ns DN pulse, 300 to 500 ns apart. It prints Iup and Idn (the mean from 1.5 to 4.5 ns into a pulse), `mism_pct` (the net charge of the 5 ns pulse of both over Icp x 5 ns), `q_ovl_fc` (the net charge of the overlap pulse) and `mism_dc_pct` (the two pulses' difference over Icp x 4.5 ns, the mismatch without the edge charge). Then the vctrl source is removed and hold parks vctrl at vmid. |
| blk_cp_loop | tt | The transistor PFD, pump, filter and bias around an ideal oscillator (6.4 GHz + 210 MHz/V x (vctrl - 0.6 V), divided by 32). The reference runs at 201 MHz, so vctrl must settle at 0.752 V. It prints vctrl at the end and its expected value, the divided phase error at mid-run and at the end (div lagging ref positive) and the last cycles' vctrl ripple. |
| blk_cp_hold | tt | The transistor ring, bias, pump and filter with cp_hold high through the ring's start. It prints the range vctrl moves over. |
| blk_vwin | tt ss ff | vctrl ramps from 0.2 to 1.0 V and back at 40 mV/us. It prints the vctrl at which each window output switches each way, the hysteresis, the thresholds against the bias block's vref_lo and vref_hi, and the supply current. |
| blk_refdiv4 | tt ss ff | A 205 MHz reference with rst_n low until 12 ns. It checks that clk_q is low in reset and prints clk_q's period (4/fref = 19.51 ns), duty cycle and delay from ref. |
| blk_pfd | tt ss | The PFD loaded by the pump, div late by 0 or 100 ps, at vctrl 0.35, 0.6 and 0.85 V. It prints the pulse widths, the delays from ref and div and the charge a cycle. |
| blk_tap | tt | tap_buf and tap_dummy driven by an ideal 6.4 GHz differential sine about vdd/2, each output loaded as in pll_core. It prints swing, delay, duty cycle, current, and the input capacitance read both small-signal (.ac) and large-signal (the fundamental of the input current). |
| blk_ports | tt | Every real tap port against its dummy, as the port table of the taps page gives them. |
| blk_dir | tt | Two direction samplers with the 90 degree tap lagging by 90, -90, 45 and 135 degrees, from 5.5 to 7.5 GHz. It prints their outputs, the supply current and the port capacitances. |
| blk_div | tt | The feedback divider, its highest dividing frequency and its start without the .ic. |
| blk_ring_start | tt | The launch's timing, with its branch resistors and capacitors scaled for margin runs. |
| blk_ring_plot | tt | The ring's tuning curves. |
| blk_mon_xor | tt | The XOR and the average, with the gain in mV/ps on each tap in each chop phase and the common offset. |
| blk_mon_lad | tt | The ladder at DC. |
| blk_mon_cmp | tt | The comparator alone at the monitor's DC levels. The average steps through values of alternating sign with one strobe each, so a held state that biases the next decision shows as a wrong answer. |
| blk_mon | tt | The monitor level with its SAR stepped in Python, one run a trial. It prints each chop phase's code, the reading in ps and the wrong decisions. |

The loop bench (benches/loop.py, `make loop CORNER=tt`) runs the whole transistor PLL from a preset
band code in two runs. The loop run is one transient. The loop is first held (cp_hold high, vctrl
at vmid, C1 kept at vctrl by a bench switch that opens with the release) while the ring starts and
the divider settles. At 17.3 ns the transient pauses and reads the ring's frequency from the
0 degree tap. The reference is then set to that frequency over N, its edges PHASE_STEP_PS ahead of
the next divided edge, and cp_hold is released half a reference period after that edge. Before the
pause the reference runs at 400 MHz, so the phase detector holds no pending DN edge at the
release. The run goes on in pieces of 8 reference cycles, printing the divided error as it goes,
and from cycle 40 on it stops once the divided phase error spans less than 1 ps over the last nine
edges. The bench fails if it has not settled after 112 cycles. The direction
samplers, reference divider and window comparator are left out of this run and their input loads
are stated. Beside it, the whole top runs for a short while with every block on. The bench prints
`locked`, `phase_err_ps` (the mean of the last nine divided phase errors once settled, div after
ref positive), `model_err_pct` (the largest difference from the model's step over every edge after
the release), the cycles run, `power_mw` and `direction` (1 forward). For development,
`--behave ring,div32` swaps the named
blocks for the behavioural stand-ins of benches/behave.sp.
