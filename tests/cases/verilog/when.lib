/* several when groups for one pin pair */
library (demo_typ) {
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (demo_when) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 0.9", "0.02, 0.3");
        }
        cell_fall (delay_2x2) {
          values ("0.03, 0.9", "0.04, 0.1");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 0.9", "0.02, 0.2");
        }
        cell_fall (delay_2x2) {
          values ("0.03, 0.9", "0.04, 0.4");
        }
      }
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 0.9", "0.02, 0.21");
        }
        cell_fall (delay_2x2) {
          values ("0.03, 0.9", "0.04, 0.43");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 0.9", "0.02, 0.31");
        }
        cell_fall (delay_2x2) {
          values ("0.03, 0.9", "0.04, 0.11");
        }
      }
    }
    pin (W) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 0.9", "0.02, 0.5");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.01, 0.9", "0.02, 0.12");
        }
        cell_fall (delay_2x2) {
          values ("0.03, 0.9", "0.04, 0.22");
        }
      }
    }
  }
}
