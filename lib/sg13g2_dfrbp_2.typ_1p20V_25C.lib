library (soleak_sg13g2_stdcell_typ_1p20V_25C) {
  comment : "Written by soleak: corner typ_1p20V_25C: process tt, 1.2 V, 25 C. Structure and header from the kit's sg13g2_stdcell typ_1p20V_25C Liberty; tables and capacitance from soleak's ngspice runs.";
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
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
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
  default_operating_conditions : typ_1p20V_25C;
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
            "0.22013, 0.24516, 0.27433, 0.31623, 0.38662, 0.50512, 0.70303, 1.0331", \
            "0.25317, 0.2782, 0.30735, 0.34925, 0.41964, 0.53814, 0.73605, 1.0662", \
            "0.28005, 0.30509, 0.33429, 0.37616, 0.44654, 0.56504, 0.76295, 1.0931", \
            "0.31988, 0.34492, 0.37412, 0.416, 0.48637, 0.60486, 0.80276, 1.1329", \
            "0.37639, 0.40149, 0.43066, 0.47253, 0.54288, 0.66136, 0.85929, 1.1894", \
            "0.45622, 0.48123, 0.51035, 0.55216, 0.62249, 0.74098, 0.93887, 1.269", \
            "0.56913, 0.59319, 0.62199, 0.66367, 0.73393, 0.85232, 1.0502, 1.3803" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.021123, 0.059824, 0.10327, 0.16462, 0.26747, 0.43993, 0.72746, 1.2072", \
            "0.020894, 0.059846, 0.10326, 0.16462, 0.26747, 0.43993, 0.72747, 1.2072", \
            "0.02098, 0.059868, 0.10326, 0.16462, 0.26747, 0.43993, 0.72747, 1.2072", \
            "0.021149, 0.059689, 0.10308, 0.16473, 0.26732, 0.43985, 0.72759, 1.2071", \
            "0.02123, 0.05982, 0.10316, 0.16471, 0.26745, 0.43978, 0.72756, 1.2069", \
            "0.021355, 0.05993, 0.10328, 0.16461, 0.26747, 0.43995, 0.72748, 1.2073", \
            "0.021816, 0.060217, 0.10338, 0.16474, 0.26748, 0.43985, 0.72749, 1.207" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.18718, 0.21332, 0.23833, 0.27238, 0.32877, 0.42332, 0.58099, 0.84384", \
            "0.22057, 0.24675, 0.27177, 0.30582, 0.36221, 0.45676, 0.61442, 0.87727", \
            "0.2471, 0.27327, 0.29828, 0.33233, 0.38873, 0.48327, 0.64095, 0.90379", \
            "0.2855, 0.31167, 0.33669, 0.37075, 0.42715, 0.5217, 0.67937, 0.94222", \
            "0.33838, 0.36454, 0.38955, 0.42361, 0.48001, 0.57456, 0.73223, 0.99506", \
            "0.40807, 0.43422, 0.45924, 0.49329, 0.54969, 0.64424, 0.80192, 1.0647", \
            "0.49808, 0.52424, 0.54926, 0.58331, 0.63972, 0.73427, 0.89194, 1.1548" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.017591, 0.048418, 0.080379, 0.12556, 0.20162, 0.32959, 0.54321, 0.89956", \
            "0.017652, 0.048406, 0.080369, 0.12565, 0.20169, 0.32969, 0.5433, 0.89955", \
            "0.017748, 0.04846, 0.080364, 0.12557, 0.20157, 0.32958, 0.54327, 0.89953", \
            "0.017506, 0.048447, 0.080351, 0.1256, 0.2016, 0.32963, 0.54331, 0.89946", \
            "0.017607, 0.048425, 0.080385, 0.12558, 0.20167, 0.32969, 0.54336, 0.89946", \
            "0.017745, 0.048462, 0.080348, 0.12559, 0.20158, 0.32962, 0.54333, 0.89944", \
            "0.017686, 0.048362, 0.08036, 0.12558, 0.20163, 0.32959, 0.54321, 0.89956" \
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
            "0.28377, 0.32761, 0.36119, 0.41728, 0.51163, 0.66917, 0.93193", \
            "0.31696, 0.36078, 0.39436, 0.45045, 0.5448, 0.70234, 0.96509", \
            "0.34478, 0.38856, 0.42213, 0.47823, 0.57258, 0.73012, 0.99288", \
            "0.38804, 0.43542, 0.46948, 0.52589, 0.62046, 0.77814, 1.041", \
            "0.47577, 0.52674, 0.56078, 0.61719, 0.71174, 0.86943, 1.1323", \
            "0.6025, 0.65327, 0.68731, 0.74371, 0.83826, 0.99594, 1.2588", \
            "0.7706, 0.82097, 0.85499, 0.91137, 1.0059, 1.1636, 1.4264" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.020961, 0.081347, 0.12623, 0.20196, 0.32981, 0.5434, 0.89956", \
            "0.021232, 0.081372, 0.12624, 0.20197, 0.32983, 0.54342, 0.89956", \
            "0.021089, 0.081384, 0.12618, 0.2019, 0.32976, 0.54334, 0.89953", \
            "0.020802, 0.081343, 0.12621, 0.20193, 0.32979, 0.54337, 0.89954", \
            "0.021187, 0.08137, 0.12627, 0.20201, 0.32985, 0.5434, 0.89956", \
            "0.021343, 0.081441, 0.12617, 0.20193, 0.32972, 0.54337, 0.89955", \
            "0.021299, 0.081438, 0.12619, 0.2019, 0.32975, 0.54337, 0.89952" \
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
            "0.12413, 0.15461, 0.1764, 0.21347, 0.25856, 0.33039, 0.44966, 0.64808, 0.97849", \
            "0.15757, 0.18787, 0.20984, 0.2469, 0.29199, 0.36382, 0.4831, 0.68149, 1.0119", \
            "0.1841, 0.21448, 0.23634, 0.27339, 0.31849, 0.3903, 0.50957, 0.70799, 1.0384", \
            "0.22255, 0.25295, 0.27477, 0.31181, 0.35689, 0.42872, 0.548, 0.74641, 1.0768", \
            "0.27532, 0.30569, 0.32761, 0.36467, 0.40975, 0.48157, 0.60087, 0.79925, 1.1297", \
            "0.34513, 0.37542, 0.39727, 0.43433, 0.47943, 0.55124, 0.67053, 0.86895, 1.1994", \
            "0.43539, 0.46554, 0.48728, 0.52424, 0.56931, 0.64113, 0.7604, 0.95884, 1.2893" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.02367, 0.04864, 0.070983, 0.11315, 0.17151, 0.27114, 0.44219, 0.72971, 1.2092", \
            "0.023685, 0.048643, 0.070959, 0.11318, 0.17142, 0.2711, 0.44226, 0.7297, 1.2093", \
            "0.023977, 0.04873, 0.07105, 0.11313, 0.17151, 0.27113, 0.44214, 0.72968, 1.2091", \
            "0.024166, 0.048716, 0.070981, 0.11313, 0.17149, 0.27111, 0.44212, 0.72963, 1.2091", \
            "0.023608, 0.048692, 0.071033, 0.11319, 0.17155, 0.27104, 0.44225, 0.72961, 1.2093", \
            "0.023975, 0.048763, 0.071128, 0.11319, 0.17157, 0.27115, 0.4421, 0.72961, 1.2092", \
            "0.023766, 0.048559, 0.070814, 0.11308, 0.17151, 0.27115, 0.44217, 0.72969, 1.2092" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.14322, 0.17955, 0.20416, 0.24249, 0.2839, 0.34462, 0.44111, 0.59949, 0.86268", \
            "0.17631, 0.21284, 0.23719, 0.27553, 0.31694, 0.37766, 0.47416, 0.63255, 0.89573", \
            "0.20334, 0.23965, 0.26405, 0.3024, 0.34383, 0.40456, 0.50106, 0.65946, 0.92264", \
            "0.24304, 0.27933, 0.30384, 0.34222, 0.38366, 0.44441, 0.54091, 0.69932, 0.96253", \
            "0.29971, 0.33593, 0.36035, 0.39874, 0.44021, 0.50099, 0.59754, 0.75595, 1.0192", \
            "0.37917, 0.41559, 0.44, 0.47844, 0.51996, 0.58078, 0.67735, 0.83579, 1.099", \
            "0.48814, 0.52682, 0.55188, 0.59079, 0.63248, 0.69342, 0.79005, 0.94851, 1.2117" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.032677, 0.057405, 0.076868, 0.10854, 0.14862, 0.21727, 0.33948, 0.54992, 0.90486", \
            "0.032376, 0.057569, 0.076911, 0.10857, 0.14864, 0.21727, 0.33948, 0.54992, 0.90484", \
            "0.03219, 0.057403, 0.076909, 0.1086, 0.14865, 0.21726, 0.33948, 0.54992, 0.90484", \
            "0.032704, 0.057638, 0.077044, 0.10859, 0.14874, 0.21736, 0.33943, 0.54977, 0.90504", \
            "0.032707, 0.057977, 0.077203, 0.10875, 0.14884, 0.21741, 0.33955, 0.5499, 0.90506", \
            "0.034185, 0.058717, 0.077914, 0.10918, 0.14906, 0.21743, 0.33957, 0.54997, 0.90487", \
            "0.039616, 0.062511, 0.080918, 0.1111, 0.1502, 0.21814, 0.33993, 0.55012, 0.90505" \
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
            "0.20208, 0.24136, 0.26753, 0.30932, 0.35732, 0.4308, 0.55074, 0.74941, 1.08", \
            "0.23534, 0.27416, 0.3007, 0.34248, 0.39048, 0.46397, 0.58391, 0.78259, 1.1132", \
            "0.26303, 0.30315, 0.32848, 0.37026, 0.41826, 0.49175, 0.61168, 0.81035, 1.1409", \
            "0.32257, 0.35276, 0.37336, 0.41354, 0.46153, 0.53502, 0.65496, 0.85364, 1.1842", \
            "0.41367, 0.44409, 0.46464, 0.5008, 0.54558, 0.61736, 0.73667, 0.93512, 1.2655", \
            "0.53975, 0.56968, 0.5912, 0.62739, 0.67218, 0.74395, 0.86326, 1.0616, 1.3921", \
            "0.70647, 0.73839, 0.75893, 0.79521, 0.84, 0.91176, 1.0311, 1.2295, 1.5599" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.036278, 0.064205, 0.086325, 0.12707, 0.18294, 0.27944, 0.44808, 0.73429, 1.2136", \
            "0.036464, 0.064024, 0.086185, 0.12709, 0.18296, 0.27942, 0.44811, 0.73433, 1.2134", \
            "0.036378, 0.064242, 0.086314, 0.12706, 0.18292, 0.27949, 0.44803, 0.73428, 1.2136", \
            "0.036103, 0.064154, 0.086346, 0.12706, 0.18292, 0.27947, 0.44806, 0.73425, 1.2137", \
            "0.036572, 0.064529, 0.086375, 0.12709, 0.18294, 0.27942, 0.44804, 0.73428, 1.2136", \
            "0.036972, 0.064655, 0.086566, 0.12728, 0.18303, 0.2795, 0.44785, 0.73413, 1.2136", \
            "0.037785, 0.064973, 0.087022, 0.12752, 0.18317, 0.27957, 0.44798, 0.73416, 1.2133" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0037531;
      rise_capacitance : 0.0037531;
      rise_capacitance_range (0.0037515, 0.0037531);
      fall_capacitance : 0.0037396;
      fall_capacitance_range (0.0037395, 0.0037396);
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0017158;
      rise_capacitance : 0.0016916;
      rise_capacitance_range (0.00092076, 0.0016916);
      fall_capacitance : 0.0017158;
      fall_capacitance_range (0.0010318, 0.0017158);
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0044802;
      rise_capacitance : 0.0044802;
      rise_capacitance_range (0.0039278, 0.0044802);
      fall_capacitance : 0.0042663;
      fall_capacitance_range (0.0037274, 0.0042663);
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
