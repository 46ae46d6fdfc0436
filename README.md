# nyarotaryclock

nyarotaryclock is a 6.4 GHz quadrature core clock for a many-core processor: an integer-N
charge-pump PLL (N = 32, reference 195 to 205 MHz, output 6.24 to 6.56 GHz) whose oscillator is a
rotary traveling-wave ring of eight cross-coupled inverter pairs on a lumped RLC line, with a
4-bit band bank and an AC-coupled analog varactor in every pair, on IHP SG13G2 1.2 V CMOS
(ihp-sg13g2). CML tap buffers give 0, 90, 180 and 270 degrees; a CML divide-by-2 and a TSPC
divide-by-16 close the loop through a tristate PFD, a replica-fed charge pump and a second-order
rppd/cap_cmim filter; a symmetric Gilbert XOR, an RC average, a chopped StrongARM and an rppd
ladder monitor the quadrature spacing. Every block at oscillator rate is transistors.

## Block diagram

```
 ref_clk ─┬─► PFD ─up/dn─► CP ─► LPF ─ vctrl ───────────────────────────┐
          │    ▲                 ▲ cp_hold→vmid                          ▼
          └► ÷4 ─► clk_q (logic) │            bd[3:0], ring_en ─► RTWO ring: 8 rtwo_cell + RLC ladder
   div_clk ────────┘                                                      │ cell 0: 0/180, cell 4: 90/270
   TSPC ÷16 ◄─ CML→CMOS ◄─ CML ÷2 ◄── 0° ◄─ tap_buf ×4 ◄──────────────────┘
                                      │ 0 90 180 270 ─► distribution loads (100 fF a side)
                                      ├ 0, 90 ─► dir_sampler ×2 ─► dir
                                      └ 0, 90 ─► xor_cml ─► rc_avg ─► chop ─► strongarm ◄─ ladder(code)
 bias: vbn (unit 100 uA), vmid 0.6 V, vvar, window 0.35 / 0.85 V ─► vwin ─► vwin_lo / vwin_hi
```

## Results

The table is written by `doc/results_table.py` from the figures of a `signoff run`
(build/signoff/nyarotaryclock/spec/values.csv). Each figure gives its worst corner, the bench and
run that made it, and whether it comes from the model, the schematic or an extracted layout. Rows
not met are on signoff/pending with their reason. Nothing is drawn yet, so no figure is extracted.

RESULTS_SUMMARY

![tuning curves](doc/plots/tuning.png)

![lock transient](doc/plots/lock.png)

<!-- results:begin -->
| row | limit | figure (worst) | where | state | run |
|---|---|---|---|---|---|
| range_low | <= 6.24 GHz | 6.193 | ss_hot | met | osc bench, CI run of commit da7bfe5 |
| range_high | >= 6.56 GHz | 6.775 | ff_cold | met | osc bench, CI run of commit da7bfe5 |
| band_overlap | >= 30 % | 34.41 | ff_cold | met | osc bench, CI run of commit da7bfe5 |
| sizing_prediction | <= 10 % | 4.16 | ff_cold | met | osc bench, CI run of commit da7bfe5 |
| bandwidth_low | >= 3 MHz | not measured |  | pending: not built yet: the model bench (sampled z-domain model fitted to the block benches) is a later issue | model bench, - |
| bandwidth_high | <= 6 MHz | not measured |  | pending: not built yet: the model bench is a later issue | model bench, - |
| phase_margin | >= 55 deg | not measured |  | pending: not built yet: the model bench is a later issue | model bench, - |
| jitter | <= 1.5 ps | not measured |  | pending: not built yet: the model bench (.noise and the ring's impulse sensitivity function) is a later issue | model bench, - |
| jitter_stretch | <= 1.2 ps | not measured |  | stretch row, gates nothing: its bench is not built yet | model bench, - |
| lock_time_stretch | <= 10 us | not measured |  | stretch row, gates nothing: its bench is not built yet | model bench, - |
| reference_spur | <= -40 dBc | not measured |  | pending: not built yet: the pump bench (transistor PFD, pump and filter around the fitted oscillator gain) is a later issue | pump bench, - |
| static_phase_error | <= 10 ps | not measured |  | pending: not built yet: the pump bench is a later issue | pump bench, - |
| tap_spacing | <= 3 ps | not measured |  | pending: not built yet: the taps bench (ring, buffers, distribution loads; spacing and duty reader) is a later issue | taps bench, - |
| tap_spacing_mismatch | <= 3 ps | not measured |  | pending: not built yet: the taps bench, 30 mismatch samples, is a later issue | taps bench, - |
| duty_low | >= 47 % | not measured |  | pending: not built yet: the taps bench is a later issue | taps bench, - |
| duty_high | <= 53 % | not measured |  | pending: not built yet: the taps bench is a later issue | taps bench, - |
| duty_low_mismatch | >= 47 % | not measured |  | pending: not built yet: the taps bench, 30 mismatch samples, is a later issue | taps bench, - |
| duty_high_mismatch | <= 53 % | not measured |  | pending: not built yet: the taps bench, 30 mismatch samples, is a later issue | taps bench, - |
| monitor_accuracy | <= 1.5 ps | not measured |  | pending: not built yet: the monitor bench (imposed 5 ps on the 90 and then the 0 degree path, chopped SAR reading) is a later issue | monitor bench, - |
| monitor_accuracy_mismatch | <= 1.5 ps | not measured |  | pending: not built yet: the monitor bench, 30 mismatch samples, is a later issue | monitor bench, - |
| loop_lock | >= 1 | 0 | tt | pending: 0 at tt (CI run of commit da7bfe5, the faster replica op-amp in ip/cp.sp; the CI run of commit 3c9598d read 0 with 161 ps before it): the loop now settles as a type-II loop should (divided phase error -512, +63, -20, -1 ps at 17, 122, 197 and 227 ns) but is still ringing inside the last 32 of 48 reference cycles (spread 50 ps against the bench's 20 ps); a longer run (about 96 cycles) is the next attempt | loop bench, CI run of commit da7bfe5 |
| loop_phase_error | <= 10 ps | 14.72 | tt | pending: 14.7 ps against 10 at tt (CI run of commit da7bfe5): the mean over a window that still holds the loop's settling; see loop_lock | loop bench, CI run of commit da7bfe5 |
| model_agreement | <= 20 % | not measured |  | pending: not built yet: the model it is compared with is a later issue (the loop bench starts with a 20 ps reference phase step; the 50 ps step comes with the model) | loop bench, - |
| power_analog | <= 36 mW | 37.04 | tt | pending: 37.0 mW against 36 (CI run of commit da7bfe5, whole-top run at tt; 1.1 mW of it the monitor): the first-cut ring (head switch 120 um, 2.25 mm line), four 2 mA buffers (9.3 mW) and the divider (3.85 mW) are over the plan's shares and are still to be trimmed | loop bench, CI run of commit da7bfe5 |
| bist | <= 0 | not measured |  | pending: not built yet: the logic (SystemVerilog) and its cocotb bench around the model are a later issue | bist bench, - |
| bist_ran | >= 1 | not measured |  | pending: not built yet: the logic and its cocotb bench are a later issue | bist bench, - |
| logic_setup | >= 0 ns | not measured |  | pending: not built yet: the logic and its OpenROAD flow are a later issue | logic_flow bench, - |
| logic_hold | >= 0 ns | not measured |  | pending: not built yet: the logic and its OpenROAD flow are a later issue | logic_flow bench, - |
| logic_drc | <= 0 | not measured |  | pending: not built yet: the logic and its OpenROAD flow are a later issue | logic_flow bench, - |
| logic_power | <= 36 mW | not measured |  | pending: not built yet: the logic and its OpenROAD flow are a later issue | logic_flow bench, - |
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
| mon_en, mon_chop | in | vdd_mon | monitor on; chop phase of the comparator inputs |
| lc0..lc6, cmp_strobe | in | vdd_mon | ladder code (zero spacing error between 63 and 64, the SAR rounds); comparator strobe, high evaluates |
| ck0p/n, ck90p/n, ck180p/n, ck270p/n | out | vdd | CML quadrature clocks, about vdd - 0.23 V common mode, 0.26 V a side at tt, for 100 fF a side |
| div_clk | out | vdd | oscillator divided by 32 (CMOS) |
| clk_q | out | vdd | ref_clk divided by 4: the logic's clock |
| cmp_out | out | vdd_mon | comparator decision: 1 when the XOR average is above the ladder (chop low) |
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
