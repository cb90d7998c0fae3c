/* kit_compare case: kit_inv whose last load, 0.0401, is just past ours_tt's 0.04 */
library (kit_past) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.02, 0.0401");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.02, 0.0401");
  }
  cell (kit_inv) {
    area : 3.6288;
    cell_leakage_power : 100;
    leakage_power () {
      value : 120;
      when : "A&!Y";
    }
    leakage_power () {
      value : 80;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.10, 0.20, 0.40", \
            "0.20, 0.30, 0.50", \
            "0.40, 0.50, 0.80" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.05, 0.10, 0.20", \
            "0.10, 0.15, 0.25", \
            "0.20, 0.25, 0.40" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.10, 0.20, 0.40", \
            "0.20, 0.30, 0.50", \
            "0.40, 0.50, 0.80" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.05, 0.10, 0.20", \
            "0.10, 0.15, 0.25", \
            "0.20, 0.25, 0.40" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ( \
            "0.010, 0.012, 0.014", \
            "0.011, 0.013, 0.015", \
            "0.012, 0.014, 0.016" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.008, 0.010, 0.012", \
            "0.009, 0.011, 0.013", \
            "0.010, 0.012, 0.014" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0020;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
    }
  }
}
