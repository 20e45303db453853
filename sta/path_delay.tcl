# delay of one sensitised path from an input port to an output port, for each input edge; the caller parses every line
read_liberty $::env(TRAWLIB_LIBERTY)
read_verilog $::env(TRAWLIB_NETLIST)
link_design $::env(TRAWLIB_TOP)
set_cmd_units -time ns -capacitance pF

# side inputs as name=level words
foreach word $::env(TRAWLIB_CASES) {
  lassign [split $word =] name level
  set_case_analysis $level [get_ports $name]
}
set_input_transition $::env(TRAWLIB_INPUT_TRANSITION) [get_ports $::env(TRAWLIB_INPUT)]
set_load $::env(TRAWLIB_LOAD) [get_ports $::env(TRAWLIB_OUTPUT)]

# wire capacitance in pF as net=value words
foreach word $::env(TRAWLIB_NET_LOADS) {
  lassign [split $word =] name value
  set_load $value [get_nets $name]
}

# data_arrival_time is in seconds at full precision; pins run from the end to the start
foreach edge {rise fall} {
  set ends [find_timing_paths -unconstrained -path_delay min_max -${edge}_from [get_ports $::env(TRAWLIB_INPUT)] \
    -to [get_ports $::env(TRAWLIB_OUTPUT)] -group_path_count 100 -endpoint_path_count 100]
  puts "trawlib: paths $edge [llength $ends]"
  foreach end $ends {
    set names {}
    foreach pin [[$end path] pins] {
      lappend names [get_full_name $pin]
    }
    puts "trawlib: path $edge [$end min_max] [$end end_transition] [$end data_arrival_time] $names"
  }
}
