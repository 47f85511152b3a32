/* arcs with one delay table each */
library (demo_typ) {
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (demo_reset) {
    pin (R) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "R";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 0.9", "0.02, 0.15");
        }
        rise_transition (delay_2x2) {
          values ("0.5, 0.6", "0.7, 0.8");
        }
      }
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "R";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_2x2) {
          values ("0.01, 0.9", "0.02, 0.25");
        }
        fall_transition (delay_2x2) {
          values ("0.5, 0.6", "0.7, 0.8");
        }
      }
    }
  }
}
