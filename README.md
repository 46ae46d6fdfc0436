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
(build/signoff/nyarotaryclock/spec/values.csv); each figure names its bench, its corner and the
run. Rows not met are on signoff/pending with their reason; "not measured" rows wait for benches
of later issues. This is a first cut: every block is transistors, none is drawn.

What the first cut shows (CI runs of commits 5988180, 3c9598d and da7bfe5):
- The transistor ring covers 6.24 to 6.56 GHz at all three corners with at least 34 % overlap of
  adjacent bands inside the loop's usable control window (0.35 to 0.85 V), and the sizing script
  predicts every band within 4.2 %.
- The whole transistor loop from band 7 at tt held frequency and a steady phase, but 161 ps
  from the reference (CI run of commit 3c9598d). The pump's replica op-amp
  was too slow to follow the ring's start-up pull on vctrl; with its tail raised (ip/cp.sp as committed)
  the loop bench at tt (CI run of commit da7bfe5, the table's figures; the lock plot shows the
  same run made by hand) has the loop settling as a type-II loop should (-512, +63, -20, -1 ps
  at 17, 122, 197, 227 ns), but still ringing inside the 48-cycle run's lock window: lock 0,
  mean phase error 14.7 ps. loop_lock and loop_phase_error stay open (doc/failures.md).
- Power at tt with every block on is 37.0 mW (1.1 of it the monitor; CI run of commit da7bfe5)
  against 36 mW.
- The osc bench reads the wave running backward in some low bands at tt and ff_cold (design
  review R1, still open); band 7 at tt runs forward.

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
| ring_en | in | vdd | rising edge starts the ring: a kick and the cells' staged enables |
| mon_en, mon_chop | in | vdd_mon | monitor on; chop phase of the comparator inputs |
| lc0..lc6, cmp_strobe | in | vdd_mon | ladder code (64 is zero spacing error); comparator strobe, high evaluates |
| ck0p/n, ck90p/n, ck180p/n, ck270p/n | out | vdd | CML quadrature clocks, about vdd - 0.2 V common mode, 0.33 V a side, for 100 fF a side |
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

Others: `make osc CORNER=ss_hot` (every band at seven control voltages), `make sizing` (the ring's
sizing script), `make tables` (regenerate the kit tables), `make plots`.

The project needs the sign-off command `signoff` (on this kind of machine), ngspice 45 and the
ihp-sg13g2 kit under $PDK_ROOT. `signoff run` judges every row of the specification's locked
limits file (signoff/nyarotaryclock.limits.toml, an equal copy of the specification's); its last
line is the verdict, and only **SIGNOFF PASS** is signed off. Until every row is met it ends in
SIGNOFF OPEN, with the open rows listed in signoff/pending.

## Layout of the repository

| folder | what |
|---|---|
| ip/ | one SPICE subcircuit a block (leaf blocks), and the levels rtwo_ring, div32, monitor, pll_core, pll_top |
| sizing/ | the ring's sizing script and the kit tables it reads, with their generator |
| benches/ | the command benches (osc, loop), the bench runner, the behavioural stand-ins, designer benches of each block |
| signoff/ | the sign-off configuration, the locked limits file, the pending list |
| doc/ | interfaces, review table, design failures, plots and their scripts |
| tests/ | Python tests of the benches' own code |
