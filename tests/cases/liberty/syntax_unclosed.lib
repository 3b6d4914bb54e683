library (broken) {
  cell (X) {
    area : 1;
    pin (A) {
      direction : input;
  }
