Design review
=============

The plan was reviewed before any circuit was drawn (R1 to R7), read again as cases by a second
review (cases 1 to 4), the first cut was reviewed after its loop landed (D1 to D8), and the
second landing and its revision were reviewed after that (D9 to D16, E1 to E6), and so were
the fourth landing and its third revision (D17 to D20, E7 to E11). A fault found later in
use is U1. Each finding is listed here with its failing case, its severity, the fix or the
reason there is none, and the test or run that answers it. A state of "open" means the run that answers the finding
does not yet show it met; the figure it shows is given.

Severity: *high* breaks a row of the specification or the part in use; *medium* eats a budget
or hides a fault from the benches; *low* costs margin or CI time.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and state
   * - R1
     - Eight identical cells give the forward and backward waves equal gain, so the 90 degree
       tap is 90 or 270 degrees at random and the monitor reads +5 ps as -5 ps.
     - high
     - ring_en fires the kick and the staged enables; two direction samplers; the logic
       restarts a backward ring with the alternate launch (ring_alt), four starts at most.
     - See D1 for the ring. The logic's share: cocotb tests backward_start_restarts_ring and
       backward_four_times_is_a_fault (bist bench).
   * - R2
     - The lower port of a plain Gilbert cell reaches the output about 3 ps later, so an
       imposed 5 ps reads 2 or 8 ps in every sample.
     - high
     - The symmetric XOR: two half-current cores on shared loads, ports swapped.
     - Monitor bench, 5 ps on the 90 and then on the 0 degree path, read by the SAR as the
       logic steps it: see the README's table for monitor_accuracy and
       monitor_accuracy_mismatch (30 samples at tt). The comparator's offset and the XOR's
       own offset are removed by the chop in the XOR's lower pairs (doc/failures.md). The
       planted fault xor_ports_unswapped (the second core wired like the first) is a fault
       entry of the sign-off configuration; on a patched copy the bench read 12.6 ps at tt.
   * - R3
     - The plan's filter crosses at 3.67 MHz, 2.65 MHz at low Kvco and supply.
     - high
     - Icp 360 uA, R 12 kOhm, C1 26.5 pF, C2 0.70 pF in all, from the exact filter impedance.
     - Model bench at tt, ss and ff (README's table): bandwidth_low and jitter met;
       bandwidth_high and phase_margin open. With the pump's gain near lock now 0.8-0.97 of
       its current, one pump current spreads the crossing 3.05-7.25 MHz over the corners; the
       model meets every row with the current set from the band code, the next design change
       (signoff/pending).
   * - R4
     - One count over 128 cycles is 50 MHz against 64 MHz band steps, so a miscount leaves the
       loop a band low at its rail while it reads locked.
     - high
     - A fifth step over 512 cycles, the vctrl window comparator, lock only with vctrl in its
       window, loss of lock on two window trips.
     - cocotb tests target_between_bands, count_dither_holds_lock,
       vctrl_forced_out_of_window, window_trip_after_settling_steps_band and lock from reset
       at 195, 200 and 205 MHz (bist bench, all pass).
   * - R5
     - The PFD's reset overlap is the kit flip-flops' clear time plus the gates, about 0.5 ns,
       so 2 % pump mismatch gives 13 to 17 ps of static phase error.
     - high
     - Overlap budgeted from Liberty, pump mismatch at most 0.5 %, a short added reset delay.
     - Pump bench at tt, ss and ff, 0.35, 0.6 and 0.85 V (README's table): static_phase_error
       met after the switch drivers were matched and the dump kept on ground; overlap 0.45 /
       0.64 / 0.33 ns at tt / ss / ff (benches/blk_pfd.py).
   * - R6
     - With the gates on the line the analog varactor stops tuning above vctrl 0.7 V.
     - high
     - Gates AC-coupled and biased at vvar = vmid + Vth from a replica in the bias block.
     - Osc bench, every band at the window's ends and middle; the model uses the measured
       curves.
   * - R7
     - The ladder's dispersion and the series R pull the top band short of 6.56 GHz.
     - medium
     - Both factors in the sizing script; the band plan re-centred with 2 % margins.
     - Osc bench: range_low, range_high and sizing_prediction at every corner. At the
       crossing ss_cold (doc/crossings.md) band 0 reaches down to 6.290 GHz only, above the
       6.24 GHz limit (listed as crossing_ss_cold_range_low).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - case
     - failing case
     - severity
     - fix
     - test or run, and state
   * - 1
     - Band overlap measured over a wider control range than the loop may use.
     - medium
     - The osc bench takes the range, the overlap and Kvco over the window 0.35 to 0.85 V.
     - Osc bench, band_overlap at every corner.
   * - 2
     - Normal pull-in after closing trips the vctrl window and changes a correct band.
     - high
     - The logic ignores vwin for 96 clk_q cycles after each closing, set from a sweep of 32
       closing phases on the plant.
     - cocotb test pullin_outside_window_keeps_band; tests/test_plant.py checks the
       settling time against the plant.
   * - 3
     - Lock stays high when the reference stops.
     - high
     - A watchdog in the div_clk domain clears lock and sets lol.
     - cocotb test reference_stop_clears_lock.
   * - 4
     - Nothing says what happens if the ring still runs backward after the last restart.
     - medium
     - After the fourth backward start lock stays low and the direction fault bit is set.
     - cocotb test backward_four_times_is_a_fault.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and state
   * - D1
     - The launch does not set the direction: bands 0 to 3 at tt and 0 to 6 at ff start
       backward at some control voltages.
     - high
     - A launch that favours the forward wave with margin, and an alternate launch for the
       restart.
     - Fixed: every head switch turns on at once, then each cell gets its own kick in equal
       steps near T/16, and ring_alt lengthens the steps for a restart. The osc bench reads
       direction 1 at tt, ss and ff (every point forward); the taps bench reads 1 at every
       corner and in 30 samples at tt; benches/direction.py margin ran 24 starts a corner
       (launch R and C at 0.7 and 1.3, the alternate launch, a cold start, bands 0 and 15 at
       0.35 and 0.85 V), all forward; benches/direction.py samplers forces each wave with bench
       kicks and reads dir 1 / dir_n 0 forward and 0 / 1 backward at every corner (designer
       runs, schematic). Open: the kick steps track the passives' corner rather than the wave's
       speed (+38 % at ss band 15, -29 % at ff band 0), inside the margin run's range; at the
       crossing ss_cold the steps are 1.35 times the section delay and band 0 beats between the
       two waves for 27 ns before it runs forward (listed).
   * - D2
     - Kvco over the window spreads 147 to 374 MHz/V, so the loop crosses at 2.85 to 7.3 MHz.
     - high
     - Judge over the bands and control voltages the loop uses; if the spread stays above about
       2:1, set the pump current from the band code or linearise the varactor.
     - Fixed in the model: the used points are the band the logic's search picks (or its
       neighbour after a window trip) at the voltage where it locks, 0.51-0.76 V at tt, not
       the whole window. Open: the spread still exceeds 2:1 over the corners (see R3), and
       the pump current set from the band code is the remedy the model supports.
   * - D3
     - The replica op-amp's loads starve its tails, so up and down differ by 3.5 to 6.6 %.
     - high
     - Op-amp loads sized for the tails.
     - Fixed: pump bench mismatch_pct at most 0.161 % over 0.35-0.85 V at every corner
       (schematic). At the crossing ff_hot the old pump read 5.2 % at 0.85 V (listed).
   * - D4
     - The trim loop has 15 to 32 degrees of phase margin.
     - high
     - A degenerated trim device, a small dump capacitor and a zero in the op-amp's
       compensation.
     - Fixed: pump bench trim_pm_min_deg at least 70.8 degrees at every corner over vctrl
       0.35, 0.6 and 0.85 V (row pump_trim_margin). The trim loop crosses at 3.7-9.7 MHz, so
       the dump stays on ground: coupled to vctrl it handed each error's charge to the trim
       loop and the closed loop rang (doc/failures.md); the pump bench prints the gain near
       lock from a stepped run (0.69-0.82 of Icp in the first cycle).
   * - D5
     - The varactor gate feed puts a doublet at 1.6 to 2 MHz, under the crossover.
     - medium
     - A smaller feed, its noise carried by the model.
     - Fixed: the feed is 15 kOhm with a 270 fF coupling cap (sizing script: zero 35-44 MHz,
       pole 29-41 MHz over corners, -0.5 % of Kvco and -1.6 degrees at 6 MHz; the gate bias
       settles in about 4 ns). The model bench measures Kvco static and with vctrl stepped and
       the feed's pole by an AC run, and carries the doublet in the loop gain; the loop bench
       compares the model with the transistors on the phase step (model_agreement). The
       model bench's AC run puts the feed's corner at 0.58-0.96 MHz, not 29-41 MHz, because
       the gates return to vvar, a high-impedance replica node; the dip in gain is 4-11 % and
       the model carries it through the stepped Kvco. D10 buffers vvar and the feeds are now
       10 kOhm, which puts the corner at 39.8-56.1 MHz (see D10).
   * - D6
     - 37.0 mW at tt with every block on and no logic.
     - high
     - Raise the line's impedance, trim the buffers and the divider.
     - Ring on a 33 Ohm line (10.1-12.7 mW at tt), tap buffers at 1.6 mA (7.6 mW), the
       divider at 2.0 mW, the monitor at 0.94 mW. Loop bench power_analog (README's table);
       the goal total_power_mw waits for the logic's flow.
   * - D7
     - The loop bench starts off frequency from a floating vctrl and a reference without source
       impedance.
     - medium
     - The loop is held (cp_hold) through the ring's start, the reference runs at the held
       band's own frequency over N with a 200 Ohm source and 50 ps edges, and is released
       with a 50 ps phase step; every bench is biased by the bias block.
     - Loop bench at tt (README's table): loop_lock met; loop_phase_error and
       model_agreement open. The lock bench starts its ten transistor cycles the same way at
       every corner (lock_corners). The same bench on the first-cut blocks read -7.4 ps (run
       by hand at commit ff44cfd).
   * - D8
     - The osc bench alone takes 46 to 53 CPU-minutes a corner.
     - low
     - The osc bench in CI takes only the points its rows need; make osc-sweep runs the full
       sweep and records it.
     - The osc bench takes 8 to 12 CPU-minutes a corner. make signoff starts every run at once
       with the loop and lock benches at normal priority and every other bench at the lowest, the
       loop's transient runs on KLU (24 minutes), and a monitor run takes about 70 CPU-seconds.
       The CI run of commit fcf62da, with the drawn divider's own configuration beside the whole
       IP's, took 40.3 minutes on 8 cores (README).

Review of the second landing
----------------------------

The landed logic, model, corners and drawn divider were run on a clean clone and read again
(D9 to D14), a second reading broke the revision that answers them (E1 to E6), and runs at points
no bench covered found D15 and D16. Rows marked open are answered by the design steps named in
the fix column; until then their rows stay on signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and state
   * - D9
     - The pump's dump and trim loop act as a hidden integrator inside the loop: after a 21.9 ps
       step the pump still delivers charge in cycles 11 to 14, and the trim loop crosses at
       1.6 to 6.8 MHz, inside the PLL's crossover. The model holds one scalar per vctrl.
     - high
     - A replica-fed pump: the dump follows vctrl through a unity-gain buffer crossing at least
       ten times above the loop, and an always-on replica branch trimmed by a slow op-amp
       (crossing at most 0.3 MHz) sets the match.
     - Partly fixed (ip/cp.sp of 4977466): the dump follows vctrl through a two-stage buffer
       (folded-cascode NMOS pair, then a 400 uA common-source stage, 1 pF on the dump) crossing
       at 72-291 MHz over the corners, and a quarter-scale replica with a two-stage trim
       amplifier crossing at 0.11-0.29 MHz with 75-81 degrees sets the match. The pump bench's
       step run shows no integrator's tail. Its charge ratios of cycles 1-3 and 13-15 differed
       by 19-37 % at a 20 ps time step, which proved to be the step's own error (+1.6 % at 10
       ps and -0.6 % at 5 ps on the same netlist, by hand on e1185a5); at 10 ps with the larger
       dump buffer of 8e8a8df they differ -1.8 % at tt and +4.1 % at ff_hot but +5.9 % at ff
       and +13.3 % at ss (pump_step_ratio on signoff/pending). CI takes the step run at tt
       (make pump-step at the other corners). The transistor loop's remaining offset was the
       divided clock's slow edge into the phase detector (16.8 ps of skew): div32 now drives
       div_clk through a tapered pair (ac072d3, 0.86 ps of skew in benches/blk_pfd_skew.py),
       and the loop bench at tt settles 4.41 ps early with the model within 6.9 % (by hand on
       ac072d3), and 3.31 ps early within 6.0 % with the larger dump buffer (by hand on
       76157d8), so loop_phase_error and model_agreement are met.
   * - D10
     - vvar is a replica node of about 25 kOhm shared by sixteen gate feeds, so the feed's
       corner sits at 0.58 to 0.96 MHz, and vvar follows vmid through the ring's start.
     - high
     - Buffer vvar well below 300 Ohm up to 50 MHz from a reference the pump's hold does not
       disturb, with the buffer's noise in the model (see E6).
     - Fixed in ip/bias.sp (7ea8b10, 7d4820d) and ip/rtwo_cell.sp (8aab231): vvar is driven by
       a flipped-voltage follower of 100 uA (40 / 58 / 36 Ohm at 10 MHz at tt / ss / ff,
       designer decks by hand) from a divider of its own, so the hold's kick on vmid no longer
       reaches it, and the gate feeds are 10 kOhm. In the CI run of commit ea02dca the model
       bench puts the feed's pole and zero at 47.5 / 51.0 MHz at tt, 39.8 / 40.9 MHz at ss and
       56.1 / 60.4 MHz at ff, above five times the largest crossing (7.77 MHz at ss, 2.5 % of
       margin), and carries the buffer's noise (jitter_bias_ps, 0.054-0.074 ps). The margin
       grows once the crossing is brought into 3-6 MHz (bandwidth_high).
   * - D11
     - Kvco inside one band spreads 1.4 to 1.8 to 1 over the window, and the model judges only
       the voltage where the search lands.
     - high
     - Stepped-bias varactor sections for a flat Kvco, vctrl's wire load counted in C2, the
       filter sized again, and the loop-gain calibration of E1.
     - Open. The model bench's bandwidth and phase margin over every band the search can pick
       and every vctrl of the window answer it. bandwidth_high (7.25 MHz) and phase_margin
       (50.8 degrees) stay on signoff/pending.
   * - D12
     - A die that warms after lock walks vctrl out of its window, the logic drops lock and
       searches again from band 8, and at ss devices and -40 C band 0 reaches only 6.290 GHz.
     - high
     - A band plan moved down to cover ss_cold (E3), tracking without an abrupt band step while
       locked (E4), and the full search only on a count error.
     - Open. The range rows at ff_hot now run in CI (osc bench); the temperature ramp cases in
       the model and the cocotb bench, and the osc bench at ss_cold, answer the rest
       (crossing_ss_cold_range_low is listed).
   * - D13
     - At ff devices, 125 C and 1.14 V the pump runs out of trim: mismatch up to 4.3 % at 0.85 V
       and a trim loop that never crosses unity.
     - high
     - Headroom for the UP source and its switch at vctrl 0.85 V and 1.14 V, in the pump of D9.
     - Fixed in the pump of D9 (ip/cp.sp of 4977466): the UP source is 300 um at 1.25 uA/um
       with its own bias, so it keeps its headroom at vctrl 0.85 V and 1.14 V. The pump bench
       by hand on 4977466 reads static phase error 5.70 / 1.85 / 4.36 / 1.65 ps and trim loop
       margin 77.2 / 76.7 / 80.5 / 75.1 degrees at tt / ss / ff / ff_hot (109.8 ps and no
       crossing at ff_hot before); static_phase_error and pump_trim_margin now gate at all four
       corners in CI. Over mismatch the DN sources are now long and on a diode of their own
       (8e8a8df): 1.19 % over 8 samples at tt against 3.74 % (make pump-mismatch,
       doc/pump_mismatch.md).
   * - D14
     - CI on a clean clone took 70.5 minutes and 507 CPU-minutes, and the drawn divider's bench,
       started at the lowest priority beside about 80 runs, timed out at every corner.
     - high
     - The whole run within 45 minutes and 300 CPU-minutes on 8 cores, no bench time-out under
       CI's load, each bench measuring only what its rows need.
     - Partly fixed: .ci/run prints its wall and CPU time, the divider's configuration runs
       first and alone, and every bench's own time-out is 120 minutes. The CI run of commit
       27377c7 (four corners and the logic's flow) passed with no time-out in 83 minutes and 548
       CPU-minutes. The benches were then cut to the points their rows need: 58 minutes and 415
       CPU-minutes in the CI run of 2946ce3. The monitor's SAR now settles by bit, the lock
       bench sweeps only the bands the logic's search reads, the pump's step run goes at tt
       alone, the divider's configuration and the Python tests run beside the whole IP's runs,
       and the loop bench, CI's longest chain, runs above the lock and pump benches: the CI run
       of ea02dca passed with no time-out in 49 minutes and 363 CPU-minutes, its CPU by bench in
       the README. The loop bench's hold run is now folded into its stepped run, and the
       monitor, osc, taps, model and lock decks were cut again (10 to 18 % by hand). The CI run
       of commit 833f757 passed with no time-out in 54 minutes and 393 CPU-minutes, because on
       its machine a deck runs about 0.75 times as fast with all eight cores busy as alone. The
       budget stays open (ci_cpu on signoff/pending, five attempts). The run is bound by its
       CPU, and the filter fault's rerun of the model bench (426 s) adds to it.
   * - D15
     - At ss_cold the ring started at the logic's own start point settles into a standing wave,
       and the direction check, which reads dir alone, takes it for forward.
     - high
     - Launch steps that follow the wave's section delay at every corner; a start accepted only
       with dir = 1 and dir_n = 0, with the monitor's coarse quadrature reading as a witness.
     - Open. The osc bench's direction row at the logic's start point at all five corners, and
       a cocotb case with dir = dir_n = 1 that must restart, answer it (listed as
       launch_corner_tracking and crossing_ss_cold_launch).
   * - D16
     - The model's crossing function uses a continuous loop with half a period of delay while
       its event loop behaves as impulse sampling, and the event loop ignores the divider's
       delay: 4 to 6 degrees of phase margin apart.
     - medium
     - Bandwidth and phase margin from the impulse-invariant sampled loop the model simulates,
       with the divider's delay in both.
     - Open. A model test that checks the crossing function against the event loop's step
       response within 1 degree answers it.

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and state
   * - E1
     - Kvco goes as the cube of frequency at a fixed varactor slope and its mean differs between
       corners, so a flat Kvco alone spans 1.93 to 1 inside one corner.
     - high
     - A loop-gain calibration by the logic: divided edges counted with vctrl parked at the
       window's two ends, and a pump current code set from them.
     - Open. The model's bandwidth over the window with the calibration's code, and cocotb
       cases of the calibration, answer it.
   * - E2
     - The dump buffer's offset carries dump minus vctrl into vctrl every cycle, about 1 to
       1.8 ps per mV.
     - high
     - dump minus vctrl within 1 mV at vctrl 0.35, 0.6 and 0.85 V at every corner and over
       mismatch, and a short make-before-break overlap.
     - Partly fixed, with the pump of D9: the pump bench prints dump_offset_mv at each locked
       point, 0.13-0.40 mV worst at the four corners (by hand on 8e8a8df). The larger dump
       buffer of 8e8a8df (a 160 um2 pair, long folds, a 16 um2 mirror) has 55-69 dB of DC gain
       and brings the offset over 8 mismatch samples at tt from 6.86 to 1.78 mV, still over 1
       mV in three of them (make pump-mismatch; pump_mismatch on signoff/pending). An
       auto-zeroed buffer is the next step.
   * - E3
     - Widening the 4-bit bank by 3.5 % leaves 13 to 17 % of band overlap.
     - high
     - Shift the plan down about 50 MHz and widen it by at most 1 to 1.5 %; the sizing script
       checks the 30 % overlap at all five corners.
     - Open. range_low, range_high and band_overlap at the four locked corners in CI, and at
       ss_cold by hand, answer it.
   * - E4
     - A band step while locked moves the output 0.9 to 1.13 % within a nanosecond and can trip
       the window again.
     - high
     - No abrupt band step while locked: a ramped tracking varactor or a slow second path.
     - Open. The model's and the cocotb bench's temperature ramp cases answer it.
   * - E5
     - At today's per-run costs the CPU floor with five corners is about 447 CPU-minutes.
     - medium
     - The pump rows at ff_hot but not ss_cold, a per-bench CPU table in the README, the runs
       cut to the points the rows need, and a total still over 300 CPU-minutes recorded as unmet.
     - Partly answered: the pump rows run at ff_hot and not ss_cold, .ci/run prints its CPU
       time, the README records it with the CPU by bench from CI's own logs, and the benches
       were cut to the points their rows need (363 CPU-minutes in the CI run of ea02dca against
       415 in that of 2946ce3, and 393 in that of 833f757 on a machine that runs each deck 30 to
       40 % slower under CI's load than alone). ci_cpu stays on signoff/pending, with its five
       attempts, while the total is over 300 CPU-minutes.
   * - E6
     - A follower at tens of uA is 1.5 to 2 kOhm, and even 300 Ohm leaves the doublet at 25 to
       30 MHz, because the sixteen feeds draw in phase.
     - high
     - A flipped-voltage follower or about 150 uA (under 100 Ohm), or smaller gate feeds
       weighed against their noise.
     - Fixed with D10: a flipped-voltage follower of 100 uA (under 60 Ohm to 50 MHz at every
       corner) and 10 kOhm gate feeds. In the CI run of commit 2946ce3 the feed's pole is 47.5,
       39.8 and 56.1 MHz at tt, ss and ff, above five times the largest crossing (39.8 MHz),
       at ss by only 0.2 %.

Review of the fourth landing
----------------------------

The replica-fed pump and the buffered vvar were run from a supply ramp and with a current step
into vvar, and the window's thresholds and the vvar reference were read from the netlists and
their operating points.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and state
   * - D17
     - A 50 uA step into vvar, with the sixteen gate feeds as their in-phase load (625 Ohm in
       series with 5.6 pF), dips 5.3 to 6.4 mV and rings at 0.7 to 1.2 GHz. The follower's own
       loop has 15 to 28 degrees of margin at tt, ss, ff and ss_cold.
     - high
     - A few hundred Ohm in series with xcv, sized at ff, with vvar's route to the feeds stated
       as a wire load.
     - Partly fixed. ip/bias.sp puts 300 Ohm of rppd in series with a 2 pF xcv (1 pF reached
       at most 57.5 degrees at ff with 300 to 750 Ohm), and ip/rtwo_ring.sp states vvar's route
       (0.3 pF over seven segments). The bias bench (benches/bias.py, schematic, by hand) reads
       66.2 to 123.0 degrees at tt, ss, ff, ff_hot and ss_cold, and vvar's impedance 30 to 54
       Ohm up to 50 MHz except at ff_hot, where it peaks at 299 Ohm at 1.6 MHz. Its rows
       follower_margin and vvar_impedance run in CI at every locked corner; vvar_impedance at
       ff_hot is on signoff/pending.
   * - D18
     - From a 200 ns supply ramp the pump's trim needs 15 to 70 us to match, while the logic
       closes the loop at about 5.6 us and declares lock at about 9.3 us with the pump about
       35 % mismatched.
     - high
     - A trim amplifier that slews over 100 mV/us at every corner, a trim-ready bit that gates
       the lock window, and the logic's bias wait set from the slowest corner's settling.
     - Partly fixed. The trim's first stage runs on two tails of 0.5 to 0.8 uA with 700 kOhm
       of rppd between them (crossing 0.06 to 0.28 MHz, margin 79.5 to 89.6 degrees), which
       slews 54 to 98 mV/us with the loop open (under the 100 asked). ip/trim_det.sp flags vrep
       - vctrl beyond about 6 mV, pll_logic counts no lock window until both flags are low, and
       the cocotb bench's five trim cases pass (lock never rises while the trim is not ready).
       BIAS_WAIT is 74 clk_q cycles. The power-on bench (benches/power_on.py) prints the rows
       power_on_vvar and power_on_trim at every locked corner. In the CI run of commit 9c270c5
       vvar came within 10 mV after 1.9 to 3.5 us (power_on_vvar met) and the trim matched
       within 0.5 % after 3.9 to 7.1 us from power-on (14 to 69 us before the trim change, by
       hand); after a step to the window's low edge it took 5.6 us at ss and 6.1 us at ff_hot
       against 2.66 us to the first lock window (power_on_trim on signoff/pending).
   * - D19
     - vref_lo and vref_hi are 0.2917 and 0.7083 of vdd, so the window lies at 0.332 to 0.808 V
       at 1.14 V and 0.3675 to 0.8925 V at 1.26 V, while every bench judges 0.35 to 0.85 V.
     - medium
     - Every row that depends on vctrl judged at the window's own thresholds at the corner's
       supply.
     - Fixed for the pump, model and osc benches. spice.window gives vref_lo, vmid and vref_hi
       from the ladder at the corner's supply, and the benches take their locked points, sweeps
       and window from it. By hand on the schematic: osc range and overlap met at ff, ss and
       ff_hot, the pump's locked rows met at ff_hot (1.94 ps at 0.3325 V). The model's vmid
       stays 0.60 V and the crossings' benches keep 0.35 to 0.85 V (window_thresholds).
   * - D20
     - The vvar reference's source xmp3 is in triode at every corner, so the replica runs at
       1.5 to 4.3 uA and vvar - vr1 spans -7.6 to +24 mV, moving the varactors' C-V step with
       the corner.
     - medium
     - The replica at a fixed current density with the varactor's length, from a source with
       headroom of its own.
     - Partly fixed. The replica has the varactor's 0.5 um and a weak-inversion PMOS source
       mirrored from the master loop, so it runs at 4.1 to 6.0 uA (1.5 to 4.3 before) and vvar
       at tt moved 0.1 mV. The bias bench reads xf2 still 21.6 mV (ss) and 44.7 mV (ss_cold)
       into triode and vvar - vr1 from -6.4 to +43.1 mV (vvar_reference_headroom).

Review of the third revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and state
   * - E7
     - A precharged vtr has no source that knows the trim's operating point, which spans
       0.595 to 0.689 V over the corners at about 0.1 % of match a mV.
     - high
     - No precharge. The trim's first stage gets a 1 to 2 uA tail with about 130 kOhm of rppd
       degeneration a side, which keeps its 0.1 to 0.3 MHz crossing.
     - Partly fixed with D18: no precharge, the degenerated first stage slews 54 to 98 mV/us
       with the loop open, short of 100 (power_on_trim).
   * - E8
     - No frequency count shows a mismatched pump, and a closing up to 0.19 V from vmid moves
       the trim 28 to 38 mV at ss_cold for 5 to 7 us while lock_det counts from the closing.
     - high
     - A trim-ready bit from a comparator pair on vrep - vctrl, synchronised like vwin, that
       gates the lock window.
     - Partly fixed with D18: the trim-ready bit gates the lock window in the logic and the
       cocotb bench. trim_det's threshold collapses at vctrl 0.85 V at tt and neither flag
       toggles there at ss and ff_hot (benches/blk_trim_det.py by hand), so the bit is not
       trustworthy at the window's top (trim_det_window_top on signoff/pending).
   * - E9
     - rtl/seq.sv loads an 8-bit timer, so a bias wait over 256 clk_q cycles wraps with no
       error, and model/lock.py keeps its own copy of the sequencer's constants.
     - high
     - A timer wide enough for every wait, checked at elaboration, and one source of the
       sequencer's constants for the RTL and the model.
     - Partly fixed: the timer is sized from the longest wait, a wait below one cycle stops
       elaboration (tests/test_seq_waits.py elaborates seq.sv in Icarus with each bad value and
       checks waits of 1 to 1025 cycles), and model/lock.py reads pll_logic's parameters and
       counts its lock windows from each closing as lock_det does (tests/test_model_lock.py).
       BIAS_WAIT is now 74 clk_q cycles (1.5 us at 195 MHz), with the trim's wait stated in the
       model as 2 us from power-on and 1 us after a closing. The model's lock from reset is then
       10.94 us at tt against the 10 us stretch row (lock_time_stretch, printed unmet), and the
       cocotb bench's own lock bound moved from 2000 to 2500 reference cycles with these waits
       (its 32 cases pass by hand, 2198 to 2210 cycles). BIAS_WAIT from the power-on bench's
       measured settling is still to come (sequencer_waits).
   * - E10
     - A capacitor at fx gives the follower 60 degrees but leaves vvar at about 450 Ohm at
       50 MHz, which pulls the feeds' corner under five times the largest crossing.
     - medium
     - Series R with xcv only, and a second row beside the margin row for vvar's impedance.
     - Fixed as asked: no capacitor at fx, series R with xcv only, and the vvar_impedance row
       beside follower_margin (met except at ff_hot, as D17).
   * - E11
     - The follower cannot reach above about vdd - 0.15 V, so xf2 stays in triode at ss_cold
       and stepped varactor biases above vmid cannot come from it.
     - medium
     - xf2 about twice as wide, and the stepped sections only below vvar.
     - Partly fixed: xf2 is twice as wide and still in triode at ss and ss_cold
       (vvar_reference_headroom). The stepped varactor sections below vvar belong to D11.

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and state
   * - U1
     - At ff_hot div32 counts 24 to 28 below 6.25 GHz, so a 195 MHz reference fails calibration.
     - high
     - 150 fF clock coupling caps, wider clock devices.
     - Fixed: divider bench, row divider_ratio, 32 at every corner.
