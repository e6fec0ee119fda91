/* a pin group named QN only inside the timing group of pin CLK */
library (own_cases) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (CLK) {
      direction : input;
      timing () {
        pin (QN) {
          max_capacitance : 1.5;
        }
      }
    }
  }
}
