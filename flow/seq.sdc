# Sequencer constraints

# Clock
create_clock -name clk450 -period 2.222 [get_ports clk450]
set_clock_uncertainty -setup 0.1 [get_clocks clk450]
set_clock_uncertainty -hold 0.05 [get_clocks clk450]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive, load and fanout
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_max_fanout 8 [current_design]

# The enables drive analog blocks only: clk_en the clock buffer's enable latches, tap_en the nine
# tap slices, pre_en and div_en the precharge. 20 fF stands for their gates and the route to them.
set_load 0.02 [all_outputs]

# Budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk450]

# The clock buffer retimes clk_en on a 900 MHz phase that can fall anywhere in the clk450 cycle,
# and the precharge and the tap slices switch on the enables at once. Hold each enable to half a
# cycle (1.1 ns of the period is left outside), so it has settled before any phase samples it.
set_output_delay {*}$outside -max 1.1 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# en and rst_n come from outside the clock domain with no timing to clk450. en passes a two-flop
# synchroniser and rst_n is released through one, so only their route to the first stage is bounded
# (1 ns, under half a cycle) and they have no hold check. Recovery and removal from the reset
# synchroniser's output stay timed. The input delay counts from the ideal edge, because a reference
# pin would charge the tree's latency against the bound.
set_input_delay -clock clk450 0.0 [get_ports {en rst_n}]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
