/* kit_compare case: a comma missing in index_1 on line 10 */
library (garbled) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2" "0.4");
    index_2 ("0.01, 0.02, 0.04");
  }
}
