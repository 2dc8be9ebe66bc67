/* made-up leakage in which the second cell follows neither the mean nor the max */
library (leakage_neither) {
  cell (mean_cell) {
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
  cell (between) {
    cell_leakage_power : 25;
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
  cell (also_between) {
    cell_leakage_power : 26;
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
}
