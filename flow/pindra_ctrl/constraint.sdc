# pindra_ctrl at the 50 MHz bench clock

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Before the tree is built the clock is ideal; the post-tree pass sets clock_tree_built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Both comparators evaluate while clk is low, so cmp and tcmp move after the falling edge.
# We allow them 4 ns past that edge, leaving 6 ns to the sampling edge.
set_input_delay -clock clk -clock_fall -max 4.0 [get_ports {cmp tcmp}]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports {cmp tcmp}]

set_input_delay -clock clk -max [expr 0.2 * $period] [get_ports {gain[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {gain[*]}]

# rst_n comes from the power-on detector and clears the synchroniser asynchronously.
# Its release is resynchronised, so we keep recovery and drop removal.
set_input_delay -clock clk [expr 0.2 * $period] [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# pd and cal_req are pins with no timing to clk and reach only their two-flop synchronisers.
set_false_path -from [get_ports {pd cal_req}]

set_output_delay -clock clk -max [expr 0.2 * $period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
