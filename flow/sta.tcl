define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(JELRA_SDC)

puts "== design"
report_design_area
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![[$inst getMaster] isFiller] && [[$inst getMaster] getType] ne "CORE_WELLTAP"} { incr cells }
}
puts "cells = $cells"

puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== end check_setup"

# worst path of each group, every Gray bit, the counter's reset
set fb_registers [all_registers -clock fbclk]
set fb_resets [get_pins -of_objects $fb_registers -filter "direction == input && (name == RESET_B || name == SET_B)"]
foreach corner {slow fast} {
    puts "== setup $corner"
    report_checks -scenes $corner -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4
    puts "== hold $corner"
    report_checks -scenes $corner -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4
    puts "== gray $corner"
    report_checks -scenes $corner -path_delay max -from $fb_registers -to [get_pins gray_meta*/D] \
        -group_path_count 11 -endpoint_path_count 1 -digits 4
    puts "== gray_min $corner"
    report_checks -scenes $corner -path_delay min -from $fb_registers -to [get_pins gray_meta*/D] \
        -group_path_count 11 -endpoint_path_count 1 -digits 4
    puts "== reset $corner"
    report_checks -scenes $corner -path_delay max -from [get_ports rst_n] -to $fb_resets -digits 4
    puts "== reset_min $corner"
    report_checks -scenes $corner -path_delay min -from [get_ports rst_n] -to $fb_resets -digits 4
}
puts "== end"
