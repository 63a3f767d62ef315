library (bad_function) {
  time_unit : "1ns";
  cell (one) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "A % B"; }
  }
}
