/* a pad library with made-up numbers: a core and a pad supply, and tables that take their indices from the template */
library (pad) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (vdd, 1.1);
  voltage_map (iovdd, 3);
  voltage_map (vss, 0);
  nom_process : 1;
  nom_temperature : 40;
  nom_voltage : 1.1;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (pad_nominal) {
    process : 1;
    temperature : 40;
    voltage : 1.1;
  }
  output_voltage (core) {
    voh : 1.1;
    vol : 0;
    vomax : 1.1;
    vomin : 0;
  }
  default_operating_conditions : pad_nominal;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 5, 20");
  }
  power_lut_template (power_3) {
    variable_1 : input_transition_time;
    index_1 ("10, 50, 100");
  }
  cell (pad_in) {
    area : 400;
    pad_cell : true;
    pin (PAD) {
      direction : input;
      is_pad : true;
      capacitance : 2.5;
    }
    pin (Y) {
      direction : output;
      output_voltage : core;
      function : "PAD";
      timing () {
        related_pin : "PAD";
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          values ( \
            "30.5, 41.25, 80", \
            "52, 63.125, 101.5" \
          );
        }
        rise_transition (delay_2x3) {
          values ( \
            "10, 30, 100", \
            "20, 40, 110" \
          );
        }
        cell_fall (delay_2x3) {
          index_2 ("2, 6, 30");
          values ( \
            "28, 37.5, 70.25", \
            "49.75, 58, 92" \
          );
        }
        fall_transition (delay_2x3) {
          index_2 ("2, 6, 30");
          values ( \
            "9, 28, 90", \
            "19, 38, 100" \
          );
        }
      }
      internal_power () {
        related_pin : "PAD";
        rise_power (power_3) {
          values ("0.5, 0.75, 1.25");
        }
      }
    }
  }
}
