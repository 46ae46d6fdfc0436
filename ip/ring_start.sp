* ring_start: start-up of the rotary ring (review R1: launch the forward wave; no .ic needed).
* Ports: ring_en (in, high = run), kick (out: a one-shot high pulse of about half a period as
*        cell 0 turns on, for cell 0's kick device), enb0..enb7 (out: the cells'
*        head-switch gates, low = on, falling in the order 0 to 7, 10 to 25 ps apart (T/16 to
*        T/6; benches/blk_ring_start.py in the ring at tt), about the wave's 9.8 ps a cell, so
*        the cells' enable-edge kicks add into a forward wave), vdd vss.
* Supply: vdd 1.2 V +-5 %; no static current.
* A kit inverter takes about 26 ps at FO1 (tt), so the steps come from an RC line of rppd
* segments loaded by the 120 um head-switch gates (~100 fF each with their Miller charge).
.subckt ring_start ring_en alt kick enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss
* input buffer and taper up to the line driver
xn1 i1 ring_en vss vss sg13_lv_nmos w=6u l=0.13u ng=2   ; 18 um of gate on the logic's wire
xp1 i1 ring_en vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4  ; 2x N for the hole mobility
xn2 c0 i1 vss vss sg13_lv_nmos w=16u l=0.13u ng=8       ; c0 = ring_en, squared: drives the line driver
xp2 c0 i1 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=16      ; 3x N: fast edge into the 128 um driver
xn3 enb0 c0 vss vss sg13_lv_nmos w=96u l=0.13u ng=48    ; line driver: about 10 ohm into the eight 120 um head gates
xp3 enb0 c0 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16    ; off edge not critical
* graded RC line (first cut: the steps grow along the line; regrade for equal steps)
xr1 enb0 enb1 vss rppd w=8u l=0.5u b=0                  ; about 10 ohm plus contacts
xr2 enb1 enb2 vss rppd w=8u l=0.5u b=0                  ; about 10 ohm plus contacts
xr3 enb2 enb3 vss rppd w=8u l=0.5u b=0                  ; about 10 ohm plus contacts
xr4 enb3 enb4 vss rppd w=8u l=0.5u b=0                  ; about 10 ohm plus contacts
xr5 enb4 enb5 vss rppd w=8u l=0.5u b=0                  ; about 10 ohm plus contacts
xr6 enb5 enb6 vss rppd w=8u l=0.5u b=0                  ; about 13 ohm plus contacts
xr7 enb6 enb7 vss rppd w=8u l=0.5u b=0                  ; about 23 ohm plus contacts
* kick for cell 0: the rising edge of an inverter on enb0, differentiated onto the kick gate,
* so a of cell 0 is pulled low as cell 0 turns on (each cell's own enable-edge kick pushes its b
* up at the same moment: see rtwo_cell)
xn4 k0 enb0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2      ; kick edge: fast rise into 54 fF
xp4 k0 enb0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4     ; 3x N: the rising edge makes the kick
xck k0 kick cap_cmim w=6u l=6u                          ; 54 fF onto the 24 um kick gate: 0.57 V peak, 48 ps above 0.45 V (tt)
xrk kick vss vss rppd w=2u l=7.5u b=0                   ; about 1 kOhm: the pulse's decay
.ends ring_start
