library (complete_case) {
  cell (case_nand2_1) {
    cell_leakage_power : 11.5;
    leakage_power () { when : "!A&!B"; value : 10; related_pg_pin : VDD; }
    leakage_power () { when : "!A&B"; value : 11; related_pg_pin : VDD; }
    leakage_power () { when : "A&!B"; value : 12; related_pg_pin : VDD; }
    leakage_power () { when : "B&A"; value : 13; related_pg_pin : VDD; }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (t) { values ("1"); }
        cell_fall (t) { values ("1"); }
        rise_transition (t) { values ("1"); }
        fall_transition (t) { values ("1"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t) { values ("1"); }
        cell_fall (t) { values ("1"); }
        rise_transition (t) { values ("1"); }
        fall_transition (t) { values ("1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (t) { values ("1"); }
        cell_fall (t) { values ("1"); }
        rise_transition (t) { values ("1"); }
        fall_transition (t) { values ("1"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (t) { values ("1"); }
        cell_fall (t) { values ("1"); }
        rise_transition (t) { values ("1"); }
        fall_transition (t) { values ("1"); }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (p) { values ("1"); }
        fall_power (p) { values ("1"); }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (p) { values ("1"); }
        fall_power (p) { values ("1"); }
      }
    }
    pin (A) {
      direction : input;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      internal_power () {
        when : "!B";
        rise_power (h) { values ("1"); }
        fall_power (h) { values ("1"); }
      }
      internal_power () {
        rise_power (h) { values ("1"); }
        fall_power (h) { values ("0"); }
      }      internal_power () {
        when : "B";
        rise_power (h) { values ("2"); }
        fall_power (h) { values ("0"); }
      }
    }
    pin (B) {
      direction : input;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      internal_power () {
        when : "!A";
        rise_power (h) { values ("1"); }
        fall_power (h) { values ("1"); }
      }
      internal_power () {
        rise_power (h) { values ("1"); }
        fall_power (h) { values ("0"); }
      }      internal_power () {
        when : "A";
        rise_power (h) { values ("2"); }
        fall_power (h) { values ("0"); }
      }
    }
  }
}
