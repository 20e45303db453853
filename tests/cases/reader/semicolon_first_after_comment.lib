/* a comment and a lone ';' first in a pin, which OpenSTA refuses */
library (reader_inverter) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  define (drive_note, cell, string);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (reader_inv_1) {
    area : 5;
    drive_note : "weak";
    pin (A) { /* a comment first */ ;
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
        rise_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
        fall_transition (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
      }
    }
  }
}
