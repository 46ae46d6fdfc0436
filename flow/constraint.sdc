# Logic constraints
current_design pll_logic

# clk_q is the reference divided by 4: 51.25 MHz at the reference's top, 205 MHz.
set clk_q_period 19.512
# div_clk is the oscillator divided by 32: the ring's highest band reaches 7.32 GHz at ff (229 MHz);
# 250 MHz covers it with margin.
set div_period 4.0
set io_pct 0.2

create_clock -name clk_q -period $clk_q_period [get_ports clk_q]
create_clock -name div_clk -period $div_period [get_ports div_clk]
set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition 0.15 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % on every delay, on top of each corner's Liberty
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the register port is clocked by clk_q on the host's side
set reg_in [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay [expr {$clk_q_period * $io_pct}] -clock clk_q $reg_in
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $reg_in
set_output_delay [expr {$clk_q_period * $io_pct}] -clock clk_q [all_outputs]
set_load 0.01 [all_outputs]

# asynchronous inputs, each into a two-flop synchroniser (u_inputs), and the reset, into a
# reset synchroniser in each clock domain
set async_in [get_ports {dir vwin_lo vwin_hi trim_lo trim_hi cmp_out rst_n}]
set_input_delay 0 -clock clk_q $async_in
set_false_path -from $async_in

# Crossings between the two clocks. Only the first stage of a synchroniser may take a signal from
# the other clock; every other path between them stays timed, so an unsynchronised crossing
# fails here.
#   div_clk to clk_q: ref_lost into u_inputs, the Gray count into u_gray
#   clk_q to div_clk: the activity toggle into u_toggle
set sync_d [get_pins -hierarchical {u_inputs.meta*/D u_freq_count.u_gray.meta*/D u_freq_count.u_toggle.meta*/D}]
set_false_path -hold -to $sync_d
# a Gray count moves one bit a div_clk cycle: its bits must arrive within one cycle of each other
set_max_delay $div_period -from [get_clocks div_clk] -to $sync_d
set_max_delay $clk_q_period -from [get_clocks clk_q] -to $sync_d

# lock and lol are also cleared and set at once from the div_clk domain when the reference stops
# (ref_lost): a level that the receiver reads asynchronously
set_false_path -from [get_clocks div_clk] -to [get_ports {lock lol}]
