/* A case we wrote in the layout CharLib 1.0.0 writes, with made-up values */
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
  capacitive_load_unit : "1pF";

  /* Slew characteristics */
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_lower_threshold_pct_fall : 20;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;

  /* Operating Conditions */
  nom_process : 1;
  nom_voltage : 0.7;
  nom_temperature : 25;

  /* Table Templates */
  lu_table_template (setup_template_2x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("5.0, 40.0");
    index_2 ("0.00072, 0.00288, 0.01152");
  }
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.0, 40.0");
    index_2 ("0.00072, 0.00288, 0.01152");
  }
  lu_table_template (hold_template_2x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("5.0, 40.0");
    index_2 ("0.00072, 0.00288, 0.01152");
  }

  /* DFFHQNX1_ASAP7_75T_R */
  cell (DFFHQNX1_ASAP7_75T_R) {
    area : 0;
    pin (CLK) {
      direction : input;
      capacitance : 0.000510;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
      clock : true;
    }
    pin (D) {
      direction : input;
      capacitance : 0.000620;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (setup_template_2x3) {
          index_1 ("5.0, 40.0");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "21.250000, 22.500000, 23.750000", \
            "27.125000, 28.375000, 29.625000");
        }
        fall_constraint (setup_template_2x3) {
          index_1 ("5.0, 40.0");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "17.125000, 18.250000, 19.375000", \
            "24.500000, 25.625000, 26.750000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (hold_template_2x3) {
          index_1 ("5.0, 40.0");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "-6.125000, -5.250000, -4.375000", \
            "-9.500000, -8.625000, -7.750000");
        }
        fall_constraint (hold_template_2x3) {
          index_1 ("5.0, 40.0");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "-3.125000, -2.250000, -1.375000", \
            "-7.500000, -6.625000, -5.750000");
        }
      }
    }
    pin (QN) {
      direction : output;
      capacitance : 0.000000;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
      timing () {
        related_pin : "QN";
        timing_type : rising_edge;
        cell_rise (delay_template_2x3) {
          index_1 ("5.0, 40.0");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "48.125000, 53.375000, 71.625000", \
            "55.250000, 60.500000, 78.750000");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("5.0, 40.0");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "11.125000, 19.250000, 52.375000", \
            "12.500000, 20.625000, 53.750000");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("5.0, 40.0");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "44.375000, 49.125000, 65.875000", \
            "51.625000, 56.375000, 73.125000");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("5.0, 40.0");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "9.375000, 16.125000, 44.875000", \
            "10.750000, 17.500000, 46.250000");
        }
      }
    }
  }

  /* INVX1_ASAP7_75T_R */
  cell (INVX1_ASAP7_75T_R) {
    cell_footprint : inv;
    area : 0;
    pin (A) {
      direction : input;
      capacitance : 0.000630;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
    }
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
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "8.125000, 12.375000, 28.625000", \
            "14.250000, 19.500000, 36.750000");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("5.0, 40.0");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "6.375000, 13.125000, 41.875000", \
            "13.625000, 18.875000, 44.125000");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("5.0, 40.0");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "7.250000, 10.500000, 23.750000", \
            "12.125000, 16.375000, 30.625000");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("5.0, 40.0");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "5.125000, 10.250000, 32.375000", \
            "11.500000, 15.625000, 35.750000");
        }
      }
    }
  }
}
