# nyarotaryclock

nyarotaryclock is a 6.4 GHz quadrature core clock for a many-core processor: an integer-N
charge-pump PLL (N = 32, reference 195 to 205 MHz, output 6.24 to 6.56 GHz) whose oscillator is a
rotary traveling-wave ring of eight cross-coupled inverter pairs on a lumped RLC line, with a
4-bit band bank and an AC-coupled analog varactor in every pair, on IHP SG13G2 1.2 V CMOS
(ihp-sg13g2). CML tap buffers give 0, 90, 180 and 270 degrees; a CML divide-by-2 and a TSPC
divide-by-16 close the loop through a tristate PFD, a replica-fed charge pump and a second-order
rppd/cap_cmim filter; a symmetric, chopped Gilbert XOR, an RC average, a StrongARM behind a
preamp and an rppd ladder monitor the quadrature spacing. Every block at oscillator rate is transistors.

## Block diagram

```
 ref_clk ─┬─► PFD ─up/dn─► CP ─► LPF ─ vctrl ───────────────────────────┐
          │    ▲                 ▲ cp_hold→vmid                          ▼
          └► ÷4 ─► clk_q (logic) │            bd[3:0], ring_en ─► RTWO ring: 8 rtwo_cell + RLC ladder
   div_clk ────────┘                                                      │ cell 0: 0/180, cell 4: 90/270
   TSPC ÷16 ◄─ CML→CMOS ◄─ CML ÷2 ◄── 0° ◄─ tap_buf ×4 ◄──────────────────┘
                                      │ 0 90 180 270 ─► distribution loads (100 fF a side)
                                      ├ 0, 90 ─► dir_sampler ×2 ─► dir
                                      └ 0, 90 ─► xor_cml (chopped) ─► rc_avg ─► strongarm ◄─ ladder(code)
 bias: vbn (unit 100 uA), vmid 0.6 V, vvar, window 0.35 / 0.85 V ─► vwin ─► vwin_lo / vwin_hi
```

## Results

The table is written by `doc/results_table.py` from the figures of a `signoff run`
(build/signoff/nyarotaryclock/spec/values.csv). Each figure gives its worst corner, the bench and
run that made it, and whether it comes from the model, the schematic or an extracted layout. Rows
not met are on signoff/pending with their reason. The CML divide-by-2 is drawn: its own row is
judged on its extracted netlist, and the benches that hold the divider (loop, lock, model)
simulate the extracted divider beside every other block's schematic.

What the CI run of commit 439dabf shows (a clean clone beside the specification's folder, an
empty HOME, `bash .ci/run`: 26 minutes and 200 CPU-minutes on 8 cores, pytest 468 passed; the
whole IP's run ends SIGNOFF OPEN with every failed item on signoff/pending and all three of its
planted faults caught, and the drawn divider's own run ends SIGNOFF PASS with its planted layout
fault caught):
- The drawn CML divide-by-2 passes DRC and LVS and divides up to 10 / 8.5 / 10 GHz at tt / ss /
  ff on its extracted netlist (div2_max_input met, at least 7.5 GHz). Driven through the tap
  buffer by the ring's tap swing, div32 counts exactly 32 at every point from 5.5 to 7.5 GHz at
  tt, ss, ff and ff_hot (the project's row divider_ratio).
- The whole transistor loop at tt locks (loop_lock met). Held through the ring's start and
  released with the reference 50 ps ahead, in one transient, it runs until the divided error
  spans less than 1 ps over eight cycles (40 cycles) and settles at -3.1 ps against the 10 ps of
  loop_phase_error. The model differs from the transistor step by at most 6.3 % of it
  (model_agreement met, at most 20 %). div32 drives div_clk through a tapered inverter pair, so
  it reaches the phase detector with an edge like the reference's. The lock bench locks at tt,
  ss and ff (lock_corners met).
- The replica-fed pump's static phase error is at most 4.3 ps at tt, ss, ff and ff_hot, its trim
  loop has at least 79.5 degrees of margin there, and the reference spur is at most -68.6 dBc.
  The dump follows vctrl within 0.43 mV at every locked point. Over 8 mismatch samples at tt
  (make pump-mismatch, doc/pump_mismatch.md) the pump's currents match within 1.19 % and the dump
  follows within 1.78 mV, over the 1 mV asked (pump_mismatch on signoff/pending).
- Power at tt with every block on is 26.87 mW, the monitor 0.94 mW of it, and the routed logic
  draws 2.12 mW: 29.0 mW in all (power_analog, logic_power and the goal total_power_mw met).
- The ring covers 5.64 to 7.30 GHz over the four corners (6.059 GHz at the bottom at ss, 6.812 at
  the top at ff) with at least 40.8 % band overlap, starts forward at every point of every corner,
  and the sizing script predicts every band within 3.7 %.
- Tap spacing at most 1.13 ps and duty 49.1 to 51.0 % over 30 mismatch samples; the monitor reads
  5 ps within 0.31 ps at every corner and within 0.61 ps in every one of 30 samples.
- The model, fitted at each corner, gives jitter 0.97 ps at worst and a crossing of 4.49 to 7.81
  MHz with 41.2 degrees of phase margin at worst. The replica-fed pump delivers its whole current
  near lock and its larger dump buffer adds capacitance on vctrl, so bandwidth_high and
  phase_margin stay open, with a flat Kvco and a loop-gain calibration as the next design. The
  varactor feed's pole and zero sit at 39.9 to 60.4 MHz, above five times the largest crossing.
  Its lock from reset takes 10.9 to 12.4 us against the 10 us of the stretch row.
- vvar's follower keeps at least 66.2 degrees of margin and vvar stays under 54 Ohm up to 50 MHz
  except at ff_hot (299 Ohm, vvar_impedance on signoff/pending). From a supply ramp vvar settles
  1.19 to 2.79 us before the band search's fine count (power_on_vvar met), while the pump's trim
  after a step to the window's edge is 2.9 us late at ss and 3.5 us late at ff_hot
  (power_on_trim on signoff/pending).
- The logic's cocotb bench passes 32 tests around the model, with no unknown bit after reset. The
  logic goes through the kit's stock OpenROAD flow with 1.23 ns of setup slack (slow corner),
  0.047 ns of hold slack (fast corner), no routing, antenna or DRC violation (logic_setup,
  logic_hold, logic_route, logic_drc met).
- Each block's shortest bench was run at the crossings of the ranges (doc/crossings.md); its
  misses are listed on signoff/pending.

The datasheet (doc/datasheet.md) is written by `make datasheet` from the figures of this run
(`make record` copied them into doc/runs/signoff.json), every figure tagged model, schematic or
extracted.

![tuning curves](doc/plots/tuning.png)

![lock transient](doc/plots/lock.png)

![phase noise by source](doc/plots/phase_noise.png)

### The drawn divide-by-2

![layout of cml_div2](doc/plots/layout.png)

The CML divide-by-2 is drawn by layout/cml_div2.py with the kit's PCells (`make layout` draws,
checks and extracts it). The twelve latch and clock devices sit in one row inside a substrate
ring, the slave latch the mirror image of the master. Each latch's clock pair is drawn in halves
as ABBA at the row's outer end, and its hold pair sits inside its sense pair, so the cross-coupled
gate nets span four to six devices and no net runs beside its complement. Gates leave the row
downward to Metal2 tracks, sources and drains upward to a second set, and Metal3 spines join them
to the loads above and to the coupling caps and bias resistors at the left and below. The
replica's pmos pair sits in its own well at the top right.

The clock inputs are AC-coupled through 150 fF caps (10 um a side), four times the clock gates and
their wiring, so most of the tap buffer's swing reaches the clock devices. Each clock device runs
300 uA at the crossing at a low overdrive (8 um), so that swing nearly turns it off and the
clock switches the latches rather than pulls them. The divider then counts right from under the
ring's lowest band, where a divider that only pulls its latches runs free.

In the CI run of commit 439dabf, signoff/cml_div2.toml passed DRC (the kit's KLayout deck), LVS
(Magic and netgen), its row and its planted fault (SIGNOFF PASS). The cell is 58.4 um by 25.2 um
(1469 um2) and carries 77.3 fF of wiring capacitance in all: 6.7 to 7.2 fF on each output, 6.1 to
6.8 fF on each master latch node and 9.9 to 10.9 fF on each clock gate net.

The figures before and after extraction are compared below. The extracted ones come from the CI
run of commit 439dabf (the div2 and divider benches). The schematic ones come from `signoff sim
signoff/cml_div2.toml div2 --schematic` at each corner and from the div2 bench's deck at 6.4 GHz
for the input capacitance, by hand on commit 1ce0d49, whose circuits are the same. The div2
bench stops its search at 10 GHz.

The divider bench drives the whole div32 through the tap buffer with the ring's tap swing at the
corner (0.48 / 0.26 / 0.62 / 0.38 V a side), and its row divider_ratio asks for exactly 32 input
periods a div_clk period at 5.5, 5.75, 6.0, 6.25, 6.5, 7.0 and 7.5 GHz.

| figure | corner | schematic | extracted |
|---|---|---|---|
| div2.f_max_ghz (row div2_max_input, at least 7.5 GHz) | tt / ss / ff | 10 / 10 / 10 GHz | 10 / 8.5 / 10 GHz |
| divide-by-2 swing at 6.4 GHz | tt / ss / ff | 1217 / 1006 / 1426 mV | 1137 / 901 / 1346 mV |
| divide-by-2 input capacitance at 6.4 GHz | tt / ss / ff | 22.4 / 21.9 / 23.3 fF | 30.9 / 31.5 / 30.5 fF |
| divider.ratio_min, divider.ratio_max (row divider_ratio) | tt / ss / ff / ff_hot | | 32.00 to 32.00 at every corner |

The drawn divider loses at least 1.5 GHz of its reach at ss, mostly to the wiring on its four latch
nodes, and still divides 1.2 GHz above the ring's top band there (7.30 GHz in the same run). The
ring's range does not move: the tap buffer stands between the ring and the divider, and the osc
bench holds no divider.
The dummy on the other taps is sized to the drawn divider's clock port (doc/taps.md).

<!-- results:begin -->
| row | limit | figure (worst) | where | state | from | run |
|---|---|---|---|---|---|---|
| range_low | <= 6.24 GHz | 6.059 | ss | met | schematic | osc bench, CI run of commit 439dabf |
| range_high | >= 6.56 GHz | 6.812 | ff | met | schematic | osc bench, CI run of commit 439dabf |
| band_overlap | >= 30 % | 40.84 | ff_hot | met | schematic | osc bench, CI run of commit 439dabf |
| sizing_prediction | <= 10 % | 3.705 | ff | met | schematic | osc bench, CI run of commit 439dabf |
| bandwidth_low | >= 3 MHz | 4.493 | ff | met | model (divider extracted) | model bench, CI run of commit 439dabf |
| bandwidth_high | <= 6 MHz | 7.814 | ss | pending: 7.81 MHz at ss (7.21 at tt, 6.85 at ff) over each corner's own window (design review D19), model bench, CI runs of commits 9c270c5 and 439dabf; before that window, 7.77 MHz at ss (7.23 at tt, 6.91 at ff), model bench, CI runs of commits ea02dca and 833f757 with the larger dump buffer (7.95 MHz at ss in the CI run of 2946ce3, 7.25 in those of 843d84d, fcf62da and 27377c7). Attempts: 1. one pump current on the first pump (CI run of commit 6c71b27): 2.43-5.61 MHz at tt, the pump's gain near lock 0.33-0.79 of its current; 2. the matched pump (CI runs of 843d84d and fcf62da): gain near lock 0.8-0.97 of its current, crossing 3.05-7.25 MHz over the corners, more than the 2:1 of 3-6 MHz; 3. the pump current set from the band code in 4, 8 or 16 groups, with 210 filter changes each, judged in the model fitted at tt, ss and ff in the CI run of 27377c7 (python -m model.design --by-band, doc/failures.md): at best 2.85-6.31 MHz with 54.5 deg, none meets every corner. Analysis: Kvco spreads 1.4-1.8:1 inside one band over the window and its mean differs between corners, so a flat Kvco and a loop-gain calibration are the remedy (design review D11, E1) | model (divider extracted) | model bench, CI run of commit 439dabf |
| phase_margin | >= 55 deg | 41.18 | ss | pending: 41.2 deg at ss (44.8 at tt, 48.8 at ff) over each corner's own window, model bench, CI runs of commits 9c270c5 and 439dabf; before that window, 42.5 deg at ss (44.9 at tt, 48.7 at ff), model bench, CI runs of commits ea02dca and 833f757, where the larger dump buffer puts 436 fF of the pump on vctrl against 268 (45.5 deg at ss in the CI run of 2946ce3, 50.8 in those of fcf62da and 27377c7); at best 54.5 deg in attempt 3 of bandwidth_high. The crossing sits at up to 8 MHz at ss, near the pole of the filter and the capacitance on vctrl, so it follows bandwidth_high and its three attempts; the model's own crossing function reads 4-6 deg low against its sampled loop (design review D16) | model (divider extracted) | model bench, CI run of commit 439dabf |
| jitter | <= 1.5 ps | 0.9724 | ss | met | model (divider extracted) | model bench, CI run of commit 439dabf |
| jitter_stretch | <= 1.2 ps | 0.9724 | ss | met (stretch) | model (divider extracted) | model bench, CI run of commit 439dabf |
| lock_time_stretch | <= 10 us | 12.44 | ff | not met (stretch) | model (divider extracted) | model bench, CI run of commit 439dabf |
| reference_spur | <= -40 dBc | -68.62 | ff | met | schematic | pump bench, CI run of commit 439dabf |
| static_phase_error | <= 10 ps | 4.335 | tt | met | schematic | pump bench, CI run of commit 439dabf |
| tap_spacing | <= 3 ps | 0.09531 | ff | met | schematic | taps bench, CI run of commit 439dabf |
| tap_spacing_mismatch | <= 3 ps | 1.129 | tt sample 20 | met | schematic | taps bench, CI run of commit 439dabf |
| duty_low | >= 47 % | 49.95 | ff | met | schematic | taps bench, CI run of commit 439dabf |
| duty_high | <= 53 % | 50.01 | ff | met | schematic | taps bench, CI run of commit 439dabf |
| duty_low_mismatch | >= 47 % | 49.14 | tt sample 18 | met | schematic | taps bench, CI run of commit 439dabf |
| duty_high_mismatch | <= 53 % | 50.99 | tt sample 24 | met | schematic | taps bench, CI run of commit 439dabf |
| monitor_accuracy | <= 1.5 ps | 0.312 | tt | met | schematic | monitor bench, CI run of commit 439dabf |
| monitor_accuracy_mismatch | <= 1.5 ps | 0.605 | tt sample 4 | met | schematic | monitor bench, CI run of commit 439dabf |
| loop_lock | >= 1 | 1 | tt | met | schematic (divider extracted) | loop bench, CI run of commit 439dabf |
| loop_phase_error | <= 10 ps | 3.092 | tt | met | schematic (divider extracted) | loop bench, CI run of commit 439dabf |
| lock_corners | >= 1 | 1 | tt | met | schematic (divider extracted) | lock bench, CI run of commit 439dabf |
| model_agreement | <= 20 % | 6.278 | tt | met | schematic (divider extracted) | loop bench, CI run of commit 439dabf |
| power_analog | <= 36 mW | 26.87 | tt | met | schematic (divider extracted) | loop bench, CI run of commit 439dabf |
| bist | <= 0 | 0 | tt | met | model (logic in Icarus) | bist bench, CI run of commit 439dabf |
| bist_ran | >= 1 | 32 | tt | met | model (logic in Icarus) | bist bench, CI run of commit 439dabf |
| logic_setup | >= 0 ns | 1.23 | tt | met | routed logic | logic_flow bench, CI run of commit 439dabf |
| logic_hold | >= 0 ns | 0.0474 | tt | met | routed logic | logic_flow bench, CI run of commit 439dabf |
| logic_route | <= 0 | 0 | tt | met | routed logic | logic_flow bench, CI run of commit 439dabf |
| bist_reset | <= 0 | 0 | tt | met | model (logic in Icarus) | bist bench, CI run of commit 439dabf |
| bist_calibration_fail | >= 1 | 1 | tt | met | model (logic in Icarus) | bist bench, CI run of commit 439dabf |
| logic_drc | <= 0 | 0 | tt | met | routed logic | logic_flow bench, CI run of commit 439dabf |
| logic_power | <= 36 mW | 2.123 | tt | met | routed logic | logic_flow bench, CI run of commit 439dabf |
| div2_max_input (cml_div2) | >= 7.5 GHz | 8.5 | ss | met | extracted | div2 bench, CI run of commit 439dabf |
<!-- results:end -->

## Signal interface (pll_top)

| signal | direction | domain | description |
|---|---|---|---|
| ref_clk | in | vdd | reference, 195 to 205 MHz, CMOS |
| rst_n | in | vdd | reset of the reference divider, low active |
| bd0..bd3 | in | vdd | band code (bd3 most significant); a higher code is a higher frequency |
| cp_hold | in | vdd | high: the pump is parked and vctrl held at vmid (0.6 V) for the band search |
| ring_en | in | vdd | rising edge starts the ring: every head switch on, then a kick on each cell in turn |
| ring_alt | in | vdd | alternate launch (longer kick steps), toggled by the logic at each restart |
| mon_en, mon_chop | in | vdd_mon | monitor on; chop phase of the XOR's lower pairs (inverts the average and the ladder's span) |
| lc0..lc6, cmp_strobe | in | vdd_mon | ladder code (zero spacing error reads 64: the ladder's zero lies at 64.5 and the SAR keeps the highest code below the average); comparator strobe, high evaluates |
| ck0p/n, ck90p/n, ck180p/n, ck270p/n | out | vdd | CML quadrature clocks, about vdd - 0.23 V common mode, 0.26 V a side at tt, for 100 fF a side |
| div_clk | out | vdd | oscillator divided by 32 (CMOS) |
| clk_q | out | vdd | ref_clk divided by 4: the logic's clock |
| cmp_out | out | vdd_mon | comparator decision: 1 when the average exceeds twice the ladder's difference, in both chop phases |
| dir, dir_n | out | vdd | direction samplers: dir = 1 and dir_n = 0 when the wave runs forward |
| vwin_lo, vwin_hi | out | vdd | vctrl below 0.35 V / above 0.85 V |
| trim_lo, trim_hi | out | vdd | the replica's midpoint below / above vctrl by more than the trim-ready threshold |
| vctrl | inout | vdd | the loop filter node (for test) |
| vdd, vdd_mon, vss | supply | | 1.2 V +-5 %; the monitor's own pin vdd_mon is tied to vdd in use |

## Use

Two commands do everything on a fresh machine (each sets up the Python environment it needs):

    make loop CORNER=tt     # main job: the whole transistor PLL from a preset band; prints lock and the divided phase error
    make test               # the tests: Python tests beside `signoff run` of signoff/cml_div2.toml and signoff/nyarotaryclock.toml

Each command bench also runs by hand at a corner (tt, ss, ff or ff_hot; `SEED=N` draws a mismatch
sample where the bench has one). Run by hand, a bench simulates the drawn divider's extracted
netlist, as signoff does; `SCHEMATIC=1` takes its schematic instead:

| command | what it runs |
|---|---|
| `make osc CORNER=ss` | every band at the points the range, overlap and sizing rows need |
| `make osc-sweep` | every band at seven control voltages at every corner, recorded in doc/osc_sweep.md |
| `make model CORNER=ss` | every block measured at the corner, the sampled model fitted and run |
| `make lock CORNER=ss` | the settling run around the fitted oscillator and divider, then ten transistor cycles |
| `make pump CORNER=ss` | PFD, pump, filter and bias locked at vctrl 0.35, 0.6 and 0.85 V, and at tt a 20 ps phase step |
| `make pump-step CORNER=ss` | the same with the phase step at any corner |
| `make pump-mismatch` | the pump's dump offset and current match over 8 mismatch samples at tt (doc/pump_mismatch.md) |
| `make taps CORNER=ss` | the ring, buffers and loads, read by the product reader (`python -m reader`) |
| `make monitor CORNER=ss` | the monitor through tap buffers, 5 ps imposed on 90 and then 0 degrees |
| `make divider CORNER=ff_hot` | div32 through the 0 degree tap buffer at the ring's least tap swing, 5.5 to 7.5 GHz, each point's count of input periods a div_clk period |
| `make bist` | the logic's cocotb bench in Icarus around the plant model |
| `make flow` | the logic through the kit's stock OpenROAD flow (slow and fast corners, 5 % derate), filled and checked with the kit's KLayout DRC deck, in build/flow |
| `make record` | copies the figures of the last `signoff run` (build/signoff) into doc/runs/signoff.json (`FROM=DIR` reads another tree's runs) |
| `make datasheet` | writes doc/datasheet.md from that record, every figure tagged model, schematic or extracted and naming its run |
| `make crossings` | each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.md |
| `make layout` | draws the divide-by-2 (`make gds`), extracts it (`make extract`) and runs `signoff run signoff/cml_div2.toml`: DRC, LVS and its row at every corner |
| `make sizing`, `make tables`, `make plots` | the ring's sizing script, the kit tables, the committed PNGs (the phase noise plot: `doc/plots/phase_noise.py` on a model run's loop_params.json) |

The project needs the sign-off command `signoff` (on this kind of machine), ngspice 45, Icarus
Verilog, KLayout, Magic, netgen, OpenROAD with its flow scripts ($FLOW_HOME), Yosys and the
ihp-sg13g2 kit under $PDK_ROOT. `signoff run` judges every row of the
specification's locked limits file (signoff/nyarotaryclock.limits.toml, an equal copy of the
specification's), and `signoff run signoff/cml_div2.toml` judges the drawn divider alone
(signoff/cml_div2.limits.toml); the last line of each is the verdict, and only **SIGNOFF PASS** is
signed off. Until every row is met the whole IP's run ends in SIGNOFF OPEN, with the open rows
listed in signoff/pending. `make test` runs the Python tests beside `make signoff`, which runs
the drawn divider's configuration beside the whole IP's and prints it after, and starts every run
of the whole IP at once (`signoff run -j 80`). The loop bench's loop run is CI's longest
chain, so the loop bench, the logic's flow and the drawn divider's div2 bench run at normal priority,
the lock and pump benches at nice 10, and every other bench at the lowest, where the many short
runs fill the cores to the end. Every bench's own time-out is 120 minutes, so none can fire under
CI's load.

The CI run of commit 439dabf took 26 minutes of wall time and 200 CPU-minutes (user + sys, as
.ci/run prints them) on 8 cores, and no bench's own time-out fired. That is inside the 45 minutes
and 300 CPU-minutes that CI aims at on that machine. Machines of this kind differ, though: the
CI run of commit 9c270c5, whose benches were the same but for the divider bench, took 48 minutes
and 368 CPU-minutes on another, so ci_cpu stays on signoff/pending with its five attempts. The
run is bound by its CPU, and every bench takes 30 to 40 % more CPU under CI's full load than by
hand. The earlier runs took 54 minutes and 393 CPU-minutes (commit 833f757), 49 and 363 (commit
ea02dca), 58 and 415 (commit 2946ce3) and 83 and 548 (commit 27377c7). The benches' own logs in
the run of 439dabf give this CPU (seconds under CI's full load):

| bench | corners and samples | CPU (s) | in the run of 833f757 |
|---|---|---|---|
| monitor | tt, ss, ff and 30 samples at tt | 1854 | 4082 |
| lock | tt, ss, ff | 1340 | 2855 |
| loop | tt (the loop run 995, its model fit and the whole top the rest) | 1305 | 2846 |
| pump | tt with the step run, ss, ff, ff_hot | 1270 | 2863 |
| osc | tt, ss, ff, ff_hot | 1155 | 2303 |
| divider | tt, ss, ff, ff_hot | 1091 | |
| model | tt, ss, ff (and again in the planted filter fault) | 1021 | 2150 |
| taps | tt, ss, ff and 30 samples at tt | 732 | 1400 |
| logic_flow | one run (OpenROAD, Yosys and the kit's DRC, CPU of the tools) | 601 | 1404 |
| power_on | tt, ss, ff, ff_hot | 84 | |

## Release run

`signoff run --release` judges the release bars, where nothing may be open. It was run once, on commit
ea02dca in a clean clone, both configurations the way `make signoff` runs them (the drawn divider's
beside the whole IP's). The lines it printed for its checks and verdicts, with each failed item (long
lines cut at 160 characters, the N/A checks left out):

```
PASS  lock         2 of 2 items passed, 0 s
FAIL  spec         33 of 35 items passed, 4065 s
        fail bandwidth_high: 7.77237 MHz (at most 6) at ss; 3 values from 6.9079 to 7.7724, 3 outside [open: 7.95 MHz at ss (7.42 at tt, 6.81 at ff), model b...
        fail phase_margin: 42.5477 deg (at least 55) at ss; 3 values from 42.548 to 48.707, 3 outside [open: 45.5 deg at ss (48.2 at tt, 52.4 at ff), model b...
PASS  goals        1 of 1 items passed, 0 s
PASS  faults       3 of 3 items passed, 544 s
SIGNOFF FAIL nyarotaryclock (not signed off): 3 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt
exit 1

PASS  lock         2 of 2 items passed, 0 s
PASS  lvs          1 of 1 items passed, 2 s
PASS  pex          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 42 s
PASS  spec         2 of 2 items passed, 230 s
PASS  faults       1 of 1 items passed, 13 s
SIGNOFF PASS cml_div2: 6 passed; not applicable: lef, rebuilt, goals
exit 0
```

The whole IP fails the release bars on its two open rows, bandwidth_high and phase_margin, with the
same figures as the CI run of ea02dca (the pending list's reasons are printed from that commit's
text). Every other row, the goal and the three planted faults pass. The drawn divider passes.

## Layout of the repository

| folder | what |
|---|---|
| ip/ | one SPICE subcircuit a block (leaf blocks), and the levels rtwo_ring, div32, monitor, pll_core, pll_top |
| rtl/ | the logic in SystemVerilog, one module a file (doc/logic.md) |
| flow/ | the logic's OpenROAD flow: its configuration, SDC, fill and the script that runs it and prints its figures |
| model/ | the sampled z-domain loop model, and the plant the logic's bench closes around |
| reader/ | the product reader of tap spacing and duty cycle from waveforms |
| sizing/ | the ring's sizing script and the kit tables it reads, with their generator |
| layout/ | the divide-by-2's layout script (the GDS is built, never committed) |
| benches/ | the command benches, the bench runner, the behavioural stand-ins, designer benches of each block |
| signoff/ | the sign-off configurations (the whole IP, and the drawn divider alone), the locked limits files, the pending list |
| doc/ | interfaces, the logic, the review table, design failures, the osc sweep, plots and their scripts |
| tests/ | Python tests, the cocotb bench (tests/bist), test inputs (tests/cases) and planted faults (tests/faults) |
