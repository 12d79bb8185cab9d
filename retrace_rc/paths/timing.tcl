puts "retrace: stage library"
read_liberty $::env(RETRACE_LIB)
puts "retrace: stage netlist"
read_verilog $::env(RETRACE_NETLIST)
link_design $::env(RETRACE_TOP)
puts "retrace: stage sdc"
read_sdc $::env(RETRACE_SDC)
puts "retrace: stage spef"
read_spef $::env(RETRACE_SPEF)
set_delay_calculator $::env(RETRACE_CALCULATOR)
puts "retrace: stage checks"
report_checks -path_delay max -group_path_count $::env(RETRACE_PATHS) -endpoint_path_count 1 -format full \
    -fields {slew cap input_pin net} -digits 6
puts "retrace: stage violators"
report_check_types -max_slew -max_capacitance -violators
puts "retrace: stage dcalc"
foreach arc [split $::env(RETRACE_ARCS) "\n"] {
    if {$arc == ""} {
        continue
    }
    puts "retrace: arc $arc"
    report_dcalc -from [lindex $arc 0] -to [lindex $arc 1] -digits 6
}
puts "retrace: stage done"
