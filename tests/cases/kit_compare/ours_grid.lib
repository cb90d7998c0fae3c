/* kit_compare case: chw_inv on a coarser 2x2 grid than the kit's */
library (ours_grid) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_coarse) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0, 0.5");
    index_2 ("0.0, 0.05");
  }
  power_lut_template (power_coarse) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0, 0.5");
    index_2 ("0.0, 0.05");
  }
  cell (chw_inv) {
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
        cell_rise (delay_coarse) {
          values ("0.0, 0.5", "1.0, 2.5");
        }
        rise_transition (delay_coarse) {
          values ("0.02, 0.4", "0.3, 0.6");
        }
        cell_fall (delay_coarse) {
          values ("0.02, 0.5", "0.8, 1.2");
        }
        fall_transition (delay_coarse) {
          values ("0.02, 0.4", "0.3, 0.6");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_coarse) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
        fall_power (power_coarse) {
          values ("0.01, 0.02", "0.03, 0.04");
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
