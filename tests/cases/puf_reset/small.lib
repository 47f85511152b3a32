library (case) {
  cell (gec_puf_bit_1) {
    pin (R) {
      direction : input;
      internal_power () {
        fall_power (passive_energy_3) {
          index_1 ("0.018600, 0.100000, 0.330000");
          values ("0.011, 0.022, 0.033");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "R";
        cell_rise (delay_3x3) {
          index_1 ("0.018600, 0.100000, 0.330000");
          index_2 ("0.001000, 0.010000, 0.035000");
          values ( \
            "0.5, 0.6, 0.7", \
            "0.8, 0.9, 1.0", \
            "1.1, 1.2, 1.3" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "R";
        cell_rise (delay_3x3) {
          index_1 ("0.018600, 0.100000, 0.330000");
          index_2 ("0.001000, 0.010000, 0.035000");
          values ( \
            "0.11, 0.12, 0.13", \
            "0.21, 0.22, 0.23", \
            "0.31, 0.32, 0.33" \
          );
        }
      }
    }
  }
}
