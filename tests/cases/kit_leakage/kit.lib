/* Hand-written case for tests/test_kit_leakage.py: a made-up kit in pW whose conditions may name the output; flat power tables as ours. */
library (case_kit) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (case_inv_1) {
    cell_leakage_power : 60;
    leakage_power () {
      value : 80;
      when : "A&!Y";
    }
    leakage_power () {
      value : 40;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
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
      direction : "input";
    }
  }
  cell (case_nand2_1) {
    cell_leakage_power : 45;
    leakage_power () {
      value : 20;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 40;
      when : "!A*B";
    }
    leakage_power () {
      value : 48;
      when : "A&!B";
    }
    leakage_power () {
      value : 60;
      when : "(A&B&!Y)";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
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
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
}
