/* cells written for the hand calculation of the event sum; energies in pJ, slews in ns,
   capacitances in pF, leakage in nW. Tables marked "not used" must not be picked by the
   vectors of the test, and their values are far from the used ones. */
library (study_hand) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.12");
    index_2 ("0.001, 0.011");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.12");
    index_2 ("0.001, 0.011");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.12");
  }

  /* xnor with two when groups and a group without when on each pin */
  cell (xnor) {
    area : 1;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        cell_fall (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        rise_transition (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        fall_transition (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "!B";
        cell_rise (delay_2x2) { values ("0.03, 0.13", "0.05, 0.21"); }
        cell_fall (delay_2x2) { values ("0.03, 0.13", "0.05, 0.21"); }
        rise_transition (delay_2x2) { values ("0.06, 0.16", "0.10, 0.26"); }
        fall_transition (delay_2x2) { values ("0.05, 0.15", "0.09, 0.25"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
        cell_rise (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        cell_fall (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        rise_transition (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        fall_transition (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        cell_fall (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        rise_transition (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        fall_transition (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "A";
        cell_rise (delay_2x2) { values ("0.03, 0.13", "0.05, 0.21"); }
        cell_fall (delay_2x2) { values ("0.03, 0.13", "0.05, 0.21"); }
        rise_transition (delay_2x2) { values ("0.04, 0.14", "0.10, 0.30"); }
        fall_transition (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "!A";
        cell_rise (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        cell_fall (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        rise_transition (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        fall_transition (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
      }
      /* not used: the group without when, as the pin has when groups */
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_2x2) { values ("1.0, 1.1", "1.2, 1.3"); }
        fall_power (energy_2x2) { values ("1.0, 1.1", "1.2, 1.3"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "!B";
        rise_power (energy_2x2) { values ("0.011, 0.031", "0.021, 0.061"); }
        fall_power (energy_2x2) { values ("0.010, 0.030", "0.020, 0.060"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "B";
        rise_power (energy_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        fall_power (energy_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A";
        rise_power (energy_2x2) { values ("0.005, 0.025", "0.015, 0.045"); }
        fall_power (energy_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "!A";
        rise_power (energy_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        fall_power (energy_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
      }
    }
  }

  /* nand with unequal rise and fall capacitance on A and hidden power on both inputs */
  cell (nand) {
    area : 1;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0035;
      rise_capacitance : 0.003;
      fall_capacitance : 0.004;
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (energy_2) { values ("0.007, 0.017"); }
        fall_power (energy_2) { values ("0.003, 0.009"); }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
      internal_power () {
        related_pg_pin : VDD;
        when : "!A";
        rise_power (energy_2) { values ("0.002, 0.006"); }
        fall_power (energy_2) { values ("0.004, 0.012"); }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        cell_fall (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        rise_transition (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        fall_transition (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_2x2) { values ("0.03, 0.13", "0.05, 0.21"); }
        cell_fall (delay_2x2) { values ("0.03, 0.13", "0.05, 0.21"); }
        rise_transition (delay_2x2) { values ("0.07, 0.17", "0.11, 0.31"); }
        fall_transition (delay_2x2) { values ("0.06, 0.12", "0.08, 0.18"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        cell_fall (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        rise_transition (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
        fall_transition (delay_2x2) { values ("0.5, 0.6", "0.7, 0.8"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_2x2) { values ("0.03, 0.13", "0.05, 0.21"); }
        cell_fall (delay_2x2) { values ("0.03, 0.13", "0.05, 0.21"); }
        rise_transition (delay_2x2) { values ("0.07, 0.17", "0.11, 0.31"); }
        fall_transition (delay_2x2) { values ("0.06, 0.12", "0.08, 0.18"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "B";
        rise_power (energy_2x2) { values ("0.040, 0.080", "0.060, 0.140"); }
        fall_power (energy_2x2) { values ("0.004, 0.008", "0.006, 0.014"); }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A";
        rise_power (energy_2x2) { values ("0.030, 0.070", "0.050, 0.110"); }
        fall_power (energy_2x2) { values ("0.003, 0.007", "0.005, 0.011"); }
      }
    }
  }

  /* the nand without the hidden power group of B */
  cell (nand_gap) {
    area : 1;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0035;
      rise_capacitance : 0.003;
      fall_capacitance : 0.004;
      internal_power () {
        related_pg_pin : VDD;
        when : "!B";
        rise_power (energy_2) { values ("0.007, 0.017"); }
        fall_power (energy_2) { values ("0.003, 0.009"); }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_2x2) { values ("0.03, 0.13", "0.05, 0.21"); }
        cell_fall (delay_2x2) { values ("0.03, 0.13", "0.05, 0.21"); }
        rise_transition (delay_2x2) { values ("0.07, 0.17", "0.11, 0.31"); }
        fall_transition (delay_2x2) { values ("0.06, 0.12", "0.08, 0.18"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_2x2) { values ("0.03, 0.13", "0.05, 0.21"); }
        cell_fall (delay_2x2) { values ("0.03, 0.13", "0.05, 0.21"); }
        rise_transition (delay_2x2) { values ("0.07, 0.17", "0.11, 0.31"); }
        fall_transition (delay_2x2) { values ("0.06, 0.12", "0.08, 0.18"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        when : "B";
        rise_power (energy_2x2) { values ("0.040, 0.080", "0.060, 0.140"); }
        fall_power (energy_2x2) { values ("0.004, 0.008", "0.006, 0.014"); }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        when : "A";
        rise_power (energy_2x2) { values ("0.030, 0.070", "0.050, 0.110"); }
        fall_power (energy_2x2) { values ("0.003, 0.007", "0.005, 0.011"); }
      }
    }
  }

  /* an inverter that leaks 5 nW with A high and 2 nW otherwise */
  cell (leaky) {
    area : 1;
    cell_leakage_power : 2.0;
    leakage_power () { when : "A"; value : 5.0; }
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.03, 0.13", "0.05, 0.21"); }
        cell_fall (delay_2x2) { values ("0.03, 0.13", "0.05, 0.21"); }
        rise_transition (delay_2x2) { values ("0.06, 0.16", "0.10, 0.26"); }
        fall_transition (delay_2x2) { values ("0.05, 0.15", "0.09, 0.25"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_2x2) { values ("0.010, 0.020", "0.030, 0.050"); }
        fall_power (energy_2x2) { values ("0.002, 0.004", "0.006, 0.010"); }
      }
    }
  }
}
