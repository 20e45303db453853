/* Hand-written case for tests/test_corners.py: the typical corner of three, two cells with 2x2 tables. */
library (case_corners_typ) {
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
    cell_leakage_power : 60;
    leakage_power () { when : "!A"; value : 40; }
    leakage_power () { when : "A"; value : 80; }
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
        cell_rise (delay_2x2) { values ("0.0300, 0.0900", "0.0500, 0.1100"); }
        cell_fall (delay_2x2) { values ("0.0250, 0.0800", "0.0450, 0.1000"); }
        rise_transition (delay_2x2) { values ("0.0200, 0.1200", "0.0400, 0.1300"); }
        fall_transition (delay_2x2) { values ("0.0150, 0.1000", "0.0350, 0.1100"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.0040, 0.0042", "0.0046, 0.0044"); }
        fall_power (energy_2x2) { values ("0.0010, 0.0011", "0.0016, 0.0013"); }
      }
    }
  }
  cell (case_nand2_1) {
    cell_leakage_power : 41.25;
    leakage_power () { when : "!A&!B"; value : 20; }
    leakage_power () { when : "!A&B"; value : 30; }
    leakage_power () { when : "A&!B"; value : 25; }
    leakage_power () { when : "A&B"; value : 90; }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      internal_power () {
        when : "!B";
        rise_power (hidden_2) { index_1 ("0.1, 0.4"); values ("0.0030, 0.0034"); }
        fall_power (hidden_2) { index_1 ("0.1, 0.4"); values ("0.0008, 0.0009"); }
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
          values ("0.0400, 0.1000", "0.0600, 0.1200");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0350, 0.0950", "0.0550, 0.1150");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0300, 0.1400", "0.0500, 0.1500");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0250, 0.1200", "0.0450, 0.1300");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0420, 0.1020", "0.0620, 0.1220");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0370, 0.0970", "0.0570, 0.1170");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0320, 0.1420", "0.0520, 0.1520");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.0270, 0.1220", "0.0470, 0.1320");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_2x2) { values ("0.0050, 0.0052", "0.0056, 0.0054"); }
        fall_power (energy_2x2) { values ("0.0020, 0.0021", "0.0026, 0.0023"); }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_2x2) { values ("0.0051, 0.0053", "0.0057, 0.0055"); }
        fall_power (energy_2x2) { values ("0.0021, 0.0022", "0.0027, 0.0024"); }
      }
    }
  }
}
