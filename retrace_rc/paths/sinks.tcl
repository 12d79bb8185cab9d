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

# Names are passed as values, never substituted, so the brackets of a bus bit
# stay literal. A port goes by its bare name.
proc pin_or_port {name} {
    if {[string first "/" $name] >= 0} {
        set found [get_pins $name]
    } else {
        set found [get_ports $name]
    }
    if {[llength $found] != 1} {
        error "$name names [llength $found] pins or ports"
    }
    return $found
}

puts "retrace: stage wires"
foreach net [split $::env(RETRACE_NETS) "\n"] {
    set names [regexp -all -inline {\S+} $net]
    if {$names == {}} {
        continue
    }
    puts "retrace: net [join $names]"
    set driver [pin_or_port [lindex $names 0]]
    foreach sink [lrange $names 1 end] {
        report_edges -from $driver -to [pin_or_port $sink] -digits 9
    }
    foreach name $names {
        report_slews -digits 9 [pin_or_port $name]
    }
}
puts "retrace: stage done"
