/* a made-up library in the kit's units for the kit comparison tests: a flip-flop with clear, a latch and a clock gate, whose table corners all differ */
library (kit_comparison) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.5;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (kit_comparison_nominal) {
    process : 1;
    temperature : 25;
    voltage : 1.5;
  }
  default_operating_conditions : kit_comparison_nominal;
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 0.8");
    index_2 ("0.001, 0.01, 0.1, 0.25");
  }
  cell (made_ff) {
    ff (IQ,IQN) {
      clocked_on : "CK";
      next_state : "D";
      clear : "!RN";
    }
    pin (CK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (RN) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.1, 0.5, 0.8");
          index_2 ("0.001, 0.01, 0.1, 0.25");
          values ( \
            "0.11, 0.13, 0.21, 0.3", \
            "0.15, 0.17, 0.26, 0.36", \
            "0.19, 0.22, 0.31, 0.4" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.1, 0.5, 0.8");
          index_2 ("0.001, 0.01, 0.1, 0.25");
          values ( \
            "0.02, 0.04, 0.18, 0.42", \
            "0.03, 0.05, 0.19, 0.43", \
            "0.035, 0.055, 0.2, 0.45" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.1, 0.5, 0.8");
          index_2 ("0.001, 0.01, 0.1, 0.25");
          values ( \
            "0.12, 0.14, 0.2, 0.28", \
            "0.16, 0.18, 0.25, 0.33", \
            "0.21, 0.23, 0.3, 0.39" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.1, 0.5, 0.8");
          index_2 ("0.001, 0.01, 0.1, 0.25");
          values ( \
            "0.015, 0.03, 0.12, 0.29", \
            "0.025, 0.04, 0.13, 0.3", \
            "0.03, 0.045, 0.14, 0.31" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_3x4) {
          index_1 ("0.1, 0.5, 0.8");
          index_2 ("0.001, 0.01, 0.1, 0.25");
          values ( \
            "0.09, 0.11, 0.17, 0.25", \
            "0.13, 0.15, 0.22, 0.3", \
            "0.18, 0.2, 0.27, 0.36" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.1, 0.5, 0.8");
          index_2 ("0.001, 0.01, 0.1, 0.25");
          values ( \
            "0.014, 0.028, 0.11, 0.27", \
            "0.022, 0.036, 0.12, 0.28", \
            "0.027, 0.041, 0.13, 0.3" \
          );
        }
      }
    }
  }
  cell (made_latch) {
    latch (IQ,IQN) {
      enable : "G";
      data_in : "D";
    }
    pin (D) {
      direction : input;
    }
    pin (G) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_3x4) {
          index_1 ("0.1, 0.5, 0.8");
          index_2 ("0.001, 0.01, 0.1, 0.25");
          values ( \
            "0.08, 0.1, 0.18, 0.27", \
            "0.12, 0.14, 0.23, 0.33", \
            "0.16, 0.19, 0.28, 0.37" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.1, 0.5, 0.8");
          index_2 ("0.001, 0.01, 0.1, 0.25");
          values ( \
            "0.018, 0.036, 0.16, 0.4", \
            "0.027, 0.045, 0.17, 0.41", \
            "0.032, 0.05, 0.18, 0.43" \
          );
        }
      }
      timing () {
        related_pin : "G";
        timing_type : rising_edge;
        cell_rise (delay_3x4) {
          index_1 ("0.1, 0.5, 0.8");
          index_2 ("0.001, 0.01, 0.1, 0.25");
          values ( \
            "0.1, 0.12, 0.2, 0.29", \
            "0.14, 0.16, 0.25, 0.35", \
            "0.18, 0.21, 0.3, 0.39" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.1, 0.5, 0.8");
          index_2 ("0.001, 0.01, 0.1, 0.25");
          values ( \
            "0.019, 0.038, 0.17, 0.41", \
            "0.028, 0.047, 0.18, 0.42", \
            "0.033, 0.052, 0.19, 0.44" \
          );
        }
      }
    }
  }
  cell (made_gate) {
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (CLK) {
      direction : input;
      clock_gate_clock_pin : true;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK * int_GATE";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_3x4) {
          index_1 ("0.1, 0.5, 0.8");
          index_2 ("0.001, 0.01, 0.1, 0.25");
          values ( \
            "0.05, 0.07, 0.15, 0.24", \
            "0.09, 0.11, 0.2, 0.3", \
            "0.13, 0.16, 0.25, 0.34" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.1, 0.5, 0.8");
          index_2 ("0.001, 0.01, 0.1, 0.25");
          values ( \
            "0.016, 0.034, 0.15, 0.39", \
            "0.025, 0.043, 0.16, 0.4", \
            "0.03, 0.048, 0.17, 0.42" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.1, 0.5, 0.8");
          index_2 ("0.001, 0.01, 0.1, 0.25");
          values ( \
            "0.06, 0.08, 0.14, 0.22", \
            "0.1, 0.12, 0.19, 0.27", \
            "0.15, 0.17, 0.24, 0.33" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.1, 0.5, 0.8");
          index_2 ("0.001, 0.01, 0.1, 0.25");
          values ( \
            "0.012, 0.026, 0.1, 0.25", \
            "0.02, 0.034, 0.11, 0.26", \
            "0.025, 0.039, 0.12, 0.28" \
          );
        }
      }
    }
  }
}
