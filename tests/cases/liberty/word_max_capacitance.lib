/* max_capacitance given as a word */
library (own_cases) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (QN) {
      direction : output;
      max_capacitance : large;
    }
  }
}
