/* verilog_typ.lib: a hand-made typical Liberty for the Verilog writer's tests;
   each table's entry [r][c] is its code plus r/10 plus c/100 */
library (verilog_typ) {
  time_unit : "1ns";
  cell (chw_inv_4) {
    area : 10.8864;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "1, 1.01, 1.02, 1.03, 1.04, 1.05, 1.06", \
            "1.1, 1.11, 1.12, 1.13, 1.14, 1.15, 1.16", \
            "1.2, 1.21, 1.22, 1.23, 1.24, 1.25, 1.26", \
            "1.3, 1.31, 1.32, 1.33, 1.34, 1.35, 1.36", \
            "1.4, 1.41, 1.42, 1.43, 1.44, 1.45, 1.46", \
            "1.5, 1.51, 1.52, 1.53, 1.54, 1.55, 1.56", \
            "1.6, 1.61, 1.62, 1.63, 1.64, 1.65, 1.66" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "2, 2.01, 2.02, 2.03, 2.04, 2.05, 2.06", \
            "2.1, 2.11, 2.12, 2.13, 2.14, 2.15, 2.16", \
            "2.2, 2.21, 2.22, 2.23, 2.24, 2.25, 2.26", \
            "2.3, 2.31, 2.32, 2.33, 2.34, 2.35, 2.36", \
            "2.4, 2.41, 2.42, 2.43, 2.44, 2.45, 2.46", \
            "2.5, 2.51, 2.52, 2.53, 2.54, 2.55, 2.56", \
            "2.6, 2.61, 2.62, 2.63, 2.64, 2.65, 2.66" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "3, 3.01, 3.02, 3.03, 3.04, 3.05, 3.06", \
            "3.1, 3.11, 3.12, 3.13, 3.14, 3.15, 3.16", \
            "3.2, 3.21, 3.22, 3.23, 3.24, 3.25, 3.26", \
            "3.3, 3.31, 3.32, 3.33, 3.34, 3.35, 3.36", \
            "3.4, 3.41, 3.42, 3.43, 3.44, 3.45, 3.46", \
            "3.5, 3.51, 3.52, 3.53, 3.54, 3.55, 3.56", \
            "3.6, 3.61, 3.62, 3.63, 3.64, 3.65, 3.66" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "4, 4.01, 4.02, 4.03, 4.04, 4.05, 4.06", \
            "4.1, 4.11, 4.12, 4.13, 4.14, 4.15, 4.16", \
            "4.2, 4.21, 4.22, 4.23, 4.24, 4.25, 4.26", \
            "4.3, 4.31, 4.32, 4.33, 4.34, 4.35, 4.36", \
            "4.4, 4.41, 4.42, 4.43, 4.44, 4.45, 4.46", \
            "4.5, 4.51, 4.52, 4.53, 4.54, 4.55, 4.56", \
            "4.6, 4.61, 4.62, 4.63, 4.64, 4.65, 4.66" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.01;
    }
  }
  cell (chw_buf_8) {
    area : 10.8864;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "5, 5.01, 5.02, 5.03, 5.04, 5.05, 5.06", \
            "5.1, 5.11, 5.12, 5.13, 5.14, 5.15, 5.16", \
            "5.2, 5.21, 5.22, 5.23, 5.24, 5.25, 5.26", \
            "5.3, 5.31, 5.32, 5.33, 5.34, 5.35, 5.36", \
            "5.4, 5.41, 5.42, 5.43, 5.44, 5.45, 5.46", \
            "5.5, 5.51, 5.52, 5.53, 5.54, 5.55, 5.56", \
            "5.6, 5.61, 5.62, 5.63, 5.64, 5.65, 5.66" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "6, 6.01, 6.02, 6.03, 6.04, 6.05, 6.06", \
            "6.1, 6.11, 6.12, 6.13, 6.14, 6.15, 6.16", \
            "6.2, 6.21, 6.22, 6.23, 6.24, 6.25, 6.26", \
            "6.3, 6.31, 6.32, 6.33, 6.34, 6.35, 6.36", \
            "6.4, 6.41, 6.42, 6.43, 6.44, 6.45, 6.46", \
            "6.5, 6.51, 6.52, 6.53, 6.54, 6.55, 6.56", \
            "6.6, 6.61, 6.62, 6.63, 6.64, 6.65, 6.66" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "7, 7.01, 7.02, 7.03, 7.04, 7.05, 7.06", \
            "7.1, 7.11, 7.12, 7.13, 7.14, 7.15, 7.16", \
            "7.2, 7.21, 7.22, 7.23, 7.24, 7.25, 7.26", \
            "7.3, 7.31, 7.32, 7.33, 7.34, 7.35, 7.36", \
            "7.4, 7.41, 7.42, 7.43, 7.44, 7.45, 7.46", \
            "7.5, 7.51, 7.52, 7.53, 7.54, 7.55, 7.56", \
            "7.6, 7.61, 7.62, 7.63, 7.64, 7.65, 7.66" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "8, 8.01, 8.02, 8.03, 8.04, 8.05, 8.06", \
            "8.1, 8.11, 8.12, 8.13, 8.14, 8.15, 8.16", \
            "8.2, 8.21, 8.22, 8.23, 8.24, 8.25, 8.26", \
            "8.3, 8.31, 8.32, 8.33, 8.34, 8.35, 8.36", \
            "8.4, 8.41, 8.42, 8.43, 8.44, 8.45, 8.46", \
            "8.5, 8.51, 8.52, 8.53, 8.54, 8.55, 8.56", \
            "8.6, 8.61, 8.62, 8.63, 8.64, 8.65, 8.66" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.01;
    }
  }
  cell (chw_str_1) {
    area : 81.648;
    dont_touch : true;
    dont_use : true;
    pin (A) {
      direction : "inout";
      capacitance : 0.0122;
    }
  }
}
