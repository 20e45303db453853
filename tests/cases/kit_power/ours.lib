/* Hand-written case for tests/test_kit_power.py: our side of the kit comparison. */
library (case_ours) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (case_inv_1) {
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ("1, 2, 4", "3, 5, 8", "6, 9, 15");
        }
        fall_power (power_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ("1, 1, 1", "1, 1, 1", "1, 1, 1");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (case_mux2_1) {
    pin (X) {
      direction : output;
      function : "(A0*!S)+(A1*S)";
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (power_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ("3, 3, 3", "3, 3, 3", "3, 3, 3");
        }
        fall_power (power_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ("1, 1, 1", "1, 1, 1", "1, 1, 1");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (power_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ("3, 3, 3", "3, 3, 3", "3, 3, 3");
        }
        fall_power (power_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ("1, 1, 1", "1, 1, 1", "1, 1, 1");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (power_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ("2, 2, 2", "2, 2, 2", "2, 2, 2");
        }
        fall_power (power_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ("2, 2, 2", "2, 2, 2", "2, 2, 2");
        }
      }
    }
    pin (A0) {
      direction : input;
      internal_power () {
        when : "S";
        rise_power (hidden_3) {
          index_1 ("0.1, 0.2, 0.4");
          values ("1, 1, 1");
        }
        fall_power (hidden_3) {
          index_1 ("0.1, 0.2, 0.4");
          values ("1, 1, 1");
        }
      }
    }
    pin (A1) {
      direction : input;
    }
    pin (S) {
      direction : input;
      internal_power () {
        when : "A0&A1";
        rise_power (hidden_3) {
          index_1 ("0.1, 0.2, 0.4");
          values ("1, 2, 4");
        }
        fall_power (hidden_3) {
          index_1 ("0.1, 0.2, 0.4");
          values ("0, 0, 1");
        }
      }
    }
  }
}
