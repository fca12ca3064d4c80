/* The tables are round numbers chosen to exercise arc selection and sigma reporting
   in OpenSTA; they describe no cell. */
library (vaspread_path_test) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 0.5;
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
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typical;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.02");
  }

  cell (sg13g2_nand4_1) {
    area : 1;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
    pin (A) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (B) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (C) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (D) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!(A&B&C&D)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.030, 0.100", "0.050, 0.120"); }
        cell_fall (delay_2x2) { values ("0.040, 0.140", "0.060, 0.160"); }
        rise_transition (delay_2x2) { values ("0.030, 0.150", "0.060, 0.170"); }
        fall_transition (delay_2x2) { values ("0.040, 0.180", "0.070, 0.200"); }
        ocv_sigma_cell_rise (delay_2x2) { sigma_type : early; values ("0.0010, 0.0020", "0.0015, 0.0025"); }
        ocv_sigma_cell_rise (delay_2x2) { sigma_type : late; values ("0.0011, 0.0021", "0.0016, 0.0026"); }
        ocv_sigma_cell_fall (delay_2x2) { sigma_type : early; values ("0.0012, 0.0030", "0.0018, 0.0036"); }
        ocv_sigma_cell_fall (delay_2x2) { sigma_type : late; values ("0.0013, 0.0031", "0.0019, 0.0037"); }
        ocv_sigma_rise_transition (delay_2x2) { sigma_type : early; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_rise_transition (delay_2x2) { sigma_type : late; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_fall_transition (delay_2x2) { sigma_type : early; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_fall_transition (delay_2x2) { sigma_type : late; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.035, 0.105", "0.055, 0.125"); }
        cell_fall (delay_2x2) { values ("0.050, 0.150", "0.070, 0.170"); }
        rise_transition (delay_2x2) { values ("0.030, 0.150", "0.060, 0.170"); }
        fall_transition (delay_2x2) { values ("0.045, 0.185", "0.075, 0.205"); }
        ocv_sigma_cell_rise (delay_2x2) { sigma_type : early; values ("0.0011, 0.0021", "0.0016, 0.0026"); }
        ocv_sigma_cell_rise (delay_2x2) { sigma_type : late; values ("0.0012, 0.0022", "0.0017, 0.0027"); }
        ocv_sigma_cell_fall (delay_2x2) { sigma_type : early; values ("0.0014, 0.0032", "0.0020, 0.0038"); }
        ocv_sigma_cell_fall (delay_2x2) { sigma_type : late; values ("0.0015, 0.0033", "0.0021, 0.0039"); }
        ocv_sigma_rise_transition (delay_2x2) { sigma_type : early; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_rise_transition (delay_2x2) { sigma_type : late; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_fall_transition (delay_2x2) { sigma_type : early; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_fall_transition (delay_2x2) { sigma_type : late; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
      }
    }
  }

  cell (sg13g2_a221oi_1) {
    area : 1;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
    pin (A1) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (A2) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (B1) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (B2) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (C1) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!((A1&A2)|(B1&B2)|C1)";
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A2&B1&!B2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0 && B1 == 1'b1 && B2 == 1'b0";
        cell_rise (delay_2x2) { values ("0.060, 0.250", "0.090, 0.280"); }
        cell_fall (delay_2x2) { values ("0.025, 0.080", "0.045, 0.100"); }
        rise_transition (delay_2x2) { values ("0.060, 0.300", "0.080, 0.320"); }
        fall_transition (delay_2x2) { values ("0.020, 0.090", "0.040, 0.110"); }
        ocv_sigma_cell_rise (delay_2x2) { sigma_type : early; values ("0.0030, 0.0080", "0.0040, 0.0090"); }
        ocv_sigma_cell_rise (delay_2x2) { sigma_type : late; values ("0.0032, 0.0082", "0.0042, 0.0092"); }
        ocv_sigma_cell_fall (delay_2x2) { sigma_type : early; values ("0.0008, 0.0020", "0.0012, 0.0024"); }
        ocv_sigma_cell_fall (delay_2x2) { sigma_type : late; values ("0.0009, 0.0021", "0.0013, 0.0025"); }
        ocv_sigma_rise_transition (delay_2x2) { sigma_type : early; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_rise_transition (delay_2x2) { sigma_type : late; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_fall_transition (delay_2x2) { sigma_type : early; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_fall_transition (delay_2x2) { sigma_type : late; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2&!B1&B2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1";
        cell_rise (delay_2x2) { values ("0.065, 0.260", "0.095, 0.290"); }
        cell_fall (delay_2x2) { values ("0.026, 0.082", "0.046, 0.102"); }
        rise_transition (delay_2x2) { values ("0.062, 0.310", "0.082, 0.330"); }
        fall_transition (delay_2x2) { values ("0.020, 0.090", "0.040, 0.110"); }
        ocv_sigma_cell_rise (delay_2x2) { sigma_type : early; values ("0.0033, 0.0085", "0.0043, 0.0095"); }
        ocv_sigma_cell_rise (delay_2x2) { sigma_type : late; values ("0.0035, 0.0087", "0.0045, 0.0097"); }
        ocv_sigma_cell_fall (delay_2x2) { sigma_type : early; values ("0.0009, 0.0021", "0.0013, 0.0025"); }
        ocv_sigma_cell_fall (delay_2x2) { sigma_type : late; values ("0.0010, 0.0022", "0.0014, 0.0026"); }
        ocv_sigma_rise_transition (delay_2x2) { sigma_type : early; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_rise_transition (delay_2x2) { sigma_type : late; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_fall_transition (delay_2x2) { sigma_type : early; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_fall_transition (delay_2x2) { sigma_type : late; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&!A2&!B1&!B2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b0 && B2 == 1'b0";
        cell_rise (delay_2x2) { values ("0.040, 0.200", "0.070, 0.230"); }
        cell_fall (delay_2x2) { values ("0.020, 0.070", "0.040, 0.090"); }
        rise_transition (delay_2x2) { values ("0.050, 0.250", "0.070, 0.270"); }
        fall_transition (delay_2x2) { values ("0.020, 0.090", "0.040, 0.110"); }
        ocv_sigma_cell_rise (delay_2x2) { sigma_type : early; values ("0.0020, 0.0060", "0.0030, 0.0070"); }
        ocv_sigma_cell_rise (delay_2x2) { sigma_type : late; values ("0.0022, 0.0062", "0.0032, 0.0072"); }
        ocv_sigma_cell_fall (delay_2x2) { sigma_type : early; values ("0.0007, 0.0018", "0.0011, 0.0022"); }
        ocv_sigma_cell_fall (delay_2x2) { sigma_type : late; values ("0.0008, 0.0019", "0.0012, 0.0023"); }
        ocv_sigma_rise_transition (delay_2x2) { sigma_type : early; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_rise_transition (delay_2x2) { sigma_type : late; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_fall_transition (delay_2x2) { sigma_type : early; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_fall_transition (delay_2x2) { sigma_type : late; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.050, 0.220", "0.080, 0.250"); }
        cell_fall (delay_2x2) { values ("0.022, 0.075", "0.042, 0.095"); }
        rise_transition (delay_2x2) { values ("0.055, 0.270", "0.075, 0.290"); }
        fall_transition (delay_2x2) { values ("0.020, 0.090", "0.040, 0.110"); }
        ocv_sigma_cell_rise (delay_2x2) { sigma_type : early; values ("0.0025, 0.0070", "0.0035, 0.0080"); }
        ocv_sigma_cell_rise (delay_2x2) { sigma_type : late; values ("0.0027, 0.0072", "0.0037, 0.0082"); }
        ocv_sigma_cell_fall (delay_2x2) { sigma_type : early; values ("0.0007, 0.0019", "0.0011, 0.0023"); }
        ocv_sigma_cell_fall (delay_2x2) { sigma_type : late; values ("0.0008, 0.0020", "0.0012, 0.0024"); }
        ocv_sigma_rise_transition (delay_2x2) { sigma_type : early; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_rise_transition (delay_2x2) { sigma_type : late; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_fall_transition (delay_2x2) { sigma_type : early; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
        ocv_sigma_fall_transition (delay_2x2) { sigma_type : late; values ("0.0010, 0.0030", "0.0020, 0.0040"); }
      }
    }
  }
}
