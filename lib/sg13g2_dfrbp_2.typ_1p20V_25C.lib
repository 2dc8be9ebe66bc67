library (soleak_sg13g2_stdcell_typ_1p20V_25C) {
  comment : "Written by soleak 0.1.0: corner typ_1p20V_25C: process tt, 1.2 V, 25 C. Structure and header from the kit's sg13g2_stdcell typ_1p20V_25C Liberty, revision 0.1.4 of Tue Nov  4 21:19:14 2025; tables and capacitance from soleak's ngspice runs. No constraint, internal power or leakage is written yet, so STA checks no setup or hold on these cells.";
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
            "0.22007, 0.24509, 0.27426, 0.31617, 0.38654, 0.50505, 0.70294, 1.0331", \
            "0.25321, 0.27824, 0.30743, 0.34933, 0.4197, 0.53821, 0.73609, 1.0662", \
            "0.28014, 0.30518, 0.33436, 0.37625, 0.44662, 0.56513, 0.76301, 1.0932", \
            "0.31995, 0.34498, 0.37418, 0.41606, 0.48644, 0.60491, 0.80282, 1.1329", \
            "0.37655, 0.4016, 0.43076, 0.47263, 0.543, 0.66149, 0.85942, 1.1895", \
            "0.45642, 0.48139, 0.51047, 0.55231, 0.62266, 0.74112, 0.93904, 1.2691", \
            "0.56922, 0.59325, 0.6221, 0.66377, 0.73401, 0.85243, 1.0503, 1.3804" \
          );
        }
        rise_transition (TIMING_DELAY_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.020995, 0.059822, 0.10323, 0.16464, 0.26745, 0.43994, 0.72755, 1.2073", \
            "0.021168, 0.059801, 0.10315, 0.16471, 0.26739, 0.43991, 0.72757, 1.2072", \
            "0.020893, 0.059834, 0.10321, 0.16467, 0.26744, 0.43994, 0.72751, 1.2073", \
            "0.021195, 0.059677, 0.10312, 0.16473, 0.26739, 0.43982, 0.7276, 1.2072", \
            "0.021208, 0.059847, 0.10328, 0.16472, 0.26744, 0.43978, 0.72756, 1.207", \
            "0.021028, 0.059914, 0.10329, 0.16469, 0.26746, 0.43984, 0.7275, 1.2071", \
            "0.021778, 0.060034, 0.10329, 0.16477, 0.2674, 0.4399, 0.72759, 1.2071" \
          );
        }
        cell_fall (TIMING_DELAY_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.18724, 0.21338, 0.2384, 0.27244, 0.32883, 0.42338, 0.58105, 0.84391", \
            "0.22034, 0.24654, 0.27155, 0.30559, 0.36199, 0.45653, 0.6142, 0.87706", \
            "0.24712, 0.27324, 0.29825, 0.33231, 0.3887, 0.48325, 0.64092, 0.90377", \
            "0.28564, 0.31179, 0.3368, 0.37086, 0.42726, 0.52181, 0.67948, 0.94231", \
            "0.33841, 0.36452, 0.38954, 0.42359, 0.47998, 0.57454, 0.73221, 0.99504", \
            "0.40801, 0.43416, 0.45918, 0.49324, 0.54964, 0.64419, 0.80186, 1.0647", \
            "0.49811, 0.52426, 0.54927, 0.58334, 0.63974, 0.73429, 0.89197, 1.1548" \
          );
        }
        fall_transition (TIMING_DELAY_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.017793, 0.048457, 0.080385, 0.12558, 0.20165, 0.32962, 0.54327, 0.89953", \
            "0.017569, 0.048404, 0.080381, 0.12564, 0.20167, 0.32966, 0.54331, 0.89955", \
            "0.017753, 0.048425, 0.080373, 0.12565, 0.20169, 0.32969, 0.5433, 0.89954", \
            "0.017472, 0.048402, 0.080327, 0.12565, 0.20166, 0.32969, 0.54337, 0.8994", \
            "0.017788, 0.048452, 0.080399, 0.12565, 0.20167, 0.32969, 0.54336, 0.89947", \
            "0.017641, 0.048438, 0.080331, 0.12562, 0.20163, 0.32966, 0.54333, 0.89945", \
            "0.017604, 0.048388, 0.080324, 0.12561, 0.20162, 0.32965, 0.54333, 0.89951" \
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
            "0.2838, 0.32759, 0.36117, 0.41727, 0.51161, 0.66915, 0.93192", \
            "0.31693, 0.36071, 0.39429, 0.45039, 0.54473, 0.70228, 0.96504", \
            "0.34569, 0.38953, 0.4231, 0.4792, 0.57355, 0.73109, 0.99384", \
            "0.38811, 0.43591, 0.46997, 0.52638, 0.62095, 0.77862, 1.0415", \
            "0.47609, 0.52705, 0.56109, 0.6175, 0.71206, 0.86974, 1.1326", \
            "0.6025, 0.65327, 0.68732, 0.74371, 0.83827, 0.99594, 1.2588", \
            "0.77061, 0.82097, 0.85499, 0.91137, 1.0059, 1.1636, 1.4264" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.020989, 0.081371, 0.12619, 0.20191, 0.32977, 0.54335, 0.89956", \
            "0.021292, 0.081423, 0.12616, 0.20192, 0.32972, 0.5433, 0.89956", \
            "0.020958, 0.081347, 0.12624, 0.20197, 0.32982, 0.54341, 0.89956", \
            "0.0208, 0.081342, 0.12621, 0.20193, 0.32979, 0.54337, 0.89955", \
            "0.021311, 0.081367, 0.12626, 0.20201, 0.32984, 0.54335, 0.89956", \
            "0.021343, 0.081441, 0.12617, 0.20193, 0.32972, 0.54337, 0.89955", \
            "0.021298, 0.081438, 0.12619, 0.2019, 0.32975, 0.54337, 0.89952" \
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
            "0.12423, 0.15461, 0.17646, 0.21353, 0.25863, 0.33045, 0.44972, 0.64813, 0.97853", \
            "0.15735, 0.18798, 0.20962, 0.24668, 0.29177, 0.3636, 0.48288, 0.68128, 1.0117", \
            "0.18405, 0.21466, 0.23632, 0.27337, 0.31846, 0.39029, 0.50957, 0.70796, 1.0384", \
            "0.22262, 0.253, 0.27488, 0.31193, 0.35701, 0.42884, 0.54813, 0.7465, 1.0769", \
            "0.27536, 0.30578, 0.32759, 0.36465, 0.40973, 0.48155, 0.60084, 0.79922, 1.1297", \
            "0.34504, 0.37542, 0.39722, 0.43428, 0.47937, 0.55121, 0.67049, 0.8689, 1.1993", \
            "0.43541, 0.46554, 0.48728, 0.52426, 0.56933, 0.64116, 0.76044, 0.95885, 1.2893" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.024222, 0.048687, 0.071059, 0.11317, 0.1715, 0.27114, 0.44221, 0.72972, 1.2093", \
            "0.023645, 0.048639, 0.070993, 0.11316, 0.17147, 0.27113, 0.44223, 0.7297, 1.2093", \
            "0.0237, 0.048685, 0.07099, 0.11319, 0.17144, 0.2711, 0.44226, 0.72969, 1.2093", \
            "0.023599, 0.048743, 0.07099, 0.11315, 0.17143, 0.27102, 0.44224, 0.72957, 1.2093", \
            "0.024064, 0.048717, 0.071096, 0.11324, 0.17151, 0.27105, 0.44225, 0.72962, 1.2093", \
            "0.023501, 0.048763, 0.071041, 0.11322, 0.17155, 0.27111, 0.44218, 0.72962, 1.2091", \
            "0.023517, 0.048559, 0.070806, 0.11307, 0.17149, 0.27109, 0.44214, 0.72966, 1.209" \
          );
        }
        cell_fall (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.14314, 0.17957, 0.2041, 0.24243, 0.28383, 0.34454, 0.44104, 0.59943, 0.86261", \
            "0.17625, 0.21249, 0.23722, 0.27557, 0.31698, 0.3777, 0.47419, 0.63259, 0.89579", \
            "0.20343, 0.23965, 0.26413, 0.30248, 0.34391, 0.40463, 0.50114, 0.65954, 0.92273", \
            "0.24306, 0.27936, 0.30391, 0.34228, 0.38373, 0.44447, 0.54098, 0.69938, 0.9626", \
            "0.29971, 0.33593, 0.36047, 0.39886, 0.44034, 0.50112, 0.59767, 0.75608, 1.0193", \
            "0.37908, 0.41559, 0.44016, 0.47861, 0.52012, 0.58094, 0.67751, 0.83594, 1.0992", \
            "0.4883, 0.52682, 0.55195, 0.59086, 0.63256, 0.6935, 0.79012, 0.94859, 1.2118" \
          );
        }
        fall_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.032689, 0.057361, 0.076871, 0.10852, 0.14867, 0.21724, 0.33945, 0.54992, 0.90494", \
            "0.032654, 0.057485, 0.076891, 0.10854, 0.14869, 0.21731, 0.33936, 0.54987, 0.90497", \
            "0.032219, 0.057401, 0.076922, 0.10858, 0.14869, 0.21727, 0.33943, 0.54991, 0.90487", \
            "0.032799, 0.057612, 0.077064, 0.10862, 0.14871, 0.21737, 0.33946, 0.54978, 0.90504", \
            "0.03305, 0.05791, 0.077214, 0.10881, 0.14876, 0.21743, 0.33954, 0.5499, 0.90506", \
            "0.034154, 0.058717, 0.077874, 0.10922, 0.14899, 0.21753, 0.3396, 0.54997, 0.90503", \
            "0.039686, 0.06251, 0.080955, 0.1111, 0.15025, 0.2182, 0.33984, 0.54995, 0.90511" \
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
            "0.20203, 0.24133, 0.26751, 0.3093, 0.3573, 0.43078, 0.55071, 0.74938, 1.08", \
            "0.23526, 0.27454, 0.30064, 0.34243, 0.39043, 0.46392, 0.58384, 0.7825, 1.1131", \
            "0.26401, 0.30318, 0.32944, 0.37122, 0.41922, 0.49271, 0.61265, 0.81133, 1.1419", \
            "0.32307, 0.3528, 0.37385, 0.41361, 0.46161, 0.53509, 0.65504, 0.85371, 1.1843", \
            "0.41397, 0.4441, 0.46496, 0.50111, 0.54589, 0.61768, 0.73699, 0.93545, 1.2659", \
            "0.53975, 0.56969, 0.5912, 0.62739, 0.67218, 0.74396, 0.86326, 1.0616, 1.3921", \
            "0.70647, 0.7384, 0.75894, 0.79522, 0.84, 0.91177, 1.0311, 1.2295, 1.5599" \
          );
        }
        rise_transition (TIMING_DELAY_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.035989, 0.064213, 0.08634, 0.12705, 0.18291, 0.27948, 0.44804, 0.73428, 1.2136", \
            "0.036469, 0.064166, 0.086246, 0.12706, 0.18291, 0.27951, 0.44799, 0.73422, 1.2137", \
            "0.036268, 0.064394, 0.086333, 0.12708, 0.18295, 0.27943, 0.44811, 0.73433, 1.2134", \
            "0.036099, 0.064247, 0.086348, 0.12706, 0.18292, 0.27948, 0.44806, 0.73425, 1.2137", \
            "0.036612, 0.064515, 0.086396, 0.12709, 0.18294, 0.27943, 0.44803, 0.73424, 1.2136", \
            "0.036972, 0.064655, 0.086566, 0.12728, 0.18303, 0.2795, 0.44785, 0.73413, 1.2136", \
            "0.037783, 0.064975, 0.087023, 0.12752, 0.18317, 0.27957, 0.44798, 0.73416, 1.2133" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0037491;
      rise_capacitance : 0.0037491;
      rise_capacitance_range (0.0037491, 0.0037491);
      fall_capacitance : 0.0037491;
      fall_capacitance_range (0.0037491, 0.0037491);
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0017205;
      rise_capacitance : 0.0017205;
      rise_capacitance_range (0.0010303, 0.0017205);
      fall_capacitance : 0.0017205;
      fall_capacitance_range (0.0010344, 0.0017205);
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0043571;
      rise_capacitance : 0.0043571;
      rise_capacitance_range (0.0038196, 0.0043571);
      fall_capacitance : 0.004357;
      fall_capacitance_range (0.0038195, 0.004357);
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
