/* ------------------------------------------------------------------------
   timing_2x2.lib    Delay and transition tables of one arc, values made up
   ------------------------------------------------------------------------ */

library (timing_2x2) {
  time_unit : "1ns";
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.6408");
    index_2 ("0.001, 0.0085");
  }
  cell (je_test_inv) {
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.020, 0.040", "0.080, 0.100");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.015, 0.030", "0.060, 0.090");
        }
        rise_transition (TIMING_DELAY_2x2) {
          values ("0.030, 0.060", "0.035, 0.065");
        }
        fall_transition (TIMING_DELAY_2x2) {
          values ("0.025, 0.050", "0.030, 0.055");
        }
      }
    }
  }
}
