/* ----------------------------------------------------------------------------
   conditional.lib    State-dependent arcs for the Verilog writer
   ----------------------------------------------------------------------------

   The table values are test numbers, not measurements.
*/

library (jerkfree_typ_1p20V_25C) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.0085, 0.0234");
  }

  cell (je_xnor2_1) {
    pin (Y) {
      direction : "output";
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.011, 0.012", "0.013, 0.014");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.021, 0.022", "0.023, 0.024");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.031, 0.032", "0.033, 0.034");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.041, 0.042", "0.043, 0.044");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.051, 0.052", "0.053, 0.054");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.061, 0.062", "0.063, 0.064");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.071, 0.072", "0.073, 0.074");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.081, 0.082", "0.083, 0.084");
        }
      }
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
}
