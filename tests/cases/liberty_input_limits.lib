/* a library header and two cells whose input pins give max_transition */
library (case_typ) {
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
  operating_conditions (case_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : case_typ;
  cell (case_nand2_1) {
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0025;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0025;
    }
  }
  cell (case_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0025;
    }
  }
}
