library (broken) {
  time_unit : "1ns";
  cell (one) {
    area : 1;
    pin (A) {
      direction : input;
  }
}
