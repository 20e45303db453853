# reads the Liberty file named by TRAWLIB_LIBERTY; the caller fails on any other output line
read_liberty $::env(TRAWLIB_LIBERTY)
puts "read [llength [get_lib_cells -quiet */*]] cells"
