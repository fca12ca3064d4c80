/* Made-up numbers for the mapping tests: the five cells' names, pins and functions with
   round areas and straight-line delay tables. They describe no cell. */
library (vaspread_mapped_test) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 1;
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
    index_1 ("0.02, 1");
    index_2 ("0.001, 0.1");
  }

  cell (sg13g2_a221oi_1) {
    area : 14;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
    pin (A1) { direction : input; capacitance : 0.0035; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (A2) { direction : input; capacitance : 0.0035; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (B1) { direction : input; capacitance : 0.0035; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (B2) { direction : input; capacitance : 0.0035; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (C1) { direction : input; capacitance : 0.0035; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|(B1&B2)|C1)";
      max_capacitance : 0.2;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.0750, 0.9660", "0.3690, 1.2600"); }
        cell_fall (delay_2x2) { values ("0.0612, 0.7740", "0.3552, 1.0680"); }
        rise_transition (delay_2x2) { values ("0.0522, 1.6560", "0.3462, 1.9500"); }
        fall_transition (delay_2x2) { values ("0.0435, 1.3800", "0.3375, 1.6740"); }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.0800, 0.9710", "0.3740, 1.2650"); }
        cell_fall (delay_2x2) { values ("0.0652, 0.7780", "0.3592, 1.0720"); }
        rise_transition (delay_2x2) { values ("0.0547, 1.6585", "0.3487, 1.9525"); }
        fall_transition (delay_2x2) { values ("0.0455, 1.3820", "0.3395, 1.6760"); }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.0850, 0.9760", "0.3790, 1.2700"); }
        cell_fall (delay_2x2) { values ("0.0692, 0.7820", "0.3632, 1.0760"); }
        rise_transition (delay_2x2) { values ("0.0572, 1.6610", "0.3512, 1.9550"); }
        fall_transition (delay_2x2) { values ("0.0475, 1.3840", "0.3415, 1.6780"); }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.0900, 0.9810", "0.3840, 1.2750"); }
        cell_fall (delay_2x2) { values ("0.0732, 0.7860", "0.3672, 1.0800"); }
        rise_transition (delay_2x2) { values ("0.0597, 1.6635", "0.3537, 1.9575"); }
        fall_transition (delay_2x2) { values ("0.0495, 1.3860", "0.3435, 1.6800"); }
      }
      timing () {
        related_pin : "C1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.0950, 0.9860", "0.3890, 1.2800"); }
        cell_fall (delay_2x2) { values ("0.0772, 0.7900", "0.3712, 1.0840"); }
        rise_transition (delay_2x2) { values ("0.0622, 1.6660", "0.3562, 1.9600"); }
        fall_transition (delay_2x2) { values ("0.0515, 1.3880", "0.3455, 1.6820"); }
      }
    }
  }
  cell (sg13g2_nand4_1) {
    area : 11;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
    pin (A) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (B) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (C) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (D) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (Y) {
      direction : output;
      function : "!(A&B&C&D)";
      max_capacitance : 0.2;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.0630, 0.7560", "0.3570, 1.0500"); }
        cell_fall (delay_2x2) { values ("0.0516, 0.6060", "0.3456, 0.9000"); }
        rise_transition (delay_2x2) { values ("0.0436, 1.2910", "0.3376, 1.5850"); }
        fall_transition (delay_2x2) { values ("0.0365, 1.0760", "0.3305, 1.3700"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.0680, 0.7610", "0.3620, 1.0550"); }
        cell_fall (delay_2x2) { values ("0.0556, 0.6100", "0.3496, 0.9040"); }
        rise_transition (delay_2x2) { values ("0.0461, 1.2935", "0.3401, 1.5875"); }
        fall_transition (delay_2x2) { values ("0.0385, 1.0780", "0.3325, 1.3720"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.0730, 0.7660", "0.3670, 1.0600"); }
        cell_fall (delay_2x2) { values ("0.0596, 0.6140", "0.3536, 0.9080"); }
        rise_transition (delay_2x2) { values ("0.0486, 1.2960", "0.3426, 1.5900"); }
        fall_transition (delay_2x2) { values ("0.0405, 1.0800", "0.3345, 1.3740"); }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.0780, 0.7710", "0.3720, 1.0650"); }
        cell_fall (delay_2x2) { values ("0.0636, 0.6180", "0.3576, 0.9120"); }
        rise_transition (delay_2x2) { values ("0.0511, 1.2985", "0.3451, 1.5925"); }
        fall_transition (delay_2x2) { values ("0.0425, 1.0820", "0.3365, 1.3760"); }
      }
    }
  }
  cell (sg13g2_inv_1) {
    area : 5;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
    pin (A) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.0300, 0.4260", "0.3240, 0.7200"); }
        cell_fall (delay_2x2) { values ("0.0252, 0.3420", "0.3192, 0.6360"); }
        rise_transition (delay_2x2) { values ("0.0232, 0.7360", "0.3172, 1.0300"); }
        fall_transition (delay_2x2) { values ("0.0200, 0.6140", "0.3140, 0.9080"); }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
    pin (A) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (B) { direction : input; capacitance : 0.003; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.3;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.0410, 0.5360", "0.3350, 0.8300"); }
        cell_fall (delay_2x2) { values ("0.0340, 0.4300", "0.3280, 0.7240"); }
        rise_transition (delay_2x2) { values ("0.0300, 0.9210", "0.3240, 1.2150"); }
        fall_transition (delay_2x2) { values ("0.0255, 0.7680", "0.3195, 1.0620"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.0460, 0.5410", "0.3400, 0.8350"); }
        cell_fall (delay_2x2) { values ("0.0380, 0.4340", "0.3320, 0.7280"); }
        rise_transition (delay_2x2) { values ("0.0325, 0.9235", "0.3265, 1.2175"); }
        fall_transition (delay_2x2) { values ("0.0275, 0.7700", "0.3215, 1.0640"); }
      }
    }
  }
  cell (sg13g2_buf_8) {
    area : 24;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : "VDD"; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : "VSS"; }
    pin (A) { direction : input; capacitance : 0.006; related_power_pin : "VDD"; related_ground_pin : "VSS"; }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 2.4;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.0765, 0.1260", "0.3705, 0.4200"); }
        cell_fall (delay_2x2) { values ("0.0624, 0.1020", "0.3564, 0.3960"); }
        rise_transition (delay_2x2) { values ("0.0419, 0.1310", "0.3359, 0.4250"); }
        fall_transition (delay_2x2) { values ("0.0348, 0.1090", "0.3287, 0.4030"); }
      }
    }
  }
}
