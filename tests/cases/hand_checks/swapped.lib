/* good.lib with cell_rise and cell_fall swapped, for tests only */
library (hand_cases) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  cell (chw_inv_4) {
    area : 10.8864;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0936, 0.156");
          values ( \
            "0.016, 0.081, 0.124", \
            "0.031, 0.114689, 0.158", \
            "0.039, 0.148, 0.191" \
          );
        }
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0936, 0.156");
          values ( \
            "0.015, 0.067, 0.101", \
            "0.031, 0.102403, 0.137", \
            "0.040, 0.137, 0.172" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0062;
    }
  }
  cell (chw_buf_8) {
    area : 23.5872;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.1872, 0.312");
          values ( \
            "0.048, 0.118, 0.161", \
            "0.082, 0.151317, 0.195", \
            "0.107, 0.179, 0.222" \
          );
        }
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.1872, 0.312");
          values ( \
            "0.054, 0.116, 0.151", \
            "0.087, 0.148875, 0.184", \
            "0.112, 0.176, 0.211" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0054;
    }
  }
}
