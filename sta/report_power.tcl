# report_power of a mapped netlist with the activities of a VCD; the caller parses every line
read_liberty $::env(TRAWLIB_LIBERTY)
read_verilog $::env(TRAWLIB_NETLIST)
link_design $::env(TRAWLIB_TOP)

# read_vcd needs a clock; a virtual one at the vector period
create_clock -name vectors -period $::env(TRAWLIB_PERIOD)
set_input_transition $::env(TRAWLIB_INPUT_TRANSITION) [all_inputs]
# a load on the outputs only when the caller names one, in fF whatever the library's unit
if {[info exists ::env(TRAWLIB_LOAD_FF)]} {
  set_cmd_units -capacitance fF
  set_load $::env(TRAWLIB_LOAD_FF) [all_outputs]
}
read_vcd -scope $::env(TRAWLIB_TOP) $::env(TRAWLIB_VCD)

puts "trawlib: instances"
report_power -instances [get_cells *] -digits 6 -format json
puts "trawlib: design"
report_power -digits 6 -format json
