* rotary ring launch
.subckt ring_start ring_en alt enb kick0 kick1 kick2 kick3 kick4 kick5 kick6 kick7 vdd vss
* input taper, c0 follows ring_en
xn1 i1 ring_en vss vss sg13_lv_nmos w=1u l=0.13u
xp1 i1 ring_en vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 c0 i1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xp2 c0 i1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6         ; about 60 ohm into the branches and the head driver

* head driver, every cell at once
* The heads all turn on together and the ring waits balanced for the kicks, so only the kicks'
* phasing sets the direction.
xn3 enb c0 vss vss sg13_lv_nmos w=48u l=0.13u ng=12       ; about 10 ohm into the eight head gates
xp3 enb c0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4

* alternate launch select
xn4 altb alt vss vss sg13_lv_nmos w=0.5u l=0.13u
xp4 altb alt vdd vdd sg13_lv_pmos w=1u l=0.13u

* kick delay branches
* Each kick has its own RC from c0, with R rising so that the kicks come in equal steps near the
* wave's section delay (T/16, 9.8 ps at 6.4 GHz). A series line would give steps that grow along it.
xr0 c0 d0 vss rppd w=0.5u l=0.708u b=0   ; 0.50 kOhm
xr1 c0 d1 vss rppd w=0.5u l=1.085u b=0   ; 0.69 kOhm, then steps of about 0.2 kOhm
xr2 c0 d2 vss rppd w=0.5u l=1.465u b=0
xr3 c0 d3 vss rppd w=0.5u l=1.851u b=0
xr4 c0 d4 vss rppd w=0.5u l=2.243u b=0
xr5 c0 d5 vss rppd w=0.5u l=2.641u b=0
xr6 c0 d6 vss rppd w=0.5u l=3.046u b=0
xr7 c0 d7 vss rppd w=0.5u l=3.459u b=0
xcd0 d0 vss cap_cmim w=4.5u l=4.5u   ; 30 fF, five times the buffer's input
xcd1 d1 vss cap_cmim w=4.5u l=4.5u
xcd2 d2 vss cap_cmim w=4.5u l=4.5u
xcd3 d3 vss cap_cmim w=4.5u l=4.5u
xcd4 d4 vss cap_cmim w=4.5u l=4.5u
xcd5 d5 vss cap_cmim w=4.5u l=4.5u
xcd6 d6 vss cap_cmim w=4.5u l=4.5u
xcd7 d7 vss cap_cmim w=4.5u l=4.5u

* alternate launch load
* With alt high every branch carries 10 fF more, so the steps grow by about a fifth. A restart
* after a backward start then launches with other timing, not the same one again.
xta0 d0 alt s0 vss sg13_lv_nmos w=0.5u l=0.13u
xtb0 d0 altb s0 vdd sg13_lv_pmos w=0.5u l=0.13u
xca0 s0 vss cap_cmim w=2.6u l=2.6u
xta1 d1 alt s1 vss sg13_lv_nmos w=0.5u l=0.13u
xtb1 d1 altb s1 vdd sg13_lv_pmos w=0.5u l=0.13u
xca1 s1 vss cap_cmim w=2.6u l=2.6u
xta2 d2 alt s2 vss sg13_lv_nmos w=0.5u l=0.13u
xtb2 d2 altb s2 vdd sg13_lv_pmos w=0.5u l=0.13u
xca2 s2 vss cap_cmim w=2.6u l=2.6u
xta3 d3 alt s3 vss sg13_lv_nmos w=0.5u l=0.13u
xtb3 d3 altb s3 vdd sg13_lv_pmos w=0.5u l=0.13u
xca3 s3 vss cap_cmim w=2.6u l=2.6u
xta4 d4 alt s4 vss sg13_lv_nmos w=0.5u l=0.13u
xtb4 d4 altb s4 vdd sg13_lv_pmos w=0.5u l=0.13u
xca4 s4 vss cap_cmim w=2.6u l=2.6u
xta5 d5 alt s5 vss sg13_lv_nmos w=0.5u l=0.13u
xtb5 d5 altb s5 vdd sg13_lv_pmos w=0.5u l=0.13u
xca5 s5 vss cap_cmim w=2.6u l=2.6u
xta6 d6 alt s6 vss sg13_lv_nmos w=0.5u l=0.13u
xtb6 d6 altb s6 vdd sg13_lv_pmos w=0.5u l=0.13u
xca6 s6 vss cap_cmim w=2.6u l=2.6u
xta7 d7 alt s7 vss sg13_lv_nmos w=0.5u l=0.13u
xtb7 d7 altb s7 vdd sg13_lv_pmos w=0.5u l=0.13u
xca7 s7 vss cap_cmim w=2.6u l=2.6u

* kick drivers, the rising edge fires the cell's kick
xna0 e0 d0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2   ; trips near mid-rail on the slow branch edge
xpa0 e0 d0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb0 kick0 e0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpb0 kick0 e0 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6   ; fast rise into the cell's 150 fF kick cap
xna1 e1 d1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpa1 e1 d1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb1 kick1 e1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpb1 kick1 e1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
xna2 e2 d2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpa2 e2 d2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb2 kick2 e2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpb2 kick2 e2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
xna3 e3 d3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpa3 e3 d3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb3 kick3 e3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpb3 kick3 e3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
xna4 e4 d4 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpa4 e4 d4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb4 kick4 e4 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpb4 kick4 e4 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
xna5 e5 d5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpa5 e5 d5 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb5 kick5 e5 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpb5 kick5 e5 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
xna6 e6 d6 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpa6 e6 d6 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb6 kick6 e6 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpb6 kick6 e6 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
xna7 e7 d7 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xpa7 e7 d7 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb7 kick7 e7 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xpb7 kick7 e7 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
.ends ring_start
