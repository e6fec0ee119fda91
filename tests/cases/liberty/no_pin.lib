/* the cell holds no QN pin */
library (own_cases) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
  }
}
