/* Hand-written case for tests/test_kit_power.py: our side of the kit comparison. */
library (case_ours) {
  time_unit : "1ns";
  voltage_unit : "1V";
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
  cell (case_nor2b_1) {
    pin (Y) {
      direction : output;
      function : "!A&B_N";
      internal_power () {
        related_pin : "A";
        when : "B_N";
        rise_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("20, 20", "20, 20");
        }
        fall_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("6, 6", "6, 6");
        }
      }
      internal_power () {
        related_pin : "B_N";
        when : "!A";
        rise_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("14, 14", "14, 14");
        }
        fall_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("16, 16", "16, 16");
        }
      }
    }
    pin (A) {
      direction : input;
      internal_power () {
        when : "!B_N";
        rise_power (hidden_2) {
          index_1 ("0.1, 0.3");
          values ("-7, -7");
        }
        fall_power (hidden_2) {
          index_1 ("0.1, 0.3");
          values ("7, 7");
        }
      }
    }
    pin (B_N) {
      direction : input;
      internal_power () {
        when : "A";
        rise_power (hidden_2) {
          index_1 ("0.1, 0.3");
          values ("3, 3");
        }
        fall_power (hidden_2) {
          index_1 ("0.1, 0.3");
          values ("12, 12");
        }
      }
    }
  }
}
