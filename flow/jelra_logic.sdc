source /opt/signoff/sdc.tcl

# clocks
create_clock -name refo -period 6.25 [get_ports refo]
create_clock -name fbclk -period 2.9 [get_ports fbclk]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % derate on top of the slow and fast Liberty
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drive and load
set data_inputs [get_ports {wide rst_n we addr[*] wdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {refo fbclk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# The flow reads this file before the clock tree, and flow/post_cts.tcl and flow/sta.tcl read it again once the tree
# is built, so that the port delays count from the mean clock arrival at the registers.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set outside [at_mean_arrival refo]

# register port and reset
set port_inputs [get_ports {rst_n we addr[*] wdata[*]}]
set_input_delay {*}$outside -max 2.0 $port_inputs
set_input_delay {*}$outside -min 0.2 $port_inputs

# wide changes after the falling edge of refo
set_input_delay {*}$outside -clock_fall -max 1.5 [get_ports wide]
set_input_delay {*}$outside -clock_fall -min 0.1 [get_ports wide]

# outputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The Gray count crosses into refo at gray_meta. Its bits are held within one fbclk period of each other, without the
# clock latency, because the two clocks have no fixed phase. The same paths keep a hold check against the launching
# edge alone. No clock group or false path is set between the clocks, since either would outrank these bounds.
set gray_meta [get_pins gray_meta*/D]
set_max_delay -ignore_clock_latency 2.9 -from [all_registers -clock fbclk] -to $gray_meta
set_min_delay -ignore_clock_latency 0 -from [all_registers -clock fbclk] -to $gray_meta

# rst_n also releases the fbclk counter, while fbclk is stopped, so it is bounded to a reference period instead of
# being timed against an fbclk edge.
set fb_resets [get_pins -of_objects [all_registers -clock fbclk] \
    -filter "direction == input && (name == RESET_B || name == SET_B)"]
set_max_delay -ignore_clock_latency 6.25 -from [get_ports rst_n] -to $fb_resets
set_min_delay -ignore_clock_latency 0 -from [get_ports rst_n] -to $fb_resets
