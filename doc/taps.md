# Quadrature taps

The ring gives its four phases at two cells. 0 and 180 degrees are the two conductors of cell 0,
and 90 and 270 degrees are those of cell 4 when the wave runs forward. Each phase has its own
tap_buf, an NMOS CML buffer whose inputs are AC-coupled to the conductors, so every conductor of
cells 0 and 4 carries two buffer inputs. The six other cells carry two tap_dummy each, which copy
the buffer's input capacitance with inverted MOS capacitors and draw no current.

## Tap loads

Every buffer output side carries 100 fF of distribution load, 5 fF of stated port wiring, and
one port of each kind below. Where a block does not use a tap, a port dummy stands in for it, so
the four buffers see the same load. The dummies are inverted MOS capacitors with no current.

| tap | divider (cml_div2 clock) | direction samplers (one clock, one data port) | XOR (one upper, one lower port) |
|---|---|---|---|
| 0 | div32 | dir and dir_n samplers | monitor, in pll_top |
| 90 | div_dummy | dir and dir_n samplers | monitor, in pll_top |
| 180 | div_dummy | dir_dummy | xor_dummy |
| 270 | div_dummy | dir_dummy | xor_dummy |

## Reading the taps

The package `reader` reads the taps from an ngspice `wrdata` file. The file holds time and
either eight columns (p and n of 0, 90, 180 and 270 degrees) or four (0 and 90 only, whose
complements then stand for 180 and 270). Both `wrdata` layouts are read, with one time column
(with or without a header line that begins with `time`) or with a time column beside every
vector. You can read a file by hand:

    build/venv/bin/python -m reader build/taps/tt/taps.dat --from 4.3e-9

For each differential tap the reader finds the rising and falling zero crossings, interpolated
between points, with a hysteresis of 10 % of the peak so that ripple near zero counts once. The
period is the mean over tap 0's whole cycles. The wave runs forward when 90 degrees follows 0 by
less than half a period. The adjacent pairs are then taken in the wave's own order, and each
pair's spacing error is its mean lag less a quarter period, for rising and falling edges apart.

| figure | meaning |
|---|---|
| `spacing_err_ps` | largest magnitude of the adjacent spacing errors, rising and falling edges |
| `duty_min_pct`, `duty_max_pct` | least and largest differential duty cycle of the four taps |
| `direction` | 1 when the wave runs forward (0, 90, 180, 270), 0 when backward |

A reading fails with `ReaderError` on a missing, empty, truncated or garbled file, a changing
column count, a value that is not finite, time that does not increase, a run that ends before
the time it was given, or fewer whole cycles than asked for.

## Taps bench

You run the taps bench with `make taps CORNER=tt` (or `CORNER=tt SEED=3
build/venv/bin/python benches/taps.py`). It simulates the transistor ring with its four buffers
and their loads, biased by the bias block. The direction samplers and the monitor (mon_en high,
strobe low, code 64) are real on 0 and 90 degrees. The ring starts through ring_en with ring_alt
low, as the osc bench starts it. vctrl is held at 0.6 V by a bench source through 200 ohm, in the
band that puts the ring near 6.4 GHz at each corner (band 7 at tt, 4 at ss, 11 at ff).
`TAPS_BAND` overrides the band.

The divider port is a div_dummy on every tap, because div32 took three quarters of the run's CPU
time and its operating point failed to converge in one mismatch sample. `TAPS_DIVIDER=1` puts
div32 back on 0 degrees for a run by hand.

The reader skips 14 cycles after tap 0's first crossing (28 at ss, where the ring settles more
slowly) and reads the rest of the run, at least 12 cycles. Besides the reader's figures the bench
prints the frequency, the least single-ended swing, the outputs' common mode and the four
buffers' supply power. A run that has not ended after 300 s fails.

## Results

Every figure below is from the schematic, made by the taps bench as described above with the
blocks in ip/ as they stood on the day of the runs. Each corner's run is in build/taps/CORNER. The
mismatch row covers 30 samples at tt (`SEED=1` to `30`), each in build/taps/tt_seedN.

| run | spacing error (ps) | duty cycle (%) | direction | f (GHz) | least swing (mV) | common mode (V) | four buffers (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0.13 | 49.94 to 50.00 | forward | 6.386 | 263 | 0.973 | 7.60 |
| ss | 0.07 | 49.95 to 50.00 | forward | 6.412 | 197 | 0.930 | 6.04 |
| ff | 0.14 | 49.94 to 50.01 | forward | 6.373 | 298 | 1.023 | 9.26 |
| tt, 30 samples | 1.06 at most | 49.24 to 50.86 | all forward | | | | 7.24 to 8.08 |
| tt, div32 on 0 degrees (commit 1ce0d49) | 0.05 | 49.97 to 49.99 | forward | 6.385 | 237 | 0.972 | 7.64 |

The limits are 3 ps of spacing error and a duty cycle of 47 to 53 %. The swing is single-ended
peak to peak at the buffer outputs.

## Port dummies

The dummies are sized for equal buffer delay on the taps bench, not for equal capacitance at the
fundamental. Dummies matched to their ports' large-signal capacitance left the dummy-loaded
buffers 0.5 to 0.8 ps late. The table gives the ports and their dummies as last measured at tt
by benches/blk_ports.py (p side, 6.4 GHz, schematic with the divider extracted). The divider's
row was run by hand at tt on commit 1ce0d49, where the reader gave a worst adjacent spacing error
of 0.22 ps and duty of 49.8 to 50.2 %, and the other rows on commit b03b2a5.

| port | real port | dummy | dummy device a side |
|---|---|---|---|
| cml_div2 clock (drawn, extracted) | 30.5 fF | 27.5 fF | sg13_lv_nmos 15.6 um x 0.13 um |
| dir_sampler clock and data | 17.2 fF | 14.7 fF | sg13_lv_nmos 8.8 um x 0.13 um |
| xor_cml upper and lower | 42.2 fF | 37.5 fF | sg13_lv_nmos 23.2 um x 0.13 um |

When cml_div2, dir_sampler or xor_cml change their inputs, you must resize the dummies with
benches/blk_ports.py and then check the result with the taps bench.

The drawn divider's port is about 8 fF above its schematic's, from the clock wiring behind its
150 fF coupling caps. In blk_ports at tt the reader's worst spacing error is 0.22 ps with the
extracted divider and the 15.6 um dummy.

The XOR dummies match the monitor's ports with mon_en high. With mon_en low the real XOR ports
on 0 and 90 degrees load their buffers differently, and the largest spacing error at tt grows
from 0.13 to 0.44 ps (the taps bench with mon_en tied low, schematic).
