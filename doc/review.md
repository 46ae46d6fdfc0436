# Review table

Each finding of the design review of the architecture (R1 to R7) and each case of the second
review of the plan, with the test or run that answers it and where it stands. "Done" stands only
where that run was made and read; the run is named.

## Design review of the architecture

| id | finding | answered by | state |
|---|---|---|---|
| R1 | rotation direction undefined | ring_start (kick on conductor a of cell 0, enables 0 to 7 along a delay chain); every bench starts the ring only through ring_en, with no kick in the deck; the osc bench prints `direction` at every corner; the loop bench prints `direction` from the sampler dir | first cut built; in the CI run of commit 5988180 the osc bench reads direction 0 at every corner (at tt bands 0 to 3 and at ff bands 0 to 6 start backward at some control voltages, and at ss bands 0 to 2 have not settled in 5.5 ns), while the loop bench's whole-top run reads forward in band 7 at tt; still open (doc/failures.md). The forced-backward bench and the cocotb restart test wait for the taps bench and the logic (pending: fault_backward_wave, fault_restart) |
| R2 | Gilbert XOR port asymmetry | xor_cml is the symmetric pair of half-current Gilbert cores with the ports swapped; the monitor bench imposes 5 ps on the 90 and then the 0 degree path | circuit built; the monitor bench is a later issue (pending: monitor_accuracy) |
| R3 | loop bandwidth below 3 MHz | the filter of the architecture (Icp 360 uA, R 12 kOhm, C1 26.5 pF, C2 0.70 pF in all) in lpf and cp; the model bench's bandwidth and phase margin at every corner from the measured Kvco | filter built; the model bench is a later issue (pending: bandwidth_low, bandwidth_high, phase_margin) |
| R4 | band search too coarse; lock declared at the rail | vwin (0.35 / 0.85 V window comparator) built; the fine count and window trip live in the logic and its cocotb tests | window comparator built; the logic is a later issue (pending: logic) |
| R5 | PFD reset overlap four times the budget | pfd of kit flip-flops with a short added delay; the overlap measured on its own bench; the pump bench's static phase error at 0.35, 0.6 and 0.85 V | first cut built; the pump bench is a later issue (pending: static_phase_error) |
| R6 | analog varactor stops tuning above mid-range | rtwo_cell's analog varactor AC-coupled through cap_cmim and biased at vvar from the bias block's replica; the osc bench's least and largest Kvco over the window | built; in the CI run of commit 5988180 the osc bench reads Kvco 147 to 326 MHz/V at tt, 147 to 374 at ss and 138 to 270 at ff over 0.35 to 0.85 V in every band: it tunes across the whole window, but falls below the plan's 160 MHz/V toward 0.85 V in the low bands (the model bench is to use the measured curve) |
| R7 | band plan margin eaten by the ladder | the sizing script applies the ladder's dispersion and the pull of the series R; the osc bench's range and sizing error at every corner | built; in the CI run of commit 5988180: lowest frequency 6.193 GHz (ss), highest 6.775 GHz (ff), overlap at least 34.4 % (ff), sizing error at most 4.16 % (ff): range_low, range_high, band_overlap and sizing_prediction met at every corner |

## Second review of the plan (cases found by reading)

| case | what | answered by | state |
|---|---|---|---|
| 1 | band overlap measured over a wider control range than the loop may use | the osc bench takes f_low, f_high, the overlap and Kvco over the usable window 0.35 to 0.85 V (it still runs 0.3 and 0.9 V for the tuning curves) | fixed in the osc bench (least overlap over the window 34.4 %, ff, CI run of commit 5988180) |
| 2 | normal pull-in after closing trips the vctrl window and changes a correct band | the logic ignores vwin for a stated settling time after each closing; the model limits vctrl and starts from arbitrary phases to set that time | not built yet (pending: case_pullin_window_trip) |
| 3 | lock stays high when the reference stops | a watchdog on div_clk, restarted by clk_q activity, clears lock and sets lol; a stopped-reference test | not built yet (pending: case_stopped_reference) |
| 4 | nothing says what happens if the ring still runs backward after the last restart | lock stays low and a fault status bit is set after the fourth backward restart; a test of it | not built yet (pending: case_backward_after_restarts) |
