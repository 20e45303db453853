/* Hand-written case for tests/test_corners.py: the fast corner of three, two cells with 2x2 tables. */
library (case_corners_fast) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.04");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.04");
  }
  power_lut_template (hidden_2) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.4");
  }
  cell (case_inv_1) {
    cell_leakage_power : 30;
    leakage_power () { when : "!A"; value : 20; }
    leakage_power () { when : "A"; value : 40; }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.0240, 0.0700", "0.0390, 0.0850"); }
        cell_fall (delay_2x2) { values ("0.0200, 0.0620", "0.0350, 0.0780"); }
        rise_transition (delay_2x2) { values ("0.0160, 0.0930", "0.0310, 0.1010"); }
        fall_transition (delay_2x2) { values ("0.0120, 0.0780", "0.0270, 0.0860"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.0036, 0.0038", "0.0041, 0.0040"); }
        fall_power (energy_2x2) { values ("0.0009, 0.0010", "0.0014, 0.0012"); }
      }
    }
  }
  cell (case_nand2_1) {
    cell_leakage_power : 20.6;
    leakage_power () { when : "!A&!B"; value : 10; }
    leakage_power () { when : "!A&B"; value : 15; }
    leakage_power () { when : "A&!B"; value : 12.5; }
    leakage_power () { when : "A&B"; value : 45; }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      internal_power () {
        when : "!B";
        rise_power (hidden_2) { index_1 ("0.1, 0.4"); values ("0.0027, 0.0031"); }
        fall_power (hidden_2) { index_1 ("0.1, 0.4"); values ("0.0007, 0.0008"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0310, 0.0780", "0.0470, 0.0940");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0270, 0.0740", "0.0430, 0.0900");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0230, 0.1090", "0.0390, 0.1170");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0190, 0.0940", "0.0350, 0.1010");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0330, 0.0800", "0.0490, 0.0960");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0290, 0.0760", "0.0450, 0.0920");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0250, 0.1110", "0.0410, 0.1190");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0210, 0.0960", "0.0370, 0.1030");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_2x2) { values ("0.0045, 0.0047", "0.0050, 0.0049"); }
        fall_power (energy_2x2) { values ("0.0018, 0.0019", "0.0023, 0.0021"); }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_2x2) { values ("0.0046, 0.0048", "0.0051, 0.0050"); }
        fall_power (energy_2x2) { values ("0.0019, 0.0020", "0.0024, 0.0022"); }
      }
    }
  }
}
