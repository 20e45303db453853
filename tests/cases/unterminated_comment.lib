library (garbled) {
  cell (a) {
    /* area : 1;
  }
}
