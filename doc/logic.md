# The logic: rules it must keep (not built yet)

The SystemVerilog logic (seq, band_search, freq_count, lock_det, mon_ctrl, regs, clocked by
clk_q = fref/4) is a later issue; its plan is in the architecture's Logic section. These rules
come from the reviews and bind it when it is written; each waits on signoff/pending with its case.

1. **Direction (design review R1; second review, case 4).** After ring_en the sequencer reads
   dir (sampler clocked by 90 degrees sampling 0: 1 when forward) and dir_n (the reverse: 0 when
   forward). A backward ring is restarted, at most four times. If the ring still runs backward
   after the fourth restart, start-up stops there: lock stays low, no band search runs, and a
   fault status bit (direction fault) is set in the status register with the count of tries.
   Lock is never declared on a backward ring, since its 90 and 270 degree taps are swapped.
2. **Window after closing (second review, case 2).** After each closing of the loop (cp_hold
   released) the logic ignores vwin_lo and vwin_hi for a stated settling time, set from the model
   run with vctrl limited at its rails, the tuning curve limited, and arbitrary starting phases;
   only a window trip after that time steps the band. A pull-in that leaves the window briefly
   is normal and keeps the band.
3. **Stopped reference (second review, case 3).** clk_q stops with the reference, freezing every
   clk_q register. A watchdog counter clocked by div_clk, restarted by clk_q activity (through a
   synchroniser), clears lock and sets lol asynchronously when clk_q has not toggled for a stated
   count of div_clk edges. A cocotb test stops the reference while locked.
4. **Fine count and lock (design review R4).** A fifth search step counts the chosen band over
   512 cycles and moves one band if the target lies more than half a step away; lock needs one
   512-cycle window within +-1 count and vctrl inside its window; loss of lock on a window beyond
   +-2 counts or vctrl outside its window twice running.
