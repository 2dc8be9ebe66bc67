/* a small library with made-up numbers that OpenSTA reads without a warning */
library (conforming) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typical;
  wire_load ("small") {
    capacitance : 0.0002;
    resistance : 0.005;
    slope : 5;
    fanout_length (1, 2.5);
    fanout_length (4, 10);
  }
  wire_load_selection ("by_area") {
    wire_load_from_area (0, 1000, small);
  }
  default_wire_load : "small";
  default_wire_load_selection : "by_area";
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.005, 0.02");
  }
  lu_table_template (constraint_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 0.5");
  }
  power_lut_template (power_3) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.1, 0.5");
  }
  cell (dff) {
    area : 12.5;
    cell_leakage_power : 1.5;
    leakage_power () {
      value : 1.25;
      when : "D";
    }
    leakage_power () {
      value : 1.75;
      when : "!D";
    }
    ff (IQ,IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3) {
          values ("0.05, 0.07, 0.12");
        }
        fall_constraint (constraint_3) {
          values ("0.04, 0.06, 0.1");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        timing_type : min_pulse_width;
        rise_constraint (constraint_3) {
          values ("0.1, 0.12, 0.2");
        }
      }
      internal_power () {
        rise_power (power_3) {
          values ("0.5, 0.75, 1.25");
        }
        fall_power (power_3) {
          values ("0.4, 0.7, 1.2");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x3) {
          values ( \
            "0.0305, 0.04125, 0.08", \
            "0.052, 0.063125, 0.1015" \
          );
        }
        rise_transition (delay_2x3) {
          values ( \
            "0.01, 0.03, 0.1", \
            "0.02, 0.04, 0.11" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.006, 0.03");
          values ( \
            "0.028, 0.0375, 0.07025", \
            "0.04975, 0.058, 0.092" \
          );
        }
        fall_transition (delay_2x3) {
          values ( \
            "0.009, 0.028, 0.09", \
            "0.019, 0.038, 0.1" \
          );
        }
      }
    }
  }
}
