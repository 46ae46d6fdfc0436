# Oscillator sweep

The ring covers its range in 16 bands. This record gives every band's frequency at seven control voltages at each corner, each point a fresh start through ring_en. You regenerate it with `make osc-sweep` (benches/osc_sweep.py), which runs `benches/osc.py --sweep` at every corner and rewrites this page. The figures are from the transistor schematic (no extracted layout).

Run of tree 7261c83-dirty, 2026-12-20 14:41 UTC.

## Figures

| corner | exit | f_low_ghz | f_high_ghz | overlap_min_pct | sizing_err_pct | kvco_min_mhz_per_v | kvco_max_mhz_per_v | direction | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 5.925 (met) | 7.063 (met) | 55 (met) | 1.639 (met) | 198.6 | 416.1 | 1 (met) | 1595 |

The limits are the specification's rows range_low, range_high, band_overlap and sizing_prediction. Direction is 1 only when every point ran forward.

Not run yet: ss, ff.

## tt, frequency in GHz

| band | 0.30 V | 0.35 V | 0.45 V | 0.60 V | 0.75 V | 0.85 V | 0.90 V |
|---|---|---|---|---|---|---|---|
| 0 | 5.920 | 5.925 | 5.945 | 5.988 | 6.023 | 6.043 | 6.052 |
| 1 | 5.971 | 5.976 | 5.996 | 6.041 | 6.077 | 6.096 | 6.106 |
| 2 | 6.022 | 6.028 | 6.049 | 6.095 | 6.131 | 6.152 | 6.162 |
| 3 | 6.075 | 6.081 | 6.103 | 6.150 | 6.187 | 6.209 | 6.219 |
| 4 | 6.129 | 6.135 | 6.158 | 6.207 | 6.245 | 6.267 | 6.277 |
| 5 | 6.184 | 6.190 | 6.214 | 6.265 | 6.305 | 6.327 | 6.338 |
| 6 | 6.241 | 6.248 | 6.272 | 6.324 | 6.366 | 6.389 | 6.400 |
| 7 | 6.300 | 6.306 | 6.332 | 6.385 | 6.428 | 6.453 | 6.464 |
| 8 | 6.361 | 6.367 | 6.393 | 6.448 | 6.493 | 6.519 | 6.531 |
| 9 | 6.424 | 6.430 | 6.456 | 6.513 | 6.560 | 6.587 | 6.600 |
| 10 | 6.489 | 6.496 | 6.522 | 6.580 | 6.630 | 6.658 | 6.672 |
| 11 | 6.557 | 6.564 | 6.591 | 6.650 | 6.702 | 6.733 | 6.747 |
| 12 | 6.629 | 6.636 | 6.662 | 6.723 | 6.778 | 6.809 | 6.825 |
| 13 | 6.704 | 6.710 | 6.739 | 6.799 | 6.856 | 6.890 | 6.906 |
| 14 | 6.783 | 6.790 | 6.817 | 6.879 | 6.939 | 6.974 | 6.992 |
| 15 | 6.866 | 6.873 | 6.901 | 6.964 | 7.025 | 7.063 | 7.081 |
