/* made-up leakage in which cell_leakage_power is the mean of the states */
library (leakage_mean) {
  leakage_power_unit : "1pW";
  cell (rising) {
    cell_leakage_power : 20;
    leakage_power () {
      value : 10;
      when : "!A";
    }
    leakage_power () {
      value : 30;
      when : "A";
    }
    pin (A) { direction : input; }
  }
  cell (falling) {
    cell_leakage_power : 20;
    leakage_power () {
      value : 30;
      when : "!A";
    }
    leakage_power () {
      value : 10;
      when : "A";
    }
    pin (A) { direction : input; }
  }
  cell (printed_high) {
    cell_leakage_power : 100.0009;
    leakage_power () {
      value : 90;
      when : "!A";
    }
    leakage_power () {
      value : 110;
      when : "A";
    }
    pin (A) { direction : input; }
  }
  cell (printed_low) {
    cell_leakage_power : 99.9991;
    leakage_power () {
      value : 110;
      when : "!A";
    }
    leakage_power () {
      value : 90;
      when : "A";
    }
    pin (A) { direction : input; }
  }
  cell (four_states) {
    cell_leakage_power : 115;
    leakage_power () {
      value : 100;
      when : "!A&!B";
    }
    leakage_power () {
      value : 140;
      when : "!A&B";
    }
    leakage_power () {
      value : 90;
      when : "A&!B";
    }
    leakage_power () {
      value : 130;
      when : "A&B";
    }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
  }
  cell (tie) {
    cell_leakage_power : 5;
    pin (H) {
      direction : output;
      function : "1";
    }
  }
  cell (one_state) {
    cell_leakage_power : 7;
    leakage_power () {
      value : 7;
    }
  }
  cell (no_total) {
    leakage_power () {
      value : 12;
      when : "!A";
    }
    leakage_power () {
      value : 14;
      when : "A";
    }
    pin (A) { direction : input; }
  }
  cell (no_leakage) {
    area : 1;
  }
}
