library (charlib_sg13g2_inv_1) {
  technology : cmos;
  delay_model : table_lookup;
  bus_naming_style : "%s-%d";

  /* Units */
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1Ohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit : "1pF";

  /* Slew characteristics */
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_lower_threshold_pct_fall : 20;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;

  /* Operating Conditions */
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;

  /* Table Templates */
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.09660001, 0.175");
    index_2 ("0.001, 0.02341, 0.039");
  }

  /* SG13G2_INV_1 */
  cell (SG13G2_INV_1) {
    cell_footprint : inv;
    area : 0;
    pin (A) {
      direction : input;
      capacitance : 0.002100;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.000000;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3x3) {
          index_1 ("0.0186, 0.09660001, 0.175");
          index_2 ("0.001, 0.02341, 0.039");
          values ( \
            "0.020000, 0.060000, 0.080000", \
            "0.030000, 0.075000", \
            "0.052000, 0.094000, 0.110000");
        }
      }
    }
  }
}
