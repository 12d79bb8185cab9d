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
