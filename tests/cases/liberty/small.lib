/* a small library with made-up numbers for the parser and writer tests */
library (small) {
  define (drive_class, cell, string);
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 40;
  nom_voltage : 1.1;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (small_nominal) {
    process : 1;
    temperature : 40;
    voltage : 1.1;
  }
  default_operating_conditions : small_nominal;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 5, 20");
  }
  cell (dff_cell) {
    area : 12.5;
    drive_class : "weak";
    ff (IQ,IQN) {
      clocked_on : "CK";
      next_state : "D";
      clear : "!RN";
    }
    pin (D) {
      direction : input;
      capacitance : 1.5;
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 2.25;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        when : "RN";
        rise_constraint (scalar) {
          values ("40");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        when : "RN";
        sdf_cond : "RN == 1'b1";
        rise_constraint (scalar) {
          values ("42");
        }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 1.75;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x3) {
          index_1 ("10, 100");
          index_2 ("1, 5, 20");
          values ( \
            "30.5, 41.25, 80", \
            "52, 63.125, 101.5" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("10, 100");
          index_2 ("1, 5, 20");
          values ( \
            "10, 30, 100", \
            "20, 40, 110" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("10, 100");
          index_2 ("1, 5, 20");
          values ( \
            "28, 37.5, 70.25", \
            "49.75, 58, 92" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("10, 100");
          index_2 ("1, 5, 20");
          values ( \
            "9, 28, 90", \
            "19, 38, 100" \
          );
        }
      }
    }
  }
  cell (gate_cell) {
    area : 8;
    statetable ("CK EN", "int_EN") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (CK) {
      direction : input;
    }
    pin (EN) {
      direction : input;
    }
    pin (GQ) {
      direction : output;
      state_function : "CK * int_EN";
    }
  }
}
