# ----------------------------------------------------------------------
# constraint.sdc  timing of trim_control at 50 MHz
# ----------------------------------------------------------------------
# port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl

current_design trim_control

set clk_period  20.0
set async_ports [get_ports {rst_n trim[*]}]
set sel_ports   [get_ports {sel[*]}]

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each select line drives two NMOS switch gates of 2 um2 and one select
# inverter in the ladder, about 65 fF, plus the route across the filter.
set_load 0.100 $sel_ports

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
set outside [at_mean_arrival clk]

# trim and rst_n are asynchronous to clk and each lands on a two-flop
# synchroniser, so hold and removal are not checked. Their delay is
# bounded to half a period instead, so bits skewed by less than a
# period spoil one sample at most, which the second sample rejects.
set_input_delay {*}$outside 0.0 $async_ports
set_max_delay -ignore_clock_latency [expr {$clk_period / 2}] -from $async_ports
set_false_path -hold -from $async_ports

# sel is quasi-static and sampled by no clock. Half a period is left
# for the route to the ladder, so every line settles within the cycle.
set_output_delay {*}$outside -max [expr {$clk_period / 2}] $sel_ports
set_output_delay {*}$outside -min 0.0 $sel_ports
