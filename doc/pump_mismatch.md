# Pump mismatch

The pump's static error rests on two matches that no corner run sees. The dump buffer must hold the dump at vctrl, because each cycle the sources' drain capacitance and the make-before-break overlaps carry dump - vctrl into vctrl (about 1 to 1.8 ps per mV). The trim loop holds the replica's UP and DN currents equal, so the main pump matches only as well as its sources match the replica's. The mismatch run measures both over fixed samples of the kit's mismatch models.

## Running it

You start the run with `make pump-mismatch`, which calls `benches/pump.py mismatch` at tt with two ngspice runs at once. `CORNER=ss` moves it to another corner and `PUMP_SEEDS="1 2 3"` picks other samples. Each sample is one DC run of the pump bench's trim deck with the kit's mismatch sections and `.option seed=N`, the trim loop closed and both sources parked in the dump, as they are for all of a locked cycle but the reset overlap. The run prints dump - vctrl and the current mismatch at every trim voltage for each sample, then the spread at 0.35, 0.6 and 0.85 V, and emits two figures:

| figure | meaning |
|---|---|
| mismatch_dump_offset_mv | largest \|dump - vctrl\| over the samples at 0.35, 0.6 and 0.85 V |
| mismatch_current_pct | largest \|Iup - Idn\| over their mean, same points |

dump - vctrl is asked to stay within 1 mV at every sample. The run fails only when a simulation fails.

## Results

Run on commit 8e8a8df at tt, samples 1 to 8, transistor schematic (no extracted layout). dump - vctrl is in mV and the current mismatch in %.

| sample | 0.35 V | 0.60 V | 0.85 V | mismatch 0.35 V | mismatch 0.60 V | mismatch 0.85 V |
|---|---|---|---|---|---|---|
| 1 | -0.160 | +0.030 | +0.174 | +1.008 | +0.862 | +0.906 |
| 2 | +0.675 | +0.722 | +0.779 | +0.415 | +0.083 | +0.390 |
| 3 | -0.377 | -0.176 | -0.026 | +1.187 | +0.764 | +1.049 |
| 4 | +1.173 | +1.204 | +1.228 | -0.696 | -0.724 | -0.654 |
| 5 | +0.026 | -0.003 | +0.001 | -0.366 | -0.477 | -0.224 |
| 6 | -1.715 | -1.336 | -1.074 | -0.878 | -0.503 | -0.460 |
| 7 | -0.359 | -0.189 | -0.073 | -0.561 | -0.692 | -0.669 |
| 8 | -1.777 | -1.657 | -1.571 | -0.117 | -0.246 | -0.252 |

The worst dump - vctrl is 1.78 mV (sigma 0.9 to 1.0 mV), and three of the eight samples exceed 1 mV, so the buffer still misses its match. The worst current mismatch is 1.19 % (sigma 0.6 to 0.8 %). The same run of this commit's bench on the netlist before it (commit e1185a5, its replica's DN source 0.95 um2 and the buffer's mirror 2 um2) reads up to 6.86 mV (sigma 2.8 to 3.5 mV, six samples over 1 mV) and 3.74 %.

The buffer's offset comes about equally from its input pair (160 um2), its NMOS mirror (16 um2) and its folds, each near 0.5 mV sigma. A larger input pair loads vctrl (the pump puts 436 fF on vctrl at tt against 268 fF before), and a larger mirror puts a pole-zero pair below the buffer's crossing, so the next step is an auto-zeroed buffer rather than more area.
