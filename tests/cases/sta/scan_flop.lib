/* Test input for sta/sdf_round_trip.tcl: a hand-written sg13g2_sdfbbp_1 with invented
   round numbers, not a characterised cell. Beside the unconditional CLK->Q and CLK->Q_N
   arcs it has the same arcs in scan mode (when "SCE", sdf_cond "SCE == 1'b1"), with
   another delay, 0.32 ns against 0.3 ns. */
library (scan_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;

  cell (sg13g2_sdfbbp_1) {
    area : 63.504;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(D&!SCE)|(SCD&SCE)";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.1"); }
        fall_constraint (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.02"); }
        fall_constraint (scalar) { values ("0.02"); }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SCD) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.1"); }
        fall_constraint (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.02"); }
        fall_constraint (scalar) { values ("0.02"); }
      }
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.1"); }
        fall_constraint (scalar) { values ("0.1"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.02"); }
        fall_constraint (scalar) { values ("0.02"); }
      }
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) { values ("0.3"); }
        rise_transition (scalar) { values ("0.05"); }
        cell_fall (scalar) { values ("0.3"); }
        fall_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "CLK";
        when : "SCE";
        sdf_cond : "SCE == 1'b1";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) { values ("0.32"); }
        rise_transition (scalar) { values ("0.05"); }
        cell_fall (scalar) { values ("0.32"); }
        fall_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("0.2"); }
        fall_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.25"); }
        rise_transition (scalar) { values ("0.05"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) { values ("0.3"); }
        rise_transition (scalar) { values ("0.05"); }
        cell_fall (scalar) { values ("0.3"); }
        fall_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "CLK";
        when : "SCE";
        sdf_cond : "SCE == 1'b1";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (scalar) { values ("0.32"); }
        rise_transition (scalar) { values ("0.05"); }
        cell_fall (scalar) { values ("0.32"); }
        fall_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("0.2"); }
        fall_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.25"); }
        rise_transition (scalar) { values ("0.05"); }
      }
    }
  }
}
