library (unseen_late) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell (case_nor2b_1) {
    pin (Y) {
      direction : output;
      function : "!(A | !B_N)";
      internal_power () {
        related_pin : "A";
        when : "B_N";
        related_pg_pin : VDD;
        rise_power (POWER_3x2) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1");
          values ( \
            "0.0085, 0.0094", \
            "0.0086, 0.0093", \
            "0.0160, 0.0110" \
          );
        }
        fall_power (POWER_3x2) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1");
          values ( \
            "-0.0015, -0.0007", \
            "-0.0014, -0.0008", \
            "0.0060, -0.0002" \
          );
        }
      }
      internal_power () {
        related_pin : "B_N";
        when : "!A";
        related_pg_pin : VDD;
        rise_power (POWER_3x2) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1");
          values ( \
            "0.0100, 0.0110", \
            "0.0105, 0.0112", \
            "0.0150, 0.0130" \
          );
        }
        fall_power (POWER_3x2) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1");
          values ( \
            "0.0020, 0.0030", \
            "0.0022, 0.0031", \
            "0.0070, 0.0040" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0044209;
      rise_capacitance : 0.00443965;
      fall_capacitance : 0.00440215;
      internal_power () {
        when : "!B_N";
        related_pg_pin : VDD;
        rise_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("-0.00125, -0.00125, -0.00125");
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("0.00125, 0.00125, 0.00125");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("0.0023, 0.002362, 0.0025");
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("0, 0, 0");
        }
      }
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.00228513;
      rise_capacitance : 0.00227237;
      fall_capacitance : 0.0022979;
      internal_power () {
        when : "A";
        related_pg_pin : VDD;
        rise_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("0.0025, 0.0024, 0.0098");
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("0.0001, 0.0002, 0.0004");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("0.0011, 0.0012, 0.0014");
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("0, 0, 0");
        }
      }
    }
  }
  cell (case_nor2b_2) {
    pin (Y) {
      direction : output;
      function : "!(A | !B_N)";
      internal_power () {
        related_pin : "A";
        when : "B_N";
        related_pg_pin : VDD;
        rise_power (POWER_3x2) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1");
          values ( \
            "0.0085, 0.0094", \
            "0.0086, 0.0093", \
            "0.0160, 0.0110" \
          );
        }
        fall_power (POWER_3x2) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1");
          values ( \
            "-0.0015, -0.0007", \
            "-0.0014, -0.0008", \
            "0.0060, -0.0002" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0044209;
      rise_capacitance : 0.00443965;
      fall_capacitance : 0.00440215;
      internal_power () {
        when : "!B_N";
        related_pg_pin : VDD;
        rise_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("-0.00125, -0.00125, -0.00125");
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("0.00125, 0.00125, 0.00125");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("-0.0009, -0.000911, -0.0009");
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("0, 0, 0");
        }
      }
      internal_power () {
        when : "B_N";
        related_pg_pin : VDD;
        rise_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("0.0032, 0.003273, 0.0034");
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("0, 0, 0");
        }
      }
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.00228513;
      rise_capacitance : 0.00227237;
      fall_capacitance : 0.0022979;
    }
  }
  cell (case_a21oi_1) {
    pin (Y) {
      direction : output;
      function : "!((A1 & A2) | B1)";
    }
    pin (A1) {
      direction : input;
      rise_capacitance : 0.0025;
      internal_power () {
        when : "!B1";
        related_pg_pin : VDD;
        rise_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("0.0010, 0.0011, 0.0013");
        }
        fall_power (passive_POWER_3x1) {
          index_1 ("0.02, 0.2, 2");
          values ("0, 0, 0");
        }
      }
    }
    pin (A2) {
      direction : input;
      rise_capacitance : 0.0025;
    }
    pin (B1) {
      direction : input;
      rise_capacitance : 0.0027;
    }
  }
}
