library (voltage_case_b) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 25;
  default_max_transition : 1.0;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (case_buf_b) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
}
