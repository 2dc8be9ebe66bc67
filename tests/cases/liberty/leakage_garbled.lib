/* made-up leakage with a value that is not a number */
library (leakage_garbled) {
  cell (good) {
    cell_leakage_power : 20;
    leakage_power () {
      value : 10;
      when : "!A";
    }
    leakage_power () {
      value : 30;
      when : "A";
    }
  }
  cell (bad) {
    cell_leakage_power : 20;
    leakage_power () {
      value : 10;
      when : "!A";
    }
    leakage_power () {
      value : 3O.5;
      when : "A";
    }
  }
}
