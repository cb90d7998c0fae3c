/* kit_compare case: ours_tt.lib with chw_buf cell_fall slower at (0.4, 0.01) only */
library (ours_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  cell ("chw_inv") {
    area : 3.6288;
    cell_leakage_power : 110;
    leakage_power () {
      value : 132;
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
        cell_rise (delay) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.12, 0.20, 0.40", \
            "0.20, 0.30, 0.50", \
            "0.40, 0.50, 0.72" \
          );
        }
        rise_transition (delay) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.05, 0.10, 0.20", \
            "0.10, 0.15, 0.25", \
            "0.20, 0.25, 0.40" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.08, 0.20, 0.40", \
            "0.20, 0.30, 0.50", \
            "0.40, 0.50, 0.88" \
          );
        }
        fall_transition (delay) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.05, 0.10, 0.20", \
            "0.10, 0.15, 0.25", \
            "0.20, 0.25, 0.40" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.015, 0.018, 0.021", \
            "0.0165, 0.0195, 0.0225", \
            "0.018, 0.021, 0.024" \
          );
        }
        fall_power (power) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.012, 0.015, 0.018", \
            "0.0135, 0.0165, 0.0195", \
            "0.015, 0.018, 0.021" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0022;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
    }
  }
  cell ("chw_buf") {
    area : 5.4432;
    cell_leakage_power : 150;
    leakage_power () {
      value : 140;
      when : "A&Z";
    }
    leakage_power () {
      value : 160;
      when : "!A&!Z";
    }
    pin (Z) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.20, 0.40", "0.30, 0.60");
        }
        rise_transition (delay) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.06, 0.20", "0.12, 0.26");
        }
        cell_fall (delay) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.18, 0.36", "0.31, 0.56");
        }
        fall_transition (delay) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.06, 0.20", "0.12, 0.26");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.020, 0.022", "0.024, 0.026");
        }
        fall_power (power) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.04");
          values ("0.018, 0.020", "0.022, 0.024");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0015;
      rise_capacitance : 0.0016;
    }
  }
  cell ("chw_str_1") {
    area : 7.2576;
    cell_leakage_power : 10;
    pin (A) {
      direction : "inout";
      capacitance : 0.003;
    }
  }
}
