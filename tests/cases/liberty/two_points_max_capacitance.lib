/* max_capacitance with two decimal points */
library (own_cases) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (QN) {
      direction : output;
      max_capacitance : 46.0.8;
    }
  }
}
