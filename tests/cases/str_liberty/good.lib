/* made-up figures in the shape of sg13g2_sighold, for tests only */
library (str_cases) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (chw_str_1) {
    area : 81.648;
    cell_footprint : "str";
    cell_leakage_power : 350;
    dont_touch : true;
    dont_use : true;
    leakage_power () {
      value : 300;
      when : "A";
    }
    leakage_power () {
      value : 400;
      when : "!A";
    }
    pin (A) {
      direction : "inout";
      capacitance : 0.012;
      rise_capacitance : 0.0118;
      rise_capacitance_range (0.0118, 0.0118);
      fall_capacitance : 0.0122;
      fall_capacitance_range (0.0122, 0.0122);
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.05, 0.051, 0.053, 0.069, 0.115, 0.19, 0.22" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.068, 0.067, 0.067, 0.068, 0.069, 0.071, 0.076" \
          );
        }
      }
    }
  }
  cell (chw_str_2) {
    area : 103.421;
    cell_footprint : "str";
    cell_leakage_power : 550;
    dont_touch : true;
    dont_use : true;
    leakage_power () {
      value : 400;
      when : "A";
    }
    leakage_power () {
      value : 700;
      when : "!A";
    }
    pin (A) {
      direction : "inout";
      capacitance : 0.022;
      rise_capacitance : 0.0216;
      rise_capacitance_range (0.0216, 0.0216);
      fall_capacitance : 0.0224;
      fall_capacitance_range (0.0224, 0.0224);
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.054, 0.054, 0.063, 0.1, 0.2, 0.34, 0.38" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.094, 0.094, 0.094, 0.096, 0.098, 0.103, 0.113" \
          );
        }
      }
    }
  }
}
