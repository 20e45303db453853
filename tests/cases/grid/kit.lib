library (grid_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_placeholder) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (delay_real) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.001, 0.01, 0.1");
  }
  power_lut_template (hidden_real) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.2, 2");
  }
  power_lut_template (hidden_placeholder) {
    variable_1 : input_transition_time;
    index_1 ("1, 2, 3");
  }
  cell (case_nor2_2) {
    pin (A) {
      direction : input;
      internal_power () {
        rise_power (hidden_placeholder) {
          index_1 ("0.01, 0.05, 1.5");
          values ("0.001, 0.002, 0.003");
        }
        fall_power (hidden_placeholder) {
          index_1 ("0.01, 0.05, 1.5");
          values ("0.001, 0.002, 0.003");
        }
      }
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A+B)";
      timing () {
        related_pin : "A";
        cell_rise (delay_placeholder) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.005, 0.05");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
      timing () {
        related_pin : "B";
        cell_fall (delay_placeholder) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.005, 0.05");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
  }
  cell (case_buf_4) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_placeholder) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.02, 0.2");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
  }
  cell (case_inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_placeholder) {
          index_1 ("1, 2, 3");
          index_2 ("0.0005, 0.005, 0.05");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
  }
  cell (case_nand2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        cell_rise (delay_placeholder) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.005, 0.05");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_placeholder) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.006, 0.05");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
  }
  cell (case_and2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        cell_rise (delay_placeholder) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.005, 0.05");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
        cell_fall (delay_placeholder) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.0x5, 0.05");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
  }
  cell (case_or2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A+B";
      timing () {
        related_pin : "A";
        cell_rise (delay_placeholder) {
          index_1 ("0.01, 0.1, 1.5");
          values ("1, 2, 3");
        }
      }
    }
  }
}
