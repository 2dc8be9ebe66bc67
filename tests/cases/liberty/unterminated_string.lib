library (broken) {
  time_unit : "1ns";
  cell (one) {
    cell_footprint : "one;
    area : 1;
  }
}
