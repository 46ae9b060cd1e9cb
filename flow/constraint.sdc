# Krevo controller constraints

source /opt/signoff/sdc.tcl

# Clock from the radio's 32 MHz reference
# The period stays a literal on this line because the flow reads it from here
# for synthesis.
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5%
# The derate is set here so that every stage's repair, the SDC each stage
# writes and the final report all carry it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Budget the synchronous ports
# trim_load, trim_value, test_mode and standby_mode come from registers in
# the radio's 32 MHz domain, and ready goes back to it. pd_n, trim, test_en
# and standby drive the bias macro's static pins and take the same budget.
set period [get_property [get_clocks clk] period]
set budget [expr {0.2 * $period}]
set synchronous [get_ports {trim_load trim_value[*] test_mode standby_mode}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $budget $synchronous
set_input_delay {*}$outside -min 0 $synchronous
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# Bound the asynchronous inputs
# wake_req and rst_n enter through two-flop synchronisers, so they keep only
# a delay bound, without a hold check.
set asynchronous [get_ports {wake_req rst_n}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay -ignore_clock_latency [expr {0.5 * $period}] -from $asynchronous
set_false_path -hold -from $asynchronous
