# Design failures

Each failure met while designing, with its cause and fix, a few lines each.

## Loop bench: slow phase tail after a large start-up error
What failed: the first behavioural closed loop, started with the reference 2.5 ns away from the
divided clock, still had 75 ps of phase error after 100 reference cycles.
Cause: a large initial error charges C1 far from its final voltage; the filter zero (0.5 MHz)
then lets the error decay with a time constant of about 330 ns, not the loop bandwidth's.
Fix: the loop bench first runs the ring with the reference taken from its own divided clock
(no phase error, the pump at rest) and then hands over to the ideal reference at that edge, with
a stated 50 ps phase step; the run starts near lock, as the specification's bench intends.

## Tap dummies burned a buffer's current each
What failed: the first tap_dummy copied tap_buf's input stage with its 2 mA tail; twelve of them
(two on each of the six cells without buffers) drew 24 mA, 29 mW, against 36 mW for the whole IP.
Cause: the dummy only has to present tap_buf's input capacitance to the ring, not to amplify.
Fix: the dummy keeps tap_buf's coupling caps, gate bias and feed, and replaces the pair by
inverted MOS capacitors with no current. Sized first on a small-signal run (15.9 fF against
15.8 fF), it came out 10 % low under the ring's large swing, where the buffer's Miller charge
grows; resized on the large-signal reading of benches/blk_tap.py to 17.61 fF against tap_buf's
17.67 fF at tt, for 0.06 mA instead of 1.93 mA.

## Transistor loop too slow for the CI budget
What failed: pll_core came to about 750 devices, twice the plan's 350, and a 20-cycle closed-loop
run with only the PFD on transistors took 136 s (the kit flip-flops cut the time step at every edge).
Cause: the tap dummies, the ring's start-up and settle devices, the samplers, the reference divider
and the window comparator all count, and the run had reltol 1e-4.
Fix: the long loop run leaves out the blocks whose outputs go only to the logic (samplers,
reference divider, window comparator) with their input loads stated; power and direction come
from a short run of the whole top; the default reltol is kept, with the time step held to 50
points an oscillator cycle.

## tap_buf tail starved
What failed: with the pair's gates biased at 0.75 vdd the tail had 0.12 V across it and carried
1.24 mA instead of 2 mA; the output swing was 253 mV.
Cause: the input pair needs about 0.7 V of gate-source voltage at 1 mA a side.
Fix: a 20 um pair and the gates biased at 0.88 vdd (1.05 V at tt) through the 40 kOhm feed
(benches/blk_tap.py: 334 mV swing, 19.7 ps, 1.93 mA at tt).

## cml_div2 stuck at balance, then did not latch
What failed: the perfectly symmetric divider held outp = outn through a noiseless transient; once
unbalanced, 4 um pairs on 500 Ohm gave a hold gain of 0.94 and 29 mV of swing, and at ss 8 um
pairs failed from 4.5 to 5.5 GHz.
Cause: a noiseless simulator never leaves the balanced point; too little latch gain in the
headroom, with the PMOS mirror of the clock bias out of saturation (125 uA instead of 200).
Fix: a 100 kOhm rppd from one master output to vss (about 2 % imbalance, the start-up seed);
16 um pairs, 630 Ohm loads, a 16 um PMOS mirror and clock devices at four times the replica
(benches/blk_div.py: divides 4.0 to 8.5 GHz at tt and ff, 4.0 to 8.0 GHz at ss).

## cml2cmos too slow at ss
What failed: the first converter gave 11 % duty at ss and drifted in DC; with a self-biased
inverter front end the chain stopped at 7.1 GHz at ss.
Cause: a self-biased 1u/2.5u inverter has unity gain at 3.75 GHz at ss, and the 52 kOhm
feedback resistors added about 5 fF at each end.
Fix: a CML pre-amplifier (600 uA, 2 kOhm), 20 kOhm feedback and a fourth inverter.

## dir_sampler did not latch
What failed: the latch's hold gain was 0.8 and only 0.09 V of clock reached its gates.
Cause: 25 fF coupling against a 40 kOhm feed; a hold pair as strong as the data pair.
Fix: 55 fF coupling, 20 kOhm feed, clock devices at twice the replica, and the data pair stronger
than the hold pair (benches/blk_dir.py: right in all 24 cases, three corners, forward and
backward, 5.5 to 7.5 GHz).

## A phased sine on an AC-coupled input is a step
What failed: a bench that started the lagging sine with a phase offset put a 0.5 V step on the
buffer's AC-coupled input; the buffer was still recovering during the measurement and one
sampler read wrong.
Cause: the bench, not the circuit.
Fix: the lagging source is delayed instead of phased; any bench driving tap_buf inputs with
phased sines does the same.

## Monitor: level shift by source followers
What failed: a source-follower level shift into the XOR's lower pairs left their tails near 0.15 V.
Cause: the follower's Vgs is 0.54 to 0.61 V at 200 uA.
Fix: the lower ports are AC-coupled (150 fF) and biased at 2/3 vdd through 10 kOhm; the tails now
sit at about 0.19 V, and the ladder's replica copies that stack so the current ratio holds.

## Monitor: XOR polarity, ladder offset, comparator memory
What failed: the first XOR read -4.2 mV/ps for a late 90 degree tap; the first ladder had -14 LSB
of offset at code 64; the first comparator followed its previous decision (45 mV of error in one
chop phase, a 4.65 ps reading at quadrature).
Cause: swapped upper-quad drains; the ladder strings carried the full 100 uA through 16 Ohm units,
so the ~100 Ohm switches dominated; a NAND latch loaded the StrongARM's outputs unequally
depending on its held state.
Fix: drains swapped (the code rises when 90 degrees is late); an rppd shunt passes 1/25 of the
current into 397 Ohm units with 1.3x wider lower switches (-0.4 LSB); inverters into a NOR latch
and a 1 ns strobe (benches/blk_mon.py at tt with sine drive: 5 ps read as 5.10 and -4.80 ps).

## Charge pump: switches, op-amp offset and trim range
What failed: 4u/12u switches at minimum length dropped 0.25 V at 360 uA and pushed the sources
out of saturation at the window's ends (0.7 % mismatch); the replica op-amp's short loads in weak
inversion gave a DIBL offset (the dump node 10 to 29 mV off vctrl); at ss and 0.85 V the trim
gate was out of the op-amp's output range (-2.6 % mismatch).
Cause: switch resistance against headroom; short-channel loads; an output range that follows vctrl.
Fix: 10u (DN) and 30u (UP) switches; 1u/2u op-amp loads; the trim driven through an NMOS into a
PMOS mirror diode with the op-amp's inputs swapped (benches/blk_cp.py: mismatch at most 0.18 % at
tt over 0.35-0.85 V with the edge charge removed, 0.43 % at ff).

## PFD complement skew and gate-drive skew
What failed: the pump read a zero phase error as -4.4 fC a cycle (-12 ps), and then the net charge
at zero error moved with the skew of the gates driving the switches.
Cause: the kit flip-flop's Q_N comes about 10 ps after Q; the NAND and NOR gate drivers differ.
Fix: both complements are taken from Q (an inverter and an always-on transmission gate); the NOR's
PMOS set to 7.8u for zero net charge at tt, vctrl 0.6 V. That NAND/NOR drive has since been
replaced by make-before-break drive (see "Pump: break-before-make steering" below).

## Icp R spread over corners
What failed: with the master current a share of vdd over rppd, Icp R spread -8.6 % / +7.7 % over
the corners, against +-5 %.
Cause: vdd moves 5 % and the rppd R about as much.
Fix: the reference mixes 0.24 vdd and 0.60 vbn (vbn rises as the NMOS slows), which brings Icp R
to +-2.2 % (benches/blk_cp.py). This mix is fitted to the three corners, where low supply comes
with heat and high supply with cold.

## Window comparator offsets
What failed: the inverter trip levels gave -15 / +11 mV offsets of the window's thresholds.
Cause: the output inverters' trip point is not the comparator's balance point.
Fix: trip levels moved to the load-diode levels: about 3 mV at tt (benches/blk_vwin.py).

## Kit tables read wrong
What failed: the first varactor and device tables of sizing/kit_tables.py gave capacitances that
did not match the ring.
Cause: the varactor device was written with its pins in the wrong order, and the sign of the
table current was flipped.
Fix: both corrected; the tables regenerated.

## Ring frequency drifted after start
What failed: the frequency crept for tens of ns after ring_en rose.
Cause: the line's common mode jumps by about 0.4 V at start, and the analog varactors' coupling
caps carry that onto their gates, which relax through the 200 kOhm feed (about 60 ns). A PMOS
bypass of the feed, tried first, rectified the gate swing and was removed.
Fix: the osc bench biases the ring with ring_en high at its operating point, pulls ring_en low
for 0.4 ns and raises it, so the gates start from their settled bias; the loop bench's pre-runs
run long enough for the same.

## Start-up margin of 2 at ss not reached at L = 0.26 um
What failed: the plan's start-up margin of 2 at ss (Q about 7.4).
Cause: the pair's gain per capacitance at ss (about 15 mS/pF) would need the pair to be about
73 % of a section's capacitance at twice the minimum length.
Fix: not yet; the margin is about 1.6 from the tables. A minimum-length NMOS would about double it,
against the flicker reason for twice the minimum length. Open.

## Ring dead at ss
What failed: at ss band 0 swung 5 mV.
Cause: a 40 um head switch starved the cells and the 24 um PMOS was too weak.
Fix: PMOS 48 um and a 120 um head switch; the added capacitance shortened the line from 3.3 to
2.25 mm (Z_diff about 21 Ohm instead of 30), and the ring's power rose.

## Kick too slow, and a single kick has no direction
What failed: a one-shot of kit gates could not make a 40 ps kick or 10 ps enable steps; a kick at
one point launched equal forward and backward waves.
Cause: a kit inverter takes about 26 ps; a point kick is symmetric.
Fix: an RC line for the enables (10 to 28 ps steps at tt) and an RC differentiator for the kick,
and each cell kicks itself as its enable arrives, so the kick travels forward. Still open: at tt
bands 0 to 3 and at ff bands 0 to 6 start backward at some control voltages (osc bench,
direction = 0 at every corner in the last runs; the range figures hold in either direction).

## ff top band short
What failed: the first cut reached only 6.563 GHz at ff, against 6.56 with no margin.
Cause: the bench runs 2 to 4 % below the sizing prediction at ff.
Fix: line shortened from 2.39 to 2.25 mm.

## The varactors' source/drain is more than all of C2
What failed: the loop plan counts 0.70 pF on vctrl in all, of which the filter gave 0.55 pF.
Cause: the sixteen analog varactors put 0.73 to 0.97 pF of source/drain capacitance on vctrl at
tt (benches/osc.py, vctrl capacitance run, band 8).
Fix: lpf adds no C2 of its own; the pole moves from 19 MHz to 10 to 13 MHz. The phase margin with
that pole is the model bench's to show (pending).

## Whole transistor loop settled 161 ps off the reference
What failed: the loop bench at tt (band 7, 48 reference cycles; CI run of commit 5988180, and
make loop at tt with the same figures) holds frequency and a steady phase (spread 16 ps over the
last 32 cycles) but with the divided clock 161 ps after the reference, so loop_lock reads 0 and
loop_phase_error 161 ps.
What is known: over one reference cycle in the locked state vctrl falls at about 100 uA net
while both pump switches are on (the PFD's 0.5 ns reset overlap), so in the whole loop the DN
current exceeds the UP current by about 28 %, and the loop balances it with 160 ps of UP-only
time. In a 16 ns run of the whole core at tt (build/lead/vbn, a designer's run, not committed)
the pump's dump node sits 0.29 V above vctrl while the trim node moves by 3 mV: the replica loop
(op-amp tail under 1 uA into 3.8 pF, about 0.12 V/us and 0.3 MHz) cannot follow the ring's
start-up pull on vctrl within the bench's time, so UP and DN stay unequal. vbn ripples by 6 mV
and filtering the pump's copy of it changed nothing; the ring's analog varactors draw under
0.3 uA from a held vctrl while it runs (60 ns run, band 7). With a behavioural ring, buffers and
divider the same pump settles at -14 to -22 ps (48-cycle runs at tt); ten times the op-amp's tail
moved that to -12 to -14 ps.
Fix, first step: the replica op-amp's tails raised from under 1 uA to about 40 uA in all (its
3.8 pF kept). With a behavioural ring and divider the loop stays stable (-5.7 ps, spread 6 ps;
ten and twenty times the tail also stable). In the whole transistor loop at tt (make loop on that
pump, 48 cycles) the divided phase error now settles as a type-II loop's should: -512, +63, -20
and -1 ps at 17, 122, 197 and 227 ns; the mean over the last 32 cycles is 14.7 ps with a spread
of 50 ps, so the bench still reads 0 for lock: the window holds the end of the settling.
The -512 ps at the hand-over is the bench's: the last pre-run starts from vctrl 0.671 V, the main
run from 0.686 V (the C1 start-up compensation), so their first 12 ns differ and the reference
takes over at an edge the main run's divider no longer has.
Next: the last pre-run started from the main run's own initial values, a longer loop run (about
96 cycles), an AC run of the trim loop, and a bench sequence that, as the logic will, holds the
pump while the ring starts.
Also: the ring's start draws about 0.35 pC from vctrl into the varactors' channels (vctrl dips
from 0.65 to 0.15 V and recovers from C1), which the bench's C1 start compensates.
Second fix: the loop bench now holds the pump (cp_hold high, vctrl at vmid) while the ring
starts, runs the reference at the held band's own frequency over N from a 200 Ohm source with
50 ps edges, and releases cp_hold half a period after a divided edge with the reference 50 ps
ahead. C1 starts at the held vctrl. The first run of this bench at tt (band 7, 48 cycles after the
release, ip/ as in commit ff44cfd, run by hand) read locked 1, phase error -7.4 ps and spread 2.9 ps:
the error falls from 50 ps through zero at 50 ns after the release, undershoots to -10.4 ps and
rings slowly (about 100 ns) around -7.5 ps, which the first cut's trim loop explains (review D4).

## Operating point of the loop deck does not always converge
What failed: two of the loop bench's runs stopped at the transient's operating point ("trouble
with node ref_clk") after direct iteration and gmin stepping failed and source stepping gave up:
the pre-run at vctrl 0.70 V with the ring held off at the operating point, and a development run
with a behavioural ring.
Cause: the cross-coupled ring cells, CML latches and TSPC nodes leave several DC solutions and
high-impedance nodes.
Fix so far: the loop decks start as the osc bench does, with ring_en high at the operating point
(the ring biased and balanced), which converged in every whole-transistor run since; a robust
start (nodesets from a stored operating point) is still to come.

## Logic: window trip on a correct band after closing
What failed: at 205 MHz with the target half a band step from the band, the first settling time
(40 clk_q cycles) ended with vctrl still at its rail, so the band was stepped wrongly (cocotb
bench around the plant).
Cause: the tristate PFD, closed with nearly a full cycle of phase error, drives vctrl to the rail
and unwinds the cycle over up to 317 reference cycles.
Fix: the settling time is 96 clk_q cycles, set from a sweep of 32 closing phases on the plant
(tests/test_plant.py checks it), and the lock windows start at the closing.

## Logic: lol one clk_q cycle late
What failed: lol rose one cycle after lock fell, and cleared one cycle after a relock.
Cause: lol was set in seq from lock_det's one-cycle pulse.
Fix: the lol register lives in lock_det, set and cleared on the same edge as lock.

## Pump: replica op-amp starved and trim loop near oscillation (review D3, D4)
What failed: up and down differed by 3.5-6.6 % at vctrl 0.85 V, and the trim loop had 15-32
degrees of phase margin, so the closed trim loop rang near the PLL's crossover.
Cause: the op-amp's 1u/2u mirror loads passed about 5 uA against its tails, and the trim loop was
two integrators in a row (the trim node and a 2 pF dump).
Fix: loads sized for the tails, a degenerated trim device (10 kOhm), a 0.3 pF dump and an Rz-Ct
zero in the op-amp: DC mismatch at most 0.16 % and trim phase margin at least 91 degrees at tt
and ss (pump bench, schematic).

## Pump: static phase error from edge charge
What failed: with DC mismatch under 0.2 %, the pump bench still read 14.5 ps (tt) and 41 ps (ss)
of static phase error at the window's ends.
Cause: the steering switches break before they make, so at the end of the reset overlap the
source node's charge goes to the dump instead of vctrl (the UP switch at 0.35 V, the DN switch at
0.85 V), the DN switch turns on about 25 ps before the UP switch, and at ss the small dump is
thrown each cycle faster than the slow trim recovers.
Fix so far: half-size dummy switches on vctrl and the dump (the dip after each reference edge
fell from 14 to 10 mV, the 200 MHz ripple from 3.0 to 1.7 mV at tt).

## Divider: latches collapsed at ss, then lost state at 5.5 GHz
What failed: the redesigned tail-less divide-by-2 sat at balance at ss, then at 5.5 GHz it lost
its state between clocks.
Cause: a narrow clock replica's narrow-width threshold put the clock devices in triode at ss; a
hold pair narrower than the sense pair held less than unity gain.
Fix: the replica is one 1 um finger of the 4-finger clock device, fed 75 uA; equal 4 um sense
and hold pairs on 1.8 kOhm loads.

## Divider: CML-to-CMOS too slow, then too heavy
What failed: the old stage's 10 um pre-amplifier loaded the slave so the divide-by-2 stopped at
8.0-8.5 GHz at ss; a smaller one gave only 0.3 V into the self-biased inverters, whose gain is
about 1 at 4.25 GHz at ss, and a mirror pair driving inverters directly swallowed pulses.
Fix: a 400 uA mirror-loaded pair AC-coupled into one self-biased inverter, then two inverters:
the chain draws 1.99 mW at tt and divides to 9.0 GHz at ss (designer bench, schematic).

## Monitor: gain follows the XOR's switching
What failed: through the tap buffers the monitor's code-to-ps gain moved -36 % and +34 % over the
corners (2.74 / 1.75 / 3.67 mV/ps at tt / ss / ff) while the ladder step tracked only I*R.
Cause: at the buffers' 0.27-0.28 V differential swing the Gilbert XOR switches only partly
(efficiency 0.4-0.63); a wider or lighter XOR narrows the switching window but slows its internal
nodes, so resizing alone does not help.
Fix: two quarter-size replica cores, each driven in phase by one tap, set the ladder's span, so
the step tracks the XOR's quadrature slope within about 1 % over corners and edge shapes.

## Monitor: ladder too slow for the SAR
What failed: the ladder's nodes were still settling more than 4 ns after an MSB change, and the
comparator's strobe kicked them by 20-30 mV.
Cause: about 13-26 kOhm nodes with 200 fF, recovering at different rates; later a 5 kOhm
Thevenin against the kick.
Fix so far: a voltage-fed string with lower segment resistance, matched junction dummies on both
nodes and smaller StrongARM pairs.

## Model bench: the filter's R fitted below C1's corner
What failed: the fitted R came out wrong from an AC point at 100 kHz.
Cause: below 1/(2 pi R C1) the impedance is C1's, not R's.
Fix: R fitted at 10 MHz.

## Model: the loop judged at points the search never picks
What failed: the model bench at tt read bandwidth 2.91-6.83 MHz and 53.4 degrees, every band
whose curve crosses a target anywhere in the window counted.
Cause: after the search (four held counts, a fine count that moves a band when the target lies
more than half a step away) the loop only locks near the middle of a band (0.51-0.76 V at tt).
Fix: the model runs the logic's search for every reference frequency and judges the band it
picks, or its neighbour after a window trip, at the voltage where it locks: 4.42-6.83 MHz and
54.8 degrees on the same measurements, which then needs less pump current (about 280 uA).

## Pump bench: locked runs started with a full-period DN pulse
What failed: the pump bench's 0.6 V case at ss never settled (41 ps, dump 142 mV off vctrl).
Cause: at the operating point the DN flip-flop came up set, so vctrl fell from 0.6 to 0.11 V in
the first nanosecond and threw the dump about 0.5 V, which the slow trim recovered at 1.5 mV a
cycle.
Fix: the locked deck clears both flip-flops at the operating point, and the bench fails on any case
whose phase error still drifts by more than 1 ps across its read window.

## Pump: break-before-make steering
What failed: the static phase error spread 26 ps across vctrl at tt.
Cause: with NAND/NOR drive each switch let go before its twin closed, so the source node floated
and the switching instants followed the switch thresholds, which move with vctrl; the delayed
copies came from the opposite signal, so the PFD's 30 ps up/upb skew made the gaps unequal.
Fix: make-before-break gates, identical for each pair, each driven by a three-inverter delay from
the same edge, and a two-stage DN side: the tt spread fell to about 6 ps (-11.0 / -5.3 / -7.7 ps at
0.35 / 0.6 / 0.85 V, pump bench, schematic). It left -44 ps at ss 0.85 V and -24 ps at ss 0.35 V
(next note).

## Pump: static phase error from the dump moving against vctrl
What failed: -44.3 ps at ss and 0.85 V, and -24.1 ps at ss and 0.35 V, with DC mismatch under 0.2 %.
Cause: with a 0 V source in each switch leg, a locked cycle at ss and 0.85 V reads 205.8 fC from
UP and 206.3 fC from DN, so the charges are equal but the DN input has to be 58 ps longer. The UP
gates were driven by single NOR stages with 150-250 ps edges against about 80 ps on the DN side,
so the two sources left the dump at different instants; the 0.3 pF dump then moved 35 mV against
vctrl, and the switch pair in triode split its current unevenly over the make-before-break
overlap.
Fix: an inverter driver on every switch gate fed by identical first stages, transmission gates
that give the DN side the UP side's extra inverter delay, and overlaps of 65-95 ps. A first
version coupled the dump to vctrl by 1 pF (at most 6.98 / 4.99 / 6.27 ps at ss / tt / ff) and made
the closed loop ring (next note). Fast drivers alone read -76 ps at ss 0.85 V.

## Pump: closed loop rang with the dump coupled to vctrl
What failed: the whole transistor loop at tt rang and did not lock (spread 28.7 ps, loop bench,
schematic, CI dry run of commit a5778b6); a 50 ps step of the lock bench's settling deck at tt
undershot to -22.7 ps and rang.
Cause: with 1 pF from the dump to vctrl, the source left in the dump drew most of each phase
error's charge back out of the filter, which got it only as the trim loop rebalanced the dump.
The trim loop crosses at 3.7-9.7 MHz, at the PLL's own crossover. The first cycle after a 22 ps
step delivered 0.21 of Icp times the step, against 0.71 with the dump on ground, and with the
trim frozen the same step did not ring.
Fix: the dump on 1 pF to ground, and the first stage of the DN chain that ends a vctrl switch's
conduction at 0.25 um (the dump on ground alone read -11.0 ps at ss 0.35 V). Static phase error
at most 6.84 / 7.86 / 7.89 ps at tt / ss / ff, the gain near lock 0.69-0.82 of Icp (pump bench,
schematic), and the settling deck's step undershoots to -12.1 ps without ringing.

## Pump: op-amp tails doubled without wider loads
What failed: DC mismatch -0.62 % at ss 0.85 V.
Cause: the op-amp's output node fell and its NMOS pair lost headroom, the fault of review D3 again.
Fix: the mirror loads widened to 8u with the tails: 0.12 % at ss 0.85 V.

## Monitor: bench strobed faster than the logic
What failed: 2.75-3.8 ps readings, with the first decision after the chop swap wrong at every
corner.
Cause: the bench strobed every 2.5 ns, while the logic takes four clk_q cycles a bit, and the ladder
needed 8-14 ns to settle a 30-code change.
Fix: the bench steps the SAR in the logic's order on a 4 ns clock (five times faster than clk_q),
and the ladder has 2 um segments and 4 um switches.

## Monitor: strobe kick on the ladder
What failed: +45/-29 codes at tt, about 1 ps of offset that chopping did not remove.
Cause: the strobe pulls the comparator's gates down by about 50 mV, and the ladder's nodes (15-40 fF)
followed before the latch decided, while the average's nodes behind 150 fF held.
Fix: 150 fF cap_cmim on rp and rn.

## Monitor: comparator offset clips a chop phase
What failed: 19 of 30 mismatch samples at tt read beyond 1.5 ps, the worst 5 ps.
Cause: the four-input StrongARM with 2u/0.13u pairs had about 15 mV sigma of offset against a
ladder of about 21 mV each way, so one chop phase ran to the ladder's end and chopping could not
cancel it.
Fix: a static preamp after the chop switches (two pairs on shared rppd loads, biased from vbn),
with the ladder pair at twice the average pair's gm, ahead of a two-input StrongARM. No sample's
phases reach the ladder's ends now (chopped offset at most 24 codes), and 7 of 30 samples still
miss (worst 2.33 ps), from the XOR and buffers' own offset and the gain's spread over mismatch
(monitor_accuracy_mismatch, open).

## Monitor: XOR and replica offsets ahead of the comparator's chop
What failed: with the preamp, 7 of 30 mismatch samples still read beyond 1.5 ps (worst 2.33).
Cause: the XOR average's own offset (0.77 ps spread) and the quarter-size replica cores' offset,
large against their in-phase level of about 0.2 I R (span spread 10.4 %), both sit before the
comparator, so its chop could not remove them.
Fix: a crossed lower pair in every XOR core, the tail steered to it by mon_chop, so the average
and the span change sign with the chop and every offset after the lower pairs cancels in the
logic's two readings; the comparator's own swap removed. All 30 samples read within 0.9 ps
(monitor bench, by hand), and the gain spreads 2.7 % over mismatch.

## Monitor: ladder zero half a code low
What failed: once the chop moved into the XOR, readings sat about 0.75 code (0.22 ps) low.
Cause: the SAR keeps the highest code below the input, so a zero at 63.5 reads 63; the old chop
had left the ladder's own offset of about one code in the reading, which hid it.
Fix: rp tapped one code past the midpoint, so exact quadrature reads 64 in both phases.

## Monitor: crossed pairs load the taps
What failed: each XOR port on a tap grew from 36.7 to 42.1 fF, which gave 0.59 ps of spacing error
in the port bench.
Fix: xor_dummy widened to 23.2 um (0.17 ps), and the benches that leave the monitor out state 21
fF a port.

## Monitor: first strobe before the average settled
What failed: in samples 2, 6 and 7 the first phase of lag0 ended exactly at code 64.
Cause: the bench strobed 3 ns after the swing started, with the average still about 2 mV short
behind its 1.5 ns AC couplings.
Fix: the first strobe at 6 ns.

## Monitor: bench clock shortened too far
What failed: an even 2 ns bench clock read 79/48 where the 4 ns clock read 83/44 at tt.
Cause: a code step settles at the comparator's input with about a 1 ns time constant, and a 0.6 ns
strobe let close decisions resolve after it fell.
Fix: trials of 4.5 ns settle, 1 ns strobe and 0.5 ns decide, in the logic's order, which read the
same codes as the even 4 ns clock and as a 10 ns settle at a third of the CPU.

## Monitor: gain moved with corners through the ladder's switches
What failed: 0.224 / 0.252 ps a code at ss / tt against the replica-set design value.
Cause: the ladder's PMOS switches, about a fifth of each string, slow down at ss and shrink the
step.
Fix: a matching PMOS switch in each replica load: 0.273 / 0.295 / 0.305 ps a code at ss / tt / ff
against 0.293 (within the 10 % gain budget).

## Ring: over its power share (review D6)
What failed: the ring drew 18-22 mW at tt against 13-15.
Cause: its 21 Ohm line, whose loss goes as 1/Z.
Fix: a 33 Ohm line (TopMetal2 6 um wide, 24 um apart, 2.80 mm) and cells about 0.56 of their old
size: 10.1-12.7 mW at tt (osc bench).

## Ring: the launch did not set the direction (review D1)
What failed: low bands started backward at tt and ff.
Cause: the single kick on cell 0 was symmetric and dominated, and the enable-edge kicks were weak
and grew 10-25 ps a step along a series RC line.
Fix: every head switch turns on at once, then each cell gets its own kick, timed by separate RC
branches in equal steps near T/16; the first version's 60 fF kick coupling gave kicks of a few mV,
so it is 150 fF with a 24 um driver (kicks of 50-80 mV). Every start of the osc bench and of the
margin runs (launch R and C at 0.7 and 1.3, the alternate launch, a cold start) runs forward, and
reversing the kick order starts the ring backward.

## Ring: band overlap 29.5 % at ff
What failed: with a 9.4 um analog varactor the least overlap at ff was 29.5 %.
Cause: Kvco falls in the high bands at ff.
Fix: a 10.8 um varactor with a 270 fF coupling cap: 38.7 % at ff.

## Taps: unequal loads, then dummies matched on capacitance
What failed: the real ports on the 0 degree tap came to 59-64 fF a side against 20-41 fF stated
elsewhere (2.9 ps of spacing error); dummies matched on the ports' capacitance then left the
dummy-loaded buffers 0.5-0.8 ps late.
Cause: the stated values were guesses, and the real ports hold back their buffers' edges less
than their capacitance at the fundamental suggests.
Fix: three port-dummy cells on every tap that lacks a real port, sized for equal buffer delay:
0.13 ps at tt (taps bench).

## Model bench: pump current read low
What failed: the model bench read 240-286 uA at tt and 51-132 uA at ss where the pump bench read
about 360 uA.
Cause: its window began 0.5 ns after the reference edge, but UP turns on 0.45 ns (tt) to 0.65 ns
(ss) after it and settles near 1 ns, so the window averaged the switch's turn-on dip.
Fix: the steady currents are read inside 1.5 ns pulses from 0.6 ns after the switch edge (within
about 5 % of the pump bench), and the gain near lock is read apart, from the whole-cycle charge at
+0.1 and -0.1 ns offsets.

## Model bench: feed run failed at ff
What failed: the search for the varactor feed's 45 degree point stopped at ff.
Cause: it expected a high phase at 1 kHz, and at ff a slow corner of the bias loop pulls it to 38
degrees.
Fix: the search starts after the phase peak, on the unwrapped phase, and fails on a wrong sign.

## Model and osc benches: ss bands read before the ring settled
What failed: at ss bands 0 to 3 were read at 0.19-0.64 V of swing against 0.8 V settled.
Cause: with ss devices the ring needs 8 to 9 ns to reach full swing, and the benches read it from
about 5 ns.
Fix: both wait 9.5 ns at ss, and the model bench fails if the swing still moves by more than 2 %
while it is read.

## Varactor feed corner far below its design value
What failed: the feed's corner is at 0.58-0.96 MHz (model bench), not near 40 MHz.
Cause: the gates return to vvar, which the bias block drives from a replica of about 1.5 uA with
1 pF, so vvar is a high impedance below a few MHz. With vvar held for AC the corner is 33 MHz at
tt and 39 MHz at ff.
Fix: none yet in the circuit. The dip in gain is 4-11 %, and the model carries it through the
stepped Kvco.

## Pump: gain near lock below its steady current
What failed: bandwidth_low at tt and ff (model bench).
Cause: near lock the pump delivers 0.33-0.79 of its steady current per unit of phase error, and
the share falls toward vctrl 0.35 and 0.85 V, which spreads the loop's crossing beyond the 2:1
that 3-6 MHz allows. None of 210 combinations of current, R and C (model/design.py) meets every
row at every corner with this pump.
Fix: open. A pump whose gain near lock equals its steady current, with its current set from the
band code, meets every row in the model with 2 % margin.

## Lock bench: band pick too narrow at ff
What failed: the lock bench stopped at ff with no band inside 6.24-6.56 GHz at vmid.
Cause: it swept only the band the sizing script put nearest 6.4 GHz and its neighbours, and the
right band at ff was two bands away.
Fix: every band is swept at the bias block's vmid and the band is picked by the logic's own search.

## Lock bench: settling run with no ring load on vctrl
What failed: the settling run locked at -29.5 ps (tt) and -40.1 ps (ss).
Cause: the filter block has no C2 of its own because the ring's varactors provide it, and the
settling deck left them out, so every pump pulse threw vctrl far off.
Fix: the cells' varactor pairs and feeds sit on vctrl as drawn: -3.6 ps at tt, -3.7 ps at ff.

## Lock bench: wrong held frequency at ss
What failed: the first ss run slid 275 ps in ten transistor cycles.
Cause: it read the ring from 5.75 ns, before the ring reached full swing at ss, and set the
reference from that low reading.
Fix: the run pauses at 21.25 ns and reads from 12.75 ns, and fails on drift or a mismatch with
its sweep.

## CI: the loop bench started last (review D8)
What failed: the CI run of commit 6c71b27 took 99 minutes on 8 cores against 45.
Cause: signoff starts the runs in the order of the limits file's rows, so the loop bench's
40-minute transient started after the 75 runs of the osc, model, pump, taps and monitor benches.
Fix: make signoff starts every run at once (-j 80) with every bench but the loop at the lowest
priority, so the loop's transient keeps a core from the start; the transient runs on KLU (24
instead of 40 minutes, the same waveforms); the monitor's runs take about 70 instead of 190
CPU-seconds. The taps bench's own five-minute limit on a run then failed every run at the lowest
priority, and was removed (signoff's time-out governs).

## Divide-by-2: load resistors under the kit's least rppd width
What failed: the first placement of the divider's four load resistors (w = 0.4 um, l = 2.6 um) came
back from the kit's PCell at 0.5 um wide.
Cause: the schematic was sized from the resistor model alone, which accepts any width, while the
kit's least rppd width is 0.5 um (Rppd.a).
Fix: the loads are 0.5 um by 3.3 um, the same 1.82 kOhm at tt. The replica's 12 um pmos is drawn in
three fingers (ng = 3) to keep the bias column 4 um tall, and the schematic says so.

## Divide-by-2: differential tracks side by side
What failed: the first extraction gave each output 10.4 to 10.9 fF of wiring, 3.5 to 3.7 fF of it
between the two nets of one pair.
Cause: the gate tracks of mp and mn (and of outp and outn) ran next to each other along the whole
row, since each latch's hold pair sat at the far end from the other latch's sense pair.
Fix: each latch's clock pair moved to the row's outer end and its hold pair inside its sense
pair, so the cross-coupled gate nets span four to six devices; no net runs beside its
complement and the tracks are 0.7 um apart. Each output now carries 6.1 to 7.2 fF.

## Tap skew after the divider was drawn
What failed: with the extracted divider on the 0 degree tap, blk_ports at tt read a worst spacing
error of 0.46 ps, against 0.17 ps on the schematic.
Cause: the drawn divider's clock port is 13.5 fF, 3.8 fF more than its schematic's, from the clock
wiring behind its coupling caps, while the dummies on the other taps still copied the old port.
Fix: div_dummy grew from 4.1 to 6.8 um a side (12.0 fF): 0.19 ps.

## CI: the lock bench's transistor run starved (review D8)
What failed: with the drawn divider in place, the CI runs of commits aefe505 and 6c1da0c took 46.3
and 48.5 minutes on 8 cores against 45.
Cause: the lock bench ran at the lowest priority among about 110 runs, so its band search took 17
minutes instead of one or two, and its transistor run, which waits on the search, ended the run on
cores that were otherwise idle. Four decks at a time in the osc and pump benches added runs and
raised every run's CPU time.
Fix: the lock bench runs at normal priority like the loop, osc and pump run two decks at a time,
the loop bench's own model fit measures only what its step comparison needs (357 instead of about
1000 CPU-seconds) and the lock bench's settling run is 100 reference cycles: the CI run of commit
fcf62da took 40.3 minutes.

## Pump at ff_hot: static phase error of 110 ps
What failed: at ff devices, 125 C and 1.14 V the pump bench locked at 0.85 V with -109.8 ps of
static phase error (14.2 ps at 0.35 V), against 10 ps. The trim loop's gain at 1 kHz is -10.7 dB
there, so it never crosses unity, and the dump sits 64 mV above vctrl (pump bench by hand on
commit 00aa69d, schematic).
Cause: the UP source has about 0.29 V of headroom at 1.14 V and 0.85 V, so the trim runs out. At
lock the UP leg averages 495 uA over its 403 ps pulse against 414.6 uA at DC, and the DN leg
380 uA over 525 ps: the charges balance only with DN 122 ps longer. The extra UP charge arrives
with the dump's 64 mV offset, but the two paths were not separated.
Fix: none yet. The row is open on signoff/pending, and a replica-fed pump with a buffered dump and
headroom at 1.14 V is the next design (review D9, D13).

## Benches at ff_hot: the osc and pump benches stopped
What failed: when the locked file gained ff_hot, the osc bench stopped in the sizing script and
the pump bench stopped in its trim AC run, then at its settling check.
Cause: the sizing tables had no ff_hot rows. The trim AC measure assumed a unity crossing, and the
0.85 V lock at ff_hot needs about 300 reference cycles to settle.
Fix: sizing/kit_tables.py writes ff_hot rows (the tt, ss and ff rows came out identical). The
pump bench measures the trim crossing only where the gain rises above 0 dB and prints
trim_gain_low_db otherwise, and a case not settled after 120 cycles runs again for 480.

## Logic flow: the whole block under the kit's density rules
What failed: the routed logic had 6 DRC violations, all the kit deck's minimum densities for the
whole block (Activ 23 %, Metal1-Metal5 16-35 % against 35 %), even with the flow's fill.
Cause: the stock fill covers only the core, and a core this sparse stays near 16-18 % on Metal2
and Metal3 even when filled.
Fix: a 120 um margin around the core filled at 46-50 % with the platform's fill config
(flow/fill_die.tcl) and the kit's KLayout fillers (flow/fill.py): 0 violations. The first
die-wide fill put shapes on the edge pins and shorted neighbours together, so fill now keeps 3 um
off the die edge. The kit's TopMetal filler broke TM2Fil.b beside the flow's own TopMetal fill and
is left out.

## Logic: STATUS read lock and lol across clock domains
What failed: the flow's STA gave -1.1 ns of setup slack at the slow corner on the STATUS
register's lock and lol bits.
Cause: they were built from the raw ref_lost of the div_clk domain while STATUS is clocked by
clk_q.
Fix: STATUS reads them through the synchronised ref_lost; the outputs lock and lol still clear at
once. make bist passes all 26 tests.

## CI: the divider's bench timed out beside the whole IP's runs (review D14)
What failed: in a clean-clone CI run of commit 6315172 the drawn divider's div2 bench, started at
the lowest priority beside about 80 runs, had not finished after 30 minutes at any corner, and its
configuration ended SIGNOFF FAIL.
Cause: make signoff started the two configurations side by side.
Fix: the divider's configuration runs first and alone (a few minutes), then the whole IP's.

## Datasheet tests: inputs left out of the commit
What failed: the first clean-clone CI run of the datasheet's tests failed five of them, which
passed in the working tree.
Cause: the synthetic signoff run folders under tests/cases/datasheet/ hold spec/ folders, and the
ignore rule for spec/ kept them out of the commit.
Fix: an exception in .gitignore for those folders; the tests pass on a clean clone (324 passed).

## Loop gain: the pump current from the band code (bandwidth_high, attempt 3)
What failed: with the model fitted at tt, ss and ff in the CI run of commit 27377c7, a pump current
set from the band code in 4, 8 or 16 groups (python -m model.design --by-band) reaches at best a
crossing of 2.85 to 6.31 MHz with 54.5 degrees and 1.3 ps of jitter, and none of the 210 filter
changes judged beside it meets bandwidth and phase margin at every corner. One current with the
same 210 changes reaches at best 2.71 to 6.19 MHz with 47.4 degrees.
Cause: Kvco spreads 1.4 to 1.8 to 1 inside one band over the control window, and the band code
cannot see vctrl. The spread inside a band, not between bands, sets the crossing's range.
Fix: none in this form. A flat Kvco over the window and a loop-gain calibration by the logic
(review D11, E1) are the next design.

## Pump: the replica's midpoint 19 mV off
What failed: the first replica-fed pump held its replica's midpoint 19 mV from vctrl.
Cause: a single-stage trim amplifier has too little gain over the 0.35-0.85 V window at 1.14 V.
Fix: a two-stage trim amplifier whose second stage runs at its mirror's density (pump bench by
hand on ca07e8c). Its devices were later made four times longer and wider (4977466), which cut the
replica's error over 8 mismatch seeds from 97 to 18 mV.

## Pump: the UP current rose 5 % during UP-only pulses
What failed: in the first replica-fed pump the UP source gave 5 % more current while UP alone
was on.
Cause: the dump buffer shared vbpf, the UP source's gate bias, and the dump's swings reached it.
Fix: the amplifiers take a bias of their own (vbpa), and 6 pF on vbpf and on the trim diode hold
the gates against the kick of the source node through the UP device's Cgd (4d2e24f).

## Pump: the dump without a capacitor, and doubled switches
What failed: with no capacitance on the dump the reset overlap left -4 fC a cycle, and switches of
twice the width left -12.9 fC.
Cause: the phase detector's skew kicks an unloaded dump, and wider switches upset the tuned edge
timing of the make-before-break drivers.
Fix: 1 pF on the dump, and the switches kept at their earlier sizes (ca07e8c).

## Pump: static phase error of -11 ps at ff
What failed: the replica-fed pump read -11.0 and -9.0 ps of locked phase error at ff at 0.35 and
0.6 V.
Cause: the source node kicked vbpf through the UP source's Cgd, and the NMOS dummy on the vctrl
side, 5 um wide, took back more charge than its switch injects.
Fix: the 6 pF gate capacitors above and a 3.5 um dummy, giving -1.7, -3.8 and -4.9 ps at ff
(4d2e24f, 90-cycle lock runs by hand).

## Pump bench: a 40 ps time step biased the static error
What failed: lock runs at a 40 ps largest step read the static phase error up to 3 ps low
(tt, 0.35 V: -2.31 ps against -5.30 ps at 20 ps).
Cause: the edge charge of the switches is under-resolved at 40 ps.
Fix: every lock run at 20 ps again (ffd921a).

## Pump: the step's charge ratio drifts between cycles 1-3 and 13-15
What failed: the pump bench's step run delivers 0.78-0.90 of Icp times the error in cycles 1-3
and 0.51-0.65 in cycles 13-15, 19-37 % apart against 5 % (by hand on 4977466).
Cause: mostly the run's 20 ps time step, which barely resolves the detector's and pump's edges.
The same netlist at tt differs -28.6 % at 20 ps, +1.6 % at 10 ps and -0.6 % at 5 ps (by hand on
e1185a5). A larger dump or Miller capacitor had been tried first and did not help.
Fix: the step run goes at a 10 ps step (8e8a8df): -1.8 % at tt and +4.1 % at ff_hot. At ss
(+13.3 %) and ff (+5.9 %) it still misses (pump_step_ratio on signoff/pending). At ss the switch
legs agree within 1.7 % at a 5 ps step while the port does not, which points at the pump's own
capacitance on vctrl.

## Bias: the varactor buffer 100 mV low, then 50 mV high
What failed: the first flipped-voltage follower for vvar sat 100 mV low, and its second version
50 mV high.
Cause: the level shifter's current came out of the replica leg through unmatched mirrors, and then
a 12 uA replica current loaded its copy of the ladder.
Fix: a matched 3 uA path, the replica at 3 uA and its divider at twice the ladder's current
(7ea8b10, designer decks by hand).

## Bias: the varactor buffer's noise
What failed: the buffered vvar added 0.115 ps of jitter at tt (51 nV/rtHz at 1 MHz).
Cause: the reference chain's 3 uA devices and vbn reach the follower's gates unfiltered.
Fix: RC filters of about 100 kOhm with 4 pF and 2 pF on the follower's gate and on its current
sink's gate (7d4820d), 0.070 ps in the model bench by hand.

## Varactor feed: 15 kOhm keeps the doublet under 36 MHz
What failed: with vvar buffered, the feed's pole stayed at 32.0 MHz at tt and 26.9 MHz at ss,
under five times the largest crossing.
Cause: the gate's own 15 kOhm with its 270 fF coupling sets the corner once vvar is stiff.
Fix: 10 kOhm feeds (8aab231): 47.5 MHz at tt and 39.8 MHz at ss (model bench by hand on
4d2e24f with the change). The ss pole is still under five times the present 8.11 MHz crossing.

## Model bench: the capacitance ramp with three points
What failed: a cut of the model bench stopped with only three capacitance points.
Cause: its ramp tail ran from 0.35 to 0.90 V, faster than the read points it needs.
Fix: the ramp keeps 0.6 V in 3 ns as before (08f36c2).

## Loop bench: the lock window held the whole step
What failed: a step run that settled after 32 cycles read unlocked (spread 58.7 ps).
Cause: the 32-cycle lock window then covered the whole step from its first edge.
Fix: the first settling test comes after 40 cycles (a009117).

## Loop bench: ngspice's settling test failed a settled run
What failed: a settled run failed its cross-check of ngspice's own settling test against the
waveform (0.300 against 0.180 ps).
Cause: the run's own measures resolve only about 0.1 ps.
Fix: settled is judged by the waveform's span alone (b15cca9).

## Loop: the phase detector's skew
What failed: with the replica-fed pump the transistor loop settles with the divided clock 19 ps
before the reference at tt, where the pump bench reads at most 5.7 ps.
Cause: the divided clock reaches the detector with a 52 ps edge (20-80 %) from div32's 1u/2u output
inverter, against the reference's 30 ps, so DN fires about 16 ps late (UP less DN width = error +
14.1 ps at lock). A designer deck of the detector and pump with div32's last two stages (by hand on
725971a) reproduces the loop within 0.1 ps: 11.3 ps of it is the edge rate, 7.2 ps the driver, 0.5
ps refdiv4's load on ref_clk, and the detector's own halves 0.04 ps. The pump bench drives both
inputs alike, so it cannot see this.
Fix: div32 drives div_clk through a tapered inverter pair (1.5u/3u, then 3u/6u) after its last
stage (ac072d3), so div_clk rises in 27 ps. The detector's skew bench (benches/blk_pfd_skew.py)
reads 0.86 ps at tt against 16.8 ps before, and the loop bench at tt settles 4.41 ps early with
the model within 6.9 % (by hand on ac072d3). Matched inverters before both inputs and a dummy load
on div_clk had been tried first and did not remove it. A pair of 1u/2u and 3u/6u reached a 30.6 ps
edge and still left 2.6 ps, because the second inverter's input edge shapes its output.

## Benches by hand: another worker's unfinished netlist in the tree
What failed: bench runs by hand in the shared working tree picked up netlists being edited
beside them, and their figures differed from the committed design's.
Cause: the benches read ip/ from the tree they run in.
Fix: runs that compare figures are made in an export or worktree of a named commit.

## Pump: the dump buffer's offset over mismatch
What failed: over 8 mismatch samples at tt dump - vctrl reached 6.86 mV against 1 mV (make
pump-mismatch on the netlist of e1185a5).
Cause: a small input pair and a 2 um2 mirror in the dump buffer.
Fix: a 160 um2 input pair, 2 um folds on a long diode of their own and a 16 um2 mirror (8e8a8df)
bring it to 1.78 mV, still over 1 mV in three samples of eight (pump_mismatch on
signoff/pending). The pair, the mirror and the folds each give about 0.5 mV sigma, so an
auto-zeroed buffer is the next step. A 256 um2 pair reached 1.46 mV but put 591 fF on vctrl.

## Pump: the main and replica DN sources mismatched
What failed: the pump's current mismatch reached 3.74 % over 8 mismatch samples at tt.
Cause: the replica's DN source was 0.95 um2 at about 0.4 V of overdrive.
Fix: the main and replica DN sources are 2 um long (152 and 38 um2) on a long diode of their
own (8e8a8df): 1.19 %.

## Pump: the dump buffer's tail starved at ff_hot
What failed: in one larger buffer the cascode branch carried only 10 uA at ff_hot.
Cause: the 0.5 um PMOS feeding the tail's diode had about 1 V across it and ran high.
Fix: the tail's reference comes from the long fold diode (8e8a8df).

## Pump: the trim loop crossed above 0.3 MHz
What failed: lowering the cascode bias that the buffer shares with the sources raised the trim
loop's crossing to 0.34-0.50 MHz.
Cause: the shared bias also sets the trim amplifier's load.
Fix: the buffer has a cascode bias of its own (vbpd, 8e8a8df): 0.16-0.27 MHz.

## Monitor bench: the ladder's tail after each code change
What failed: a settle schedule that gives the low bits ln(4 x 2^bit) time constants turned codes
by one at ss (80/83 against 81/83 with 3.0 ns for bits 3 to 0).
Cause: every code change, one code or thirty-two, leaves a tail of about 0.3 mV on the ladder's
output that decays over about 2 ns at ss, and more over mismatch, so the low bits cannot settle
much faster than the high ones.
Fix: a schedule by bit with a 3.5 ns floor (f264850): under half a code of margin at ss and in
mismatch samples 2 and 4, by hand on e1185a5.

## Lock bench: a coarser time step for the ten transistor cycles
What failed: at 35 time steps an oscillator cycle instead of 50 the tt run took 16.8k points
against 20.4k but no less CPU (606 against 630 s), and the held ring read 6.38517 GHz with
-0.98 MHz of drift against 6.38707 GHz and +0.14 MHz.
Cause: the step control, not the cap, sets most steps in that run.
Fix: undone (1ba0b9b); the ten cycles keep the loop bench's step.

## Model bench: the pump run without a locked cycle between its long pulses
What failed: with the pump run cut to 14 cycles the reader found no rising edge of v(dn) in
cycle 13 (the tt run of 9ce07eb).
Cause: with no locked cycle between the late and the early long pulse, div's edges overlapped,
its PWL went backwards in time and the early pulse was lost.
Fix: the run keeps all sixteen cycles (4f48fee), and a test checks that div's edges stay in
order. One locked cycle between them (f7bfe2f) moved the fitted mismatch by 2.6 %.

## Model bench: the sweep at vmid read early
What failed: reading the sweep at vmid 0.8 ns earlier moved bw_min at tt from 5.69 to 5.38 MHz
(the tt run of 9ce07eb).
Cause: band 6 moved 51 ppm, and at 199 MHz the search's fine count for band 6 sits on its
threshold, so the search picked another set of bands.
Fix: the sweep at vmid keeps the lock bench's settle and slots (9ddea66); only the sweeps at the
other control voltages read early.

## Osc bench: a stop at a time moved the readings
What failed: ending each osc transient with `stop when time > ...` once its cycles were read moved
band 0 at tt from 5.92405 to 5.92232 GHz (-0.03 %).
Cause: a stop at a time places a breakpoint in the run, and the short steps after it move the
time grid under the crossings that are read.
Fix: both stops of a control voltage count time points (`stop after`), which leaves the steps as
they were. The points left are counted at the mean step of the last 100 with 5 % to spare,
because counting them at the 4 ps cap ended bands 2 to 7 at tt before their last crossing.

## Osc bench: readings at the top of the window move with the operating point
What failed: finding the operating point by source stepping instead of gmin stepping (2 uV apart)
moved single points at 0.85 V by up to 0.04 % at ff and kvco_min at tt by 0.9 %.
Cause: 2.8 ns after ring_en these points still carry some start-up residue (vpp 1.235 against
1.252 V at ff, band 0), so their reading depends slightly on where the start began.
Fix: none needed for the rows: range, overlap and sizing move by at most 0.0002 % and 0.02 points.
At ss, band 0 at 0.35 V is still rising by about 0.1 % a half nanosecond at its 8.6 ns read (CI run
of ea02dca's waveforms), so f_low at ss reads a little low, with range_low's 3 % of margin. It is
listed as osc_ss_settle.

## Model bench: KLU on the noise decks
What failed: with `.options klu` the feed, pump-noise and cell-noise decks stop with "Noise
simulation is not (yet) supported with 'option KLU'".
Cause: ngspice 45 runs its noise analysis with the default sparse solver only. On the transient
decks device evaluation takes about 90 % of the CPU, so KLU gains nothing there either.
Fix: the model bench keeps the default solver on every deck. The monitor deck, where the solver's
share is larger, runs 14 % faster with KLU and takes it.

## Loop bench: the hold run before the stepped run
What failed: CI's longest chain was the loop bench's 30 ns hold run followed by the stepped run,
which simulated the same held start again from t = 0 (about 270 CPU-s twice).
Cause: the reference's frequency and phase were computed in Python from the hold run and written
into a second deck.
Fix: one transient. It pauses before the release, measures the held ring in the control language,
alters the reference and cp_hold sources, and resumes into the settling pieces, as the lock bench's
ten transistor cycles already did.

## Logic: a bias wait over 256 cycles wrapped the sequencer's timer
What failed: the sequencer loaded every wait into an 8-bit timer, so a BIAS_WAIT of 286 loaded 29
and the ring started after 30 clk_q cycles, with no error.
Cause: the timer's width was fixed while its waits are parameters. The model also kept its own
copy of the sequencer's constants (a settle of 40 against SETTLE 96) and started its lock windows
after the settle, where lock_det counts from the closing.
Fix: the timer is sized from the longest wait, and a wait below one stops elaboration. The model
reads pll_logic's parameters and counts its lock windows as lock_det does (tests/test_seq_waits.py,
tests/test_model_lock.py).

## Bias: the vvar follower's loop and the replica's source
What failed: the bias bench (schematic, with vvar's route and the sixteen gate feeds) read 29-39
degrees of margin in the follower's own loop at tt, ss, ff and ss_cold (design review D17). The
replica ran at 1.49-4.26 uA, since its PMOS source was in triode at every corner (design review D20).
Cause: the feeds' 5.6 pF and the 1 pF on vvar formed a second pole near the one at fx. xmp3 shared
the master's 0.2 V overdrive but had only 0.1-0.2 V above vr1.
Fix: 300 Ohm of rppd in series with the capacitor on vvar. 1 pF reached only 57.5 degrees at ff
with any R from 300 to 750 Ohm, so the capacitor is 2 pF (66.2 degrees at ff). xmp3 mirrors a
weak-inversion diode fed from the master loop, and the replica has the varactor's 0.5 um length.
The replica now runs at 4.1-6.0 uA, and vvar at tt is within 0.1 mV of the previous revision.

## Bias: xf2 in triode at the slow corners, vvar at ff_hot
What failed: with xf2 twice as wide, vdd - vvar is still 21.6 mV (ss) and 44.7 mV (ss_cold) below
xf2's saturation voltage. At ff_hot vvar's impedance peaks at 299 Ohm at 1.6 MHz, and a 50 uA
load step moves vvar 11.9 mV without recovery (bias bench, schematic).
Cause: vvar = vq + Vth sits within 0.08-0.16 V of vdd at the slow corners. At ff_hot the follower
carries vvar 43 mV above vr1, and xf2 is nearly off, so the loop gain falls to 18.
Fix: not found yet. The entry on the pending list gives the figures.

## Logic: count dither before lock with the trim's wait
What failed: with the trim-ready gate and the model's 1 µs trim wait after the closing,
count_dither_holds_lock did not lock within 2500 reference cycles. A window trip stepped the band
from 7 to 6 and back, and vctrl ran to 1.03 V (`make bist`, seed 11).
Cause: the case's 0.3 ns of edge jitter puts a large cycle-to-cycle ripple on the model's vctrl,
which the window comparators read every cycle. The trim's wait leaves about 200 more cycles
between the end of the settling time and the end of the first lock window, and a trip there is
correct behaviour before lock.
Fix: the case applies the jitter once the loop is locked, which is what it checks. Lock
declaration is covered by the other lock cases.

## Logic: lock from reset beyond the stretch row
What failed: with BIAS_WAIT at 1.5 µs and the trim's stated 1 µs after the closing, the model's
lock from reset at tt is 10.94 µs at worst (195 MHz) against 10 µs (`python -m model.lock` by
hand, typical tuning), and the logic bench sees 10.78 to 11.27 µs.
Cause: both waits add to the search, the fine count and the first lock window, which together
take about 8 µs.
Fix: none yet. The row stays printed as not met and is listed on the pending list.
## Power-on: the trim and vvar settle after the logic's waits
What failed: the power-on bench (schematic, commit c0dda84) finds the pump matched within 0.5 %
only 14.4-68.9 us after the supply ramp (ff_hot to ss_cold) and 5.8-13.7 us after a step of vctrl
from vmid to a window edge, while the logic declares lock 2.66 us after a closing. At ss, vvar
comes within 10 mV at 3.43 us, 0.07 us after the band search's fine count has started.
Cause: the trim amplifier's first-stage tail of 0.05-0.2 uA slews vtr through its 8 pF Miller
capacitor at 5-25 mV/us (design review D18), and the sequencer's bias wait is 8 clk_q cycles.
Nothing in the logic sees the pump's match (design review E8).
Fix: a degenerated first-stage tail of 1-2 uA for the trim (design review E7), a trim-ready bit
that gates the lock window (design review E8) and BIAS_WAIT set from the measured vvar settling
at the slowest corner. Until these land, power_on_vvar and power_on_trim are listed on the
pending list.
## Pump: a 130 kOhm degeneration doubled the trim loop's crossing

The trim amplifier's first stage was given a 1.5 uA split tail with 130 kOhm a side, as design review E7 proposed. The trim run (pump bench's trim deck, schematic, tt) crossed at 0.24-0.56 MHz against 0.09-0.22 MHz before, because the pair's own gm at 0.75 uA is about 20 uS.
Fix: 350 kOhm a side (xtr, 700 kOhm between the split tails), which puts the crossing at 0.13-0.28 MHz at tt with 86 degrees of margin.

## Pump: a wider trim tail moved the replica's midpoint by 2 mV

Tails of 9u/4u carried 1.4-1.8 uA each, more than the 2 uA folds could take with cascode current left, and the replica's midpoint sat 1.9 mV below vctrl at 0.35 V at tt (2.6 mV at ff_hot, 0.155 % mismatch).
Fix: 4.5u/4u tails of 0.5-0.8 uA, so the folds keep their cascode current (mismatch within 0.08 % at every locked corner).

## Trim detector: the pair's skew had the opposite sign

The first trim_det drew the narrow device on the output side and tripped about 8 mV on the wrong side of balance, so both outputs overlapped. The mirror's own offset is about -4 mV.
Fix: the diode side is the narrow one (6.7u against 8u), giving +6 mV at vctrl 0.35 and 0.6 V at tt. At vctrl 0.85 V the tail runs about 4 times its current and the threshold falls to under 1 mV, which is still open.

## Trim detector: no trip at vctrl 0.85 V at ss and ff_hot

The block bench (benches/blk_trim_det.py, schematic) trips at +6.4 to +8.3 mV with 1.2-1.5 mV of hysteresis at ss and at 1.1-3.0 mV with 0.4-0.8 mV at ff_hot for vctrl 0.35 and 0.6 V, but at 0.85 V neither output toggles over vrep = vctrl +/- 30 mV at ss or ff_hot. The tails hang on vbn alone and run 2-4 times their current at the high common mode, so the skew no longer sets the threshold and the PMOS loads leave the outputs stuck.
Fix (not yet made): cascoded or degenerated tails of a fixed 1 uA, and a threshold set by a current imbalance rather than a width skew, so it tracks kT/q less.

## Pump: the trim's slew short of 100 mV/us at ss

With the trim loop open (the trim deck's break, vtr held for xtc) and vctrl stepped from 0.6 V, vtr moves at 73 mV/us at tt, 54 at ss, 98 at ff and 81 at ff_hot for a 0.3 V step, and 93-97 at tt and 70-72 at ss for a 0.4 V step (schematic, by hand). The 350 kOhm a side that keeps the crossing also means the pair needs about 0.5 V of input to steer its whole tail into xct, so the slew seen in operation stays under I/C.
Fix (not yet made): a larger tail with the degeneration scaled down in proportion keeps gm and raises the steered current, at the cost of the folds' headroom, or a smaller Miller capacitor with the second stage's gain cut to hold the crossing.
## Osc bench: the counted stop fell past the stop time
What failed: with the window's top at 0.8925 V (ff, 1.26 V) band 4 read its three cycles, but its
second transient reached the stop time before its counted stop, so ngspice gave 3 of 4 stops and
the bench failed.
Cause: the stop time left (n_cyc + 2) cycles at 5.8 GHz after the read's start, while the counted
stop lies up to about n_cyc + 2.2 periods of the ring there, plus 5 % of points to spare, so a
band near 6 GHz can need more room.
Fix: a run that ends on its counted stop gets two more cycles of stop time. The stop time adds no
breakpoint before the read, so the time points up to the stop are unchanged.

## Divide-by-2: running free below 6.25 GHz at ff_hot
What failed: at ff_hot, driven through the 0 degree tap buffer by the ring's tap swing (0.38 V a
side), div32 counted 24.1 to 28.0 input periods a div_clk period at 5.5 to 6.0 GHz, so a 195 MHz
reference could end the band search in a calibration failure. No bench had driven the divider at
the bottom of the ring's range at ff_hot.
Cause: 30 fF coupling caps against about 25 fF of clock gates and wiring left the clock gates
about 70 mV a side. The tail-less latches were pulled rather than switched, ran free near 3.5 GHz
and followed the input only near twice that.
Fix: 150 fF coupling caps (10 um a side), which give the gates about 110 mV a side at ff_hot.
Those alone left ss_bcs (ss devices, 125 C, bcs passives) running free at 5.75 GHz, 6 % under the
ring's lowest band there (6.12 GHz), so the clock devices also doubled in width at the same
current (8 um each, the replica 2 um). Their lower overdrive lets the same swing nearly turn each
one off. The divider bench (row divider_ratio) now counts 32 at every point from 5.5 to 7.5 GHz,
and the port grew to 30.8 fF, so div_dummy grew from 6.8 to 15.6 um a side.
