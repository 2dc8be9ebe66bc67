library (soleak_sg13g2_stdcell_typ_1p20V_25C) {
  comment : "soleak: corner typ_1p20V_25C: process tt, 1.2 V, 25 C. Structure and header from the kit's sg13g2_stdcell typ_1p20V_25C Liberty; tables and capacitance from soleak's ngspice runs.";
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
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.22102, 0.26055, 0.29266, 0.33586, 0.40712, 0.52599, 0.72443, 1.0549", \
            "0.2541, 0.29363, 0.32575, 0.36894, 0.4402, 0.55908, 0.75752, 1.0879", \
            "0.28096, 0.32047, 0.35258, 0.39577, 0.46704, 0.58593, 0.78436, 1.1147", \
            "0.30253, 0.34205, 0.37413, 0.41735, 0.48852, 0.60764, 0.80579, 1.1364", \
            "0.32089, 0.36044, 0.39255, 0.43574, 0.507, 0.62588, 0.82432, 1.1547", \
            "0.37737, 0.41692, 0.44902, 0.49222, 0.5634, 0.68249, 0.88076, 1.2111", \
            "0.45722, 0.4968, 0.52889, 0.57208, 0.64331, 0.76231, 0.96062, 1.2912", \
            "0.57021, 0.60994, 0.64204, 0.68517, 0.75647, 0.87545, 1.0738, 1.404" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.02071, 0.059309, 0.10313, 0.1651, 0.26739, 0.44135, 0.72901, 1.2082", \
            "0.020719, 0.05932, 0.10312, 0.1651, 0.26733, 0.44137, 0.7289, 1.2081", \
            "0.020607, 0.05932, 0.10312, 0.1651, 0.26736, 0.44139, 0.72876, 1.208", \
            "0.020762, 0.059098, 0.10311, 0.16494, 0.26808, 0.44035, 0.73005, 1.2086", \
            "0.020747, 0.059319, 0.10313, 0.1651, 0.26739, 0.44135, 0.729, 1.2082", \
            "0.020751, 0.059322, 0.10314, 0.16488, 0.26811, 0.44087, 0.72925, 1.2081", \
            "0.02086, 0.059341, 0.10319, 0.1651, 0.26779, 0.44098, 0.72998, 1.2086", \
            "0.021274, 0.05959, 0.1031, 0.16506, 0.26779, 0.44142, 0.72804, 1.2072" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.18783, 0.22265, 0.24913, 0.28387, 0.34069, 0.4355, 0.59333, 0.85627", \
            "0.22134, 0.25614, 0.28262, 0.31736, 0.37419, 0.469, 0.62683, 0.88976", \
            "0.24787, 0.28269, 0.30917, 0.34391, 0.40074, 0.49555, 0.65338, 0.91631", \
            "0.26891, 0.30367, 0.33015, 0.36489, 0.42171, 0.51652, 0.67435, 0.93728", \
            "0.28646, 0.32123, 0.34772, 0.38246, 0.43928, 0.53409, 0.69192, 0.95485", \
            "0.33912, 0.37386, 0.40034, 0.43508, 0.49191, 0.58672, 0.74456, 1.0075", \
            "0.40883, 0.44365, 0.47013, 0.50487, 0.56169, 0.65651, 0.81434, 1.0773", \
            "0.49904, 0.53384, 0.56032, 0.59505, 0.65187, 0.74669, 0.90451, 1.1675" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.2517, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.017482, 0.047999, 0.080286, 0.12556, 0.20164, 0.32966, 0.54328, 0.89953", \
            "0.017387, 0.048036, 0.080234, 0.12556, 0.20162, 0.32965, 0.54335, 0.89936", \
            "0.017469, 0.04804, 0.080216, 0.12556, 0.20161, 0.32964, 0.54334, 0.89933", \
            "0.017357, 0.047979, 0.080264, 0.12557, 0.20163, 0.32966, 0.54335, 0.89943", \
            "0.017296, 0.047979, 0.080258, 0.12558, 0.20163, 0.32966, 0.54335, 0.89942", \
            "0.017421, 0.047969, 0.080249, 0.12557, 0.20158, 0.32961, 0.54331, 0.89949", \
            "0.017464, 0.04806, 0.080261, 0.12557, 0.20163, 0.32966, 0.54332, 0.89952", \
            "0.017504, 0.047971, 0.080289, 0.12554, 0.20163, 0.32965, 0.54324, 0.89955" \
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
            "0.28517, 0.34811, 0.38294, 0.43981, 0.53461, 0.69242, 0.95536", \
            "0.31804, 0.38096, 0.41579, 0.47265, 0.56745, 0.72526, 0.98819", \
            "0.34721, 0.41012, 0.44495, 0.50181, 0.59661, 0.75441, 1.0173", \
            "0.38948, 0.45241, 0.48724, 0.5441, 0.6389, 0.79671, 1.0596", \
            "0.47712, 0.53813, 0.57287, 0.6297, 0.72452, 0.88236, 1.1453", \
            "0.60368, 0.66469, 0.69942, 0.75624, 0.85106, 1.0089, 1.2718", \
            "0.77261, 0.83367, 0.86841, 0.92525, 1.0201, 1.1779, 1.4408" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.020288, 0.081295, 0.12614, 0.2019, 0.32969, 0.54327, 0.89954", \
            "0.020144, 0.081315, 0.12622, 0.20198, 0.32979, 0.54334, 0.89946", \
            "0.020025, 0.081334, 0.12621, 0.20198, 0.32979, 0.54334, 0.89948", \
            "0.020106, 0.081335, 0.12623, 0.20199, 0.32981, 0.54338, 0.8995", \
            "0.020315, 0.081279, 0.12616, 0.20189, 0.3298, 0.54328, 0.89954", \
            "0.020542, 0.081303, 0.12618, 0.20194, 0.32971, 0.54336, 0.89945", \
            "0.020579, 0.081284, 0.12617, 0.20188, 0.32966, 0.54334, 0.89948" \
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
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.12413, 0.17626, 0.21304, 0.25858, 0.33055, 0.44971, 0.6483, 0.97873", \
            "0.15741, 0.20953, 0.24631, 0.29183, 0.36378, 0.48298, 0.68155, 1.0121", \
            "0.18409, 0.23618, 0.27294, 0.31846, 0.39045, 0.5097, 0.70818, 1.0384", \
            "0.2226, 0.27465, 0.31141, 0.35691, 0.42879, 0.54818, 0.74643, 1.0772", \
            "0.27522, 0.32737, 0.36414, 0.40966, 0.48157, 0.60083, 0.79941, 1.1297", \
            "0.34514, 0.39712, 0.43389, 0.4794, 0.55137, 0.67066, 0.86915, 1.1998", \
            "0.4354, 0.48713, 0.52381, 0.56932, 0.64119, 0.76057, 0.95885, 1.2896" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.023727, 0.070498, 0.11349, 0.17247, 0.27171, 0.44385, 0.73069, 1.2101", \
            "0.023585, 0.070535, 0.11351, 0.17249, 0.27172, 0.44369, 0.7314, 1.2104", \
            "0.024025, 0.070479, 0.11339, 0.17233, 0.27213, 0.44379, 0.73072, 1.2097", \
            "0.024142, 0.070549, 0.11338, 0.17188, 0.27249, 0.44251, 0.73215, 1.2107", \
            "0.023791, 0.070624, 0.11352, 0.17217, 0.27204, 0.44384, 0.73002, 1.2094", \
            "0.023989, 0.070568, 0.11337, 0.17243, 0.27226, 0.44368, 0.73131, 1.2104", \
            "0.023779, 0.070364, 0.11329, 0.17192, 0.27248, 0.44259, 0.73215, 1.2107" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.14322, 0.20378, 0.24163, 0.28356, 0.34447, 0.441, 0.59938, 0.86256", \
            "0.1765, 0.237, 0.27487, 0.31681, 0.37772, 0.47425, 0.63264, 0.89581", \
            "0.20328, 0.26372, 0.30158, 0.34354, 0.40446, 0.50099, 0.65939, 0.92257", \
            "0.24312, 0.30365, 0.34153, 0.3835, 0.44444, 0.54098, 0.69938, 0.96258", \
            "0.29964, 0.36009, 0.39798, 0.43999, 0.50096, 0.59754, 0.75594, 1.0192", \
            "0.37909, 0.43985, 0.4778, 0.51985, 0.58086, 0.67747, 0.83589, 1.0991", \
            "0.48831, 0.55163, 0.59002, 0.63228, 0.69341, 0.79007, 0.94854, 1.2118" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.032382, 0.076025, 0.10841, 0.14922, 0.21802, 0.33973, 0.54998, 0.90494", \
            "0.032904, 0.076034, 0.10843, 0.14924, 0.21803, 0.33973, 0.54998, 0.90493", \
            "0.032488, 0.076125, 0.10842, 0.14928, 0.2181, 0.33967, 0.54995, 0.90492", \
            "0.032782, 0.076149, 0.10848, 0.14931, 0.21813, 0.33967, 0.54991, 0.905", \
            "0.03305, 0.076384, 0.10865, 0.14941, 0.21822, 0.33982, 0.54997, 0.90506", \
            "0.034147, 0.076996, 0.1091, 0.14957, 0.21831, 0.33988, 0.55003, 0.90504", \
            "0.039888, 0.080123, 0.1109, 0.15085, 0.219, 0.3401, 0.5501, 0.90507" \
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
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.20209, 0.26719, 0.3085, 0.35711, 0.43078, 0.55082, 0.74944, 1.0803", \
            "0.23499, 0.30006, 0.34136, 0.38997, 0.46365, 0.58368, 0.78229, 1.1132", \
            "0.26406, 0.32918, 0.37048, 0.41911, 0.49285, 0.61281, 0.8115, 1.1421", \
            "0.32296, 0.37362, 0.41278, 0.4614, 0.5351, 0.65505, 0.85384, 1.1846", \
            "0.41417, 0.46494, 0.50079, 0.54598, 0.61794, 0.73719, 0.9358, 1.2663", \
            "0.54, 0.59136, 0.62726, 0.67249, 0.74438, 0.86369, 1.062, 1.3928", \
            "0.70772, 0.76008, 0.79606, 0.84124, 0.91315, 1.0325, 1.231, 1.5614" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.035917, 0.085421, 0.12704, 0.18351, 0.28112, 0.44881, 0.73681, 1.2151", \
            "0.035887, 0.085472, 0.12707, 0.1835, 0.28114, 0.44877, 0.73681, 1.2151", \
            "0.03573, 0.085397, 0.12732, 0.18413, 0.281, 0.44949, 0.73591, 1.2144", \
            "0.035972, 0.085463, 0.12718, 0.18395, 0.2808, 0.44945, 0.7364, 1.2149", \
            "0.036007, 0.085513, 0.12695, 0.18376, 0.28105, 0.44942, 0.7345, 1.2139", \
            "0.036968, 0.085743, 0.12715, 0.1837, 0.28081, 0.4482, 0.73605, 1.2148", \
            "0.037817, 0.086194, 0.12744, 0.18377, 0.28045, 0.44863, 0.73595, 1.2137" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0037531;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0017158;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0044802;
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
