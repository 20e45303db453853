/* nom_voltage 1e999, which reads as inf as a double like any number past the largest */
library (reader_nom_1e999) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1e999;
  cell (reader_cell_1) {
    area : 1;
  }
}
