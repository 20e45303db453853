/* trawlib refuses include_file, OpenSTA reads the library and warns that it cannot open the file */
library (include_file) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  capacitive_load_unit (1, pf) ;
  include_file (include_file_cells.lib) ;
}
