/* made-up leakage in which cell_leakage_power is the largest state */
library (leakage_max) {
  leakage_power_unit : "1pW";
  cell (rising) {
    cell_leakage_power : 100;
    leakage_power () {
      value : 60;
      when : "!A";
    }
    leakage_power () {
      value : 100;
      when : "A";
    }
    pin (A) { direction : input; }
  }
  cell (falling) {
    cell_leakage_power : 100;
    leakage_power () {
      value : 100;
      when : "!A";
    }
    leakage_power () {
      value : 60;
      when : "A";
    }
    pin (A) { direction : input; }
  }
  cell (printed_high) {
    cell_leakage_power : 100.0009;
    leakage_power () {
      value : 40;
      when : "!A";
    }
    leakage_power () {
      value : 100;
      when : "A";
    }
    pin (A) { direction : input; }
  }
  cell (printed_low) {
    cell_leakage_power : 99.9991;
    leakage_power () {
      value : 100;
      when : "!A";
    }
    leakage_power () {
      value : 40;
      when : "A";
    }
    pin (A) { direction : input; }
  }
  cell (tie) {
    cell_leakage_power : 5;
  }
}
