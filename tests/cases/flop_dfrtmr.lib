/* ----------------------------------------------------------------------------
   flop_dfrtmr.lib    One flip-flop with asynchronous clear for the Verilog writer
   ----------------------------------------------------------------------------

   The table values are test numbers, not measurements. Every entry of a table
   differs, and the entries that the writer takes differ from table to table, so a
   wrong row, column or table shows in the written specify block. Hold and removal
   are negative at the smallest transitions, as they often are. The recovery
   table takes its indices from its template.
*/

library (jerkfree_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (TIMING_DELAY_7x8ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0085, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x8ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0085, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_3x1) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
  }

  cell (je_dfrtmr_1) {
    area : 100.0;
    dont_use : true;
    cell_leakage_power : 512.5;
    leakage_power () {
      value : 498.1;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 526.9;
      when : "CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 471.3;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2000, 0.2010, 0.2020, 0.2030, 0.2040, 0.2050, 0.2060, 0.2070", \
            "0.2100, 0.2110, 0.2120, 0.2130, 0.2140, 0.2150, 0.2160, 0.2170", \
            "0.2200, 0.2210, 0.2220, 0.2230, 0.2240, 0.2250, 0.2260, 0.2270", \
            "0.2300, 0.2310, 0.2320, 0.2330, 0.2340, 0.2350, 0.2360, 0.2370", \
            "0.2400, 0.2410, 0.2420, 0.2430, 0.2440, 0.2450, 0.2460, 0.2470", \
            "0.2500, 0.2510, 0.2520, 0.2530, 0.2540, 0.2550, 0.2560, 0.2570", \
            "0.2600, 0.2610, 0.2620, 0.2630, 0.2640, 0.2650, 0.2660, 0.2670" \
          );
        }
        rise_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0300, 0.0310, 0.0320, 0.0330, 0.0340, 0.0350, 0.0360, 0.0370", \
            "0.0400, 0.0410, 0.0420, 0.0430, 0.0440, 0.0450, 0.0460, 0.0470", \
            "0.0500, 0.0510, 0.0520, 0.0530, 0.0540, 0.0550, 0.0560, 0.0570", \
            "0.0600, 0.0610, 0.0620, 0.0630, 0.0640, 0.0650, 0.0660, 0.0670", \
            "0.0700, 0.0710, 0.0720, 0.0730, 0.0740, 0.0750, 0.0760, 0.0770", \
            "0.0800, 0.0810, 0.0820, 0.0830, 0.0840, 0.0850, 0.0860, 0.0870", \
            "0.0900, 0.0910, 0.0920, 0.0930, 0.0940, 0.0950, 0.0960, 0.0970" \
          );
        }
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1800, 0.1810, 0.1820, 0.1830, 0.1840, 0.1850, 0.1860, 0.1870", \
            "0.1900, 0.1910, 0.1920, 0.1930, 0.1940, 0.1950, 0.1960, 0.1970", \
            "0.2000, 0.2010, 0.2020, 0.2030, 0.2040, 0.2050, 0.2060, 0.2070", \
            "0.2100, 0.2110, 0.2120, 0.2130, 0.2140, 0.2150, 0.2160, 0.2170", \
            "0.2200, 0.2210, 0.2220, 0.2230, 0.2240, 0.2250, 0.2260, 0.2270", \
            "0.2300, 0.2310, 0.2320, 0.2330, 0.2340, 0.2350, 0.2360, 0.2370", \
            "0.2400, 0.2410, 0.2420, 0.2430, 0.2440, 0.2450, 0.2460, 0.2470" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0250, 0.0260, 0.0270, 0.0280, 0.0290, 0.0300, 0.0310, 0.0320", \
            "0.0350, 0.0360, 0.0370, 0.0380, 0.0390, 0.0400, 0.0410, 0.0420", \
            "0.0450, 0.0460, 0.0470, 0.0480, 0.0490, 0.0500, 0.0510, 0.0520", \
            "0.0550, 0.0560, 0.0570, 0.0580, 0.0590, 0.0600, 0.0610, 0.0620", \
            "0.0650, 0.0660, 0.0670, 0.0680, 0.0690, 0.0700, 0.0710, 0.0720", \
            "0.0750, 0.0760, 0.0770, 0.0780, 0.0790, 0.0800, 0.0810, 0.0820", \
            "0.0850, 0.0860, 0.0870, 0.0880, 0.0890, 0.0900, 0.0910, 0.0920" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2400, 0.2410, 0.2420, 0.2430, 0.2440, 0.2450, 0.2460, 0.2470", \
            "0.2500, 0.2510, 0.2520, 0.2530, 0.2540, 0.2550, 0.2560, 0.2570", \
            "0.2600, 0.2610, 0.2620, 0.2630, 0.2640, 0.2650, 0.2660, 0.2670", \
            "0.2700, 0.2710, 0.2720, 0.2730, 0.2740, 0.2750, 0.2760, 0.2770", \
            "0.2800, 0.2810, 0.2820, 0.2830, 0.2840, 0.2850, 0.2860, 0.2870", \
            "0.2900, 0.2910, 0.2920, 0.2930, 0.2940, 0.2950, 0.2960, 0.2970", \
            "0.3000, 0.3010, 0.3020, 0.3030, 0.3040, 0.3050, 0.3060, 0.3070" \
          );
        }
        fall_transition (TIMING_DELAY_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0260, 0.0270, 0.0280, 0.0290, 0.0300, 0.0310, 0.0320, 0.0330", \
            "0.0360, 0.0370, 0.0380, 0.0390, 0.0400, 0.0410, 0.0420, 0.0430", \
            "0.0460, 0.0470, 0.0480, 0.0490, 0.0500, 0.0510, 0.0520, 0.0530", \
            "0.0560, 0.0570, 0.0580, 0.0590, 0.0600, 0.0610, 0.0620, 0.0630", \
            "0.0660, 0.0670, 0.0680, 0.0690, 0.0700, 0.0710, 0.0720, 0.0730", \
            "0.0760, 0.0770, 0.0780, 0.0790, 0.0800, 0.0810, 0.0820, 0.0830", \
            "0.0860, 0.0870, 0.0880, 0.0890, 0.0900, 0.0910, 0.0920, 0.0930" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00400, 0.00401, 0.00402, 0.00403, 0.00404, 0.00405, 0.00406, 0.00407", \
            "0.00410, 0.00411, 0.00412, 0.00413, 0.00414, 0.00415, 0.00416, 0.00417", \
            "0.00420, 0.00421, 0.00422, 0.00423, 0.00424, 0.00425, 0.00426, 0.00427", \
            "0.00430, 0.00431, 0.00432, 0.00433, 0.00434, 0.00435, 0.00436, 0.00437", \
            "0.00440, 0.00441, 0.00442, 0.00443, 0.00444, 0.00445, 0.00446, 0.00447", \
            "0.00450, 0.00451, 0.00452, 0.00453, 0.00454, 0.00455, 0.00456, 0.00457", \
            "0.00460, 0.00461, 0.00462, 0.00463, 0.00464, 0.00465, 0.00466, 0.00467" \
          );
        }
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00360, 0.00361, 0.00362, 0.00363, 0.00364, 0.00365, 0.00366, 0.00367", \
            "0.00370, 0.00371, 0.00372, 0.00373, 0.00374, 0.00375, 0.00376, 0.00377", \
            "0.00380, 0.00381, 0.00382, 0.00383, 0.00384, 0.00385, 0.00386, 0.00387", \
            "0.00390, 0.00391, 0.00392, 0.00393, 0.00394, 0.00395, 0.00396, 0.00397", \
            "0.00400, 0.00401, 0.00402, 0.00403, 0.00404, 0.00405, 0.00406, 0.00407", \
            "0.00410, 0.00411, 0.00412, 0.00413, 0.00414, 0.00415, 0.00416, 0.00417", \
            "0.00420, 0.00421, 0.00422, 0.00423, 0.00424, 0.00425, 0.00426, 0.00427" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x8ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0085, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00310, 0.00311, 0.00312, 0.00313, 0.00314, 0.00315, 0.00316, 0.00317", \
            "0.00320, 0.00321, 0.00322, 0.00323, 0.00324, 0.00325, 0.00326, 0.00327", \
            "0.00330, 0.00331, 0.00332, 0.00333, 0.00334, 0.00335, 0.00336, 0.00337", \
            "0.00340, 0.00341, 0.00342, 0.00343, 0.00344, 0.00345, 0.00346, 0.00347", \
            "0.00350, 0.00351, 0.00352, 0.00353, 0.00354, 0.00355, 0.00356, 0.00357", \
            "0.00360, 0.00361, 0.00362, 0.00363, 0.00364, 0.00365, 0.00366, 0.00367", \
            "0.00370, 0.00371, 0.00372, 0.00373, 0.00374, 0.00375, 0.00376, 0.00377" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0028;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3x1) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.1180, 0.6250, 2.0700");
        }
        fall_constraint (mpw_CONSTRAINT_3x1) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.1350, 0.6400, 2.0800");
        }
      }
      internal_power () {
        when : "!D&RESET_B";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0051, 0.0052, 0.0053, 0.0055, 0.0059, 0.0068, 0.0087");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0047, 0.0048, 0.0049, 0.0051, 0.0055, 0.0064, 0.0083");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1120, 0.0910, 0.0530", \
            "0.2720, 0.1860, 0.1410", \
            "0.5150, 0.4130, 0.3570" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.1250, 0.0780, 0.0240", \
            "0.2940, 0.1710, 0.0880", \
            "0.6060, 0.4900, 0.4170" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0450, -0.0120, 0.0270", \
            "-0.1890, -0.1380, -0.1040", \
            "-0.3390, -0.3250, -0.2980" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0310, 0.0180, 0.0650", \
            "-0.1900, -0.0940, -0.0250", \
            "-0.4150, -0.3630, -0.3150" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0051;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ( \
            "0.1300, 0.0700, 0.0150", \
            "0.2810, 0.1990, 0.1560", \
            "0.5710, 0.4780, 0.4290" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0980, -0.0400, 0.0090", \
            "-0.2520, -0.1780, -0.1410", \
            "-0.5280, -0.4490, -0.4050" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_3x1) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.1050, 0.6100, 2.0500");
        }
      }
    }
  }
}
