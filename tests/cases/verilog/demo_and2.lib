/* two arcs with unequal 3x4 tables: rows are input slews, columns output loads */
library (demo_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.33");
    index_2 ("0.001, 0.01, 0.035, 0.1");
  }
  power_lut_template (energy_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.33");
    index_2 ("0.001, 0.01, 0.035, 0.1");
  }
  cell (demo_and2) {
    area : 7.5;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    leakage_power () {
      when : "A&B";
      value : 12.5;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("0.001, 0.01, 0.035, 0.1");
          values ( \
            "0.0501, 0.0602, 0.0703, 0.0804", \
            "0.0905, 0.123456, 0.1507, 0.1808", \
            "0.1309, 0.2010, 0.2611, 0.3212" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("0.001, 0.01, 0.035, 0.1");
          values ("0.011, 0.012, 0.013, 0.014", "0.021, 0.022, 0.023, 0.024", "0.031, 0.032, 0.033, 0.034");
        }
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("0.001, 0.01, 0.035, 0.1");
          values ( \
            "0.0311, 0.0322, 0.0333, 0.0344", \
            "0.0355, 0.0456789, 0.0577, 0.0688", \
            "0.0799, 0.0810, 0.0921, 0.1032" \
          );
        }
        fall_transition (delay_3x4) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("0.001, 0.01, 0.035, 0.1");
          values ("0.041, 0.042, 0.043, 0.044", "0.051, 0.052, 0.053, 0.054", "0.061, 0.062, 0.063, 0.064");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_3x4) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("0.001, 0.01, 0.035, 0.1");
          values ("0.111, 0.122, 0.133, 0.144", "0.155, 0.2, 0.177, 0.188", "0.199, 0.21, 0.221, 0.232");
        }
        cell_rise (delay_3x4) {
          index_1 ("0.02, 0.1, 0.33");
          index_2 ("0.001, 0.01, 0.035, 0.1");
          values ("0.811, 0.922, 1.033, 1.144", "1.055, 1.23449, 1.377, 1.488", "1.299, 1.51, 1.721, 1.932");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x4) {
          values ("1, 2, 3, 4", "5, 6, 7, 8", "9, 10, 11, 12");
        }
      }
    }
  }
}
