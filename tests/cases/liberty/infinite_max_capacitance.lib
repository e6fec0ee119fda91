/* a max_capacitance too large for a double, read as infinity */
library (own_cases) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (QN) {
      direction : output;
      max_capacitance : 1e999;
    }
  }
}
