/* Hand-written kit latch; each read point holds a round value and all other entries are 9 */
library (sg13g2_compare_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_dllrq_1) {
    area : 24;
    cell_leakage_power : 300;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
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
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 0.3");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 0.5");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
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
          values ("9, 9", "9, 0.004");
        }
        fall_power (energy_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("9, 9", "9, 0.004");
        }
      }
      internal_power () {
        related_pin : "GATE_N";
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
    }
    pin (D) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("-0.01, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("-0.04, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.05, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.1, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9", "9, 9, 9, 9");
        }
      }
    }
    pin (GATE_N) {
      clock : true;
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.1, 9, 9, 9");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.003;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("9, 9, 9, 9");
        }
      }
    }
  }
}
