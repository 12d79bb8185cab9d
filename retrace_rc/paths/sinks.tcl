source [file join [file dirname [info script]] design.tcl]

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
