/* made-up leakage with no cell of two or more states */
library (leakage_stateless) {
  cell (tie) {
    cell_leakage_power : 5;
  }
  cell (one_state) {
    cell_leakage_power : 7;
    leakage_power () {
      value : 7;
    }
  }
}
