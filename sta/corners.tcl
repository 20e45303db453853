# one design read at every corner of a library set; the caller parses every line
# TRAWLIB_CORNERS holds name and library pairs, slowest first
set corners {}
foreach {name liberty} $::env(TRAWLIB_CORNERS) {
  lappend corners $name
}
define_corners {*}$corners
foreach {name liberty} $::env(TRAWLIB_CORNERS) {
  read_liberty -corner $name $liberty
}
read_verilog $::env(TRAWLIB_NETLIST)
link_design $::env(TRAWLIB_TOP)
set_cmd_units -time ns -capacitance pF

# read_vcd needs a clock; a virtual one at the vector period
create_clock -name vectors -period $::env(TRAWLIB_PERIOD)
set_input_transition $::env(TRAWLIB_INPUT_TRANSITION) [all_inputs]

# the worst unconstrained path, from its start to its end, and the design's power at each corner; arrival in seconds
# pins run from the end to the start
foreach name $corners {
  set ends [find_timing_paths -unconstrained -path_delay max -corner $name -group_path_count 1]
  foreach end $ends {
    set pins [[$end path] pins]
    puts "trawlib: path $name [$end data_arrival_time] [get_full_name [lindex $pins end]] [get_full_name [lindex $pins 0]]"
  }
  # OpenSTA 3.1.0 keeps the power of the first corner it reports and gives every later corner zero,
  # unless the activities are set again
  read_vcd -scope $::env(TRAWLIB_TOP) $::env(TRAWLIB_VCD)
  puts "trawlib: power $name"
  report_power -corner $name -digits 6 -format json
}
