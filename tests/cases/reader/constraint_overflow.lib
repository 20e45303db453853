/* a memory macro whose fall_constraint holds 1.8e308, just past the largest double */
library (reader_constraint) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  type (data_8) {
    base_type : array;
    data_type : bit;
    bit_width : 8;
    bit_from : 7;
    bit_to : 0;
    downto : true;
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.01, 0.1, 1");
  }
  cell (reader_ram_16x8) {
    area : 1200;
    pin (clk) {
      direction : input;
      capacitance : 0.01;
      clock : true;
    }
    bus (din) {
      bus_type : data_8;
      direction : input;
      capacitance : 0.005;
      pin (din[7:0]) {
        timing () {
          timing_type : setup_rising;
          related_pin : "clk";
          rise_constraint (constraint_3x3) {
            values ("0.05, 0.06, 0.07",\
                    "0.08, 0.09, 0.1",\
                    "0.11, 0.12, 0.13");
          }
          fall_constraint (constraint_3x3) {
            values ("0.05, 0.06, 0.07",\
                    "0.08, 1.8e308, 0.1",\
                    "0.11, 0.12, 0.13");
          }
        }
      }
    }
  }
}
