/* Hand-written case for tests/test_kit_power.py: a made-up kit with its own grids and when texts. Its case_nor2b_1 has no when at all, input-pin groups on both inputs and edges of opposite signs. */
library (case_kit) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell (case_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!(A)";
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("1, 2", "2.5, 5");
        }
        fall_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("1, 2", "2.5, 5");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
  }
  cell (case_mux2_1) {
    pin (X) {
      direction : "output";
      function : "((A0 * !S) + (A1 * S))";
      internal_power () {
        related_pin : "S";
        rise_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("2.5, 2.5", "2.5, 2.5");
        }
        fall_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("2.5, 2.5", "2.5, 2.5");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "(A0 * !A1)";
        rise_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("2, 2", "2, 2");
        }
        fall_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("2, 2", "2, 2");
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "A0";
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
        related_pin : "A1";
        rise_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("2, 2", "2, 2");
        }
        fall_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("2, 2", "2, 2");
        }
      }
    }
    pin (A0) {
      direction : "input";
    }
    pin (A1) {
      direction : "input";
    }
    pin (S) {
      direction : "input";
      internal_power () {
        rise_power (hidden_2) {
          index_1 ("0.1, 0.3");
          values ("9, 9");
        }
        fall_power (hidden_2) {
          index_1 ("0.1, 0.3");
          values ("9, 9");
        }
      }
      internal_power () {
        when : "(A0 * A1)";
        rise_power (hidden_2) {
          index_1 ("0.1, 0.3");
          values ("1, 2");
        }
        fall_power (hidden_2) {
          index_1 ("0.1, 0.3");
          values ("-1, 2");
        }
      }
    }
  }
  cell (case_nor2b_1) {
    pin (Y) {
      direction : "output";
      function : "!(A | !B_N)";
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("12.5, 12.5", "12.5, 12.5");
        }
        fall_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("-0.5, -0.5", "-0.5, -0.5");
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("11, 11", "11, 11");
        }
        fall_power (power_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("2, 2", "2, 2");
        }
      }
    }
    pin (A) {
      direction : "input";
      internal_power () {
        rise_power (hidden_2) {
          index_1 ("0.1, 0.3");
          values ("-8, -8");
        }
        fall_power (hidden_2) {
          index_1 ("0.1, 0.3");
          values ("9, 9");
        }
      }
    }
    pin (B_N) {
      direction : "input";
      internal_power () {
        rise_power (hidden_2) {
          index_1 ("0.1, 0.3");
          values ("4, 4");
        }
        fall_power (hidden_2) {
          index_1 ("0.1, 0.3");
          values ("11, 11");
        }
      }
    }
  }
}
