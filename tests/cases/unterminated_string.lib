library (garbled) {
  cell (a) {
    area : 1;
    pin (Y) {
      function : "!(A);
    }
  }
}
