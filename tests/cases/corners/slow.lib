/* Hand-written case for tests/test_corners.py: the slow corner of three, two cells with 2x2 tables. */
library (case_corners_slow) {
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
    cell_leakage_power : 240;
    leakage_power () { when : "!A"; value : 160; }
    leakage_power () { when : "A"; value : 320; }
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
        cell_rise (delay_2x2) { values ("0.0420, 0.1260", "0.0700, 0.1500"); }
        cell_fall (delay_2x2) { values ("0.0350, 0.1100", "0.0630, 0.1380"); }
        rise_transition (delay_2x2) { values ("0.0290, 0.1700", "0.0560, 0.1850"); }
        fall_transition (delay_2x2) { values ("0.0220, 0.1420", "0.0500, 0.1560"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.0044, 0.0046", "0.0051, 0.0048"); }
        fall_power (energy_2x2) { values ("0.0011, 0.0012", "0.0018, 0.0014"); }
      }
    }
  }
  cell (case_nand2_1) {
    cell_leakage_power : 165;
    leakage_power () { when : "!A&!B"; value : 80; }
    leakage_power () { when : "!A&B"; value : 120; }
    leakage_power () { when : "A&!B"; value : 100; }
    leakage_power () { when : "A&B"; value : 360; }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      internal_power () {
        when : "!B";
        rise_power (hidden_2) { index_1 ("0.1, 0.4"); values ("0.0033, 0.0037"); }
        fall_power (hidden_2) { index_1 ("0.1, 0.4"); values ("0.0009, 0.0010"); }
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
          values ("0.0560, 0.1380", "0.0830, 0.1650");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0490, 0.1310", "0.0760, 0.1590");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0430, 0.1980", "0.0710, 0.2110");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0360, 0.1700", "0.0640, 0.1840");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0590, 0.1410", "0.0860, 0.1680");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0520, 0.1340", "0.0790, 0.1620");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0450, 0.2000", "0.0730, 0.2140");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0380, 0.1720", "0.0660, 0.1860");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_2x2) { values ("0.0055, 0.0057", "0.0062, 0.0059"); }
        fall_power (energy_2x2) { values ("0.0022, 0.0023", "0.0029, 0.0025"); }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_2x2) { values ("0.0056, 0.0058", "0.0063, 0.0060"); }
        fall_power (energy_2x2) { values ("0.0023, 0.0024", "0.0030, 0.0026"); }
      }
    }
  }
}
