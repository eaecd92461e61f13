/* Made-up library for the records' tests: two cells, two constraint tables, three leakage states */
library (records_case) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  cell (sg13g2_inv_1) {
    cell_leakage_power : 60;
    leakage_power () {
      when : "!A";
      value : 40;
    }
    leakage_power () {
      when : "A";
      value : 80;
    }
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (sg13g2_dlhq_1) {
    cell_leakage_power : 340;
    leakage_power () {
      when : "D&GATE&Q";
      value : 340;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.095, 0.27", \
            "0.37, 0.35" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.09, -0.02", \
            "-0.37, -0.28" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
