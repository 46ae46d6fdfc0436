# Crossings of the corners

The locked corners pair low supply with heat and high supply with cold, and let the passives
follow the devices (slow passives with slow devices). A part can sit at any other pairing inside
the specification's ranges, so each block's shortest bench is also run once, outside CI, at four
crossings of those ranges. The corners count as closed only when these runs are recorded.

| crossing | devices | supply | temperature | passives | line_r | line_c |
|---|---|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs | 0.80 | 1.05 |
| ff_hot | ff | 1.14 V | 125 C | bcs | 1.30 | 0.95 |
| ss_bcs | ss | 1.14 V | 125 C | bcs | 1.30 | 0.95 |
| ff_wcs | ff | 1.26 V | -40 C | wcs | 0.80 | 1.05 |

The line follows the same rule as in the locked corners. Its C follows the passives' thickness,
and its R follows the thickness and the temperature (about 0.33 %/K from 27 C).

ff_hot is a corner of the locked limits file, where the ring's range rows and the pump's rows are
judged at it beside tt, ss and ff. The project's own ff_hot, whose line R followed the passives
alone (0.77), was dropped from benches/crossings.toml when the locked file gained it. The line R
of the other three crossings was set by the locked file's rule at the same time (ss_cold and
ff_wcs 0.80 instead of 1.35, ss_bcs 1.30 instead of 0.77). The three are kept in
benches/crossings.toml. The bench runner looks a name up there only when the locked file does not
have it. You can therefore run every bench that takes its corner by name at a crossing (for
example `CORNER=ss_cold make osc`).

## Running the crossings

You run every bench at every crossing, two ngspice runs at a time, with `make crossings`. To
rerun only some of them, you name the crossings and benches:

    make crossings
    build/venv/bin/python benches/crossings.py --crossing ss_cold --bench ring_op ring_cold --jobs 2

Each run has its own folder, build/crossings/CROSSING/BENCH/RUN. Every figure is printed as
`CROSSING.BENCH.FIGURE = value` and appended to build/crossings/results.csv with its limit, its
state and its folder. Each bench folder also holds ip_state.txt, which records git's summary and a
hash of every file in ip/ and of the pump and monitor bench scripts when the bench started. The
script exits non-zero when any bench misses a limit or a run fails. A run that fails is reported
as a figure `RUN.ran = 0`, never as a skip.

## What runs for each block

Every deck is a transistor schematic with the stated wire loads. No figure here comes from an
extracted layout, and only the sizing script's predictions come from a model. The designer benches are used as they are, except that the
tap buffer and direction sampler decks take vbn from the bias block instead of their ideal
100 uA feed.

| block | bench | what runs at each crossing | judged against |
|---|---|---|---|
| ring | ring_op | the osc bench's deck cut to its operating point, ring_en held high (the osc bench's start) and held low, 150 s at most each | an operating point is found |
| ring | ring | the osc bench's deck, bands 0, 7 and 15 at vctrl 0.35 and 0.85 V, started as the osc bench starts it, 4.6 ns to settle | range_low, range_high, forward at every point |
| ring | ring_cold | the same points with the ring held off at the operating point and started once, 6.5 ns to settle | as above |
| ring | ring_long | band 0 at 0.35 V for 60 ns, every cycle's lag of cell 4 read from the waveform | range_low, a settled lag of 90 +- 5 degrees |
| ring | ring_settle | band 0 at 0.35 and 0.85 V after 20 ns (recorded at ss_cold only) | a settled lag of 90 +- 5 degrees |
| ring_start | blk_ring_start | the launch chain in the ring, nominal case | mean kick step within 30 % of the section delay of band 7 |
| tap_buf | blk_tap | one buffer and one tap_dummy, 6.4 GHz sine at 0.5 V a side | duty 47 to 53 % (the duty rows), dummy input C within 2 % |
| cml_div2, cml2cmos, div32 | blk_div | divide-by-2 and the CML-to-CMOS stage at the ring's highest frequency at that crossing and at 7.5 GHz, the whole divide-by-32 at the ring's highest frequency | divides, and the CMOS output follows |
| tspc_div2 | blk_div | one stage clocked at half the ring's highest frequency and at 4 GHz | divides |
| bias | blk_bias | DC outputs and the start from a supply ramp, with the typical corner beside it | starts to its DC point, Icp R within 5 % of typical |
| vwin | blk_vwin | vctrl ramped 0.2 to 1.0 V and back | thresholds recorded |
| dir_sampler | blk_dir | both samplers on a forward and a backward wave at 5.5, 6.4 and 7.5 GHz | all six right |
| refdiv4 | blk_refdiv4 | ref at 205 MHz, reset released at 12 ns | period within 1 % of four reference periods, low in reset |
| cp | blk_cp | pump currents and mismatch at vctrl 0.35, 0.6 and 0.85 V | DC mismatch within 0.5 % |
| pfd | blk_pfd | zero phase error at vctrl 0.35, 0.6 and 0.85 V, and the divided clock 100 ps late | net charge of a locked cycle over the pump current within 10 ps |
| monitor | monitor | the monitor bench's two cases, 5 ps imposed on 90 and then on 0 degrees | read_err_ps within 1.5 ps (monitor_accuracy) |

The ring bench settles for 4.6 ns, the osc bench's slow-corner value when these runs were made.
Because ss devices may need longer to reach full swing, ring_long checks band 0 after 60 ns at
every crossing (6.114 GHz against 6.115 GHz at ss_bcs).

The pump's figure is an estimate of the static phase error from the PFD bench (net charge per
locked cycle over the pump current measured by blk_cp at the same vctrl). It is not the pump
bench's static_phase_error, which needs the ring's Kvco runs at that corner.

## Results

These are the runs of `benches/crossings.py` on commit 982b6d7 with uncommitted changes in the
working tree, all from the transistor schematic. They were made with the line R of the earlier
table (1.35 at ss_cold and ff_wcs, 0.77 at ff_hot and ss_bcs) and have not been repeated with the
present values. The sizing script (a model) predicts that raising the line R from 0.77 to 1.30
at ff_hot lowers the ring's frequency by 0.5 to 0.7 % and its start-up margin from 3.5 to 2.1.
The pump and monitor benches ran last. Their blocks were those of commit 982b6d7 for the pump (ip/cp.sp and ip/pfd.sp unchanged)
and the working copy of the monitor's blocks (ip/strongarm.sp, ip/ladder.sp, ip/xor_cml.sp and
ip/monitor.sp changed against 982b6d7), as each folder's ip_state.txt records. Every run folder
below is under build/crossings.

| block | bench | crossing | figure | limit | state | run folder |
|---|---|---|---|---|---|---|
| ring | ring_op | ss_cold | no operating point found with ring_en held high | found | misses | ss_cold/ring_op |
| ring | ring_op | ff_hot, ss_bcs, ff_wcs | operating point found, ring held on and off | found | works | CROSSING/ring_op |
| ring | ring | ss_cold | not run (no operating point) | | misses | ss_cold/ring |
| ring | ring | ff_hot | f_low 5.683 GHz, f_high 6.920 GHz, forward at 6 of 6 points | range_low, range_high | works | ff_hot/ring |
| ring | ring | ss_bcs | f_low 6.115 GHz, f_high 7.297 GHz, forward at 6 of 6 | range_low, range_high | works | ss_bcs/ring |
| ring | ring | ff_wcs | f_low 5.629 GHz, f_high 6.777 GHz, forward at 6 of 6 | range_low, range_high | works | ff_wcs/ring |
| ring | ring_cold | ss_cold | f_low 6.149 GHz (not settled), f_high 7.280 GHz, lag 56 to 97 degrees in band 0 | range_low, range_high | works, see below | ss_cold/ring_cold |
| ring | ring_cold | ff_hot, ss_bcs, ff_wcs | f_low 5.671, 6.099, 5.617 GHz, f_high 6.833, 7.198, 6.673 GHz, forward at every point | range_low, range_high | works | CROSSING/ring_cold |
| ring | ring_long | ss_cold | band 0 at 0.35 V (cold start) settles at 6.290 GHz, forward from 26.8 ns | range_low (6.24 GHz at most) | misses | ss_cold/ring_long |
| ring | ring_long | ff_hot | 5.684 GHz, forward from 2.0 ns | range_low | works | ff_hot/ring_long |
| ring | ring_long | ss_bcs | 6.114 GHz, forward from 3.7 ns | range_low | works | ss_bcs/ring_long |
| ring | ring_long | ff_wcs | 5.628 GHz, forward from 1.5 ns | range_low | works | ff_wcs/ring_long |
| ring_start | blk_ring_start | ss_cold | kick step 12.55 ps against a 9.33 ps section (1.35) | 0.7 to 1.3 | misses | ss_cold/ring_start |
| ring_start | blk_ring_start | ff_hot | 7.81 ps against 10.12 ps (0.77) | 0.7 to 1.3 | works | ff_hot/ring_start |
| ring_start | blk_ring_start | ss_bcs | 8.39 ps against 9.48 ps (0.88) | 0.7 to 1.3 | works | ss_bcs/ring_start |
| ring_start | blk_ring_start | ff_wcs | 10.75 ps against 10.29 ps (1.04) | 0.7 to 1.3 | works | ff_wcs/ring_start |
| tap_buf | blk_tap | all four | duty 49.84 to 49.87 %, dummy C within 1.53 %, swing 234 to 251 mV | duty 47 to 53 %, dummy 2 % | works | CROSSING/tap_buf |
| cml_div2, cml2cmos | blk_div | all four | divides and the CMOS output follows at the ring's top (6.78 to 7.30 GHz) and at 7.5 GHz | divides | works | CROSSING/divider |
| tspc_div2 | blk_div | all four | divides at half the ring's top and at 4 GHz | divides | works | CROSSING/divider |
| div32 | blk_div | ss_cold | not run, the operating point failed ("trouble with node xbias.vr") | runs | misses | ss_cold/divider/div32_7.280 |
| div32 | blk_div | ff_hot, ss_bcs, ff_wcs | divides by 32, delay 489, 695, 417 ps | divides | works | CROSSING/divider |
| bias | blk_bias | ss_cold, ss_bcs, ff_wcs | starts to its DC point, Icp R -0.9, -4.1, +1.2 % against tt | Icp R within 5 % | works | CROSSING/bias |
| bias | blk_bias | ff_hot | Icp R -8.2 % against tt (vbn 0.689 V, unit 89.7 uA) | within 5 % | misses | ff_hot/bias |
| vwin | blk_vwin | ss_cold, ff_hot, ff_wcs | upper threshold offset 4.4, 15.4, -5.2 mV | none | works | CROSSING/vwin |
| vwin | blk_vwin | ss_bcs | upper threshold 0.890 V rising against its 0.808 V reference (offset 60 mV, hysteresis 43 mV) | none | works, see below | ss_bcs/vwin |
| dir_sampler | blk_dir | all four | 6 of 6 right | all right | works | CROSSING/dir_sampler |
| refdiv4 | blk_refdiv4 | all four | period 19.51 ns, low in reset | 19.32 to 19.71 ns | works | CROSSING/refdiv4 |
| cp | blk_cp | ss_cold | DC mismatch -0.59 % at 0.6 V, -0.80 % at 0.85 V | 0.5 % | misses | ss_cold/cp |
| cp | blk_cp | ff_hot | DC mismatch 0.90 % at 0.35 V, 5.23 % at 0.85 V (UP 419.6 uA, DN 397.7 uA) | 0.5 % | misses | ff_hot/cp |
| cp | blk_cp | ss_bcs, ff_wcs | DC mismatch at most 0.39 and 0.43 % | 0.5 % | works | CROSSING/cp |
| pfd | blk_pfd | ss_cold | phase estimate -31.0 ps at 0.85 V (-6.6 at 0.35 V, -0.2 at 0.6 V) | static_phase_error (10 ps) | misses | ss_cold/pfd |
| pfd | blk_pfd | ff_hot | +78.4 ps at 0.85 V (+9.4 at 0.35 V, +1.0 at 0.6 V) | static_phase_error | misses | ff_hot/pfd |
| pfd | blk_pfd | ss_bcs | -21.3 ps at 0.85 V (+2.5, -4.7) | static_phase_error | misses | ss_bcs/pfd |
| pfd | blk_pfd | ff_wcs | -15.0 ps at 0.85 V (-4.6, -3.0) | static_phase_error | misses | ff_wcs/pfd |
| monitor | monitor | ss_cold, ff_hot, ss_bcs, ff_wcs | read error 0.31, 0.61, 0.27, 0.90 ps and gain 1.98, 2.03, 1.77, 2.86 mV/ps | monitor_accuracy (1.5 ps) | works | CROSSING/monitor |

The reset overlap of the PFD is 610, 424, 632 and 323 ps at ss_cold, ff_hot, ss_bcs and ff_wcs.
The lag's settling time is counted from the start of the run (ring_en rises at 0.65 ns).

The ngspice CPU time of the recorded runs was 43 minutes. Runs stopped or used for diagnosis took
about 48 minutes more (the held-ring decks at ss_cold, which never left their operating-point
search, and probes of that search). Reference runs of the pump benches at tt, ss and ff with the
same script took 6 minutes.

## The osc and pump benches at ff_hot

Since ff_hot became a corner of the locked limits file, the osc and pump benches run there as
they do at tt, ss and ff. The sizing script's kit tables carry ff_hot rows (ff models at 1.14 V
and 125 C, bcs passives), and regenerating them left the tt, ss and ff rows unchanged. The runs
below were made by hand from the transistor schematic, two ngspice runs at a time, each bench in
its own folder. Neither bench holds the divider, so `SCHEMATIC=1` changes nothing in them. You
can repeat them with the commands below, each with a run folder of its own as DIR.

    SCHEMATIC=1 SIGNOFF_DIR=DIR CORNER=ff_hot BENCH_JOBS=2 build/venv/bin/python benches/osc.py
    SCHEMATIC=1 SIGNOFF_DIR=DIR CORNER=ff_hot BENCH_JOBS=2 build/venv/bin/python benches/pump.py

The osc bench ran on commit 6694f38 (16 decks, 793 s of ngspice CPU). Every band starts forward
(lag 90.0 to 90.1 degrees), and the ring draws 9.42 to 10.94 mA. ring_mw is band 8's ring supply
at 0.6 V, read between its runs at 0.35 and 0.85 V (10.295 and 10.149 mA). At tt the same bench
on the same commit printed the range of doc/osc_sweep.md (5.925 to 7.063 GHz, 55.0 % overlap) and
ring_mw 11.17 mW.

| figure | ff_hot | row | limit | state |
|---|---|---|---|---|
| osc.f_low_ghz | 5.693 GHz | range_low | at most 6.24 GHz | met |
| osc.f_high_ghz | 6.955 GHz | range_high | at least 6.56 GHz | met |
| osc.overlap_min_pct | 49.10 % | band_overlap | at least 30 % | met |
| osc.sizing_err_pct | 0.78 % | sizing_prediction | at most 10 % | met |
| osc.direction | 1 | osc_direction | at least 1 | met |
| osc.kvco_min_mhz_per_v, kvco_max_mhz_per_v | 229, 371 MHz/V | | | |
| osc.ring_mw | 11.65 mW | | | |

The pump bench ran on commit 00aa69d (1966 s of ngspice CPU). Its trim loop crosses unity at
0.35 and 0.6 V (0.65 and 3.40 MHz, 99.2 and 86.8 degrees) but not at 0.85 V, where its gain at
1 kHz is -10.7 dB. The bench then prints that gain as trim_gain_low_db and no trim_pm_min_deg,
so pump_trim_margin fails at ff_hot. At 0.85 V the locked phase error swings out to -138 ps and
settles after about 300 reference cycles, so that case was read at the end of a 480-cycle run.

| figure | ff_hot | row | limit | state |
|---|---|---|---|---|
| pump.spe_ps | 109.8 ps (0.85 V) | static_phase_error | at most 10 ps | not met |
| pump.spur_dbc | -55.1 dBc (0.85 V) | reference_spur | at most -40 dBc | met |
| pump.trim_gain_low_db | -10.7 dB (0.85 V) | pump_trim_margin (no margin) | at least 60 degrees | not met |
| pump.mismatch_pct | 4.30 % (0.85 V) | | | |
| pump.dump_offset_mv | 64.3 mV (0.85 V) | | | |
| pump.step_gain | 0.670 | | | |
| pump.overlap_ns | 0.422 ns | | | |
| pump.power_mw | 1.355 mW | | | |

| vctrl | Kvco | locked phase error | spur | dump - vctrl, locked | DC mismatch | dump - vctrl, DC |
|---|---|---|---|---|---|---|
| 0.35 V | 122.4 MHz/V | -14.22 ps | -75.1 dBc | +9.75 mV | +1.04 % | +8.78 mV |
| 0.45 V | | | | | +0.31 % | +5.28 mV |
| 0.60 V | 344.8 MHz/V | -5.11 ps | -76.5 dBc | +6.61 mV | +0.18 % | +6.71 mV |
| 0.75 V | | | | | +1.01 % | +38.49 mV |
| 0.85 V | 238.0 MHz/V | -109.80 ps | -55.1 dBc | +64.28 mV | +4.30 % | +60.15 mV |

static_phase_error misses at 0.35 V too (-14.22 ps). The phase error at 0.85 V is six times what
the DC mismatch alone gives (4.3 % of the 0.40 ns reset overlap, about 17 ps). At lock the
UP leg delivers a mean of 495 uA over its 403 ps pulse against 414.6 uA at DC, and the DN leg 380
uA over 525 ps, so the two legs' charges balance only with the DN pulse 122 ps longer. The extra
UP charge comes with the dump sitting 64 mV above vctrl, which the trim loop no longer corrects,
but its path was not separated. The same script at tt on commit 00aa69d printed spe_ps 6.836,
spur_dbc -70.81, trim_pm_min_deg 70.76, step_gain 0.809, overlap_ns 0.447, dump_offset_mv 0.784,
mismatch_pct 0.015 and power_mw 1.323 (1052 s of ngspice CPU).

The pump above is the matched pump that the replica-fed pump replaced (ip/cp.sp of 4977466). In the
CI run of commit 2946ce3, where ff_hot is a corner of the pump's rows, the pump bench read at
ff_hot a static phase error of 1.65 ps, a spur of -77.0 dBc, 75.1 degrees of trim loop margin
and the dump within 0.58 mV of vctrl, so static_phase_error and pump_trim_margin are met there.

## Power-on at ss_cold

The power-on bench (`make power-on CORNER=ss_cold`) starts the bias block and the pump from a
200 ns supply ramp with the PFD idle and vctrl held at vmid by the bench, then steps vctrl to the
window's low edge at 150 us and to its high edge at 200 us. It ran on the schematic of commit
c0dda84 (ip/bias.sp, ip/cp.sp and ip/lpf.sp as committed there) in 35 s of ngspice CPU. The same
run at a 5 ns time step moved every figure by under 0.6 %.

| figure | ss_cold | tt |
|---|---|---|
| vvar within 10 mV of its final value (1.0465 V at ss_cold) | 2.83 us | 2.69 us |
| pump match within 0.5 % from power-on | 68.9 us | 28.8 us |
| within 0.5 % again after the step to 0.3325 V | 9.51 us | 5.51 us |
| within 0.5 % again after the step to 0.8075 V | 13.68 us | 7.83 us |
| vvar_margin_us (fine count at 3.36 us, less vvar's time) | +0.53 us | +0.67 us |
| trim_margin_us (2.66 us from closing to lock, less the worse step) | -11.02 us | -5.17 us |

ss_cold is the trim's slowest corner. Its first-stage tail slews vtr through the Miller capacitor,
so the match from power-on comes 4.8 times later than at ff_hot (14.4 us) and the worse step 1.9
times later. The pump is 19.5 % mismatched 25 us after the ramp and 9.0 % after 50 us.

## Cases that miss

### Ring at ss_cold without an operating point

The osc bench starts the ring with ring_en high at the operating point. At ss_cold direct
iteration, gmin stepping and source stepping all fail, and ngspice falls back to a transient
operating-point search. With the ring enabled that search never settles, because the ring
oscillates, so the run never ends (a band deck was stopped after 14 CPU-minutes). With the ring
held off the search ends in 3 s. At tt, ss and ff and at the other crossings the same operating
point is found without that fallback (ring_op, run at each). Nodesets of the bias block's DC
solution did not help. The cause was not found. Every deck that holds the ring enabled at its
operating point (osc, taps, loop and the pump's Kvco runs) cannot run at ss_cold as it stands. The
ring figures at ss_cold come from the cold start (ring held off, started once).

### Ring at ss_cold, band 0 above 6.24 GHz

From the cold start, band 0 at vctrl 0.35 V beats between the forward and the backward wave for
about 27 ns (the lag of cell 4 swings from 45 to 133 degrees, read cycle by cycle from the
ring_long run) before the forward wave wins. The launch's kick steps are 12.55 ps at ss_cold
against a 9.33 ps section delay, 35 % long, beyond the 30 % the direction bench's margin runs
covered. Once settled, band 0 at 0.35 V runs at 6.290 GHz, so the range's low end misses range_low
(6.24 GHz at most) by 50 MHz. Cold is what raises it, because ss_bcs, with the smaller passive C,
runs the same point at 6.114 GHz at 125 C. The MOS capacitance of the cells and varactors at -40 C
is the likely cause (not separated here), and the band plan's ±8 % corner spread of C did not
include it. The 6.5 ns cold-start figure (6.149 GHz) was read before the ring had settled and is
not the range figure.

### div32 at ss_cold

The whole divider's deck stopped at its operating point with the ngspice message "Timestep too
small; trouble with node xbias.vr". The divide-by-2, the CML-to-CMOS stage and the TSPC stage each
divide at ss_cold on their own decks.

### div32 from the ring's lowest band

The divider bench (`CORNER=ss_bcs make divider`) drives div32 through the tap buffer with the
ring's least tap swing, from 5.5 to 7.5 GHz, and asks for exactly 32. Run by hand on commit
1ce0d49 (divide-by-2 extracted), it counts 32 at every point at ss_bcs (0.30 V a side) and ff_wcs
(0.62 V a side), as at the locked corners. At ss_cold its decks stop at the operating point like
the one above.

### Bias at ss_cold

The bias bench (`make bias CORNER=ss_cold`, schematic) on this revision reads vvar 1.0567 V and
vr1 1.0631 V (vvar - vr1 -6.4 mV), the replica at 4.08 uA, and vdd - vvar 83.3 mV against xf2's
saturation voltage of 128.0 mV, so xf2 is 44.7 mV into triode. The follower's own loop has
68.8 degrees at 548 MHz and vvar stays under 29.9 Ohm up to 50 MHz. A 50 uA load step dips vvar
6.78 mV, with no ringing. Before this revision the same bench read vvar 1.0465 V, a replica at
1.49 uA, 93.5 mV of vdd - vvar against 150.7 mV and 34.8 degrees.

### Icp R at ff_hot

The bias block's reference mixes a share of vdd and of vbn, fitted to the three locked corners,
where low supply comes with heat. At ff_hot (fast devices, low supply, hot) vbn falls to 0.689 V
and Icp R lands 8.2 % below typical, against the ±5 % that the loop's bandwidth spread assumes.

### Pump at ff_hot and ss_cold

These runs predate the present pump, whose figures at ff_hot are given in the section above. At
ff_hot and vctrl 0.85 V the UP current exceeds DN by 5.2 % with the edge charge removed, and the
PFD bench's net charge reads as +78 ps of static phase error. At ss_cold the DC mismatch is 0.59 %
at 0.6 V and 0.80 % at 0.85 V. For comparison, the same script on the same pump gives at most 0.22
% of DC mismatch and -17.3 ps at 0.85 V at tt, and at most 0.49 % at ss. The estimate at 0.85 V
therefore misses 10 ps at tt already, which the pending static_phase_error row covers, and ff_hot
is four times worse than tt. The cause at ff_hot was not found. The reference runs at ss (PFD) and
ff ran on a pump that was being changed at the time and are not compared here.

### Window comparator at ss_bcs

No row applies, but the upper threshold trips at 0.890 V rising and 0.847 V falling against a 0.808
V reference, 60 mV above it (26 mV at ss, 3 mV at tt in the same script). The loss-of-lock and
band-step window is then wider at the top than the bias block's ladder sets it.

## Runs not made

- The osc bench's own start at ss_cold, for the reason above. Its range, launch and direction at
  ss_cold come from the cold start instead.
- Band overlap and the sizing script's prediction at ss_cold, ss_bcs and ff_wcs. The overlap needs
  all sixteen bands, which is not the shortest bench, and the sizing script has tables only at the
  four locked corners. At ff_hot both come from the osc bench (above).
- The pump bench's static_phase_error and reference_spur at ss_cold, ss_bcs and ff_wcs, the taps
  bench, and the lock, loop and model benches, because they are not the shortest bench of any
  block. The pump bench also needs the ring's Kvco runs, which cannot start at ss_cold.
- Mismatch samples. Every run here is the nominal device at seed 1.
- The monitor's blocks were being changed while these runs were made, so its figures hold for the
  state that ip_state.txt records, not for a commit.
