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
not met are on signoff/pending with their reason. Nothing is drawn yet, so no figure is extracted.

What the CI run of commit 6c71b27 shows (a clean clone with an empty HOME, `bash .ci/run`,
99 minutes on 8 cores; SIGNOFF OPEN with one failed check, the faults entry lpf_r_quarter, which
has since been taken out and listed as pending):
- The whole transistor loop at tt locks (loop_lock met). It is held through the ring's start,
  released with the reference 50 ps ahead, and settles with an undershoot to -31 ps; the mean over
  the last 32 of 48 cycles is -21.2 ps, against the 10 ps of loop_phase_error (lock plot below).
- Power at tt with every block on is 25.0 mW, the monitor 0.78 mW of it (power_analog met).
- The ring covers 5.95 to 6.81 GHz at its worst corners with at least 38.7 % band overlap, starts
  forward at every point of every corner, and the sizing script predicts every band within 3.6 %.
- Tap spacing at most 1.07 ps and duty 49.2 to 50.9 % over 30 mismatch samples; the monitor reads
  5 ps within 0.95 ps at every corner but not over mismatch.
- The logic's cocotb bench passes 26 tests around the model, with no unknown bit after reset.
- Open: the pump's static phase error at ss (44 ps), the model bench at ff and its pump
  measurement, lock at ff, the monitor over mismatch, the logic's flow (signoff/pending).

![tuning curves](doc/plots/tuning.png)

![lock transient](doc/plots/lock.png)

<!-- results:begin -->
| row | limit | figure (worst) | where | state | from | run |
|---|---|---|---|---|---|---|
| range_low | <= 6.24 GHz | 5.953 | ss | met | schematic | osc bench, CI run of commit 6c71b27 |
| range_high | >= 6.56 GHz | 6.807 | ff | met | schematic | osc bench, CI run of commit 6c71b27 |
| band_overlap | >= 30 % | 38.73 | ff | met | schematic | osc bench, CI run of commit 6c71b27 |
| sizing_prediction | <= 10 % | 3.581 | ff | met | schematic | osc bench, CI run of commit 6c71b27 |
| bandwidth_low | >= 3 MHz | not measured |  | pending: 2.58 MHz at ss (3.30 at tt); the model bench failed at ff ("gate feed: no 45 degree point"): its feed run sweeps too low for the 15 kOhm feed's 30-40 MHz pole, and its pump run reads 240-286 uA at tt and 51-132 uA at ss where the pump bench reads about 360 uA, so the fitted gain is suspect; both measurements are to be mended before the bandwidth is judged | model | model bench, - |
| bandwidth_high | <= 6 MHz | not measured |  | pending: 5.18 MHz at tt, 3.21 at ss; no figure at ff, where the model bench failed (see bandwidth_low) | model | model bench, - |
| phase_margin | >= 55 deg | not measured |  | pending: 60.2 deg at tt, 65.7 at ss; no figure at ff, where the model bench failed (see bandwidth_low) | model | model bench, - |
| jitter | <= 1.5 ps | not measured |  | pending: 1.91 ps at ss (1.18 at tt), almost all of it the pump's share from the pump run that reads 51-132 uA at ss (see bandwidth_low); no figure at ff | model | model bench, - |
| jitter_stretch | <= 1.2 ps | not measured |  | stretch row, gates nothing: no figure at every corner in this run | model | model bench, - |
| lock_time_stretch | <= 10 us | not measured |  | stretch row, gates nothing: no figure at every corner in this run | model | model bench, - |
| reference_spur | <= -40 dBc | -45.35 | ss | met | schematic | pump bench, CI run of commit 6c71b27 |
| static_phase_error | <= 10 ps | 44.33 | ss | pending: 44.3 ps at ss (vctrl 0.85 V; -24.1 at 0.35 V), 11.0 at tt (0.35 V), 6.9 at ff: DC mismatch is under 0.2 % at every corner, so the error is edge charge that depends on vctrl and corner; make-before-break steering brought the tt spread from 26 to 6 ps, the excess UP charge at ss is not yet explained (candidates: a constant-gm replica op-amp, a stiffer dump, equal make-before-break gaps) | schematic | pump bench, CI run of commit 6c71b27 |
| tap_spacing | <= 3 ps | 0.145 | ff | met | schematic | taps bench, CI run of commit 6c71b27 |
| tap_spacing_mismatch | <= 3 ps | 1.073 | tt sample 9 | met | schematic | taps bench, CI run of commit 6c71b27 |
| duty_low | >= 47 % | 49.94 | ff | met | schematic | taps bench, CI run of commit 6c71b27 |
| duty_high | <= 53 % | 50.01 | ff | met | schematic | taps bench, CI run of commit 6c71b27 |
| duty_low_mismatch | >= 47 % | 49.24 | tt sample 9 | met | schematic | taps bench, CI run of commit 6c71b27 |
| duty_high_mismatch | <= 53 % | 50.86 | tt sample 22 | met | schematic | taps bench, CI run of commit 6c71b27 |
| monitor_accuracy | <= 1.5 ps | 0.952 | ss | met | schematic | monitor bench, CI run of commit 6c71b27 |
| monitor_accuracy_mismatch | <= 1.5 ps | 5 | tt sample 4 | pending: 5 ps at worst (sample 4), 19 of 30 samples at tt outside 1.5 ps (0.16 to 5 ps; 0.41 / 0.95 / 0.78 ps at tt / ss / ff): the StrongARM's offset (about 38 codes, 12.6 mV in sample 1) drives a chop phase to the ladder's end, so chopping cannot cancel it; needs a smaller comparator offset (input pair area) or a wider ladder range | schematic | monitor bench, CI run of commit 6c71b27 |
| loop_lock | >= 1 | 1 | tt | met | schematic | loop bench, CI run of commit 6c71b27 |
| loop_phase_error | <= 10 ps | not measured |  | pending: 21.2 ps at tt (mean of the last 32 of 48 cycles after the release, spread 10.0 ps): the error undershoots from the 50 ps step to -31 ps at 100 ns and is still recovering (-14 ps at 240 ns) toward the pump's own static error (about -20 ps in the model fitted in the same bench, -29.5 ps in the lock bench's settling run with this pump at tt); the window holds the end of the settling and the pump's edge charge (static_phase_error) | schematic | loop bench, - |
| lock_corners | >= 1 | not measured |  | pending: 1 at tt and ss (settling run locked at -29.5 and -40.1 ps, ten transistor cycles with 10 divided edges and the error falling from 48.6 to -6.5 ps at tt, 52.1 to -12.0 ps at ss, vctrl rising); at ff the bench stopped before its runs: it sweeps only the band the sizing script puts nearest 6.4 GHz and one each side, and at ff those reach 6.223 GHz at most at vmid (band 9), so it must sweep wider | schematic | lock bench, - |
| model_agreement | <= 20 % | 26.23 | tt | pending: 26.2 % at tt: the transistor loop undershoots to -31 ps where the model, fitted in the same bench, undershoots to -21 ps and settles flat; the model bench's pump run reads 240-286 uA where the pump bench reads about 360 uA (see bandwidth_low), which slows the model, so the fit is to be mended first | schematic | loop bench, CI run of commit 6c71b27 |
| power_analog | <= 36 mW | 25 | tt | met | schematic | loop bench, CI run of commit 6c71b27 |
| bist | <= 0 | 0 | tt | met | model (logic in Icarus) | bist bench, CI run of commit 6c71b27 |
| bist_ran | >= 1 | 26 | tt | met | model (logic in Icarus) | bist bench, CI run of commit 6c71b27 |
| logic_setup | >= 0 ns | not measured |  | pending: not built yet: the logic's OpenROAD flow | routed logic | logic_flow bench, - |
| logic_hold | >= 0 ns | not measured |  | pending: not built yet: the logic's OpenROAD flow | routed logic | logic_flow bench, - |
| logic_route | <= 0 | not measured |  | pending: not built yet: the logic's OpenROAD flow | routed logic | logic_flow bench, - |
| bist_reset | <= 0 | 0 | tt | met | model (logic in Icarus) | bist bench, CI run of commit 6c71b27 |
| bist_calibration_fail | >= 1 | 1 | tt | met | model (logic in Icarus) | bist bench, CI run of commit 6c71b27 |
| logic_drc | <= 0 | not measured |  | pending: not built yet: the logic's OpenROAD flow | routed logic | logic_flow bench, - |
| logic_power | <= 36 mW | not measured |  | pending: not built yet: the logic's OpenROAD flow | routed logic | logic_flow bench, - |
| div2_max_input (cml_div2) | >= 7.5 GHz | not measured |  | pending: not built yet: the drawn CML divide-by-2 and its configuration of kind analog (make layout), which judges the row div2_max_input of the locked cml_div2 limits file; schematic f_max 9.5 GHz at ss, 10.75 at tt, 11.75 at ff (designer bench) | extracted | - |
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
| vctrl | inout | vdd | the loop filter node (for test) |
| vdd, vdd_mon, vss | supply | | 1.2 V +-5 %; the monitor's own pin vdd_mon is tied to vdd in use |

## Use

Two commands do everything on a fresh machine (each sets up the Python environment it needs):

    make loop CORNER=tt     # main job: the whole transistor PLL from a preset band; prints lock and the divided phase error
    make test               # the tests: Python tests, then `signoff run signoff/nyarotaryclock.toml`

Each command bench also runs by hand at a corner (tt, ss or ff; `SEED=N` draws a mismatch
sample where the bench has one):

| command | what it runs |
|---|---|
| `make osc CORNER=ss` | every band at the points the range, overlap and sizing rows need |
| `make osc-sweep` | every band at seven control voltages at every corner, recorded in doc/osc_sweep.md |
| `make model CORNER=ss` | every block measured at the corner, the sampled model fitted and run |
| `make lock CORNER=ss` | the settling run around the fitted oscillator and divider, then ten transistor cycles |
| `make pump CORNER=ss` | PFD, pump, filter and bias locked at vctrl 0.35, 0.6 and 0.85 V |
| `make taps CORNER=ss` | the ring, buffers and loads, read by the product reader (`python -m reader`) |
| `make monitor CORNER=ss` | the monitor through tap buffers, 5 ps imposed on 90 and then 0 degrees |
| `make bist` | the logic's cocotb bench in Icarus around the plant model |
| `make sizing`, `make tables`, `make plots` | the ring's sizing script, the kit tables, the committed PNGs |

The project needs the sign-off command `signoff` (on this kind of machine), ngspice 45, Icarus
Verilog and the ihp-sg13g2 kit under $PDK_ROOT. `signoff run` judges every row of the
specification's locked limits file (signoff/nyarotaryclock.limits.toml, an equal copy of the
specification's); its last line is the verdict, and only **SIGNOFF PASS** is signed off. Until
every row is met it ends in SIGNOFF OPEN, with the open rows listed in signoff/pending.

## Layout of the repository

| folder | what |
|---|---|
| ip/ | one SPICE subcircuit a block (leaf blocks), and the levels rtwo_ring, div32, monitor, pll_core, pll_top |
| rtl/ | the logic in SystemVerilog, one module a file (doc/logic.md) |
| model/ | the sampled z-domain loop model, and the plant the logic's bench closes around |
| reader/ | the product reader of tap spacing and duty cycle from waveforms |
| sizing/ | the ring's sizing script and the kit tables it reads, with their generator |
| benches/ | the command benches, the bench runner, the behavioural stand-ins, designer benches of each block |
| signoff/ | the sign-off configuration, the locked limits files, the pending list |
| doc/ | interfaces, the logic, the review table, design failures, the osc sweep, plots and their scripts |
| tests/ | Python tests, the cocotb bench (tests/bist), test inputs (tests/cases) and planted faults (tests/faults) |
