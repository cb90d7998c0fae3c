/* a Liberty cut off inside a table, for tests only */
library (str_cases) {
  cell (chw_str_1) {
    cell_leakage_power : 350;
    pin (A) {
      direction : "inout";
      capacitance : 0.012;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074);
          values ( \
