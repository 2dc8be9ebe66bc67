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
            "0.45573, 0.50023, 0.5551, 0.63394, 0.76631, 0.98924, 1.3615, 1.9825", \
            "0.49686, 0.54134, 0.59625, 0.67507, 0.80744, 1.0304, 1.4026, 2.0236", \
            "0.5382, 0.58263, 0.63752, 0.71632, 0.84869, 1.0716, 1.4438, 2.065", \
            "0.61476, 0.65923, 0.71416, 0.79294, 0.92533, 1.1482, 1.5205, 2.1414", \
            "0.73939, 0.78401, 0.83886, 0.91762, 1.05, 1.2729, 1.6452, 2.2661", \
            "0.93113, 0.97583, 1.0305, 1.1092, 1.2416, 1.4644, 1.8367, 2.4576", \
            "1.2169, 1.2616, 1.3159, 1.3943, 1.5264, 1.7491, 2.1214, 2.7423" \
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
            "0.3963, 0.44362, 0.494, 0.56254, 0.67609, 0.86648, 1.184, 1.7133", \
            "0.43702, 0.48441, 0.53477, 0.60331, 0.71688, 0.90725, 1.2247, 1.754", \
            "0.47797, 0.52544, 0.5758, 0.64439, 0.75793, 0.94832, 1.2658, 1.7951", \
            "0.55493, 0.60232, 0.65268, 0.72127, 0.83483, 1.0252, 1.3427, 1.872", \
            "0.67798, 0.72533, 0.77571, 0.84428, 0.95782, 1.1482, 1.4657, 1.995", \
            "0.86278, 0.91022, 0.9606, 1.0292, 1.1428, 1.3331, 1.6506, 2.1799", \
            "1.1224, 1.1698, 1.2202, 1.2888, 1.4023, 1.5927, 1.9102, 2.4395" \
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
            "0.61727, 0.69477, 0.76239, 0.87535, 1.0653, 1.3825, 1.9117", \
            "0.65582, 0.73337, 0.80099, 0.91395, 1.1039, 1.4212, 1.9503", \
            "0.69558, 0.77314, 0.84074, 0.9537, 1.1437, 1.4609, 1.99", \
            "0.77199, 0.84967, 0.91825, 1.0318, 1.2223, 1.5398, 2.0691", \
            "0.89719, 0.97464, 1.0432, 1.1568, 1.3472, 1.6647, 2.194", \
            "1.1088, 1.2047, 1.2733, 1.3868, 1.5772, 1.8947, 2.424", \
            "1.495, 1.5907, 1.6592, 1.7727, 1.9631, 2.2806, 2.8098" \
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
            "0.26232, 0.32215, 0.36325, 0.43298, 0.51781, 0.6529, 0.87724, 1.2504, 1.8719", \
            "0.30293, 0.36282, 0.40352, 0.47323, 0.55804, 0.69315, 0.91751, 1.2907, 1.9122", \
            "0.34389, 0.40374, 0.44448, 0.51417, 0.59898, 0.73409, 0.95845, 1.3316, 1.9532", \
            "0.42073, 0.48063, 0.52179, 0.59147, 0.67627, 0.81138, 1.0358, 1.4089, 2.0303", \
            "0.54372, 0.6036, 0.64462, 0.71433, 0.79912, 0.93421, 1.1586, 1.5317, 2.1534", \
            "0.72778, 0.78787, 0.82887, 0.89858, 0.98339, 1.1185, 1.3429, 1.7161, 2.3375", \
            "0.98813, 1.048, 1.0889, 1.1584, 1.2432, 1.3783, 1.6027, 1.9759, 2.5974" \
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
            "0.29702, 0.36885, 0.41824, 0.49541, 0.57877, 0.701, 0.89529, 1.2142, 1.7441", \
            "0.33809, 0.4099, 0.45969, 0.5369, 0.62028, 0.74253, 0.9368, 1.2557, 1.7856", \
            "0.37934, 0.45112, 0.50041, 0.57762, 0.66104, 0.78329, 0.9776, 1.2965, 1.8264", \
            "0.45588, 0.52769, 0.57712, 0.65437, 0.73783, 0.86012, 1.0544, 1.3734, 1.9033", \
            "0.58054, 0.65244, 0.70185, 0.77914, 0.86266, 0.98503, 1.1794, 1.4984, 2.0283", \
            "0.77251, 0.84401, 0.89348, 0.97089, 1.0545, 1.1769, 1.3714, 1.6903, 2.2204", \
            "1.0575, 1.1294, 1.18, 1.2583, 1.3423, 1.465, 1.6595, 1.9786, 2.5085" \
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
            "0.43681, 0.51806, 0.5673, 0.64591, 0.73619, 0.87441, 1.1, 1.4737, 2.0956", \
            "0.47548, 0.55663, 0.60572, 0.68433, 0.77461, 0.91284, 1.1384, 1.5121, 2.1339", \
            "0.51522, 0.59641, 0.6458, 0.72439, 0.81468, 0.95291, 1.1785, 1.5522, 2.174", \
            "0.59141, 0.67264, 0.71223, 0.78702, 0.87731, 1.0155, 1.2411, 1.6148, 2.2366", \
            "0.71853, 0.79771, 0.83695, 0.90494, 0.98917, 1.1242, 1.3486, 1.7219, 2.3435", \
            "0.97862, 1.0365, 1.077, 1.145, 1.2293, 1.3643, 1.5887, 1.9618, 2.5834", \
            "1.3617, 1.4205, 1.4591, 1.5274, 1.6116, 1.7466, 1.9711, 2.3442, 2.9657" \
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
