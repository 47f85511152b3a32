/* ring stage with delays far apart, for a timed Icarus bench */
library (ring_timed) {
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (gec_ring_stage_1) {
    pin (A) {
      direction : input;
    }
    pin (EN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 2.0", "0.05, 0.3");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 2.0", "0.05, 0.7");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 2.0", "0.05, 0.4");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 2.0", "0.05, 0.8");
        }
      }
    }
    pin (TAP) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 2.0", "0.05, 0.5");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 2.0", "0.05, 0.9");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 2.0", "0.05, 0.6");
        }
        cell_fall (delay_2x2) {
          values ("0.01, 2.0", "0.05, 1.1");
        }
      }
    }
  }
}
