/* the pin states max_capacitance twice */
library (own_cases) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (QN) {
      direction : output;
      max_capacitance : 46.08;
      max_capacitance : 92.16;
    }
  }
}
