# Constraints of the control logic jelra_logic (rtl/jelra_logic.sv), in ns and pF. The flow reads it before the clock
# tree, and flow/post_cts.tcl and flow/sta.tcl source it again once the tree is built, so that the port budgets count
# from the mean clock arrival at the registers (/opt/signoff/sdc.tcl). doc/logic.rst says why each line is safe.
source /opt/signoff/sdc.tcl

# refo: the squared 160 MHz reference from jelra_pfd
create_clock -name refo -period 6.25 [get_ports refo]
# fbclk: the divider's output at its shortest period, N = 16 on the top band at the fast corner (about 340 MHz)
create_clock -name fbclk -period 2.9 [get_ports fbclk]
# No clock groups and no false path between refo and fbclk: the one crossing keeps the maximum delay below.

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % on every cell and net delay, early and late, on top of the slow and fast Liberty
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set data_inputs [get_ports {wide rst_n we addr[*] wdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {refo fbclk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set outside [at_mean_arrival refo]

# The register port and the reset come from the chip's refo domain: they switch a clock-to-output and a route after
# the rising edge of refo, within a third of the period.
set port_inputs [get_ports {rst_n we addr[*] wdata[*]}]
set_input_delay {*}$outside -max 2.0 $port_inputs
set_input_delay {*}$outside -min 0.2 $port_inputs

# wide comes from the detector and changes after the falling edge of refo; the logic takes it on the rising edge.
set_input_delay {*}$outside -clock_fall -max 1.5 [get_ports wide]
set_input_delay {*}$outside -clock_fall -min 0.1 [get_ports wide]

# The outputs are read by the chip's refo registers (rdata and the status flags) or set the analog blocks, which take
# a new band, program, trim or enable within a reference cycle: valid 2 ns before the next rising edge.
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The Gray count crosses from fbclk into refo at the first synchroniser stage (gray_meta, falling edge of refo). Its
# bits must reach gray_meta within one fbclk period of each other, whatever the two clocks' trees, so that a sample
# sees at most one bit in motion: a maximum delay of one fbclk period without clock latency. Synthesis merges the top
# Gray bit with the top bit of the binary count (fb_gray[10] = fb_binary[10]), so the Gray register is named as the
# fbclk registers that reach gray_meta.
set gray_meta [get_pins gray_meta*/D]
set_max_delay -ignore_clock_latency 2.9 -from [all_registers -clock fbclk] -to $gray_meta
# The refo edge that samples the count has no fixed phase to fbclk, so the crossing has no hold relation to check.
set_false_path -hold -from [all_registers -clock fbclk] -to $gray_meta

# rst_n also clears the fbclk counter, whose release is timed against fbclk (recovery and removal) although rst_n is
# timed to refo. The oscillator, and so fbclk, is off while rst_n is low and until en rises three refo cycles after
# the release, and the synchroniser stays in reset for two of them: the counter need only leave reset within a
# reference period, whatever its phase to fbclk, and the release has no removal relation to fbclk.
set fb_resets [get_pins -of_objects [all_registers -clock fbclk] -filter "direction == input && name == RESET_B"]
set_max_delay -ignore_clock_latency 6.25 -from [get_ports rst_n] -to $fb_resets
set_false_path -hold -from [get_ports rst_n] -to $fb_resets
