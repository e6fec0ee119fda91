/* A case we wrote in the layout CharLib 1.0.0 writes, with made-up values, cut off inside a table */
library (charlib_case) {
  technology : cmos;
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit : "1pF";
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.0, 40.0");
    index_2 ("0.00072, 0.00288, 0.01152");
  }
  cell (INVX1_ASAP7_75T_R) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template_2x3) {
          index_1 ("5.0, 40.0");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "8.125000, 12.375000, 28.625000", \
            "14.250000, 19.5
