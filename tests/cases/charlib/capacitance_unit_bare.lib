/* A case we wrote in the layout CharLib 1.0.0 writes, with made-up values; CharLib asked for fF writes this bare capacitive_load_unit */
library (charlib_case) {
  technology : cmos;
  delay_model : table_lookup;
  bus_naming_style : "%s-%d";

  /* Units */
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1Ohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit : "1";

  /* Table Templates */
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.0, 40.0");
    index_2 ("0.72, 2.88, 11.52");
  }

  /* INVX1_ASAP7_75T_R */
  cell (INVX1_ASAP7_75T_R) {
    cell_footprint : inv;
    area : 0;
    pin (Y) {
      direction : output;
      capacitance : 0.000000;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
      function : "(!A)";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_2x3) {
          index_1 ("5.0, 40.0");
          index_2 ("0.72, 2.88, 11.52");
          values ( \
            "8.125000, 12.375000, 28.625000", \
            "14.250000, 19.500000, 36.750000");
        }
      }
    }
  }
}
