/* a made-up io library whose source names power pins that its cell lacks: a related_power_pin in another case than its pg_pin, and a related_ground_pin of no pg_pin */
library (held) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  voltage_map (VCCD, 1.8);
  voltage_map (VSSD, 0);
  voltage_map (VDDIO, 3.3);
  voltage_map (VSSIO, 0);
  type (mode3) {
    base_type : array;
    data_type : bit;
    bit_width : 3;
    bit_from : 2;
    bit_to : 0;
  }
  cell (pad_wrapped) {
    area : 1000;
    pg_pin (VCCD) {
      voltage_name : VCCD;
      pg_type : primary_power;
    }
    pg_pin (VSSD) {
      voltage_name : VSSD;
      pg_type : primary_ground;
    }
    pg_pin (VDDIO) {
      voltage_name : VDDIO;
      pg_type : primary_power;
    }
    pg_pin (VSSIO) {
      voltage_name : VSSIO;
      pg_type : primary_ground;
    }
    bus (DM) {
      bus_type : mode3;
      direction : input;
      related_power_pin : vccd;
      related_ground_pin : VSSD;
      pin (DM[2]) {
        capacitance : 0.002;
      }
      pin (DM[1]) {
        capacitance : 0.002;
      }
      pin (DM[0]) {
        capacitance : 0.002;
      }
    }
    pin (ANALOG_EN) {
      direction : input;
      capacitance : 0.003;
      related_power_pin : VDDIO;
      related_ground_pin : VSSC;
    }
    pin (PAD) {
      direction : inout;
      capacitance : 0.5;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
  }
  cell (pad_core) {
    area : 10;
    pg_pin (VCCD) {
      voltage_name : VCCD;
      pg_type : primary_power;
    }
    pg_pin (VSSD) {
      voltage_name : VSSD;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
    }
  }
}
