/* ----------------------------------------------------------------------------
   three_cells.lib    Three combinational cells for the Verilog writer
   ----------------------------------------------------------------------------

   The table values are test numbers, not measurements. Every entry of a table
   differs, so a wrong row or column shows in the written delays.
*/

library (jerkfree_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0085, 0.0234");
  }
  /* Load is variable_1 here, so the rows of these tables run over load. */
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.0085, 0.0234");
    index_2 ("0.0186, 0.0966");
  }

  /* inverting 2-input cell */
  cell (je_nand2_1) {
    area : 7.2576;
    leakage_power () {
      value : 49.06;
      when : "!A&!B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0085, 0.0234");
          values ( \
            "0.0211, 0.0312, 0.0513", \
            "0.0421, 0.0622, 0.0823", \
            "0.0631, 0.0932, 0.1233" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0085, 0.0234");
          values ( \
            "0.0144, 0.0245, 0.0446", \
            "0.0318, 0.0419, 0.0620", \
            "0.0438, 0.0539, 0.0740" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0085, 0.0234");
          values ( \
            "0.0301, 0.0402, 0.0503", \
            "0.0446, 0.0547, 0.0648", \
            "0.0591, 0.0692, 0.0793" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0085, 0.0234");
          values ( \
            "0.0264, 0.0365, 0.0566", \
            "0.0487, 0.0688, 0.0889", \
            "0.0659, 0.0960, 0.1261" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0085, 0.0234");
          values ( \
            "0.0350, 0.0451, 0.0552", \
            "0.0490, 0.0591, 0.0692", \
            "0.0639, 0.0740, 0.0841" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0085, 0.0234");
          values ( \
            "0.0017, 0.0021, 0.0021", \
            "0.0015, 0.0019, 0.0020", \
            "0.0017, 0.0018, 0.0019" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0031;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0032;
    }
  }

  /* non-unate cell, function with a postfix negation */
  cell (je_xnor2_1) {
    area : 12.7008;
    pin (A) {
      direction : "input";
      capacitance : 0.0052;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0049;
    }
    pin (Y) {
      direction : "output";
      function : "(A^B)'";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0085, 0.0234");
          values ( \
            "0.0513, 0.0714, 0.0915", \
            "0.0713, 0.0914, 0.1115", \
            "0.0913, 0.1114, 0.1315" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0085, 0.0234");
          values ( \
            "0.0456, 0.0657, 0.0858", \
            "0.0656, 0.0857, 0.1058", \
            "0.0856, 0.1057, 0.1258" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0085, 0.0234");
          values ( \
            "0.0547, 0.0748, 0.0949", \
            "0.0747, 0.0948, 0.1149", \
            "0.0947, 0.1148, 0.1349" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0085, 0.0234");
          values ( \
            "0.0472, 0.0673, 0.0874", \
            "0.0672, 0.0873, 0.1074", \
            "0.0872, 0.1073, 0.1274" \
          );
        }
      }
    }
  }

  /* two outputs, tables on the load-first template */
  cell (je_voterr_1) {
    area : 54.432;
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (C) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "(A&B)|(B&C)|(A&C)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.1101, 0.1202", "0.1303, 0.1404");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.1111, 0.1212", "0.1313, 0.1414");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.1121, 0.1222", "0.1323, 0.1424");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.1131, 0.1232", "0.1333, 0.1434");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.1141, 0.1242", "0.1343, 0.1444");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.1151, 0.1252", "0.1353, 0.1454");
        }
      }
    }
    pin (ERR) {
      direction : "output";
      function : "(A^B)|(B^C)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.2101, 0.2202", "0.2303, 0.2404");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.2111, 0.2212", "0.2313, 0.2414");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.2121, 0.2222", "0.2323, 0.2424");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.2131, 0.2232", "0.2333, 0.2434");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.2141, 0.2242", "0.2343, 0.2444");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.2151, 0.2252", "0.2353, 0.2454");
        }
      }
    }
  }
}
