/* Made-up leakage in the kit's when form: outputs named, * for and, states that name fewer pins */
library (kit) {
  leakage_power_unit : "1pW";
  cell (sg13g2_inv_1) {
    cell_leakage_power : 75;
    leakage_power () {
      value : 100;
      when : "A&!Y";
    }
    leakage_power () {
      value : 50;
      when : "!A&Y";
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
    }
    pin (A) {
      direction : input;
    }
  }
  cell (sg13g2_dlhq_1) {
    cell_leakage_power : 350;
    leakage_power () {
      value : 200;
      when : "!D * !GATE";
    }
    leakage_power () {
      value : 400;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 300;
      when : "D&GATE&Q";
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
