/* Made-up leakage in our when form, for the own checks' tests */
library (small) {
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
    cell_leakage_power : 350;
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 300;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 320;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 340;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 360;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 380;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 400;
    }
    pin (D) {
      direction : input;
    }
    pin (GATE) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
