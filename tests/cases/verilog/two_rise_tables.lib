/* refused: two cell_rise tables in one group */
library (demo_typ) {
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (demo_and2) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
        cell_rise (delay_2x2) {
          values ("0.01, 0.02", "0.03, 0.05");
        }
      }
    }
  }
}
