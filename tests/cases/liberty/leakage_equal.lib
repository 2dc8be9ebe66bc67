/* made-up leakage whose states are equal in every cell, so the mean and the max agree */
library (leakage_equal) {
  cell (even) {
    cell_leakage_power : 50;
    leakage_power () {
      value : 50;
      when : "!A";
    }
    leakage_power () {
      value : 50;
      when : "A";
    }
    pin (A) { direction : input; }
  }
  cell (nearly_even) {
    cell_leakage_power : 80;
    leakage_power () {
      value : 80;
      when : "!A";
    }
    leakage_power () {
      value : 79.9995;
      when : "A";
    }
    pin (A) { direction : input; }
  }
}
