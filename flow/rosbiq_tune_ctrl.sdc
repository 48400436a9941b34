# Timing of the tuning loop's logic on the 32 MHz reference clock
source /opt/signoff/sdc.tcl

current_design rosbiq_tune_ctrl

set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set inputs [get_ports {rst_n tune auto cmp trim2 trim1 trim0}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# Port budgets
set outside [at_mean_arrival clk]
# cmp is launched by the strobe edge and is valid half a period later, held until the next strobe
set_input_delay {*}$outside -max [expr {$period / 2}] [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]
set_output_delay {*}$outside -max 5 $outputs
set_output_delay {*}$outside -min 0 $outputs

# rst_n, tune, auto and the trim pins are asynchronous to clk. Each lands on a
# synchroniser or, for the trim pins, on the code register, so it keeps a
# one-period bound for setup and no hold check.
set asynchronous [get_ports {rst_n tune auto trim2 trim1 trim0}]
set_input_delay {*}$outside 0 $asynchronous
set_max_delay -ignore_clock_latency $period -from $asynchronous
set_false_path -hold -from $asynchronous
