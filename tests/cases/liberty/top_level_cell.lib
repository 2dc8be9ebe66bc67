cell (one) {
  area : 1.5;
}
