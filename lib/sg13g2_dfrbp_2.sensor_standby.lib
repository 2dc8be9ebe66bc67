library (soleak_sg13g2_stdcell_sensor_standby) {
  comment : "Written by soleak: corner sensor_standby: process tt, 0.9 V, 25 C. Structure and header from the kit's sg13g2_stdcell typ_1p20V_25C Liberty; tables and capacitance from soleak's ngspice runs.";
  date : "$Date: Tue Nov  4 21:19:14 2025 $";
  revision : "$Revision: 0.1.4 $";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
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
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.45579, 0.5003, 0.55517, 0.63399, 0.7664, 0.98931, 1.3616, 1.9825", \
            "0.49686, 0.54135, 0.59618, 0.675, 0.80741, 1.0303, 1.4026, 2.0236", \
            "0.5382, 0.58263, 0.63756, 0.71632, 0.84871, 1.0716, 1.4439, 2.0649", \
            "0.61477, 0.65924, 0.71417, 0.79295, 0.92532, 1.1482, 1.5205, 2.1415", \
            "0.7394, 0.78401, 0.83888, 0.91764, 1.05, 1.2728, 1.6452, 2.2661", \
            "0.93116, 0.97579, 1.0306, 1.1092, 1.2415, 1.4644, 1.8367, 2.4577", \
            "1.2169, 1.2616, 1.3158, 1.3942, 1.5263, 1.749, 2.1213, 2.7422" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.038443, 0.11068, 0.18972, 0.30134, 0.48845, 0.80221, 1.3253, 2.1981", \
            "0.038717, 0.11069, 0.18967, 0.30131, 0.48842, 0.80218, 1.3253, 2.1981", \
            "0.038494, 0.11122, 0.19016, 0.3018, 0.48891, 0.80267, 1.3258, 2.1986", \
            "0.038548, 0.11124, 0.19018, 0.30234, 0.48898, 0.80287, 1.3264, 2.1987", \
            "0.038668, 0.11111, 0.18996, 0.30194, 0.48885, 0.80237, 1.3259, 2.198", \
            "0.03891, 0.11109, 0.18996, 0.30153, 0.48867, 0.80246, 1.3256, 2.1985", \
            "0.038971, 0.11101, 0.18954, 0.30117, 0.48808, 0.80168, 1.325, 2.1973" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.39641, 0.44374, 0.4941, 0.56266, 0.67621, 0.8666, 1.1841, 1.7134", \
            "0.437, 0.48441, 0.53479, 0.60336, 0.7169, 0.90729, 1.2248, 1.754", \
            "0.47803, 0.5255, 0.57586, 0.64442, 0.75799, 0.94836, 1.2659, 1.7951", \
            "0.55496, 0.60232, 0.6527, 0.72129, 0.83485, 1.0252, 1.3427, 1.872", \
            "0.67795, 0.7253, 0.77566, 0.84425, 0.95781, 1.1482, 1.4657, 1.9949", \
            "0.86278, 0.91022, 0.9606, 1.0292, 1.1427, 1.3331, 1.6506, 2.1798", \
            "1.1224, 1.1698, 1.2202, 1.2887, 1.4023, 1.5927, 1.9102, 2.4395" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.034465, 0.096932, 0.16111, 0.25183, 0.40456, 0.66152, 1.0905, 1.806", \
            "0.03374, 0.097019, 0.1612, 0.25212, 0.40481, 0.66183, 1.0908, 1.8061", \
            "0.034247, 0.096785, 0.16085, 0.25162, 0.40423, 0.66127, 1.0904, 1.8057", \
            "0.034338, 0.097005, 0.16107, 0.25193, 0.40453, 0.66161, 1.0907, 1.8058", \
            "0.0345, 0.096895, 0.16107, 0.25182, 0.40461, 0.66167, 1.0907, 1.8058", \
            "0.03431, 0.096987, 0.16101, 0.25186, 0.40444, 0.66155, 1.0907, 1.8057", \
            "0.034559, 0.096935, 0.16119, 0.25199, 0.40469, 0.66163, 1.0906, 1.8061" \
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
            "0.61721, 0.69472, 0.76234, 0.87528, 1.0653, 1.3825, 1.9116", \
            "0.65574, 0.73328, 0.8009, 0.91384, 1.1038, 1.4211, 1.9501", \
            "0.6956, 0.77317, 0.84077, 0.95373, 1.1437, 1.4609, 1.99", \
            "0.77194, 0.84962, 0.9182, 1.0318, 1.2222, 1.5397, 2.069", \
            "0.89718, 0.97463, 1.0432, 1.1568, 1.3472, 1.6647, 2.194", \
            "1.1088, 1.2047, 1.2732, 1.3868, 1.5772, 1.8947, 2.424", \
            "1.4952, 1.5908, 1.6593, 1.7728, 1.9632, 2.2807, 2.8099" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.040321, 0.16395, 0.25407, 0.40614, 0.66286, 1.0917, 1.8069", \
            "0.040575, 0.16405, 0.25414, 0.40621, 0.66295, 1.0918, 1.807", \
            "0.040427, 0.16416, 0.25411, 0.40615, 0.66289, 1.0918, 1.807", \
            "0.039872, 0.16427, 0.25436, 0.40641, 0.66315, 1.092, 1.8072", \
            "0.039947, 0.16413, 0.25429, 0.40637, 0.66307, 1.0919, 1.807", \
            "0.040002, 0.1641, 0.25391, 0.40604, 0.66264, 1.0916, 1.8068", \
            "0.039933, 0.16418, 0.25404, 0.40607, 0.66279, 1.0917, 1.8069" \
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
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.26226, 0.32212, 0.36311, 0.43283, 0.51764, 0.65275, 0.87709, 1.2503, 1.8718", \
            "0.30295, 0.36284, 0.40416, 0.47387, 0.55868, 0.69379, 0.91815, 1.2913, 1.9128", \
            "0.34386, 0.40374, 0.44486, 0.51455, 0.59938, 0.73445, 0.95879, 1.332, 1.9535", \
            "0.42074, 0.48064, 0.52168, 0.59135, 0.67615, 0.81125, 1.0356, 1.4088, 2.0303", \
            "0.54372, 0.60359, 0.64482, 0.71453, 0.79932, 0.93441, 1.1588, 1.532, 2.1535", \
            "0.72778, 0.78787, 0.82897, 0.89868, 0.98351, 1.1186, 1.343, 1.7162, 2.3377", \
            "0.98813, 1.048, 1.0889, 1.1584, 1.2432, 1.3783, 1.6026, 1.9759, 2.5974" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.047392, 0.095334, 0.13597, 0.21267, 0.31882, 0.50004, 0.81116, 1.3341, 2.2063", \
            "0.047013, 0.095142, 0.13573, 0.21253, 0.31846, 0.49977, 0.81109, 1.3339, 2.2063", \
            "0.047058, 0.095199, 0.1358, 0.21234, 0.31852, 0.49972, 0.81077, 1.3338, 2.2058", \
            "0.046884, 0.095349, 0.13585, 0.21251, 0.31866, 0.49986, 0.81091, 1.3339, 2.206", \
            "0.048134, 0.095174, 0.13581, 0.21249, 0.31864, 0.4996, 0.81102, 1.3337, 2.2062", \
            "0.047954, 0.09572, 0.1364, 0.21291, 0.31909, 0.50022, 0.81116, 1.3341, 2.2064", \
            "0.048014, 0.095698, 0.13618, 0.21306, 0.31933, 0.50057, 0.81164, 1.3346, 2.2068" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.29706, 0.36889, 0.41844, 0.49561, 0.57899, 0.70124, 0.89551, 1.2144, 1.7443", \
            "0.33805, 0.40986, 0.45889, 0.53608, 0.61945, 0.74171, 0.936, 1.2549, 1.7848", \
            "0.37934, 0.45112, 0.50025, 0.57746, 0.66087, 0.78315, 0.97744, 1.2964, 1.8262", \
            "0.45588, 0.52771, 0.57706, 0.65433, 0.73777, 0.86008, 1.0544, 1.3733, 1.9033", \
            "0.58059, 0.65245, 0.70162, 0.77891, 0.86241, 0.98478, 1.1792, 1.4981, 2.0281", \
            "0.77234, 0.8441, 0.89325, 0.97064, 1.0542, 1.1767, 1.3711, 1.6901, 2.2201", \
            "1.0576, 1.1295, 1.18, 1.2583, 1.3422, 1.4649, 1.6595, 1.9785, 2.5084" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.061636, 0.1125, 0.15157, 0.21516, 0.29562, 0.43344, 0.67879, 1.1013, 1.8138", \
            "0.061846, 0.11256, 0.15139, 0.21495, 0.29539, 0.43317, 0.67852, 1.101, 1.8135", \
            "0.061555, 0.11246, 0.15162, 0.21524, 0.29564, 0.43338, 0.67875, 1.1012, 1.8137", \
            "0.061598, 0.11277, 0.15173, 0.21506, 0.29566, 0.43342, 0.67849, 1.1008, 1.814", \
            "0.062361, 0.11307, 0.15167, 0.215, 0.29548, 0.43314, 0.67835, 1.1006, 1.8136", \
            "0.062631, 0.11306, 0.1516, 0.21437, 0.29443, 0.43169, 0.67689, 1.0993, 1.8118", \
            "0.065876, 0.11458, 0.15153, 0.21213, 0.29062, 0.42702, 0.67152, 1.0935, 1.806" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_edges : start_edge;
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.43679, 0.51798, 0.5672, 0.64581, 0.73609, 0.87431, 1.0999, 1.4736, 2.0954", \
            "0.47548, 0.5566, 0.60652, 0.68511, 0.77539, 0.91362, 1.1392, 1.5129, 2.1348", \
            "0.51524, 0.59644, 0.64408, 0.72267, 0.81296, 0.95119, 1.1768, 1.5505, 2.1722", \
            "0.59139, 0.67264, 0.71139, 0.78696, 0.87723, 1.0155, 1.2411, 1.6148, 2.2365", \
            "0.71853, 0.79774, 0.83639, 0.90441, 0.98864, 1.1237, 1.3481, 1.7213, 2.3428", \
            "0.97863, 1.0363, 1.0768, 1.1448, 1.2291, 1.3641, 1.5885, 1.9616, 2.5832", \
            "1.3658, 1.4242, 1.4628, 1.5311, 1.6153, 1.7503, 1.9748, 2.348, 2.9694" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.076343, 0.12873, 0.16896, 0.24308, 0.3447, 0.52022, 0.82696, 1.3475, 2.2194", \
            "0.075584, 0.12847, 0.16878, 0.24318, 0.3448, 0.52025, 0.82708, 1.3477, 2.2191", \
            "0.075701, 0.12837, 0.16852, 0.24263, 0.34423, 0.51988, 0.82644, 1.3471, 2.2189", \
            "0.075405, 0.12835, 0.16872, 0.24277, 0.34437, 0.51999, 0.82664, 1.3472, 2.2193", \
            "0.077317, 0.12913, 0.16887, 0.24292, 0.34451, 0.52, 0.8267, 1.3473, 2.2192", \
            "0.077767, 0.12914, 0.16899, 0.24305, 0.34445, 0.51992, 0.82613, 1.3468, 2.219", \
            "0.078862, 0.13024, 0.17034, 0.24401, 0.34523, 0.52057, 0.82689, 1.3474, 2.2189" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0036099;
      rise_capacitance : 0.0036026;
      rise_capacitance_range (0.0035904, 0.0036026);
      fall_capacitance : 0.0036099;
      fall_capacitance_range (0.0036098, 0.0036099);
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0016527;
      rise_capacitance : 0.0016527;
      rise_capacitance_range (0.00093975, 0.0016527);
      fall_capacitance : 0.0016468;
      fall_capacitance_range (0.0010064, 0.0016468);
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0042146;
      rise_capacitance : 0.0042146;
      rise_capacitance_range (0.0036538, 0.0042146);
      fall_capacitance : 0.0040972;
      fall_capacitance_range (0.0035602, 0.0040972);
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
