/* Hand-written case for tests/test_kit_leakage.py: our leakage in nW, one group a full input state; flat power tables for the energy part of the command. */
library (case_ours) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (case_inv_1) {
    cell_leakage_power : 0.06144;
    leakage_power () {
      when : "!A";
      value : 0.0444;
    }
    leakage_power () {
      when : "A";
      value : 0.07848;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("1, 1", "1, 1");
        }
        fall_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("1, 1", "1, 1");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (case_nand2_1) {
    cell_leakage_power : 0.048;
    leakage_power () {
      when : "!A&!B";
      value : 0.024;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.036;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.048;
    }
    leakage_power () {
      when : "A&B";
      value : 0.084;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("1, 1", "1, 1");
        }
        fall_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("1, 1", "1, 1");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("1, 1", "1, 1");
        }
        fall_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("1, 1", "1, 1");
        }
      }
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
  }
}
