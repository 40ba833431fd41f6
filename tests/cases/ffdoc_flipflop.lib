/* a Liberty of olt_dff_1 in the form of the kit's flip-flop, with constant tables of round figures, for oltap ffdoc's tests */
library (oltap_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1");
    index_2 ("0.01, 0.1");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  power_lut_template (power_2) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.1");
  }
  cell (olt_dff_1) {
    area : 29.0304;
    cell_leakage_power : 235;
    leakage_power () {
      value : 240;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 200;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 270;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 220;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 250;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 210;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 260;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 230;
      when : "CLK&D&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
        cell_fall (delay_2x2) {
          values ("0.15, 0.15", "0.15, 0.15");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.02", "0.02, 0.02");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
        fall_power (power_2x2) {
          values ("0.005, 0.005", "0.005, 0.005");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      internal_power () {
        when : "D&Q";
        rise_power (power_2) {
          values ("0.003, 0.003");
        }
        fall_power (power_2) {
          values ("0.002, 0.002");
        }
      }
      internal_power () {
        when : "!D*!Q";
        rise_power (power_2) {
          values ("0.001, 0.001");
        }
        fall_power (power_2) {
          values ("0.002, 0.002");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0");
        }
        fall_power (power_2) {
          values ("0.009, 0.009");
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5;
      capacitance : 0.001;
      rise_capacitance : 0.001;
      fall_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_constraint (constraint_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.02, -0.02", "-0.02, -0.02");
        }
        fall_constraint (constraint_2x2) {
          values ("0.01, 0.01", "0.01, 0.01");
        }
      }
    }
  }
}
