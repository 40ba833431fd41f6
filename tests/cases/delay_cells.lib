/* olt_dly2_1 and olt_pdly4_1 with round figures: every table's value at 50 ps and 5 fF is the mean of its
   four entries, olt_pdly4_1's codes step by 200, 220 and 180 ps in rise, and its leakage rises by 10 pW
   a code and 20 pW with A high */
library (oltap_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (oltap_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : oltap_typ_1p20V_25C;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.09");
    index_2 ("0.001, 0.009");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.09");
    index_2 ("0.001, 0.009");
  }
  cell (olt_dly2_1) {
    area : 20;
    cell_leakage_power : 120;
    leakage_power () {
      value : 100;
      when : "!A";
    }
    leakage_power () {
      value : 140;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.41, 0.43", "0.43, 0.45");
        }
        rise_transition (delay_2x2) {
          values ("0.04, 0.06", "0.06, 0.08");
        }
        cell_fall (delay_2x2) {
          values ("0.49, 0.51", "0.51, 0.53");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.07", "0.07, 0.09");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          values ("0.009, 0.01", "0.01, 0.011");
        }
        fall_power (power_2x2) {
          values ("0.011, 0.012", "0.012, 0.013");
        }
      }
    }
  }
  cell (olt_pdly4_1) {
    area : 45;
    cell_leakage_power : 235;
    leakage_power () {
      value : 200;
      when : "!A&!S0&!S1";
    }
    leakage_power () {
      value : 220;
      when : "A&!S0&!S1";
    }
    leakage_power () {
      value : 210;
      when : "!A&S0&!S1";
    }
    leakage_power () {
      value : 230;
      when : "A&S0&!S1";
    }
    leakage_power () {
      value : 220;
      when : "!A&!S0&S1";
    }
    leakage_power () {
      value : 240;
      when : "A&!S0&S1";
    }
    leakage_power () {
      value : 230;
      when : "!A&S0&S1";
    }
    leakage_power () {
      value : 250;
      when : "A&S0&S1";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (S0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S1) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S0&!S1";
        sdf_cond : "S0 == 1'b0 && S1 == 1'b0";
        cell_rise (delay_2x2) {
          values ("0.28, 0.3", "0.3, 0.32");
        }
        rise_transition (delay_2x2) {
          values ("0.04, 0.06", "0.06, 0.08");
        }
        cell_fall (delay_2x2) {
          values ("0.31, 0.33", "0.33, 0.35");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.07", "0.07, 0.09");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S0&!S1";
        sdf_cond : "S0 == 1'b1 && S1 == 1'b0";
        cell_rise (delay_2x2) {
          values ("0.48, 0.5", "0.5, 0.52");
        }
        rise_transition (delay_2x2) {
          values ("0.04, 0.06", "0.06, 0.08");
        }
        cell_fall (delay_2x2) {
          values ("0.53, 0.55", "0.55, 0.57");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.07", "0.07, 0.09");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S0&S1";
        sdf_cond : "S0 == 1'b0 && S1 == 1'b1";
        cell_rise (delay_2x2) {
          values ("0.7, 0.72", "0.72, 0.74");
        }
        rise_transition (delay_2x2) {
          values ("0.04, 0.06", "0.06, 0.08");
        }
        cell_fall (delay_2x2) {
          values ("0.77, 0.79", "0.79, 0.81");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.07", "0.07, 0.09");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S0&S1";
        sdf_cond : "S0 == 1'b1 && S1 == 1'b1";
        cell_rise (delay_2x2) {
          values ("0.88, 0.9", "0.9, 0.92");
        }
        rise_transition (delay_2x2) {
          values ("0.04, 0.06", "0.06, 0.08");
        }
        cell_fall (delay_2x2) {
          values ("0.97, 0.99", "0.99, 1.01");
        }
        fall_transition (delay_2x2) {
          values ("0.05, 0.07", "0.07, 0.09");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S0&!S1";
        rise_power (power_2x2) {
          values ("0.019, 0.02", "0.02, 0.021");
        }
        fall_power (power_2x2) {
          values ("0.021, 0.022", "0.022, 0.023");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S0&!S1";
        rise_power (power_2x2) {
          values ("0.021, 0.022", "0.022, 0.023");
        }
        fall_power (power_2x2) {
          values ("0.023, 0.024", "0.024, 0.025");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S0&S1";
        rise_power (power_2x2) {
          values ("0.023, 0.024", "0.024, 0.025");
        }
        fall_power (power_2x2) {
          values ("0.025, 0.026", "0.026, 0.027");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S0&S1";
        rise_power (power_2x2) {
          values ("0.025, 0.026", "0.026, 0.027");
        }
        fall_power (power_2x2) {
          values ("0.027, 0.028", "0.028, 0.029");
        }
      }
    }
  }
}
