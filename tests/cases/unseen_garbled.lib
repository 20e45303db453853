library (unseen_garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : output;
      function : "!(A)";
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.00376887, 0.00383406", \
            "0.00370958, 0.0037x438", \
            "0.00372185, 0.00374048" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
}
