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

The table is written by `docs/results_table.py` from the report of the last `signoff run`
(build/signoff/nyarotaryclock/report.json); each figure names its bench and corner. Rows not met
are on signoff/pending with their reason.

<!-- results:begin -->
(no sign-off run recorded yet)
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
| docs/ | interfaces, review table, design failures, plots and their scripts |
| tests/ | Python tests of the benches' own code |
