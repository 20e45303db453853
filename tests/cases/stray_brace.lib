library (garbled) {
  cell (a) {
    area : 1;
    pin (A) {
      direction : input;
    }
  }
  }
  cell (b) {
    area : 2;
  }
}
