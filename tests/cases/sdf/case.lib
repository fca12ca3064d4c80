library (vaspread_case_sdf) {
  comment : "Vaspread characterisation from ngspice Monte Carlo runs, LVF sigma tables";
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
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  default_max_transition : 2.5074;
  lu_table_template (vaspread_delay_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template (vaspread_sigma_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  cell (case_xnor2_1) {
    area : 10;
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
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0021;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      max_capacitance : 0.4;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.0368384, 0.0387704, 0.0432784, 0.0513284, 0.0674284, 0.1076784, 0.1962284, 0.3572284, 0.6792284", \
            "0.0395592, 0.0415002, 0.0460292, 0.0541167, 0.0702917, 0.1107292, 0.1996917, 0.3614417, 0.6849417", \
            "0.043729, 0.045685, 0.050249, 0.058399, 0.074699, 0.115449, 0.205099, 0.368099, 0.694099", \
            "0.0514882, 0.0534742, 0.0581082, 0.0663832, 0.0829332, 0.1243082, 0.2153332, 0.3808332, 0.7118332", \
            "0.0646443, 0.0666843, 0.0714443, 0.0799443, 0.0969443, 0.1394443, 0.2329443, 0.4029443, 0.7429443", \
            "0.0897188, 0.0918668, 0.0968788, 0.1058288, 0.1237288, 0.1684788, 0.2669288, 0.4459288, 0.8039288", \
            "0.1326832, 0.1350232, 0.1404832, 0.1502332, 0.1697332, 0.2184832, 0.3257332, 0.5207332, 0.9107332", \
            "0.2110535, 0.2137535, 0.2200535, 0.2313035, 0.2538035, 0.3100535, 0.4338035, 0.6588035, 1.1088035", \
            "0.3644728, 0.3678928, 0.3758728, 0.3901228, 0.4186228, 0.4898728, 0.6466228, 0.9316228, 1.5016228" \
          );
        }
        cell_fall (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.0518384, 0.0537704, 0.0582784, 0.0663284, 0.0824284, 0.1226784, 0.2112284, 0.3722284, 0.6942284", \
            "0.0545592, 0.0565002, 0.0610292, 0.0691167, 0.0852917, 0.1257292, 0.2146917, 0.3764417, 0.6999417", \
            "0.058729, 0.060685, 0.065249, 0.073399, 0.089699, 0.130449, 0.220099, 0.383099, 0.709099", \
            "0.0664882, 0.0684742, 0.0731082, 0.0813832, 0.0979332, 0.1393082, 0.2303332, 0.3958332, 0.7268332", \
            "0.0796443, 0.0816843, 0.0864443, 0.0949443, 0.1119443, 0.1544443, 0.2479443, 0.4179443, 0.7579443", \
            "0.1047188, 0.1068668, 0.1118788, 0.1208288, 0.1387288, 0.1834788, 0.2819288, 0.4609288, 0.8189288", \
            "0.1476832, 0.1500232, 0.1554832, 0.1652332, 0.1847332, 0.2334832, 0.3407332, 0.5357332, 0.9257332", \
            "0.2260535, 0.2287535, 0.2350535, 0.2463035, 0.2688035, 0.3250535, 0.4488035, 0.6738035, 1.1238035", \
            "0.3794728, 0.3828928, 0.3908728, 0.4051228, 0.4336228, 0.5048728, 0.6616228, 0.9466228, 1.5166228" \
          );
        }
        rise_transition (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.031, 0.037, 0.051, 0.076, 0.126, 0.251, 0.526, 1.026, 2.026", \
            "0.0355, 0.0415, 0.0555, 0.0805, 0.1305, 0.2555, 0.5305, 1.0305, 2.0305", \
            "0.043, 0.049, 0.063, 0.088, 0.138, 0.263, 0.538, 1.038, 2.038", \
            "0.058, 0.064, 0.078, 0.103, 0.153, 0.278, 0.553, 1.053, 2.053", \
            "0.085, 0.091, 0.105, 0.13, 0.18, 0.305, 0.58, 1.08, 2.08", \
            "0.139, 0.145, 0.159, 0.184, 0.234, 0.359, 0.634, 1.134, 2.134", \
            "0.235, 0.241, 0.255, 0.28, 0.33, 0.455, 0.73, 1.23, 2.23", \
            "0.415, 0.421, 0.435, 0.46, 0.51, 0.635, 0.91, 1.41, 2.41", \
            "0.775, 0.781, 0.795, 0.82, 0.87, 0.995, 1.27, 1.77, 2.77" \
          );
        }
        fall_transition (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.029, 0.035, 0.049, 0.074, 0.124, 0.249, 0.524, 1.024, 2.024", \
            "0.0335, 0.0395, 0.0535, 0.0785, 0.1285, 0.2535, 0.5285, 1.0285, 2.0285", \
            "0.041, 0.047, 0.061, 0.086, 0.136, 0.261, 0.536, 1.036, 2.036", \
            "0.056, 0.062, 0.076, 0.101, 0.151, 0.276, 0.551, 1.051, 2.051", \
            "0.083, 0.089, 0.103, 0.128, 0.178, 0.303, 0.578, 1.078, 2.078", \
            "0.137, 0.143, 0.157, 0.182, 0.232, 0.357, 0.632, 1.132, 2.132", \
            "0.233, 0.239, 0.253, 0.278, 0.328, 0.453, 0.728, 1.228, 2.228", \
            "0.413, 0.419, 0.433, 0.458, 0.508, 0.633, 0.908, 1.408, 2.408", \
            "0.773, 0.779, 0.793, 0.818, 0.868, 0.993, 1.268, 1.768, 2.768" \
          );
        }
        ocv_sigma_cell_rise (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0019735, 0.0022311, 0.0031971, 0.0083491, 0.0276691", \
            "0.0022492, 0.00251, 0.003488, 0.008704, 0.028264", \
            "0.0030858, 0.0033578, 0.0043778, 0.0098178, 0.0302178", \
            "0.0058073, 0.0061193, 0.0072893, 0.0135293, 0.0369293", \
            "0.0150789, 0.0155349, 0.0172449, 0.0263649, 0.0605649" \
          );
        }
        ocv_sigma_cell_rise (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0019735, 0.0022311, 0.0031971, 0.0083491, 0.0276691", \
            "0.0022492, 0.00251, 0.003488, 0.008704, 0.028264", \
            "0.0030858, 0.0033578, 0.0043778, 0.0098178, 0.0302178", \
            "0.0058073, 0.0061193, 0.0072893, 0.0135293, 0.0369293", \
            "0.0150789, 0.0155349, 0.0172449, 0.0263649, 0.0605649" \
          );
        }
        ocv_sigma_cell_fall (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0025735, 0.0028311, 0.0037971, 0.0089491, 0.0282691", \
            "0.0028492, 0.00311, 0.004088, 0.009304, 0.028864", \
            "0.0036858, 0.0039578, 0.0049778, 0.0104178, 0.0308178", \
            "0.0064073, 0.0067193, 0.0078893, 0.0141293, 0.0375293", \
            "0.0156789, 0.0161349, 0.0178449, 0.0269649, 0.0611649" \
          );
        }
        ocv_sigma_cell_fall (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0025735, 0.0028311, 0.0037971, 0.0089491, 0.0282691", \
            "0.0028492, 0.00311, 0.004088, 0.009304, 0.028864", \
            "0.0036858, 0.0039578, 0.0049778, 0.0104178, 0.0308178", \
            "0.0064073, 0.0067193, 0.0078893, 0.0141293, 0.0375293", \
            "0.0156789, 0.0161349, 0.0178449, 0.0269649, 0.0611649" \
          );
        }
        ocv_sigma_rise_transition (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00155, 0.00255, 0.0063, 0.0263, 0.1013", \
            "0.00215, 0.00315, 0.0069, 0.0269, 0.1019", \
            "0.00425, 0.00525, 0.009, 0.029, 0.104", \
            "0.01175, 0.01275, 0.0165, 0.0365, 0.1115", \
            "0.03875, 0.03975, 0.0435, 0.0635, 0.1385" \
          );
        }
        ocv_sigma_rise_transition (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00155, 0.00255, 0.0063, 0.0263, 0.1013", \
            "0.00215, 0.00315, 0.0069, 0.0269, 0.1019", \
            "0.00425, 0.00525, 0.009, 0.029, 0.104", \
            "0.01175, 0.01275, 0.0165, 0.0365, 0.1115", \
            "0.03875, 0.03975, 0.0435, 0.0635, 0.1385" \
          );
        }
        ocv_sigma_fall_transition (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00145, 0.00245, 0.0062, 0.0262, 0.1012", \
            "0.00205, 0.00305, 0.0068, 0.0268, 0.1018", \
            "0.00415, 0.00515, 0.0089, 0.0289, 0.1039", \
            "0.01165, 0.01265, 0.0164, 0.0364, 0.1114", \
            "0.03865, 0.03965, 0.0434, 0.0634, 0.1384" \
          );
        }
        ocv_sigma_fall_transition (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00145, 0.00245, 0.0062, 0.0262, 0.1012", \
            "0.00205, 0.00305, 0.0068, 0.0268, 0.1018", \
            "0.00415, 0.00515, 0.0089, 0.0289, 0.1039", \
            "0.01165, 0.01265, 0.0164, 0.0364, 0.1114", \
            "0.03865, 0.03965, 0.0434, 0.0634, 0.1384" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.0668384, 0.0687704, 0.0732784, 0.0813284, 0.0974284, 0.1376784, 0.2262284, 0.3872284, 0.7092284", \
            "0.0695592, 0.0715002, 0.0760292, 0.0841167, 0.1002917, 0.1407292, 0.2296917, 0.3914417, 0.7149417", \
            "0.073729, 0.075685, 0.080249, 0.088399, 0.104699, 0.145449, 0.235099, 0.398099, 0.724099", \
            "0.0814882, 0.0834742, 0.0881082, 0.0963832, 0.1129332, 0.1543082, 0.2453332, 0.4108332, 0.7418332", \
            "0.0946443, 0.0966843, 0.1014443, 0.1099443, 0.1269443, 0.1694443, 0.2629443, 0.4329443, 0.7729443", \
            "0.1197188, 0.1218668, 0.1268788, 0.1358288, 0.1537288, 0.1984788, 0.2969288, 0.4759288, 0.8339288", \
            "0.1626832, 0.1650232, 0.1704832, 0.1802332, 0.1997332, 0.2484832, 0.3557332, 0.5507332, 0.9407332", \
            "0.2410535, 0.2437535, 0.2500535, 0.2613035, 0.2838035, 0.3400535, 0.4638035, 0.6888035, 1.1388035", \
            "0.3944728, 0.3978928, 0.4058728, 0.4201228, 0.4486228, 0.5198728, 0.6766228, 0.9616228, 1.5316228" \
          );
        }
        cell_fall (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.0818384, 0.0837704, 0.0882784, 0.0963284, 0.1124284, 0.1526784, 0.2412284, 0.4022284, 0.7242284", \
            "0.0845592, 0.0865002, 0.0910292, 0.0991167, 0.1152917, 0.1557292, 0.2446917, 0.4064417, 0.7299417", \
            "0.088729, 0.090685, 0.095249, 0.103399, 0.119699, 0.160449, 0.250099, 0.413099, 0.739099", \
            "0.0964882, 0.0984742, 0.1031082, 0.1113832, 0.1279332, 0.1693082, 0.2603332, 0.4258332, 0.7568332", \
            "0.1096443, 0.1116843, 0.1164443, 0.1249443, 0.1419443, 0.1844443, 0.2779443, 0.4479443, 0.7879443", \
            "0.1347188, 0.1368668, 0.1418788, 0.1508288, 0.1687288, 0.2134788, 0.3119288, 0.4909288, 0.8489288", \
            "0.1776832, 0.1800232, 0.1854832, 0.1952332, 0.2147332, 0.2634832, 0.3707332, 0.5657332, 0.9557332", \
            "0.2560535, 0.2587535, 0.2650535, 0.2763035, 0.2988035, 0.3550535, 0.4788035, 0.7038035, 1.1538035", \
            "0.4094728, 0.4128928, 0.4208728, 0.4351228, 0.4636228, 0.5348728, 0.6916228, 0.9766228, 1.5466228" \
          );
        }
        rise_transition (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.031, 0.037, 0.051, 0.076, 0.126, 0.251, 0.526, 1.026, 2.026", \
            "0.0355, 0.0415, 0.0555, 0.0805, 0.1305, 0.2555, 0.5305, 1.0305, 2.0305", \
            "0.043, 0.049, 0.063, 0.088, 0.138, 0.263, 0.538, 1.038, 2.038", \
            "0.058, 0.064, 0.078, 0.103, 0.153, 0.278, 0.553, 1.053, 2.053", \
            "0.085, 0.091, 0.105, 0.13, 0.18, 0.305, 0.58, 1.08, 2.08", \
            "0.139, 0.145, 0.159, 0.184, 0.234, 0.359, 0.634, 1.134, 2.134", \
            "0.235, 0.241, 0.255, 0.28, 0.33, 0.455, 0.73, 1.23, 2.23", \
            "0.415, 0.421, 0.435, 0.46, 0.51, 0.635, 0.91, 1.41, 2.41", \
            "0.775, 0.781, 0.795, 0.82, 0.87, 0.995, 1.27, 1.77, 2.77" \
          );
        }
        fall_transition (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.029, 0.035, 0.049, 0.074, 0.124, 0.249, 0.524, 1.024, 2.024", \
            "0.0335, 0.0395, 0.0535, 0.0785, 0.1285, 0.2535, 0.5285, 1.0285, 2.0285", \
            "0.041, 0.047, 0.061, 0.086, 0.136, 0.261, 0.536, 1.036, 2.036", \
            "0.056, 0.062, 0.076, 0.101, 0.151, 0.276, 0.551, 1.051, 2.051", \
            "0.083, 0.089, 0.103, 0.128, 0.178, 0.303, 0.578, 1.078, 2.078", \
            "0.137, 0.143, 0.157, 0.182, 0.232, 0.357, 0.632, 1.132, 2.132", \
            "0.233, 0.239, 0.253, 0.278, 0.328, 0.453, 0.728, 1.228, 2.228", \
            "0.413, 0.419, 0.433, 0.458, 0.508, 0.633, 0.908, 1.408, 2.408", \
            "0.773, 0.779, 0.793, 0.818, 0.868, 0.993, 1.268, 1.768, 2.768" \
          );
        }
        ocv_sigma_cell_rise (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0031735, 0.0034311, 0.0043971, 0.0095491, 0.0288691", \
            "0.0034492, 0.00371, 0.004688, 0.009904, 0.029464", \
            "0.0042858, 0.0045578, 0.0055778, 0.0110178, 0.0314178", \
            "0.0070073, 0.0073193, 0.0084893, 0.0147293, 0.0381293", \
            "0.0162789, 0.0167349, 0.0184449, 0.0275649, 0.0617649" \
          );
        }
        ocv_sigma_cell_rise (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0031735, 0.0034311, 0.0043971, 0.0095491, 0.0288691", \
            "0.0034492, 0.00371, 0.004688, 0.009904, 0.029464", \
            "0.0042858, 0.0045578, 0.0055778, 0.0110178, 0.0314178", \
            "0.0070073, 0.0073193, 0.0084893, 0.0147293, 0.0381293", \
            "0.0162789, 0.0167349, 0.0184449, 0.0275649, 0.0617649" \
          );
        }
        ocv_sigma_cell_fall (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0037735, 0.0040311, 0.0049971, 0.0101491, 0.0294691", \
            "0.0040492, 0.00431, 0.005288, 0.010504, 0.030064", \
            "0.0048858, 0.0051578, 0.0061778, 0.0116178, 0.0320178", \
            "0.0076073, 0.0079193, 0.0090893, 0.0153293, 0.0387293", \
            "0.0168789, 0.0173349, 0.0190449, 0.0281649, 0.0623649" \
          );
        }
        ocv_sigma_cell_fall (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0037735, 0.0040311, 0.0049971, 0.0101491, 0.0294691", \
            "0.0040492, 0.00431, 0.005288, 0.010504, 0.030064", \
            "0.0048858, 0.0051578, 0.0061778, 0.0116178, 0.0320178", \
            "0.0076073, 0.0079193, 0.0090893, 0.0153293, 0.0387293", \
            "0.0168789, 0.0173349, 0.0190449, 0.0281649, 0.0623649" \
          );
        }
        ocv_sigma_rise_transition (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00155, 0.00255, 0.0063, 0.0263, 0.1013", \
            "0.00215, 0.00315, 0.0069, 0.0269, 0.1019", \
            "0.00425, 0.00525, 0.009, 0.029, 0.104", \
            "0.01175, 0.01275, 0.0165, 0.0365, 0.1115", \
            "0.03875, 0.03975, 0.0435, 0.0635, 0.1385" \
          );
        }
        ocv_sigma_rise_transition (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00155, 0.00255, 0.0063, 0.0263, 0.1013", \
            "0.00215, 0.00315, 0.0069, 0.0269, 0.1019", \
            "0.00425, 0.00525, 0.009, 0.029, 0.104", \
            "0.01175, 0.01275, 0.0165, 0.0365, 0.1115", \
            "0.03875, 0.03975, 0.0435, 0.0635, 0.1385" \
          );
        }
        ocv_sigma_fall_transition (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00145, 0.00245, 0.0062, 0.0262, 0.1012", \
            "0.00205, 0.00305, 0.0068, 0.0268, 0.1018", \
            "0.00415, 0.00515, 0.0089, 0.0289, 0.1039", \
            "0.01165, 0.01265, 0.0164, 0.0364, 0.1114", \
            "0.03865, 0.03965, 0.0434, 0.0634, 0.1384" \
          );
        }
        ocv_sigma_fall_transition (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00145, 0.00245, 0.0062, 0.0262, 0.1012", \
            "0.00205, 0.00305, 0.0068, 0.0268, 0.1018", \
            "0.00415, 0.00515, 0.0089, 0.0289, 0.1039", \
            "0.01165, 0.01265, 0.0164, 0.0364, 0.1114", \
            "0.03865, 0.03965, 0.0434, 0.0634, 0.1384" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.0418384, 0.0437704, 0.0482784, 0.0563284, 0.0724284, 0.1126784, 0.2012284, 0.3622284, 0.6842284", \
            "0.0445592, 0.0465002, 0.0510292, 0.0591167, 0.0752917, 0.1157292, 0.2046917, 0.3664417, 0.6899417", \
            "0.048729, 0.050685, 0.055249, 0.063399, 0.079699, 0.120449, 0.210099, 0.373099, 0.699099", \
            "0.0564882, 0.0584742, 0.0631082, 0.0713832, 0.0879332, 0.1293082, 0.2203332, 0.3858332, 0.7168332", \
            "0.0696443, 0.0716843, 0.0764443, 0.0849443, 0.1019443, 0.1444443, 0.2379443, 0.4079443, 0.7479443", \
            "0.0947188, 0.0968668, 0.1018788, 0.1108288, 0.1287288, 0.1734788, 0.2719288, 0.4509288, 0.8089288", \
            "0.1376832, 0.1400232, 0.1454832, 0.1552332, 0.1747332, 0.2234832, 0.3307332, 0.5257332, 0.9157332", \
            "0.2160535, 0.2187535, 0.2250535, 0.2363035, 0.2588035, 0.3150535, 0.4388035, 0.6638035, 1.1138035", \
            "0.3694728, 0.3728928, 0.3808728, 0.3951228, 0.4236228, 0.4948728, 0.6516228, 0.9366228, 1.5066228" \
          );
        }
        cell_fall (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.0568384, 0.0587704, 0.0632784, 0.0713284, 0.0874284, 0.1276784, 0.2162284, 0.3772284, 0.6992284", \
            "0.0595592, 0.0615002, 0.0660292, 0.0741167, 0.0902917, 0.1307292, 0.2196917, 0.3814417, 0.7049417", \
            "0.063729, 0.065685, 0.070249, 0.078399, 0.094699, 0.135449, 0.225099, 0.388099, 0.714099", \
            "0.0714882, 0.0734742, 0.0781082, 0.0863832, 0.1029332, 0.1443082, 0.2353332, 0.4008332, 0.7318332", \
            "0.0846443, 0.0866843, 0.0914443, 0.0999443, 0.1169443, 0.1594443, 0.2529443, 0.4229443, 0.7629443", \
            "0.1097188, 0.1118668, 0.1168788, 0.1258288, 0.1437288, 0.1884788, 0.2869288, 0.4659288, 0.8239288", \
            "0.1526832, 0.1550232, 0.1604832, 0.1702332, 0.1897332, 0.2384832, 0.3457332, 0.5407332, 0.9307332", \
            "0.2310535, 0.2337535, 0.2400535, 0.2513035, 0.2738035, 0.3300535, 0.4538035, 0.6788035, 1.1288035", \
            "0.3844728, 0.3878928, 0.3958728, 0.4101228, 0.4386228, 0.5098728, 0.6666228, 0.9516228, 1.5216228" \
          );
        }
        rise_transition (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.031, 0.037, 0.051, 0.076, 0.126, 0.251, 0.526, 1.026, 2.026", \
            "0.0355, 0.0415, 0.0555, 0.0805, 0.1305, 0.2555, 0.5305, 1.0305, 2.0305", \
            "0.043, 0.049, 0.063, 0.088, 0.138, 0.263, 0.538, 1.038, 2.038", \
            "0.058, 0.064, 0.078, 0.103, 0.153, 0.278, 0.553, 1.053, 2.053", \
            "0.085, 0.091, 0.105, 0.13, 0.18, 0.305, 0.58, 1.08, 2.08", \
            "0.139, 0.145, 0.159, 0.184, 0.234, 0.359, 0.634, 1.134, 2.134", \
            "0.235, 0.241, 0.255, 0.28, 0.33, 0.455, 0.73, 1.23, 2.23", \
            "0.415, 0.421, 0.435, 0.46, 0.51, 0.635, 0.91, 1.41, 2.41", \
            "0.775, 0.781, 0.795, 0.82, 0.87, 0.995, 1.27, 1.77, 2.77" \
          );
        }
        fall_transition (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.029, 0.035, 0.049, 0.074, 0.124, 0.249, 0.524, 1.024, 2.024", \
            "0.0335, 0.0395, 0.0535, 0.0785, 0.1285, 0.2535, 0.5285, 1.0285, 2.0285", \
            "0.041, 0.047, 0.061, 0.086, 0.136, 0.261, 0.536, 1.036, 2.036", \
            "0.056, 0.062, 0.076, 0.101, 0.151, 0.276, 0.551, 1.051, 2.051", \
            "0.083, 0.089, 0.103, 0.128, 0.178, 0.303, 0.578, 1.078, 2.078", \
            "0.137, 0.143, 0.157, 0.182, 0.232, 0.357, 0.632, 1.132, 2.132", \
            "0.233, 0.239, 0.253, 0.278, 0.328, 0.453, 0.728, 1.228, 2.228", \
            "0.413, 0.419, 0.433, 0.458, 0.508, 0.633, 0.908, 1.408, 2.408", \
            "0.773, 0.779, 0.793, 0.818, 0.868, 0.993, 1.268, 1.768, 2.768" \
          );
        }
        ocv_sigma_cell_rise (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0021735, 0.0024311, 0.0033971, 0.0085491, 0.0278691", \
            "0.0024492, 0.00271, 0.003688, 0.008904, 0.028464", \
            "0.0032858, 0.0035578, 0.0045778, 0.0100178, 0.0304178", \
            "0.0060073, 0.0063193, 0.0074893, 0.0137293, 0.0371293", \
            "0.0152789, 0.0157349, 0.0174449, 0.0265649, 0.0607649" \
          );
        }
        ocv_sigma_cell_rise (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0021735, 0.0024311, 0.0033971, 0.0085491, 0.0278691", \
            "0.0024492, 0.00271, 0.003688, 0.008904, 0.028464", \
            "0.0032858, 0.0035578, 0.0045778, 0.0100178, 0.0304178", \
            "0.0060073, 0.0063193, 0.0074893, 0.0137293, 0.0371293", \
            "0.0152789, 0.0157349, 0.0174449, 0.0265649, 0.0607649" \
          );
        }
        ocv_sigma_cell_fall (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0027735, 0.0030311, 0.0039971, 0.0091491, 0.0284691", \
            "0.0030492, 0.00331, 0.004288, 0.009504, 0.029064", \
            "0.0038858, 0.0041578, 0.0051778, 0.0106178, 0.0310178", \
            "0.0066073, 0.0069193, 0.0080893, 0.0143293, 0.0377293", \
            "0.0158789, 0.0163349, 0.0180449, 0.0271649, 0.0613649" \
          );
        }
        ocv_sigma_cell_fall (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0027735, 0.0030311, 0.0039971, 0.0091491, 0.0284691", \
            "0.0030492, 0.00331, 0.004288, 0.009504, 0.029064", \
            "0.0038858, 0.0041578, 0.0051778, 0.0106178, 0.0310178", \
            "0.0066073, 0.0069193, 0.0080893, 0.0143293, 0.0377293", \
            "0.0158789, 0.0163349, 0.0180449, 0.0271649, 0.0613649" \
          );
        }
        ocv_sigma_rise_transition (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00155, 0.00255, 0.0063, 0.0263, 0.1013", \
            "0.00215, 0.00315, 0.0069, 0.0269, 0.1019", \
            "0.00425, 0.00525, 0.009, 0.029, 0.104", \
            "0.01175, 0.01275, 0.0165, 0.0365, 0.1115", \
            "0.03875, 0.03975, 0.0435, 0.0635, 0.1385" \
          );
        }
        ocv_sigma_rise_transition (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00155, 0.00255, 0.0063, 0.0263, 0.1013", \
            "0.00215, 0.00315, 0.0069, 0.0269, 0.1019", \
            "0.00425, 0.00525, 0.009, 0.029, 0.104", \
            "0.01175, 0.01275, 0.0165, 0.0365, 0.1115", \
            "0.03875, 0.03975, 0.0435, 0.0635, 0.1385" \
          );
        }
        ocv_sigma_fall_transition (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00145, 0.00245, 0.0062, 0.0262, 0.1012", \
            "0.00205, 0.00305, 0.0068, 0.0268, 0.1018", \
            "0.00415, 0.00515, 0.0089, 0.0289, 0.1039", \
            "0.01165, 0.01265, 0.0164, 0.0364, 0.1114", \
            "0.03865, 0.03965, 0.0434, 0.0634, 0.1384" \
          );
        }
        ocv_sigma_fall_transition (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00145, 0.00245, 0.0062, 0.0262, 0.1012", \
            "0.00205, 0.00305, 0.0068, 0.0268, 0.1018", \
            "0.00415, 0.00515, 0.0089, 0.0289, 0.1039", \
            "0.01165, 0.01265, 0.0164, 0.0364, 0.1114", \
            "0.03865, 0.03965, 0.0434, 0.0634, 0.1384" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.0718384, 0.0737704, 0.0782784, 0.0863284, 0.1024284, 0.1426784, 0.2312284, 0.3922284, 0.7142284", \
            "0.0745592, 0.0765002, 0.0810292, 0.0891167, 0.1052917, 0.1457292, 0.2346917, 0.3964417, 0.7199417", \
            "0.078729, 0.080685, 0.085249, 0.093399, 0.109699, 0.150449, 0.240099, 0.403099, 0.729099", \
            "0.0864882, 0.0884742, 0.0931082, 0.1013832, 0.1179332, 0.1593082, 0.2503332, 0.4158332, 0.7468332", \
            "0.0996443, 0.1016843, 0.1064443, 0.1149443, 0.1319443, 0.1744443, 0.2679443, 0.4379443, 0.7779443", \
            "0.1247188, 0.1268668, 0.1318788, 0.1408288, 0.1587288, 0.2034788, 0.3019288, 0.4809288, 0.8389288", \
            "0.1676832, 0.1700232, 0.1754832, 0.1852332, 0.2047332, 0.2534832, 0.3607332, 0.5557332, 0.9457332", \
            "0.2460535, 0.2487535, 0.2550535, 0.2663035, 0.2888035, 0.3450535, 0.4688035, 0.6938035, 1.1438035", \
            "0.3994728, 0.4028928, 0.4108728, 0.4251228, 0.4536228, 0.5248728, 0.6816228, 0.9666228, 1.5366228" \
          );
        }
        cell_fall (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.0868384, 0.0887704, 0.0932784, 0.1013284, 0.1174284, 0.1576784, 0.2462284, 0.4072284, 0.7292284", \
            "0.0895592, 0.0915002, 0.0960292, 0.1041167, 0.1202917, 0.1607292, 0.2496917, 0.4114417, 0.7349417", \
            "0.093729, 0.095685, 0.100249, 0.108399, 0.124699, 0.165449, 0.255099, 0.418099, 0.744099", \
            "0.1014882, 0.1034742, 0.1081082, 0.1163832, 0.1329332, 0.1743082, 0.2653332, 0.4308332, 0.7618332", \
            "0.1146443, 0.1166843, 0.1214443, 0.1299443, 0.1469443, 0.1894443, 0.2829443, 0.4529443, 0.7929443", \
            "0.1397188, 0.1418668, 0.1468788, 0.1558288, 0.1737288, 0.2184788, 0.3169288, 0.4959288, 0.8539288", \
            "0.1826832, 0.1850232, 0.1904832, 0.2002332, 0.2197332, 0.2684832, 0.3757332, 0.5707332, 0.9607332", \
            "0.2610535, 0.2637535, 0.2700535, 0.2813035, 0.3038035, 0.3600535, 0.4838035, 0.7088035, 1.1588035", \
            "0.4144728, 0.4178928, 0.4258728, 0.4401228, 0.4686228, 0.5398728, 0.6966228, 0.9816228, 1.5516228" \
          );
        }
        rise_transition (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.031, 0.037, 0.051, 0.076, 0.126, 0.251, 0.526, 1.026, 2.026", \
            "0.0355, 0.0415, 0.0555, 0.0805, 0.1305, 0.2555, 0.5305, 1.0305, 2.0305", \
            "0.043, 0.049, 0.063, 0.088, 0.138, 0.263, 0.538, 1.038, 2.038", \
            "0.058, 0.064, 0.078, 0.103, 0.153, 0.278, 0.553, 1.053, 2.053", \
            "0.085, 0.091, 0.105, 0.13, 0.18, 0.305, 0.58, 1.08, 2.08", \
            "0.139, 0.145, 0.159, 0.184, 0.234, 0.359, 0.634, 1.134, 2.134", \
            "0.235, 0.241, 0.255, 0.28, 0.33, 0.455, 0.73, 1.23, 2.23", \
            "0.415, 0.421, 0.435, 0.46, 0.51, 0.635, 0.91, 1.41, 2.41", \
            "0.775, 0.781, 0.795, 0.82, 0.87, 0.995, 1.27, 1.77, 2.77" \
          );
        }
        fall_transition (vaspread_delay_9x9) {
          index_1 ("0.02, 0.035, 0.06, 0.11, 0.2, 0.38, 0.7, 1.3, 2.5");
          index_2 ("0.001, 0.0022, 0.005, 0.01, 0.02, 0.045, 0.1, 0.2, 0.4");
          values ( \
            "0.029, 0.035, 0.049, 0.074, 0.124, 0.249, 0.524, 1.024, 2.024", \
            "0.0335, 0.0395, 0.0535, 0.0785, 0.1285, 0.2535, 0.5285, 1.0285, 2.0285", \
            "0.041, 0.047, 0.061, 0.086, 0.136, 0.261, 0.536, 1.036, 2.036", \
            "0.056, 0.062, 0.076, 0.101, 0.151, 0.276, 0.551, 1.051, 2.051", \
            "0.083, 0.089, 0.103, 0.128, 0.178, 0.303, 0.578, 1.078, 2.078", \
            "0.137, 0.143, 0.157, 0.182, 0.232, 0.357, 0.632, 1.132, 2.132", \
            "0.233, 0.239, 0.253, 0.278, 0.328, 0.453, 0.728, 1.228, 2.228", \
            "0.413, 0.419, 0.433, 0.458, 0.508, 0.633, 0.908, 1.408, 2.408", \
            "0.773, 0.779, 0.793, 0.818, 0.868, 0.993, 1.268, 1.768, 2.768" \
          );
        }
        ocv_sigma_cell_rise (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0033735, 0.0036311, 0.0045971, 0.0097491, 0.0290691", \
            "0.0036492, 0.00391, 0.004888, 0.010104, 0.029664", \
            "0.0044858, 0.0047578, 0.0057778, 0.0112178, 0.0316178", \
            "0.0072073, 0.0075193, 0.0086893, 0.0149293, 0.0383293", \
            "0.0164789, 0.0169349, 0.0186449, 0.0277649, 0.0619649" \
          );
        }
        ocv_sigma_cell_rise (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0033735, 0.0036311, 0.0045971, 0.0097491, 0.0290691", \
            "0.0036492, 0.00391, 0.004888, 0.010104, 0.029664", \
            "0.0044858, 0.0047578, 0.0057778, 0.0112178, 0.0316178", \
            "0.0072073, 0.0075193, 0.0086893, 0.0149293, 0.0383293", \
            "0.0164789, 0.0169349, 0.0186449, 0.0277649, 0.0619649" \
          );
        }
        ocv_sigma_cell_fall (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0039735, 0.0042311, 0.0051971, 0.0103491, 0.0296691", \
            "0.0042492, 0.00451, 0.005488, 0.010704, 0.030264", \
            "0.0050858, 0.0053578, 0.0063778, 0.0118178, 0.0322178", \
            "0.0078073, 0.0081193, 0.0092893, 0.0155293, 0.0389293", \
            "0.0170789, 0.0175349, 0.0192449, 0.0283649, 0.0625649" \
          );
        }
        ocv_sigma_cell_fall (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.0039735, 0.0042311, 0.0051971, 0.0103491, 0.0296691", \
            "0.0042492, 0.00451, 0.005488, 0.010704, 0.030264", \
            "0.0050858, 0.0053578, 0.0063778, 0.0118178, 0.0322178", \
            "0.0078073, 0.0081193, 0.0092893, 0.0155293, 0.0389293", \
            "0.0170789, 0.0175349, 0.0192449, 0.0283649, 0.0625649" \
          );
        }
        ocv_sigma_rise_transition (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00155, 0.00255, 0.0063, 0.0263, 0.1013", \
            "0.00215, 0.00315, 0.0069, 0.0269, 0.1019", \
            "0.00425, 0.00525, 0.009, 0.029, 0.104", \
            "0.01175, 0.01275, 0.0165, 0.0365, 0.1115", \
            "0.03875, 0.03975, 0.0435, 0.0635, 0.1385" \
          );
        }
        ocv_sigma_rise_transition (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00155, 0.00255, 0.0063, 0.0263, 0.1013", \
            "0.00215, 0.00315, 0.0069, 0.0269, 0.1019", \
            "0.00425, 0.00525, 0.009, 0.029, 0.104", \
            "0.01175, 0.01275, 0.0165, 0.0365, 0.1115", \
            "0.03875, 0.03975, 0.0435, 0.0635, 0.1385" \
          );
        }
        ocv_sigma_fall_transition (vaspread_sigma_5x5) {
          sigma_type : early;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00145, 0.00245, 0.0062, 0.0262, 0.1012", \
            "0.00205, 0.00305, 0.0068, 0.0268, 0.1018", \
            "0.00415, 0.00515, 0.0089, 0.0289, 0.1039", \
            "0.01165, 0.01265, 0.0164, 0.0364, 0.1114", \
            "0.03865, 0.03965, 0.0434, 0.0634, 0.1384" \
          );
        }
        ocv_sigma_fall_transition (vaspread_sigma_5x5) {
          sigma_type : late;
          index_1 ("0.02, 0.06, 0.2, 0.7, 2.5");
          index_2 ("0.001, 0.005, 0.02, 0.1, 0.4");
          values ( \
            "0.00145, 0.00245, 0.0062, 0.0262, 0.1012", \
            "0.00205, 0.00305, 0.0068, 0.0268, 0.1018", \
            "0.00415, 0.00515, 0.0089, 0.0289, 0.1039", \
            "0.01165, 0.01265, 0.0164, 0.0364, 0.1114", \
            "0.03865, 0.03965, 0.0434, 0.0634, 0.1384" \
          );
        }
      }
    }
  }
}
