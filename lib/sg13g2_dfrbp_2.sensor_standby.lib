library (soleak_sg13g2_stdcell_sensor_standby) {
  comment : "Written by soleak 0.1.0: corner sensor_standby: process tt, 0.9 V, 25 C. Structure and header from the kit's sg13g2_stdcell typ_1p20V_25C Liberty, revision 0.1.4 of Tue Nov  4 21:19:14 2025; tables and capacitance from soleak's ngspice runs. No constraint, internal power or leakage is written yet, so STA checks no setup or hold on these cells.";
  date : "2026-12-20";
  revision : "soleak 0.1.0 from sg13g2_stdcell 0.1.4";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  default_wire_load_area : 0.29;
  default_wire_load_capacitance : 0.0003;
  default_wire_load_mode : "top";
  default_wire_load_resistance : 0.0057;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.9;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 0.9);
  voltage_map (VSS, 0);
  operating_conditions (sensor_standby) {
    process : 1;
    temperature : 25;
    voltage : 0.9;
  }
  wire_load ("Zero") {
    area : 0.01;
    capacitance : 0.0001;
    fanout_length (1, 0.01);
    fanout_length (5, 0.01);
    fanout_length (20, 0.01);
    resistance : 0.0001;
    slope : 1;
  }
  wire_load ("0_1k") {
    area : 0.36;
    capacitance : 0.0001;
    fanout_length (1, 6.43);
    fanout_length (5, 38.56);
    fanout_length (20, 146.8);
    resistance : 0.0035;
    slope : 7.387;
  }
  wire_load ("0_5k") {
    area : 0.36;
    capacitance : 0.0001;
    fanout_length (1, 7.89);
    fanout_length (5, 47.32);
    fanout_length (20, 169.4);
    resistance : 0.0042;
    slope : 10.99;
  }
  wire_load ("1k") {
    area : 0.36;
    capacitance : 0.0002;
    fanout_length (1, 9.93);
    fanout_length (5, 59.59);
    fanout_length (20, 215.6);
    resistance : 0.0053;
    slope : 10.9;
  }
  wire_load ("2k") {
    area : 0.36;
    capacitance : 0.0002;
    fanout_length (1, 11.68);
    fanout_length (5, 70.11);
    fanout_length (20, 239.5);
    resistance : 0.0063;
    slope : 16.87;
  }
  wire_load ("5k") {
    area : 0.36;
    capacitance : 0.0003;
    fanout_length (1, 13.44);
    fanout_length (5, 80.62);
    fanout_length (20, 287.1);
    resistance : 0.0072;
    slope : 14.58;
  }
  wire_load ("10k") {
    area : 0.37;
    capacitance : 0.0003;
    fanout_length (1, 14.9);
    fanout_length (5, 89.39);
    fanout_length (20, 381.6);
    resistance : 0.008;
    slope : 18.94;
  }
  wire_load ("30k") {
    area : 0.37;
    capacitance : 0.0003;
    fanout_length (1, 17.53);
    fanout_length (5, 105.2);
    fanout_length (20, 515.5);
    resistance : 0.0094;
    slope : 24.61;
  }
  wire_load ("50k") {
    area : 0.37;
    capacitance : 0.0005;
    fanout_length (1, 28.33);
    fanout_length (5, 170);
    fanout_length (20, 607.6);
    resistance : 0.0152;
    slope : 31.81;
  }
  wire_load ("100k") {
    area : 0.39;
    capacitance : 0.0009;
    fanout_length (1, 49.37);
    fanout_length (5, 296.2);
    fanout_length (20, 812.1);
    resistance : 0.0265;
    slope : 40.22;
  }
  wire_load ("200k") {
    area : 0.41;
    capacitance : 0.0016;
    fanout_length (1, 84.71);
    fanout_length (5, 508.3);
    fanout_length (20, 1051.7);
    resistance : 0.0456;
    slope : 52.68;
  }
  wire_load ("500k") {
    area : 0.45;
    capacitance : 0.0027;
    fanout_length (1, 141.4);
    fanout_length (5, 848.3);
    fanout_length (20, 1527.1);
    resistance : 0.076;
    slope : 67.44;
  }
  wire_load_selection ("4_metls_routing") {
    wire_load_from_area (0, 635, 0_1k);
    wire_load_from_area (635, 3175, 0_5k);
    wire_load_from_area (3175, 6350, 1k);
    wire_load_from_area (6350, 12701, 2k);
    wire_load_from_area (12701, 31752, 5k);
    wire_load_from_area (31752, 63504, 10k);
    wire_load_from_area (63504, 190512, 30k);
    wire_load_from_area (190512, 317520, 50k);
    wire_load_from_area (317520, 635040, 100k);
    wire_load_from_area (635040, 1.27008e+06, 200k);
    wire_load_from_area (1.27008e+06, 3.1752e+06, 500k);
  }
  default_wire_load : "1k";
  default_operating_conditions : sensor_standby;
  default_wire_load_selection : "4_metls_routing";
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  lu_table_template (TIMING_DELAY_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
    cell_footprint : "dfrbp";
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.6;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.45573, 0.50023, 0.55509, 0.6339, 0.76624, 0.9891, 1.3613, 1.9821", \
            "0.49686, 0.54134, 0.59623, 0.67503, 0.80737, 1.0302, 1.4024, 2.0232", \
            "0.5382, 0.58263, 0.63751, 0.71628, 0.84862, 1.0715, 1.4436, 2.0646", \
            "0.61476, 0.65923, 0.71414, 0.7929, 0.92526, 1.148, 1.5202, 2.141", \
            "0.73939, 0.78401, 0.83885, 0.91759, 1.0499, 1.2728, 1.645, 2.2657", \
            "0.93113, 0.97583, 1.0305, 1.1092, 1.2415, 1.4643, 1.8365, 2.4572", \
            "1.2169, 1.2616, 1.3159, 1.3942, 1.5263, 1.749, 2.1211, 2.7419" \
          );
        }
        rise_transition (TIMING_DELAY_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.038517, 0.11068, 0.18965, 0.30138, 0.48842, 0.80223, 1.3255, 2.1983", \
            "0.038722, 0.11071, 0.18957, 0.30157, 0.48838, 0.80224, 1.3256, 2.1982", \
            "0.038465, 0.11122, 0.19013, 0.30195, 0.48892, 0.80275, 1.3259, 2.1988", \
            "0.038447, 0.11124, 0.19028, 0.30236, 0.48913, 0.80283, 1.3264, 2.1989", \
            "0.038647, 0.1112, 0.19022, 0.302, 0.48887, 0.80241, 1.326, 2.1982", \
            "0.038825, 0.11077, 0.18968, 0.30139, 0.48836, 0.80197, 1.3253, 2.1978", \
            "0.038729, 0.11109, 0.18979, 0.30164, 0.48835, 0.80218, 1.3256, 2.1979" \
          );
        }
        cell_fall (TIMING_DELAY_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.3963, 0.44362, 0.49394, 0.5624, 0.67582, 0.86598, 1.1831, 1.7118", \
            "0.43702, 0.48441, 0.53471, 0.60317, 0.71661, 0.90675, 1.2239, 1.7525", \
            "0.47797, 0.52544, 0.57574, 0.64424, 0.75766, 0.94782, 1.2649, 1.7936", \
            "0.55493, 0.60232, 0.65262, 0.72112, 0.83456, 1.0247, 1.3418, 1.8705", \
            "0.67798, 0.72533, 0.77565, 0.84413, 0.95755, 1.1477, 1.4648, 1.9935", \
            "0.86278, 0.91022, 0.96054, 1.029, 1.1425, 1.3326, 1.6498, 2.1784", \
            "1.1224, 1.1698, 1.2201, 1.2886, 1.4021, 1.5922, 1.9094, 2.438" \
          );
        }
        fall_transition (TIMING_DELAY_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.034468, 0.096958, 0.16107, 0.25182, 0.40457, 0.66153, 1.0905, 1.8059", \
            "0.033863, 0.096967, 0.16118, 0.25206, 0.40472, 0.66172, 1.0907, 1.8061", \
            "0.033828, 0.096794, 0.16094, 0.25186, 0.40455, 0.66157, 1.0905, 1.8058", \
            "0.034437, 0.096869, 0.16097, 0.25198, 0.40461, 0.66169, 1.0908, 1.8057", \
            "0.034469, 0.096891, 0.16104, 0.2519, 0.40455, 0.66161, 1.0907, 1.8057", \
            "0.034315, 0.096986, 0.16103, 0.25197, 0.40459, 0.66167, 1.0907, 1.8058", \
            "0.034559, 0.096936, 0.16106, 0.252, 0.40462, 0.6617, 1.0908, 1.806" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_edges : start_edge;
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.61727, 0.69477, 0.76231, 0.87514, 1.0649, 1.3817, 1.9102", \
            "0.65582, 0.73337, 0.80091, 0.91374, 1.1035, 1.4204, 1.9488", \
            "0.69558, 0.77314, 0.84066, 0.95349, 1.1432, 1.4601, 1.9886", \
            "0.77199, 0.84967, 0.91817, 1.0316, 1.2218, 1.5389, 2.0677", \
            "0.89719, 0.97464, 1.0431, 1.1566, 1.3467, 1.6639, 2.1926", \
            "1.1088, 1.2047, 1.2732, 1.3866, 1.5768, 1.8939, 2.4226", \
            "1.495, 1.5907, 1.6591, 1.7725, 1.9626, 2.2798, 2.8084" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.040315, 0.16395, 0.25395, 0.40599, 0.66273, 1.0916, 1.8069", \
            "0.040581, 0.16405, 0.25388, 0.40601, 0.66263, 1.0915, 1.8069", \
            "0.040414, 0.16416, 0.2543, 0.40637, 0.66309, 1.092, 1.8071", \
            "0.039865, 0.16427, 0.25436, 0.40641, 0.66315, 1.092, 1.8072", \
            "0.039934, 0.16413, 0.25427, 0.40638, 0.66306, 1.0918, 1.807", \
            "0.040024, 0.1641, 0.25391, 0.40604, 0.66264, 1.0916, 1.8068", \
            "0.03995, 0.16418, 0.25404, 0.40607, 0.66279, 1.0917, 1.8069" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      min_capacitance : 0.001;
      max_capacitance : 0.6;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.26232, 0.32215, 0.36323, 0.43293, 0.51772, 0.65275, 0.87699, 1.25, 1.8712", \
            "0.30293, 0.36282, 0.40351, 0.47318, 0.55796, 0.693, 0.91726, 1.2903, 1.9115", \
            "0.34389, 0.40374, 0.44446, 0.51412, 0.5989, 0.73394, 0.9582, 1.3312, 1.9525", \
            "0.42073, 0.48063, 0.52177, 0.59142, 0.67618, 0.81123, 1.0355, 1.4085, 2.0297", \
            "0.54372, 0.6036, 0.64461, 0.71428, 0.79904, 0.93407, 1.1583, 1.5313, 2.1527", \
            "0.72778, 0.78787, 0.82886, 0.89853, 0.98331, 1.1184, 1.3426, 1.7157, 2.3369", \
            "0.98813, 1.048, 1.0889, 1.1584, 1.2431, 1.3782, 1.6024, 1.9755, 2.5968" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.047323, 0.095324, 0.13602, 0.21261, 0.31871, 0.49994, 0.8111, 1.3341, 2.2064", \
            "0.047059, 0.095102, 0.13576, 0.21246, 0.31852, 0.49979, 0.81101, 1.3339, 2.2062", \
            "0.047072, 0.095166, 0.13574, 0.21249, 0.31845, 0.49972, 0.81104, 1.3338, 2.2062", \
            "0.046885, 0.09535, 0.13582, 0.2125, 0.31851, 0.49965, 0.81108, 1.3337, 2.2063", \
            "0.048135, 0.095176, 0.13588, 0.21254, 0.31852, 0.49958, 0.81097, 1.3337, 2.2062", \
            "0.047954, 0.095721, 0.13624, 0.21296, 0.31906, 0.50015, 0.81131, 1.3341, 2.2063", \
            "0.048012, 0.095698, 0.13616, 0.21304, 0.3193, 0.50046, 0.81158, 1.3346, 2.2064" \
          );
        }
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.29702, 0.36885, 0.41814, 0.49517, 0.57836, 0.70035, 0.89427, 1.2126, 1.7414", \
            "0.33809, 0.4099, 0.45959, 0.53666, 0.61987, 0.74189, 0.93578, 1.2541, 1.783", \
            "0.37934, 0.45112, 0.50031, 0.57738, 0.66063, 0.78264, 0.97658, 1.2949, 1.8238", \
            "0.45588, 0.52769, 0.57702, 0.65413, 0.73742, 0.85948, 1.0534, 1.3717, 1.9007", \
            "0.58054, 0.65244, 0.70175, 0.7789, 0.86225, 0.98439, 1.1784, 1.4967, 2.0257", \
            "0.77251, 0.84401, 0.89338, 0.97065, 1.0541, 1.1763, 1.3703, 1.6887, 2.2177", \
            "1.0575, 1.1294, 1.1799, 1.2581, 1.3419, 1.4643, 1.6585, 1.9769, 2.5059" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.061669, 0.1125, 0.15167, 0.21521, 0.29581, 0.43347, 0.67881, 1.1013, 1.8141", \
            "0.061844, 0.11256, 0.15152, 0.21506, 0.29566, 0.43342, 0.67844, 1.1011, 1.8139", \
            "0.061546, 0.11234, 0.15153, 0.21509, 0.29561, 0.43329, 0.67853, 1.1011, 1.8137", \
            "0.061878, 0.11253, 0.15158, 0.21493, 0.29542, 0.43326, 0.67836, 1.1006, 1.8138", \
            "0.062065, 0.11286, 0.15161, 0.21505, 0.29525, 0.43311, 0.67825, 1.1006, 1.8136", \
            "0.063281, 0.11323, 0.15169, 0.21462, 0.29446, 0.43206, 0.67712, 1.0995, 1.8123", \
            "0.065204, 0.11442, 0.15145, 0.21197, 0.29056, 0.42698, 0.67118, 1.093, 1.806" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_edges : start_edge;
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.43681, 0.51806, 0.56728, 0.64585, 0.7361, 0.87425, 1.0997, 1.4732, 2.0949", \
            "0.47548, 0.55663, 0.6057, 0.68427, 0.77452, 0.91269, 1.1381, 1.5117, 2.1332", \
            "0.51522, 0.59641, 0.64578, 0.72433, 0.81458, 0.95275, 1.1782, 1.5518, 2.1733", \
            "0.59141, 0.67264, 0.71222, 0.78697, 0.87721, 1.0154, 1.2409, 1.6144, 2.236", \
            "0.71853, 0.79771, 0.83693, 0.9049, 0.98909, 1.1241, 1.3484, 1.7215, 2.3428", \
            "0.97862, 1.0365, 1.0769, 1.145, 1.2292, 1.3641, 1.5884, 1.9613, 2.5827", \
            "1.3617, 1.4205, 1.4591, 1.5273, 1.6115, 1.7465, 1.9708, 2.3438, 2.965" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.076863, 0.12877, 0.16902, 0.24306, 0.34467, 0.52032, 0.82691, 1.3476, 2.2194", \
            "0.076216, 0.1284, 0.16856, 0.2428, 0.34438, 0.52009, 0.82654, 1.3472, 2.2193", \
            "0.075612, 0.12834, 0.16824, 0.24236, 0.34398, 0.51947, 0.82628, 1.3469, 2.2183", \
            "0.075381, 0.12859, 0.16879, 0.24284, 0.34444, 0.52008, 0.82671, 1.3473, 2.2193", \
            "0.077379, 0.12913, 0.16893, 0.24295, 0.34453, 0.52004, 0.82671, 1.3473, 2.2192", \
            "0.077568, 0.12879, 0.16864, 0.2427, 0.3441, 0.51957, 0.82578, 1.3465, 2.2186", \
            "0.078398, 0.12996, 0.17006, 0.24372, 0.34495, 0.52029, 0.82661, 1.3471, 2.2187" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0036178;
      rise_capacitance : 0.0036178;
      rise_capacitance_range (0.0036178, 0.0036178);
      fall_capacitance : 0.0036178;
      fall_capacitance_range (0.0036178, 0.0036178);
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0016582;
      rise_capacitance : 0.0016582;
      rise_capacitance_range (0.0010078, 0.0016582);
      fall_capacitance : 0.0016582;
      fall_capacitance_range (0.0010134, 0.0016582);
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0041224;
      rise_capacitance : 0.0041223;
      rise_capacitance_range (0.0035799, 0.0041223);
      fall_capacitance : 0.0041224;
      fall_capacitance_range (0.00358, 0.0041224);
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
