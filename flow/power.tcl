# Logic power at typical

# clk_q at a quarter of the 200 MHz reference, div_clk at 6.4 GHz / 32; OpenSTA's default activity
read_liberty $::env(TYP_LIB)
read_db $::env(LOGIC_RESULTS)/6_final.odb
create_clock -name clk_q -period 20.0 [get_ports clk_q]
create_clock -name div_clk -period 5.0 [get_ports div_clk]
set_propagated_clock [all_clocks]
read_spef $::env(LOGIC_RESULTS)/6_final.spef
report_power -digits 6 > $::env(LOGIC_REPORT)
