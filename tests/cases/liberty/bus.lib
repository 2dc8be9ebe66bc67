/* a made-up library with a bus, a bundle and power pins for the peer test's counts */
library (buses) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0.0);
  type (word2) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
  }
  cell (register2) {
    area : 20;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    bus (D) {
      bus_type : word2;
      direction : input;
      capacitance : 0.001;
      pin (D[0]) {
        capacitance : 0.001;
      }
      pin (D[1]) {
        capacitance : 0.001;
      }
    }
    bus (Q) {
      bus_type : word2;
      direction : output;
      function : "CK";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("0.1");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
      }
      pin (Q[0]) {
        timing () {
          related_pin : "CK";
          timing_type : rising_edge;
          cell_rise (scalar) {
            values ("0.1");
          }
          rise_transition (scalar) {
            values ("0.05");
          }
        }
      }
    }
    bundle (S) {
      members (S0, S1);
      direction : output;
      function : "CK";
      pin (S0) {
        timing () {
          related_pin : "CK";
          cell_rise (scalar) {
            values ("0.1");
          }
          rise_transition (scalar) {
            values ("0.05");
          }
        }
      }
      pin (S1) {
        timing () {
          related_pin : "CK";
          cell_rise (scalar) {
            values ("0.1");
          }
          rise_transition (scalar) {
            values ("0.05");
          }
        }
      }
    }
  }
  cell (buffer) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          values ("0.1");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
      }
    }
  }
}
