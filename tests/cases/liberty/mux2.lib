/* MUX2_X1 with 3x3 delay tables, a distinct table for each related pin */
library (mux2_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08");
    index_2 ("0.001, 0.004, 0.01");
  }
  cell (MUX2_X1) {
    pin (D0) { direction : input; capacitance : 0.0033; }
    pin (D1) { direction : input; capacitance : 0.0034; }
    pin (S) { direction : input; capacitance : 0.0041; }
    pin (Y) {
      direction : output;
      function : "((S&D1)|(!S&D0))";
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.03, 0.08");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.081, 0.095, 0.118", "0.086, 0.101, 0.124", "0.119, 0.134, 0.163");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.03, 0.08");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.092, 0.105, 0.127", "0.097, 0.111, 0.133", "0.131, 0.146, 0.176");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!D0&D1";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.03, 0.08");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.071, 0.085, 0.108", "0.076, 0.091, 0.114", "0.109, 0.124, 0.153");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.03, 0.08");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.082, 0.095, 0.117", "0.087, 0.101, 0.123", "0.121, 0.136, 0.166");
        }
      }
      timing () {
        related_pin : "D1";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.03, 0.08");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.062, 0.076, 0.099", "0.066, 0.081, 0.104", "0.091, 0.107, 0.128");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.03, 0.08");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.071, 0.084, 0.106", "0.075, 0.089, 0.111", "0.104, 0.119, 0.144");
        }
      }
      timing () {
        related_pin : "D0";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.03, 0.08");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.061, 0.075, 0.098", "0.065, 0.080, 0.103", "0.090, 0.106, 0.127");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.03, 0.08");
          index_2 ("0.001, 0.004, 0.01");
          values ("0.069, 0.082, 0.104", "0.073, 0.087, 0.109", "0.102, 0.117, 0.141");
        }
      }
    }
  }
}
