/* Hand-written clatchet latch and C-element; each read point holds a round value and all other entries are 9 */
library (clatchet_compare_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (clatchet_latn_x1) {
    area : 30;
    cell_leakage_power : 150;
    latch (IQ, IQN) {
      enable : "!CK";
      data_in : "D";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.008;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ("0.12, 9, 9", "9, 9, 9", "9, 9, 9");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ("0.08, 9, 9", "9, 9, 9", "9, 9, 9");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ("-0.05, 9, 9", "9, 9, 9", "9, 9, 9");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          index_2 ("0.0186, 0.6408, 2.5074");
          values ("-0.02, 9, 9", "9, 9, 9", "9, 9, 9");
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      capacitance : 0.006;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.6408, 2.5074");
          values ("0.15, 9, 9");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 0.6");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 0.4");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 0.5");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 0.3");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 9");
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 9");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 0.002");
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 0.01");
        }
      }
    }
  }
  cell (clatchet_celem_x1) {
    area : 20;
    cell_leakage_power : 100;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (Y) {
      direction : "output";
      state_function : "IQ";
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 9");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 9");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 0.45");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 0.55");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 9");
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 9");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 0.01");
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 0.03");
        }
      }
    }
  }
}
