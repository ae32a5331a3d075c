# Trim search constraints

current_design scoria_trim_search

# converter sample clock, 80 MHz
set period 12.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# converter output, registered on the same edge
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {sample[*] search trim_pins[*] rst_n en}]
set_input_delay -max [expr {0.3 * $period}] -clock clk [get_ports {sample[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {sample[*]}]

# Pins, en and reset change at any time and pass through synchronisers, so they keep
# a bound on setup and no hold check.
set_max_delay -ignore_clock_latency $period -from [get_ports {search trim_pins[*] rst_n en}]
set_false_path -hold -from [get_ports {search trim_pins[*] rst_n en}]

# trim DAC switches and the done flag
set_load 0.02 [all_outputs]
set_output_delay -max [expr {0.3 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# 5% on cell and net delays, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
