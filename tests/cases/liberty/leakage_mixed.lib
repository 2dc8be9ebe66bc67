/* made-up leakage in which one cell follows the mean and the other the max */
library (leakage_mixed) {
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
  cell (max_cell) {
    cell_leakage_power : 30;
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
}
