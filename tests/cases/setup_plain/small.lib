library (small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.5");
    index_2 ("0.0186, 0.5");
  }
  cell (sg13g2_dfrbp_1) {
    area : 50.0;
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.0186, 0.5");
          values ( \
            "-0.031, -0.012", \
            "-0.074, -0.055" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.0186, 0.5");
          values ( \
            "0.0912, 0.0733", \
            "0.2405, 0.2218" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.0186, 0.5");
          values ( \
            "0.0871, 0.0695", \
            "0.3113, 0.2932" \
          );
        }
      }
    }
  }
}
