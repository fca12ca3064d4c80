library (case_interp) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (case_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : case_typ;
  default_max_transition : 2.5;
  lu_table_template (case_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (case_inv) {
    area : 1.5;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.2;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (case_delay) {
          index_1 ("0.02, 0.07, 0.25, 0.6");
          index_2 ("0.002, 0.011, 0.03, 0.065, 0.12");
          values ( \
            "0.0213, 0.0487, 0.1044, 0.2071, 0.3702", \
            "0.0301, 0.0592, 0.1163, 0.2208, 0.3859", \
            "0.0518, 0.0915, 0.1552, 0.2640, 0.4331", \
            "0.0797, 0.1388, 0.2196, 0.3405, 0.5187" \
          );
        }
        cell_fall (case_delay) {
          index_1 ("0.02, 0.07, 0.25, 0.6");
          index_2 ("0.002, 0.011, 0.03, 0.065, 0.12");
          values ( \
            "0.0177, 0.0391, 0.0833, 0.1652, 0.2951", \
            "0.0262, 0.0489, 0.0946, 0.1783, 0.3104", \
            "0.0479, 0.0808, 0.1321, 0.2199, 0.3560", \
            "0.0814, 0.1327, 0.1993, 0.2984, 0.4437" \
          );
        }
        rise_transition (case_delay) {
          index_1 ("0.02, 0.07, 0.25, 0.6");
          index_2 ("0.002, 0.011, 0.03, 0.065, 0.12");
          values ( \
            "0.0151, 0.0617, 0.1588, 0.3381, 0.6224", \
            "0.0232, 0.0649, 0.1604, 0.3392, 0.6231", \
            "0.0468, 0.0835, 0.1721, 0.3459, 0.6270", \
            "0.0822, 0.1263, 0.2118, 0.3770, 0.6452" \
          );
        }
        fall_transition (case_delay) {
          index_1 ("0.02, 0.07, 0.25, 0.6");
          index_2 ("0.002, 0.011, 0.03, 0.065, 0.12");
          values ( \
            "0.0122, 0.0468, 0.1192, 0.2529, 0.4651", \
            "0.0203, 0.0507, 0.1211, 0.2541, 0.4660", \
            "0.0431, 0.0712, 0.1352, 0.2617, 0.4705", \
            "0.0779, 0.1145, 0.1789, 0.2966, 0.4912" \
          );
        }
      }
    }
  }
}
