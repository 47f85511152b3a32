library (case) {
  cell (and_case) {
    pin (Y) {
      direction : output
      timing () {
