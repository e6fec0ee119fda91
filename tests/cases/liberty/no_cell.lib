/* the cell asked for is absent; another cell is present */
library (own_cases) {
  cell (DFFHQNx3_ASAP7_75t_R) {
    pin (QN) {
      direction : output;
      max_capacitance : 92.16;
    }
  }
}
