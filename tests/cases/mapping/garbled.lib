/* Test input: Liberty cut off inside a cell group */
library (garbled) {
  cell (sg13g2_inv_1) {
    area : 5;
    pin (A) {
