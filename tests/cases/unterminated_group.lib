library (garbled) {
  cell (a) {
    area : 1;
  }
  cell (b) {
    area : 2;
    pin (A) {
      direction : input;
    }
