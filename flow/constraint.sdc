# Sectick logic on the buffered 250 MHz reference

set period    4.0
set io_budget 1.0

create_clock -name reference -period $period [get_ports clk]

# Flag, lock and overrun come from the analog side at any time and enter two-stage
# synchronisers, so only the synchronisers' own paths are timed.
set async_names {flag locked overrun}
set timed_inputs {}
foreach port [all_inputs -no_clocks] {
  if { [lsearch -exact $async_names [get_name $port]] < 0 } {
    lappend timed_inputs $port
  }
}

# port loads until the logic meets the analog blocks
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $timed_inputs
set_load 0.02 [all_outputs]

# Port budgets count from the mean clock arrival at the registers once the tree is built, and
# from the clock port before it. The flow sources this file again after the tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival reference]
set_input_delay  {*}$outside $io_budget [all_inputs -no_clocks]
set_output_delay {*}$outside $io_budget [all_outputs]
set_false_path -from [get_ports -quiet $async_names]

# The flow's repair after the tree runs before this file is read again, with the registers'
# clocks late against budgets that still count from the clock port. The inputs then look early
# by the tree's delay, so their hold is left out until the budgets follow the tree.
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if { $tree_built } {
  unset_path_exceptions -hold -from [all_inputs -no_clocks]
} else {
  set_false_path -hold -from [all_inputs -no_clocks]
}

# The reset is released between a rising and a falling edge, so its recovery is timed. Its removal
# is not, so that hold repair puts no delay cells on the reset tree.
set_false_path -hold -from [get_ports rst_n]

# 5% on every delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
