library (broken) {
  cell (X) {
    area : 1 }
}
