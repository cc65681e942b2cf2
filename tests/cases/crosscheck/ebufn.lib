/* EBUFN_X2 on a 2 by 2 grid, for the cross-check tests of the three-state arcs and EN_N's own energy */
library (tiny_ebufn) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.08;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.2");
    index_2 ("0.002, 0.008");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.2");
    index_2 ("0.002, 0.008");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.03, 0.2");
  }
  cell (EBUFN_X2) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (EN_N) {
      direction : input;
      capacitance : 0.0053;
      internal_power () {
        when : "!A";
        rise_power (passive_2) {
          index_1 ("0.03, 0.2");
          values ("-0.0033, -0.0034");
        }
      }
      internal_power () {
        when : "A";
        rise_power (passive_2) {
          index_1 ("0.03, 0.2");
          values ("-0.0032, -0.00335");
        }
      }
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "EN_N";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.03, 0.2");
          index_2 ("0.002, 0.008");
          values ("0.095, 0.126", "0.169, 0.198");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.03, 0.2");
          index_2 ("0.002, 0.008");
          values ("0.036, 0.073", "0.039, 0.073");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.03, 0.2");
          index_2 ("0.002, 0.008");
          values ("0.097, 0.121", "0.168, 0.193");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.03, 0.2");
          index_2 ("0.002, 0.008");
          values ("0.032, 0.057", "0.035, 0.058");
        }
      }
      timing () {
        related_pin : "EN_N";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          index_1 ("0.03, 0.2");
          index_2 ("0.002, 0.008");
          values ("0.053, 0.081", "0.104, 0.14");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.03, 0.2");
          index_2 ("0.002, 0.008");
          values ("0.036, 0.072", "0.05, 0.083");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.03, 0.2");
          index_2 ("0.002, 0.008");
          values ("0.089, 0.112", "0.155, 0.179");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.03, 0.2");
          index_2 ("0.002, 0.008");
          values ("0.03, 0.057", "0.031, 0.057");
        }
      }
      internal_power () {
        related_pin : "EN_N";
        rise_power (energy_2x2) {
          index_1 ("0.03, 0.2");
          index_2 ("0.002, 0.008");
          values ("0.0159, 0.0158", "0.0161, 0.0160");
        }
        fall_power (energy_2x2) {
          index_1 ("0.03, 0.2");
          index_2 ("0.002, 0.008");
          values ("0.016, 0.0159", "0.0162, 0.0161");
        }
      }
      timing () {
        related_pin : "EN_N";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.03, 0.2");
          index_2 ("0.002, 0.008");
          values ("0.063, 0.063", "0.129, 0.129");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.03, 0.2");
          index_2 ("0.002, 0.008");
          values ("0.013, 0.013", "0.039, 0.039");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.03, 0.2");
          index_2 ("0.002, 0.008");
          values ("0.031, 0.031", "0.029, 0.029");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.03, 0.2");
          index_2 ("0.002, 0.008");
          values ("0.011, 0.011", "0.099, 0.099");
        }
      }
    }
  }
}
