library (broken) {
  time_unit : "1ns";
  cell (one) {
    area : 1.5;
    pin (A) {
      capacitance : 0.0O2;
      direction : input;
    }
  }
}
