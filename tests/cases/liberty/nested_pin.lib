/* a pin group named QN inside the timing group of pin CLK, before the cell's own QN */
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
    pin (QN) {
      direction : output;
      max_capacitance : 46.08;
    }
  }
}
