# The logic

The logic of nyarotaryclock is the SystemVerilog top `pll_logic` in rtl/, one module a file. It
starts the ring in the right direction, finds the band by counting divided edges, closes the
loop, declares lock and watches for its loss, steps the monitor's chopped SAR, and holds a small
register block through which you control it and read its state. Every register is clocked by
clk_q (the reference divided by 4, 48.75 to 51.25 MHz) except the divided-edge counter and the
reference watchdog, which are clocked by div_clk. The two clocks are asynchronous. Every
flip-flop has an asynchronous reset from rst_n, released through a two-flop synchroniser in each
domain, and there are no latches.

| module | file | what it does |
|---|---|---|
| pll_logic | rtl/pll_logic.sv | top, input synchronisers, the lock and lol outputs |
| seq | rtl/seq.sv | start-up and lock sequencer |
| band_search | rtl/band_search.sv | binary band search, fine count, band steps |
| freq_count | rtl/freq_count.sv | Gray-coded div_clk counter, counting windows, reference watchdog |
| lock_det | rtl/lock_det.sv | lock and loss of lock from 512-cycle windows and the vctrl window |
| mon_ctrl | rtl/mon_ctrl.sv | chopped 7-bit SAR of the monitor |
| regs | rtl/regs.sv | 16 registers of 16 bits |
| sync, reset_sync | rtl/sync.sv, rtl/reset_sync.sv | two-flop synchronisers |

## Ports

| signal | direction | clock | description |
|---|---|---|---|
| clk_q | in | | the logic's clock, ref_clk divided by 4 |
| div_clk | in | | the oscillator divided by 32, about the reference frequency |
| rst_n | in | async | reset, low active |
| reg_addr[3:0], reg_wdata[15:0], reg_we | in | clk_q | register address, write data and write enable |
| reg_rdata[15:0] | out | clk_q | the register at reg_addr, one clk_q cycle after the address |
| band[3:0] | out | clk_q | band code to the ring, a higher code is a higher frequency |
| cp_hold | out | clk_q | high parks the pump and holds vctrl at vmid |
| ring_en | out | clk_q | a rising edge starts the ring |
| ring_alt | out | clk_q | the alternate launch, toggled at each restart |
| dir | in | async | 1 when the wave runs forward (synchronised) |
| vwin_lo, vwin_hi | in | async | vctrl below 0.35 V, above 0.85 V (synchronised) |
| trim_lo, trim_hi | in | async | the pump replica's midpoint below vctrl, above it, by more than the comparators' threshold (synchronised); the trim is ready when both are 0 |
| mon_en | out | clk_q | monitor on |
| mon_chop | out | clk_q | chop phase of the comparator inputs |
| ladder_code[6:0] | out | clk_q | ladder code, 64 is zero spacing error |
| cmp_strobe | out | clk_q | StrongARM strobe, high evaluates |
| cmp_out | in | async | comparator decision (synchronised) |
| lock | out | mixed | locked, cleared from the div_clk domain when the reference stops |
| lol | out | mixed | loss of lock since the last lock, set from the div_clk domain when the reference stops |

## Start-up and lock

After reset the sequencer waits for the bias, keeps cp_hold high and raises ring_en. After the
ring start wait it reads dir. A forward ring goes on to the band search.

The band search holds vctrl at vmid and tries bands 8, then 4 or 12, and so on for four steps.
Each step counts div_clk edges over 128 reference cycles (32 clk_q cycles) and keeps the trial
bit while the count is below the expected 128. One count there is about 50 MHz of the oscillator,
so a fifth step counts the chosen band over 512 reference cycles (about 12.5 MHz a count) and
moves one band up or down when the count is 3 or more away from 512, that is, when the target
lies more than half a band step away.

The loop is then closed (cp_hold low) and lock windows of 512 reference cycles run back to back
from the closing, each started only while the pump's trim is ready (trim_lo and trim_hi both 0
through their synchroniser). A type-II loop reads the right count with any pump mismatch, so the
count cannot show an unmatched pump, and the trim-ready bit is the only evidence of a match. If
readiness drops while a window runs before lock, that window is dropped and a whole new one starts
once the trim is ready again. A dropped window does not count toward the calibration's limit of
windows without lock. Lock is declared at the end of the first window that ran wholly with the
trim ready, reads within ±1 count of 512, and ends with vctrl inside its window. vwin_lo and vwin_hi are ignored for the settling time after each
closing, because a closing from an arbitrary phase can drive vctrl to its rail for a while. After
the settling time, and until lock, a window trip steps the band by one (vwin_hi up, vwin_lo down)
with the loop left closed, and the settling time and the lock windows start again.

Once locked, the windows keep running. Lock is lost on a window that reads more than 2 counts
from 512, when vctrl is outside its window at the end of two windows running, or when the trim is
not ready at the end of two windows running. A glitch of readiness shorter than a window therefore
never drops lock, while a trim that stays away for a whole window does. lol then rises
on the same clk_q edge as lock falls, and the search runs again unless relock is switched off in
the control register. lol falls on the edge that sets lock again.

With the constants below, and the model's trim ready 2 µs after power-on and 1 µs after each
closing (stated values, not measured), the logic bench sees lock 2198, 2206 and 2210 reference
cycles after reset, which is 11.27 µs at 195 MHz, 11.03 µs at 200 MHz and 10.78 µs at 205 MHz
(model, cocotb bench `make bist`, run folder build/bist/run). At 200 MHz about 1.8 µs of this is
the bias wait and ring start, 2.7 µs the four coarse steps, 2.6 µs the fine count, 1.1 µs the wait
for the trim after the closing and 2.6 µs the first lock window. The model's lock from reset
(`python -m model.lock`, the typical loop at tt, run by hand) is 10.94 µs at worst, at 195 MHz,
against the stretch row of 10 µs, so that row is not met.

## Monitor reading

You start one reading by writing the monitor start bit. mon_en rises and stays high for the
warm-up and the two SAR conversions (or longer while the monitor-on bit is set). Each conversion
takes 7 bits of 4 clk_q cycles. The code is set in the first cycle, cmp_strobe is high for the
second only, and the decision is taken two cycles later through the synchroniser. The first
conversion runs with mon_chop low and the second with mon_chop high, in which the comparator's
decision is read inverted because its inputs are swapped. The result is the mean of both codes,
rounded up at the half code, which cancels the comparator's own offset. A reading takes about 90
clk_q cycles (1.8 µs).

## Special cases

Backward ring. When dir reads 0 after the ring start wait, ring_en is dropped for the ring off
time, ring_alt is toggled and the ring is started again. The ring is started at most four times.
After the fourth backward start the ring is left off, no band search runs, lock stays low and the
direction fault bit is set in the status register with the count of starts.

Trim never ready. The loop stays closed in its band with lock and lol low, no lock window is
counted, and no search, band step or fault follows, unless vctrl leaves its window after the
settling time, which steps the band as before lock. The trim-ready bit in the status register
reads 0. Lock is declared one window after the trim becomes ready.

Calibration failure. The calibration fails, and the calibration fault bit is set with lock low and
cp_hold high, when the fine count asks for a band beyond 0 or 15, when a window trip asks for one,
on the fifth window trip since the search, or when 8 lock windows pass without lock. The logic
then waits until you restart it through the control register.

Stopped reference. clk_q stops with the reference, but div_clk keeps running. A watchdog in the
div_clk domain is restarted by a toggle of every clk_q cycle, brought in through a synchroniser.
After 32 div_clk edges with no toggle it sets ref_lost, which clears the lock output and sets lol
at once. ref_lost clears only after 16 toggles once clk_q runs again, so the clk_q domain has seen
it by then. When the reference returns, the band search runs again (or, with relock off after a
lock, the logic stays unlocked).

Band override. With the override enabled in the control register, the search is replaced by the
band written to the override register. The override takes effect at the next start. You must
therefore write the band first, then set the override and the restart bit together.

## Timing constants

Every constant is a parameter of pll_logic. Times are given at 195 and 205 MHz of reference.

| parameter | value | unit | at 195 MHz | at 205 MHz | sets |
|---|---|---|---|---|---|
| BIAS_WAIT | 74 | clk_q cycles | 1.52 µs | 1.44 µs | bias wait after reset |
| RING_WAIT | 12 | clk_q cycles | 0.25 µs | 0.23 µs | ring start wait before dir is read |
| RING_OFF | 4 | clk_q cycles | 82 ns | 78 ns | ring off time before a restart |
| START_TRIES | 4 | starts | | | starts before the direction fault |
| coarse window | 32 | clk_q cycles | 0.66 µs | 0.62 µs | 128 reference cycles, expected count 128 |
| fine and lock window | 128 | clk_q cycles | 2.63 µs | 2.50 µs | 512 reference cycles, expected count 512 |
| FINE_MOVE | 3 | counts | | | fine step moves a band beyond this |
| SETTLE | 96 | clk_q cycles | 1.97 µs | 1.87 µs | the vctrl window is ignored after each closing |
| LOCK_TOL, UNLOCK_TOL | 1, 2 | counts | | | lock and loss of lock |
| MAX_TRIPS | 4 | trips | | | window trips allowed since the search |
| MAX_WINDOWS | 8 | windows | | | windows without lock before the calibration fails |
| WATCHDOG | 32 | div_clk edges | 0.16 µs | 0.16 µs | stopped reference |
| WARM_CYCLES | 32 | clk_q cycles | 0.66 µs | 0.62 µs | monitor settling before its first strobe |

The settling time comes from the sampled loop model (model/plant.py) closed from 32 phases
spread over a cycle, with vctrl limited at its rails and the tuning curve limited at its ends.
With the target 0.6 of a band step above vmid, which the fine count can leave, vctrl is back
inside its window at most 317 reference cycles after the closing (205 MHz, model, as
tests/test_plant.py runs it). SETTLE is 384 reference cycles, and tests/test_plant.py checks it
against the model.

BIAS_WAIT covers 1.5 µs at the slowest clk_q. vvar comes within 10 mV 1.9 to 3.5 µs after a
200 ns supply ramp (power-on bench, CI run of commit 9c270c5, schematic), which is later than the
end of BIAS_WAIT.

The sequencer's timer is as wide as its longest wait needs (7 bits for today's SETTLE of 96), so
any wait you set fits without wrapping. A wait below one cycle, START_TRIES outside 1 to 7 or
MAX_TRIPS outside 0 to 7 stops elaboration in Icarus, Verilator and Yosys. The model's lock time
(model/lock.py) reads these parameters from pll_logic and counts lock windows from each closing,
as lock_det does, so a change here moves the model with it.

## Registers

You read a register one clk_q cycle after you set reg_addr, and write it on a clk_q edge with
reg_we high. Writes to read-only addresses are ignored, and unused addresses read 0.

| address | name | access | reset | contents |
|---|---|---|---|---|
| 0 | CONTROL | read/write | 0x0000 | control bits |
| 1 | OVERRIDE | read/write | 0x0000 | [3:0] band used when the override is on |
| 2 | STATUS | read | | status bits |
| 3 | MONITOR | read | 0x0000 | [6:0] mean code, [15] valid. A mean code above 64 means that ck90 lags ck0 by more than a quarter period, by about 0.293 ps a code. |
| 4 | MONITOR_CODES | read | 0x0000 | [6:0] code with chop low, [14:8] code with chop high |
| 5 | FREQ_COUNT | read | 0x0000 | [11:0] count of the last window, [15] 1 for a 512-cycle window |
| 6 | SEQUENCER | read | | [3:0] state, [6:4] window trips since the search, [8] cp_hold |
| 7 to 15 | | read | 0x0000 | unused |

| CONTROL bit | name | meaning |
|---|---|---|
| 0 | relock_off | a loss of lock leaves the loop unlocked instead of searching again |
| 1 | override | the start-up uses the OVERRIDE band instead of the search |
| 2 | monitor_on | mon_en stays high between readings |
| 8 | restart | write 1 to start again from the bias wait (reads 0) |
| 9 | monitor_start | write 1 to start a monitor reading (reads 0) |

| STATUS bit | name | meaning |
|---|---|---|
| 0 | lock | as the lock output, but cleared through the synchronised ref_lost (bit 2) |
| 1 | lol | as the lol output, but set through the synchronised ref_lost (bit 2) |
| 2 | ref_lost | the watchdog has seen the reference stop (synchronised) |
| 3 | dir_fault | the ring ran backward at every start |
| 4 | cal_fail | the calibration failed |
| 5 | dir | the synchronised dir input |
| 6 | monitor_busy | a monitor reading is running |
| 7 | monitor_valid | MONITOR holds a finished reading |
| 11:8 | band | the band output |
| 14:12 | starts | ring starts since the reset or restart |
| 15 | trim_ready | the pump's trim is ready (trim_lo and trim_hi both 0, synchronised) |

| SEQUENCER state | name |
|---|---|
| 0 | bias wait |
| 1 | ring start |
| 2 | direction check |
| 3 | ring off before a restart |
| 4 | band search |
| 5 | settling after a closing |
| 6 | tracking |
| 7 | unlocked with relock off |
| 8 | calibration failed |
| 9 | direction fault |

## Verification

You verify the logic with `make bist` (benches/bist.py). It builds pll_logic in Icarus and runs
the cocotb bench in tests/bist/ around the sampled loop model of model/plant.py. The bench drives
clk_q and div_clk from the model once a reference cycle, with clk_q 150 ps after the reference
edge, and answers each cmp_strobe from the model's monitor. It drives trim_lo or trim_hi high
until the model's stated trim times have passed after power-on and after each closing (a band
step with the loop closed included), on the side that vctrl has moved from vmid. It prints `failures`, `passed`,
`reset_unknown_bits`, `calibration_fail_flagged` and the lock time at 195, 200 and 205 MHz, and
exits non-zero when the simulator crashes, the results file is missing or garbled, or a test did
not run. It takes about 15 s of one core. Every limit in the tests is a count of reference
cycles.

| test | case | result |
|---|---|---|
| reset_leaves_no_unknown_output | every output bit 0 or 1 before any clock, in reset and 400 cycles after | pass, 0 unknown bits |
| lock_from_reset (195, 200, 205 MHz) | lock within 2500 cycles, band kept after closing, held for two windows, phase error under 30 ps, trim_ready read 1 | pass, 2198 to 2210 cycles |
| target_between_bands (0.5 and 0.25 of a step) | lock in one of the two neighbouring bands, vctrl inside its window | pass |
| count_dither_holds_lock | 0.3 ns of edge jitter from lock on makes windows read 511 to 513, lock held over 7 windows | pass |
| slip_within_two_counts_holds_lock (+2, -3 cycles) | windows read up to 2 counts off, lock held | pass |
| slip_beyond_two_counts_loses_lock (+4, -6 cycles) | lock drops, lol rises with it, the search runs again, relock | pass |
| vctrl_forced_out_of_window | vctrl forced to 0.95 V while locked, lock drops, relock once released | pass |
| drift_out_of_window_relocks | a 70 MHz drift leaves the count right but vctrl above 0.85 V, lock drops after two windows, relock one band up | pass |
| window_trip_after_settling_steps_band | a band step of drift at the closing, one trip after the settling time, lock one band up | pass |
| pullin_outside_window_keeps_band | vctrl leaves its window for 56 cycles during the pull-in, the band is kept | pass |
| reference_stop_clears_lock | lock low and lol high within 60 cycles of the reference stopping, relock once it returns | pass |
| backward_start_restarts_ring | a backward first start, a second start with ring_alt toggled, lock | pass |
| backward_four_times_is_a_fault | four backward starts, ring off, no search, lock low, direction fault | pass |
| calibration_cannot_succeed | every band 15 % slow, calibration fault at band 15, lock low for 3000 cycles | pass |
| calibration_gap_between_bands | bands that do not overlap, the target in the gap, fault after the trip limit | pass |
| monitor_reads_spacing (5.0, -3.1, 0.0 ps) | the mean code within one code of the imposed error, about 3 codes of comparator offset removed by chopping, 14 strobes of one cycle | pass |
| register_reads_and_writes | reset values, writable fields, read-only and unused addresses | pass |
| band_override_skips_search | restart with the override one band above the search's choice, lock there with no coarse window | pass |
| relock_off_stays_unlocked | with relock off, a loss of lock leaves lock low, lol high and the band unchanged | pass |
| trim_never_ready_keeps_lock_low | the trim never ready: 6000 cycles after the closing with no window, lock, lol, band step, search or fault | pass |
| trim_ready_late_delays_lock | the trim ready 20 µs after power-on, lock a whole window after it and held | pass, lock at cycle 4538 against readiness at 4000 |
| trim_drop_before_lock_restarts_window | readiness lost for 100 cycles in the middle of the first window, lock a whole window after it returns | pass |
| trim_glitch_while_locked_holds_lock (100, 400 cycles) | readiness lost while locked for less than a window, lock and lol unchanged | pass |
| trim_lost_while_locked_relocks | readiness lost while locked for good, lock drops after the second window end without it, lol rises, the search runs, relock once ready | pass |

The results above are from `make bist` (build/venv/bin/python benches/bist.py, run folder
build/bist/run), 32 of 32 passed in 36 s of one core. They come from the model, not from
transistors.

The RTL synthesises with `yosys -p "read_slang rtl/*.sv --top pll_logic; synth -top pll_logic"`
to 1118 generic cells, of which 252 are flip-flops, with no latch (the RTL of commit 4df59d3).
Since the STATUS register reads lock and lol through the synchronised ref_lost, the same command
gives 1123 generic cells with the same 252 flip-flops (Yosys 0.69, run by hand on commit 6bb50a5).
With the trim inputs and their gate it gives 1142 generic cells, of which 256 are flip-flops,
with no latch (Yosys 0.69, run by hand).

## OpenROAD flow

You place and route the logic with `make flow` (flow/logic_flow.py, run folder build/flow). It
takes pll_logic through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2)
on two cores, then measures the routed block. `signoff run` runs the same script as the command
bench logic_flow, in its own folder ($SIGNOFF_DIR), for the rows logic_setup, logic_hold,
logic_route, logic_drc and logic_power. The flow's own files are in flow/.

| file | what it holds |
|---|---|
| config.mk | the design for ORFS, with read_slang for the SystemVerilog, the slow and fast Liberty corners (CORNERS), hold and setup margins, floorplan, clock tree (clusters of 8 for the Liberty fanout limit), tracks and fill |
| constraint.sdc | clk_q at 51.25 MHz (a quarter of 205 MHz), div_clk at 250 MHz (the ring's top band divided by 32 is 229 MHz), a 5 % derate on every delay, the register port's delays, the asynchronous inputs (trim_lo and trim_hi with vwin), and the crossings |
| post_cts.tcl | the SDC again after the clock tree with propagated clocks, and repair of setup and hold at both corners |
| make_tracks.tcl, fastroute.tcl | tracks on the cells' grid, and the global router's layer adjustment |
| fill_die.tcl | the platform's metal fill over the whole die, not only the core |
| fill.py | the kit's KLayout Activ, GatPoly and metal fill on the final GDS |
| sta.tcl, power.tcl | timing of the routed design at both corners, power at typical |

The script runs the ORFS make with WORK_HOME in its run folder, so that nothing is written in
$FLOW_HOME or in the tree, and prints each stage as it starts. It then reads the figures below.

| figure | from | how |
|---|---|---|
| setup_slack_ns, hold_slack_ns | flow/sta.tcl on 6_final.odb with the flow's extracted 6_final.spef | the worse of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, with the 5 % derate (the worst paths in sta.rpt.paths) |
| route_violations | the detailed router's report and log, and its last antenna check | router violations plus antenna nets |
| drc_violations | the kit's run_drc.py (main rules, density rules and extra rules) on the filled GDS | markers in the merged report, listed by rule |
| power_mw | flow/power.tcl with the typical Liberty (1.2 V, 25 C) and the extracted parasitics | total power with clk_q at 50 MHz and div_clk at 200 MHz, OpenSTA's default activity |

It exits non-zero when a step fails or a figure cannot be read. A missing report, a line it does
not understand, a DRC deck that did not run to its end or an unconstrained check is never a
zero. tests/test_logic_flow.py checks the reading on short cases in tests/cases/flow/.

The figures below are from the routed and extracted layout, made by `signoff sim
signoff/nyarotaryclock.toml logic_flow` on commit 3ff5ef5 (run folder
build/signoff/nyarotaryclock.sim.logic_flow/spec/logic_flow/tt). The run took 784 s wall and 1319
CPU-seconds of the tools on two cores of an idle machine, of which the ORFS make took 441 s and
the kit's DRC 316 s.

| figure | value | row |
|---|---|---|
| setup_slack_ns | 1.383 at the slow corner on the div_clk counter's carry, 4 ns (2.902 at fast) | logic_setup, met |
| hold_slack_ns | 0.048 at the fast corner (0.257 at slow) | logic_hold, met |
| route_violations | 0 (router 0, antenna 0) | logic_route, met |
| drc_violations | 0 (main, density and extra rules) | logic_drc, met |
| power_mw | 2.02 at typical | logic_power, met (with power_analog's 25.2 mW, total_power_mw 27.2 of 36) |

The routed block is 435.5 um square around a core of 195 by 193 um, which holds 1,448 cells (252
flip-flops) at 67 % utilisation besides the fill cells. Its filled GDS holds 42.8 % Activ, 25.3 %
GatPoly and 39 to 47 % of each of Metal1 to Metal5.

With the trim inputs, their gate and BIAS_WAIT of 74, `make flow` (run by hand, run folder
build/flow, 706 s wall and 1183 CPU-seconds of the tools on two cores) gives 1.230 ns of setup
slack at the slow corner on the div_clk counter's carry, 0.047 ns of hold slack at the fast
corner, no route, antenna or DRC violation, and 2.12 mW at typical, every logic row met.

### Clock crossings

clk_q and div_clk are both declared, and OpenSTA finds no common period for them (its warning
STA-1010), so it tries every phase between their edges. A signal that goes from one clock to a
register of the other without a synchroniser then gets almost no time and fails setup. Only the
first stage of a synchroniser (u_inputs, u_freq_count.u_gray, u_freq_count.u_toggle) may take
such a signal, with a bound of one period of the launching clock. The Gray count's bits thus
arrive within one div_clk cycle of each other. The lock and lol outputs, which the watchdog sets
at once from div_clk when the reference stops, are false paths from div_clk. The flow found that
the STATUS register read lock and lol through the raw ref_lost (setup slack -1.1 ns at the slow
corner). It now reads them through the synchronised one.

### Density

The kit's deck holds the whole block to at least 35 % of Activ and of each of Metal1 to Metal5.
The routed core reaches only 16 to 18 % on Metal2 and Metal3 with fill, so the die has a band of
fill outside the power ring (CORE_MARGIN 120 um in place of the platform's 17.5). The platform's
metal fill covers the die first, then the kit's KLayout fillers. The kit's fillers fill the
inside of a seal ring. flow/fill.py therefore draws one around the block for the run and removes
it afterwards, and fails if any fill shape lies on a drawn shape or pin of its layer.
