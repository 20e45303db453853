library (bytes) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (sram) {
    pin (clk0) {
      direction : input;
    }
    pin (clk1) {
      direction : input;
    }
    bus (din0) {
      bus_type : data;
      direction : input;
      pin (din0[31:0]) {
        timing () {
          timing_type : setup_rising;
Ýrelated_pin  : "clk0";
        }
      }
    }
  }
  type (data) {
    base_type : array;
    data_type : bit;
    bit_width : 32;
    bit_from : 31;
    bit_to : 0;
  }
}
