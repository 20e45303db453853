library (garbled) {
  cell (a) {
    area : ;
  }
}
