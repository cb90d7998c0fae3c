/* a Liberty file cut off inside a group, for tests only */
library (hand_cases) {
  nom_voltage : 1.2;
  cell (chw_inv_4) {
    pin (A) {
      capacitance : 0.0062
    }
