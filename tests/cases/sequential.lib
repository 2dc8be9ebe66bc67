/* made-up sequential cells for the state planner tests: a latch, a flip-flop with clear and preset, a toggle flip-flop */
library (sequential) {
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
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sequential_nominal) {
    process : 1;
    temperature : 40;
    voltage : 1.1;
  }
  default_operating_conditions : sequential_nominal;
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
    }
  }
  cell (made_ff_clear_preset) {
    ff (IQ,IQN) {
      clocked_on : "CK";
      next_state : "D";
      clear : "!CLR_B";
      preset : "!PRE_B";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
    }
    pin (CK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (CLR_B) {
      direction : input;
    }
    pin (PRE_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
  }
  cell (made_toggle) {
    ff (IQ,IQN) {
      clocked_on : "CK";
      next_state : "!IQ";
    }
    pin (CK) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
