source [file join [file dirname [info script]] design.tcl]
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
