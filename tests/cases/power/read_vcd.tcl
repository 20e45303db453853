# OpenSTA's reading of a VCD: what it annotated and each pin's activity; the caller parses every line
read_liberty $::env(TRAWLIB_LIBERTY)
read_verilog $::env(TRAWLIB_NETLIST)
link_design $::env(TRAWLIB_TOP)

# read_vcd stops without a clock; the period does not enter the activities
create_clock -name vectors -period 10
sta::set_debug read_vcd 1
read_vcd -scope $::env(TRAWLIB_TOP) $::env(TRAWLIB_VCD)
report_activity_annotation -report_unannotated
foreach port [get_ports *] { puts "activity [get_full_name $port] [get_property $port activity]" }
foreach pin [get_pins */*] { puts "activity [get_full_name $pin] [get_property $pin activity]" }
