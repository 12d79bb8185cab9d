puts "retrace: stage library"
read_liberty $::env(RETRACE_LIB)
puts "retrace: stage netlist"
read_verilog $::env(RETRACE_NETLIST)
link_design $::env(RETRACE_TOP)
puts "retrace: stage spef"
read_spef $::env(RETRACE_SPEF)
puts "retrace: stage report"
report_parasitic_annotation -report_unannotated
puts "retrace: stage done"
