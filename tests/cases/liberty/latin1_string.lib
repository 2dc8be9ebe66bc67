/* a made-up library with a Latin-1 byte in a quoted string */
library (latin1) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  comment : "résumé";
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
