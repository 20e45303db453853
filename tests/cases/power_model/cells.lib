/* cells written for the power model tests; every table is small
   enough to interpolate in the test's own arithmetic, energies in pJ, leakage in nW */
library (power_model) {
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
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.011");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.011");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 1.0");
  }
  lu_table_template (delay_2x2_swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.011");
    index_2 ("0.01, 1.0");
  }
  power_lut_template (energy_2x2_swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("0.001, 0.011");
    index_2 ("0.01, 1.0");
  }

  /* inverter with unequal corners in every table */
  cell (inv) {
    area : 1;
    cell_leakage_power : 3.0;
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
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_2x2) { values ("0.010, 0.020", "0.030, 0.050"); }
        fall_power (energy_2x2) { values ("0.002, 0.004", "0.006, 0.010"); }
      }
    }
  }

  /* the inverter with load first in every template, tables transposed */
  cell (inv_swapped) {
    area : 1;
    cell_leakage_power : 3.0;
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
        cell_rise (delay_2x2_swapped) { values ("0.1, 0.3", "0.2, 0.4"); }
        cell_fall (delay_2x2_swapped) { values ("0.1, 0.3", "0.2, 0.4"); }
        rise_transition (delay_2x2_swapped) { values ("0.1, 0.5", "0.3, 0.9"); }
        fall_transition (delay_2x2_swapped) { values ("0.2, 0.6", "0.4, 1.0"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_2x2_swapped) { values ("0.010, 0.030", "0.020, 0.050"); }
        fall_power (energy_2x2_swapped) { values ("0.002, 0.006", "0.004, 0.010"); }
      }
    }
  }

  /* inverter whose input has unequal rise and fall capacitance */
  cell (inv_rf) {
    area : 1;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
      rise_capacitance : 0.004;
      fall_capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
    }
  }

  /* buffer with a fast rise and a slow fall at any slew and load */
  cell (buf_skew) {
    area : 1;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
        cell_fall (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
        rise_transition (delay_2x2) { values ("0.01, 0.01", "0.01, 0.01"); }
        fall_transition (delay_2x2) { values ("1.0, 1.0", "1.0, 1.0"); }
      }
    }
  }

  /* two arcs into Y with different transition tables */
  cell (nand2) {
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
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.05, 0.07", "0.09, 0.11"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.02, 0.04", "0.06, 0.08"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_2x2) { values ("0.004, 0.004", "0.004, 0.004"); }
        fall_power (energy_2x2) { values ("0.002, 0.002", "0.002, 0.002"); }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (energy_2x2) { values ("0.008, 0.008", "0.008, 0.008"); }
        fall_power (energy_2x2) { values ("0.006, 0.006", "0.006, 0.006"); }
      }
    }
  }

  /* mux2_1-like, S in one group */
  cell (mux_one) {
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
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!S&A)|(S&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0.0001"); }
        fall_power (scalar) { values ("0.0001"); }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0.0001"); }
        fall_power (scalar) { values ("0.0001"); }
      }
      internal_power () {
        related_pin : "S";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0.0003"); }
        fall_power (scalar) { values ("0.0003"); }
      }
    }
  }

  /* S in two groups of the same energy */
  cell (mux_two) {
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
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!S&A)|(S&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0.0001"); }
        fall_power (scalar) { values ("0.0001"); }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0.0001"); }
        fall_power (scalar) { values ("0.0001"); }
      }
      internal_power () {
        related_pin : "S";
        when : "!A&B";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0.0003"); }
        fall_power (scalar) { values ("0.0003"); }
      }
      internal_power () {
        related_pin : "S";
        when : "A&!B";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0.0003"); }
        fall_power (scalar) { values ("0.0003"); }
      }
    }
  }

  /* S in two groups of unequal energy */
  cell (mux_unequal) {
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
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!S&A)|(S&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0.0001"); }
        fall_power (scalar) { values ("0.0001"); }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0.0001"); }
        fall_power (scalar) { values ("0.0001"); }
      }
      internal_power () {
        related_pin : "S";
        when : "!A&B";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0.0002"); }
        fall_power (scalar) { values ("0.0002"); }
      }
      internal_power () {
        related_pin : "S";
        when : "A&!B";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0.0004"); }
        fall_power (scalar) { values ("0.0004"); }
      }
    }
  }

  /* first S timing group positive, rise energy steep in slew */
  cell (mux_positive_first) {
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
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!S&A)|(S&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A&B";
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A&!B";
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      internal_power () {
        related_pin : "S";
        related_pg_pin : VDD;
        rise_power (energy_2x2) { values ("0.0001, 0.0001", "0.0101, 0.0101"); }
        fall_power (energy_2x2) { values ("0.0001, 0.0001", "0.0001, 0.0001"); }
      }
    }
  }

  /* first S timing group negative, rise energy steep in slew */
  cell (mux_negative_first) {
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
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!S&A)|(S&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A&!B";
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A&B";
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      internal_power () {
        related_pin : "S";
        related_pg_pin : VDD;
        rise_power (energy_2x2) { values ("0.0001, 0.0001", "0.0101, 0.0101"); }
        fall_power (energy_2x2) { values ("0.0001, 0.0001", "0.0001, 0.0001"); }
      }
    }
  }

  /* first S timing group non_unate, rise energy steep in slew */
  cell (mux_non_unate_first) {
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
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!S&A)|(S&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A&!B";
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A&B";
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      internal_power () {
        related_pin : "S";
        related_pg_pin : VDD;
        rise_power (energy_2x2) { values ("0.0001, 0.0001", "0.0101, 0.0101"); }
        fall_power (energy_2x2) { values ("0.0001, 0.0001", "0.0001, 0.0001"); }
      }
    }
  }

  /* S in one group without related_pg_pin */
  cell (mux_split_pg) {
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
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(!S&A)|(S&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0.0001"); }
        fall_power (scalar) { values ("0.0001"); }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0.0001"); }
        fall_power (scalar) { values ("0.0001"); }
      }
      internal_power () {
        related_pin : "S";
        rise_power (scalar) { values ("0.0003"); }
        fall_power (scalar) { values ("0.0003"); }
      }
    }
  }

  /* hidden power on both inputs, one group with a when */
  cell (and2_hidden) {
    area : 1;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
      internal_power () {
        when : "!B";
        related_pg_pin : VDD;
        rise_power (energy_2) { values ("0.001, 0.003"); }
        fall_power (energy_2) { values ("0.002, 0.002"); }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (energy_2) { values ("0.004, 0.005"); }
        fall_power (energy_2) { values ("0.001, 0.0015"); }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
    }
  }

  /* conditional leakage only */
  cell (leak_when) {
    area : 1;
    leakage_power () { when : "S"; value : 0.1; }
    leakage_power () { when : "!S"; value : 0.01; }
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A&S";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
    }
  }

  /* cell leakage and conditions that cover every state */
  cell (leak_both) {
    area : 1;
    cell_leakage_power : 0.05;
    leakage_power () { when : "S"; value : 0.1; }
    leakage_power () { when : "!S"; value : 0.01; }
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A&S";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
    }
  }

  /* cell leakage and a condition that covers some states */
  cell (leak_partial) {
    area : 1;
    cell_leakage_power : 0.05;
    leakage_power () { when : "S&A"; value : 0.1; }
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A&S";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
    }
  }

  /* cell leakage and a condition of zero leakage */
  cell (leak_zero) {
    area : 1;
    cell_leakage_power : 0.05;
    leakage_power () { when : "S"; value : 0.0; }
    leakage_power () { when : "!S"; value : 0.01; }
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A&S";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
    }
  }

  /* an unconditional leakage group beside a conditional one */
  cell (leak_unconditional) {
    area : 1;
    leakage_power () { value : 0.07; }
    leakage_power () { when : "S"; value : 0.1; }
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A&S";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
    }
  }

  /* an unconditional leakage group alone */
  cell (leak_plain) {
    area : 1;
    leakage_power () { value : 0.07; }
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A&S";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.5, 0.9"); }
        fall_transition (delay_2x2) { values ("0.2, 0.4", "0.6, 1.0"); }
      }
    }
  }
}
