/* A case we wrote in the layout CharLib 1.0.0 writes, with made-up values */
library (charlib_tt) {
  technology : cmos;
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit : "1pF";
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("6.25, 12.5");
    index_2 ("0.00144, 0.00288");
  }
  cell (ICGX2_ASAP7_75T_R_ENABLED) {
    area : 0;
    pin (CLK) {
      direction : input;
      capacitance : 0.700000;
    }
    pin (GCLK) {
      direction : output;
      function : "(CLK)";
      timing () {
        related_pin : "CLK";
        cell_rise (delay_template_2x2) {
          index_1 ("6.25, 12.5");
          index_2 ("0.00144, 0.00288");
          values ( \
            "20.000000, 23.000000", \
            "24.000000, 27.000000");
        }
        rise_transition (delay_template_2x2) {
          index_1 ("6.25, 12.5");
          index_2 ("0.00144, 0.00288");
          values ( \
            "10.000000, 14.000000", \
            "11.000000, 15.000000");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("6.25, 12.5");
          index_2 ("0.00144, 0.00288");
          values ( \
            "19.000000, 22.500000", \
            "23.000000, 26.000000");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("6.25, 12.5");
          index_2 ("0.00144, 0.00288");
          values ( \
            "9.000000, 12.000000", \
            "9.500000, 12.500000");
        }
      }
    }
  }
}
