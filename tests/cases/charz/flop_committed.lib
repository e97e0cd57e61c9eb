/* ------------------------------------------------------------------------
   flop_committed.lib    Constraint tables of a flop, values made up
   ------------------------------------------------------------------------ */

library (flop_committed) {
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_6x6) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_6x6) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
  }
  cell (je_dfrtmr_1) {
    pin (CLK) {
      direction : "input";
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_6x6) {
          index_1 ("0.0186, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ("0.14, 0.25, 0.33, 0.55, 1.3, 2.8");
        }
        fall_constraint (mpw_CONSTRAINT_6x6) {
          index_1 ("0.0186, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ("0.15, 0.26, 0.35, 0.6, 1.4, 2.9");
        }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_6x6) {
          index_1 ("0.0186, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11, 0.09, 0.08, 0.08, 0.06, 0.05", \
            "0.1, 0.12, 0.13, 0.15, 0.18, 0.2", \
            "0.15, 0.17, 0.18, 0.19, 0.2, 0.21", \
            "0.25, 0.24, 0.23, 0.22, 0.21, 0.2", \
            "0.3, 0.29, 0.28, 0.27, 0.25, 0.24", \
            "0.4, 0.38, 0.36, 0.35, 0.32, 0.3" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (CONSTRAINT_6x6) {
          index_1 ("0.0186, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.174, 0.3294, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0027, 0.004, 0.007, 0.01, 0.03, 0.05", \
            "-0.02, -0.01, 0.0, 0.002, 0.01, 0.03", \
            "-0.04, -0.03, -0.02, -0.01, 0.005, 0.02", \
            "-0.05, -0.04, -0.03, -0.01, 0.005, 0.02", \
            "-0.12, -0.1, -0.09, -0.08, -0.06, -0.04", \
            "-0.2, -0.18, -0.16, -0.15, -0.12, -0.1" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.07, -0.05, 0.01", \
            "-0.1, -0.08, -0.02", \
            "-0.3, -0.25, -0.2" \
          );
        }
      }
    }
  }
}
