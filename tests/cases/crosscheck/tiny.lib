/* INV_X1 on a 2 by 2 grid, for the cross-check tests */
library (tiny) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.08, 0.2");
    index_2 ("0.025, 0.05");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.08, 0.2");
    index_2 ("0.025, 0.05");
  }
  cell (INV_X1) {
    cell_leakage_power : 303.4555;
    leakage_power () {
      value : 131.915;
      when : "!A";
    }
    leakage_power () {
      value : 474.996;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.08, 0.2");
          index_2 ("0.025, 0.05");
          values ("0.11, 0.16", "0.15, 0.24");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.08, 0.2");
          index_2 ("0.025, 0.05");
          values ("0.06, 0.1", "0.12, 0.2");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.08, 0.2");
          index_2 ("0.025, 0.05");
          values ("0.09, 0.14", "0.13, 0.21");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.08, 0.2");
          index_2 ("0.025, 0.05");
          values ("0.05, 0.08", "0.1, 0.16");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.08, 0.2");
          index_2 ("0.025, 0.05");
          values ("0.0039, 0.004", "0.0041, 0.0042");
        }
        fall_power (energy_2x2) {
          index_1 ("0.08, 0.2");
          index_2 ("0.025, 0.05");
          values ("-0.0006, -0.0004", "-0.0003, -0.0002");
        }
      }
    }
  }
}
