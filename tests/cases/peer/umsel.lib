library (umsel_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234");
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.015, 0.05", "0.035, 0.07", "0.05, 0.09");
        }
        cell_fall (delay_3x2) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234");
          values ("0.012, 0.04", "0.03, 0.06", "0.045, 0.08");
        }
      }
    }
  }
}
