# Power of the routed logic at the typical corner (1.2 V, 25 C), clocked at a quarter of the 200 MHz
# reference (clk_q 50 MHz) with div_clk at 6.4 GHz / 32 (200 MHz).
# openroad -exit flow/power.tcl, with LOGIC_RESULTS, TYP_LIB and LOGIC_REPORT in the environment.
# Activity: OpenSTA's default, every input toggling at 0.1 of the clock's rate, propagated through
# the logic.
read_liberty $::env(TYP_LIB)
read_db $::env(LOGIC_RESULTS)/6_final.odb
create_clock -name clk_q -period 20.0 [get_ports clk_q]
create_clock -name div_clk -period 5.0 [get_ports div_clk]
set_propagated_clock [all_clocks]
read_spef $::env(LOGIC_RESULTS)/6_final.spef
report_power -digits 6 > $::env(LOGIC_REPORT)
