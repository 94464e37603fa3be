# ---------------------------------------------------------------------------
# sar_cal.sdc   10 MHz constraints of the calibration sequencer
# ---------------------------------------------------------------------------

# Port delays count from the registers' mean clock arrival once the tree is
# built (at_mean_arrival), so the hook after the tree sources this file again.
source /opt/signoff/sdc.tcl

current_design sar_cal

set clk_period 100

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# drive and load
# Every input, clk too, comes through an sg13g2_buf_1 of the level above, and
# every output drives an sg13g2_buf_1 or sg13g2_buf_2 (2.6 fF) over a short
# wire, taken as 10 fF in all.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]

# rst_n and sel
# Both come from pads through kit buffers of the level above, budgeted at a
# fifth of the period at most and 1 ns at least.
set_input_delay {*}$outside -max 20.0 [get_ports {rst_n sel}]
set_input_delay {*}$outside -min 1.0  [get_ports {rst_n sel}]

# cmp
# The comparator is asynchronous to clk and meets two synchroniser flops, so
# its path is held to 10 ns of wire and buffering, with no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]

# outputs
# The kit buffers and level shifters into the DACs may use 20 ns (a fifth of
# the period) before the next edge, and a change at the edge itself is safe.
set_output_delay {*}$outside -max 20.0 [all_outputs]
set_output_delay {*}$outside -min 0.0  [all_outputs]
