* ring_start: start-up of the rotary ring (review R1: launch the forward wave, no .ic needed).
* Ports: ring_en (in, high = run), kick (out: one-shot high pulse of about a quarter period,
*        ~40 ps, on ring_en rising, to cell 0's kick), enb0..enb7 (out: the cells' head-switch
*        enables, low = on, falling in the order 0 to 7 about T/16 .. T/10 a step), vdd vss.
* Supply: vdd 1.2 V +-5 %; static current nil, a few uA while switching.
.subckt ring_start ring_en kick enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss
* input buffer: the logic's ring_en may be slow; square it up
xn0 en_b ring_en vss vss sg13_lv_nmos w=1u l=0.13u     ; min-L inverter, 1:2 for equal edges
xp0 en_b ring_en vdd vdd sg13_lv_pmos w=2u l=0.13u     ; 2x N for the weaker hole mobility
xn1 d0 en_b vss vss sg13_lv_nmos w=2u l=0.13u          ; d0 = ring_en, squared, drives chain and kick gate
xp1 d0 en_b vdd vdd sg13_lv_pmos w=4u l=0.13u          ; 2x N
* one-shot: kick = d0 AND NOT(d0 delayed ~40 ps); three inverters at L 2x min give the delay
xn2 k1 d0 vss vss sg13_lv_nmos w=0.5u l=0.26u          ; slow stage: long L, small W, ~13 ps
xp2 k1 d0 vdd vdd sg13_lv_pmos w=1u l=0.26u            ; 2x N
xn3 k2 k1 vss vss sg13_lv_nmos w=0.5u l=0.26u          ; slow stage
xp3 k2 k1 vdd vdd sg13_lv_pmos w=1u l=0.26u            ; 2x N
xn4 k3 k2 vss vss sg13_lv_nmos w=0.5u l=0.26u          ; slow stage: k3 = NOT(d0) ~40 ps late
xp4 k3 k2 vdd vdd sg13_lv_pmos w=1u l=0.26u            ; 2x N
* NAND2(d0, k3) then an inverter: kick high while d0 is high and k3 not yet low
xn5 kb d0 nx vss sg13_lv_nmos w=2u l=0.13u             ; series pair: 2x width of a single N
xn6 nx k3 vss vss sg13_lv_nmos w=2u l=0.13u            ; series pair
xp5 kb d0 vdd vdd sg13_lv_pmos w=2u l=0.13u            ; parallel P, 1x
xp6 kb k3 vdd vdd sg13_lv_pmos w=2u l=0.13u            ; parallel P
xn7 kick kb vss vss sg13_lv_nmos w=3u l=0.13u          ; kick driver: 8 um kick gate, ~15 fF with wire
xp7 kick kb vdd vdd sg13_lv_pmos w=6u l=0.13u          ; 2x N
* enable chain: two min inverters a step (about 12-15 ps, near T/16 .. T/10 at 6.4 GHz)
xc0n c0b d0 vss vss sg13_lv_nmos w=1u l=0.13u          ; chain stage, FO2 load
xc0p c0b d0 vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x N
xc1n c1 c0b vss vss sg13_lv_nmos w=1u l=0.13u          ; chain stage
xc1p c1 c0b vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x N
xc2n c1b c1 vss vss sg13_lv_nmos w=1u l=0.13u          ; chain stage
xc2p c1b c1 vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x N
xc3n c2 c1b vss vss sg13_lv_nmos w=1u l=0.13u          ; chain stage
xc3p c2 c1b vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x N
xc4n c2b c2 vss vss sg13_lv_nmos w=1u l=0.13u          ; chain stage
xc4p c2b c2 vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x N
xc5n c3 c2b vss vss sg13_lv_nmos w=1u l=0.13u          ; chain stage
xc5p c3 c2b vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x N
xc6n c3b c3 vss vss sg13_lv_nmos w=1u l=0.13u          ; chain stage
xc6p c3b c3 vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x N
xc7n c4 c3b vss vss sg13_lv_nmos w=1u l=0.13u          ; chain stage
xc7p c4 c3b vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x N
xc8n c4b c4 vss vss sg13_lv_nmos w=1u l=0.13u          ; chain stage
xc8p c4b c4 vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x N
xc9n c5 c4b vss vss sg13_lv_nmos w=1u l=0.13u          ; chain stage
xc9p c5 c4b vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x N
xcan c5b c5 vss vss sg13_lv_nmos w=1u l=0.13u          ; chain stage
xcap c5b c5 vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x N
xcbn c6 c5b vss vss sg13_lv_nmos w=1u l=0.13u          ; chain stage
xcbp c6 c5b vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x N
xccn c6b c6 vss vss sg13_lv_nmos w=1u l=0.13u          ; chain stage
xccp c6b c6 vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x N
xcdn c7 c6b vss vss sg13_lv_nmos w=1u l=0.13u          ; chain stage
xcdp c7 c6b vdd vdd sg13_lv_pmos w=2u l=0.13u          ; 2x N
* enable drivers: one inverter each onto a 40 um head-switch gate (about 40 fF)
xe0n enb0 d0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2    ; falls in ~15 ps into 40 fF
xe0p enb0 d0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; off edge is not critical: 1x
xe1n enb1 c1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2    ; as xe0n
xe1p enb1 c1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; as xe0p
xe2n enb2 c2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2    ; as xe0n
xe2p enb2 c2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; as xe0p
xe3n enb3 c3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2    ; as xe0n
xe3p enb3 c3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; as xe0p
xe4n enb4 c4 vss vss sg13_lv_nmos w=4u l=0.13u ng=2    ; as xe0n
xe4p enb4 c4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; as xe0p
xe5n enb5 c5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2    ; as xe0n
xe5p enb5 c5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; as xe0p
xe6n enb6 c6 vss vss sg13_lv_nmos w=4u l=0.13u ng=2    ; as xe0n
xe6p enb6 c6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; as xe0p
xe7n enb7 c7 vss vss sg13_lv_nmos w=4u l=0.13u ng=2    ; as xe0n
xe7p enb7 c7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; as xe0p
.ends ring_start
