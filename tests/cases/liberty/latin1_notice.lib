/* a made-up library whose notice holds a Latin-1 byte: (c) Société */
library (latin1) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  comment : "plain";
  /* a plain comment */
  cell (inverter) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
