/* interpolation case: the cell is named clatchet_inv_x1; written by make_cases.py */
library (interpolation_case) {
  cell (clatchet_inv_x1) {
    area : 14.52;
    pin (A) {
      direction : "input";
      capacitance : 0.012;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.3, 0.7");
          index_2 ("0.01, 0.02, 0.06");
          values ( \
            "1.5, 1.8, 3", \
            "1.9, 2.2, 3.4", \
            "2.7, 3, 4.2" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.3, 0.7");
          index_2 ("0.01, 0.02, 0.06");
          values ( \
            "0.8, 1, 1.8", \
            "1, 1.2, 2", \
            "1.4, 1.6, 2.4" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.3, 0.7");
          index_2 ("0.01, 0.02, 0.06");
          values ( \
            "1.2, 1.45, 2.45", \
            "1.5, 1.75, 2.75", \
            "2.1, 2.35, 3.35" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.3, 0.7");
          index_2 ("0.01, 0.02, 0.06");
          values ( \
            "0.67, 0.85, 1.57", \
            "0.85, 1.03, 1.75", \
            "1.21, 1.39, 2.11" \
          );
        }
      }
    }
  }
}
