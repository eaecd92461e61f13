/* Test input: netlist with generic Yosys cells left in */
module counter(clk, rst_n, en, count);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input en;
  wire en;
  output [3:0] count;
  wire [3:0] count;
  wire _0_;
  wire _1_;
  \$_NOT_ _2_ (
    .A(count[0]),
    .Y(_0_)
  );
  sg13g2_nand2_1 _3_ (
    .A(en),
    .B(count[0]),
    .Y(_1_)
  );
  \$_DFF_PN0_ _4_ (
    .C(clk),
    .D(_0_),
    .Q(count[0]),
    .R(rst_n)
  );
  sg13g2_dfrbp_1 _5_ (
    .CLK(clk),
    .D(_1_),
    .Q(count[1]),
    .RESET_B(rst_n)
  );
  assign count[3:2] = 2'h0;
endmodule
