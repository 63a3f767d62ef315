library (garbled_brace) {
  time_unit : "1ns";
  cell (one) {
    pin (A) { direction : input;
    pin (Y) { direction : output; function : "!A"; }
  }
}
