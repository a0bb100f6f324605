# ----------------------------------------------------------------------------
# constraint.sdc    timing constraints of the test sequencer
# ----------------------------------------------------------------------------

current_design lna_sequencer

set clk_period 50.0

# ---------------------------------------------------------------- clock
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]

# test_en clears the flops at once and gates the outputs, test_start and cmp
# go to two-flop synchronisers. All three arrive at any time, so they are
# bounded by one period and get no hold check.
set asynchronous [get_ports {test_en test_start cmp}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
