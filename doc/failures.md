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
unbalanced, 4 um pairs on 500 Ohm gave a hold gain of 0.94 and 29 mV of swing, and at ss_hot 8 um
pairs failed from 4.5 to 5.5 GHz.
Cause: a noiseless simulator never leaves the balanced point; too little latch gain in the
headroom, with the PMOS mirror of the clock bias out of saturation (125 uA instead of 200).
Fix: a 100 kOhm rppd from one master output to vss (about 2 % imbalance, the start-up seed);
16 um pairs, 630 Ohm loads, a 16 um PMOS mirror and clock devices at four times the replica
(benches/blk_div.py: divides 4.0 to 8.5 GHz at tt and ff_cold, 4.0 to 8.0 GHz at ss_hot).

## cml2cmos too slow at ss_hot
What failed: the first converter gave 11 % duty at ss_hot and drifted in DC; with a self-biased
inverter front end the chain stopped at 7.1 GHz at ss_hot.
Cause: a self-biased 1u/2.5u inverter has unity gain at 3.75 GHz at ss_hot, and the 52 kOhm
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
inversion gave a DIBL offset (the dump node 10 to 29 mV off vctrl); at ss_hot and 0.85 V the trim
gate was out of the op-amp's output range (-2.6 % mismatch).
Cause: switch resistance against headroom; short-channel loads; an output range that follows vctrl.
Fix: 10u (DN) and 30u (UP) switches; 1u/2u op-amp loads; the trim driven through an NMOS into a
PMOS mirror diode with the op-amp's inputs swapped (benches/blk_cp.py: mismatch at most 0.18 % at
tt over 0.35-0.85 V with the edge charge removed, 0.43 % at ff_cold).

## PFD complement skew and gate-drive skew
What failed: the pump read a zero phase error as -4.4 fC a cycle (-12 ps), and then the net charge
at zero error moved with the skew of the gates driving the switches.
Cause: the kit flip-flop's Q_N comes about 10 ps after Q; the NAND and NOR gate drivers differ.
Fix: both complements are taken from Q (an inverter and an always-on transmission gate); the NOR's
PMOS set to 7.8u for zero net charge at tt, vctrl 0.6 V. Still open: the net charge moves with
vctrl and corner (-7 / 0 / +13 ps at 0.35 / 0.6 / 0.85 V at tt, up to +16 ps at ss_hot,
benches/blk_pfd.py), against the 10 ps static phase error row (pending).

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

## Start-up margin of 2 at ss_hot not reached at L = 0.26 um
What failed: the plan's start-up margin of 2 at ss_hot (Q about 7.4).
Cause: the pair's gain per capacitance at ss_hot (about 15 mS/pF) would need the pair to be about
73 % of a section's capacitance at twice the minimum length.
Fix: not yet; the margin is about 1.6 from the tables. A minimum-length NMOS would about double it,
against the flicker reason for twice the minimum length. Open.

## Ring dead at ss_hot
What failed: at ss_hot band 0 swung 5 mV.
Cause: a 40 um head switch starved the cells and the 24 um PMOS was too weak.
Fix: PMOS 48 um and a 120 um head switch; the added capacitance shortened the line from 3.3 to
2.25 mm (Z_diff about 21 Ohm instead of 30), and the ring's power rose.

## Kick too slow, and a single kick has no direction
What failed: a one-shot of kit gates could not make a 40 ps kick or 10 ps enable steps; a kick at
one point launched equal forward and backward waves.
Cause: a kit inverter takes about 26 ps; a point kick is symmetric.
Fix: an RC line for the enables (10 to 28 ps steps at tt) and an RC differentiator for the kick,
and each cell kicks itself as its enable arrives, so the kick travels forward. Still open: at tt
bands 0 to 3 and at ff_cold bands 0 to 6 start backward at some control voltages (osc bench,
direction = 0 at every corner in the last runs; the range figures hold in either direction).

## ff_cold top band short
What failed: the first cut reached only 6.563 GHz at ff_cold, against 6.56 with no margin.
Cause: the bench runs 2 to 4 % below the sizing prediction at ff_cold.
Fix: line shortened from 2.39 to 2.25 mm.

## The varactors' source/drain is more than all of C2
What failed: the loop plan counts 0.70 pF on vctrl in all, of which the filter gave 0.55 pF.
Cause: the sixteen analog varactors put 0.73 to 0.97 pF of source/drain capacitance on vctrl at
tt (benches/osc.py, vctrl capacitance run, band 8).
Fix: lpf adds no C2 of its own; the pole moves from 19 MHz to 10 to 13 MHz. The phase margin with
that pole is the model bench's to show (pending).

## Whole transistor loop settled 161 ps off the reference (first step taken, still open)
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
Next: a loop run that saves vbn, the pump's dump and trim nodes and the switch currents; a
filtered copy of vbn for the pump; a trim op-amp that recovers within a few reference cycles.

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
