/* A case we wrote in the layout CharLib 1.0.0 writes, with made-up values */
library (charlib_tt) {
  technology : cmos;
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit : "1pF";
  lu_table_template (delay_template_1x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10.0");
    index_2 ("0.00072, 0.00144");
  }
  lu_table_template (setup_template_1x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("10.0");
    index_2 ("0.00072, 0.00144");
  }
  lu_table_template (hold_template_1x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("10.0");
    index_2 ("0.00072, 0.00144");
  }
  cell (DFFHQNX1_ASAP7_75T_R) {
    area : 0;
    pin (D) {
      direction : input;
      capacitance : 0.600000;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (setup_template_1x2) {
          index_1 ("10.0");
          index_2 ("0.00072, 0.00144");
          values ("31.000000, 32.000000");
        }
        fall_constraint (setup_template_1x2) {
          index_1 ("10.0");
          index_2 ("0.00072, 0.00144");
          values ("41.000000, 42.000000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (hold_template_1x2) {
          index_1 ("10.0");
          index_2 ("0.00072, 0.00144");
          values ("11.000000, 12.000000");
        }
        fall_constraint (hold_template_1x2) {
          index_1 ("10.0");
          index_2 ("0.00072, 0.00144");
          values ("13.000000, 14.000000");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "(!D)";
      timing () {
        related_pin : "QN";
        timing_type : rising_edge;
        cell_rise (delay_template_1x2) {
          index_1 ("10.0");
          index_2 ("0.00072, 0.00144");
          values ("101.000000, 112.000000");
        }
        rise_transition (delay_template_1x2) {
          index_1 ("10.0");
          index_2 ("0.00072, 0.00144");
          values ("21.000000, 33.000000");
        }
        cell_fall (delay_template_1x2) {
          index_1 ("10.0");
          index_2 ("0.00072, 0.00144");
          values ("121.000000, 134.000000");
        }
        fall_transition (delay_template_1x2) {
          index_1 ("10.0");
          index_2 ("0.00072, 0.00144");
          values ("17.000000, 26.000000");
        }
      }
    }
  }
}
