/* small hand-written library for the liberty tests
   (two cells, one of each construct the parser must handle) */
library (small) {
  // units
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  define (drive_note, cell, string);
  define (reset_level, cell, string);
  define ("corner_tag", library, "string");
  corner_tag : typ
  default_max_transition : 2.5074e+00;
  input_voltage (cmos) {
    vil : 0.3 * VDD;
    vih : 0.7*VDD;  // no spaces
    vimin : -0.5;
    vimax : VDD + 0.5;
  }
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  wire_load_selection ("routing") {
    wire_load_from_area (635040, 1.27008e+06, \
                         200k);
  }
  cell (small_inv_1) {
    area : 5.4432;
    drive_note : "weak";
    cell_leakage_power : 1.27008e-03;
    leakage_power () {
      value : 0.0029192;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        sdf_cond : "A == 1'b0";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.015, 0.032, 0.21", \
            "0.041, 0.058, 0.24" \
          );
        }
      }
    }
  }
  cell (small_latch_1) {
    area : 16.33 ;  /* trailing comment */
    reset_level : 1'b0;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    statetable ("D GATE", "IQ") {
      table : "L H : - : L ,\
               H H : - : H ,\
               - L : - : N ";
    }
    bus (Q) {
      bus_type : bus2;
      pin (Q[1:0]) {
        direction : output;
        function : "IQ";
      }
    }
  }
}
