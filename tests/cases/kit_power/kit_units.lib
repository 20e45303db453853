/* Hand-written case for tests/test_kit_power.py: case_inv_1 of kit.lib in ps, fF and 10 mV, so its energy unit is 1e-19 J and 1 pJ reads 1e7. */
library (case_kit_units) {
  time_unit : "1ps";
  voltage_unit : "10mV";
  capacitive_load_unit (1, ff);
  cell (case_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!(A)";
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("100, 300");
          index_2 ("10, 30");
          values ("1e7, 2e7", "2.5e7, 5e7");
        }
        fall_power (power_2x2) {
          index_1 ("100, 300");
          index_2 ("10, 30");
          values ("1e7, 2e7", "2.5e7, 5e7");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
  }
}
