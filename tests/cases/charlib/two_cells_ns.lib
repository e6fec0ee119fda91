/* A case we wrote in the layout CharLib 1.0.0 writes, with made-up values: those of the ps case, written in ns */
library (charlib_case) {
  technology : cmos;
  delay_model : table_lookup;
  bus_naming_style : "%s-%d";

  /* Units */
  time_unit : "1ns";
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
    index_1 ("0.005, 0.04");
    index_2 ("0.00072, 0.00288, 0.01152");
  }
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.04");
    index_2 ("0.00072, 0.00288, 0.01152");
  }
  lu_table_template (hold_template_2x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.005, 0.04");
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
          index_1 ("0.005, 0.04");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "0.021250, 0.022500, 0.023750", \
            "0.027125, 0.028375, 0.029625");
        }
        fall_constraint (setup_template_2x3) {
          index_1 ("0.005, 0.04");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "0.017125, 0.018250, 0.019375", \
            "0.024500, 0.025625, 0.026750");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (hold_template_2x3) {
          index_1 ("0.005, 0.04");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "-0.006125, -0.005250, -0.004375", \
            "-0.009500, -0.008625, -0.007750");
        }
        fall_constraint (hold_template_2x3) {
          index_1 ("0.005, 0.04");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "-0.003125, -0.002250, -0.001375", \
            "-0.007500, -0.006625, -0.005750");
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
          index_1 ("0.005, 0.04");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "0.048125, 0.053375, 0.071625", \
            "0.055250, 0.060500, 0.078750");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.005, 0.04");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "0.011125, 0.019250, 0.052375", \
            "0.012500, 0.020625, 0.053750");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.005, 0.04");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "0.044375, 0.049125, 0.065875", \
            "0.051625, 0.056375, 0.073125");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.005, 0.04");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "0.009375, 0.016125, 0.044875", \
            "0.010750, 0.017500, 0.046250");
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
          index_1 ("0.005, 0.04");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "0.008125, 0.012375, 0.028625", \
            "0.014250, 0.019500, 0.036750");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.005, 0.04");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "0.006375, 0.013125, 0.041875", \
            "0.013625, 0.018875, 0.044125");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.005, 0.04");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "0.007250, 0.010500, 0.023750", \
            "0.012125, 0.016375, 0.030625");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.005, 0.04");
          index_2 ("0.00072, 0.00288, 0.01152");
          values ( \
            "0.005125, 0.010250, 0.032375", \
            "0.011500, 0.015625, 0.035750");
        }
      }
    }
  }
}
