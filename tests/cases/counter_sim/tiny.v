/* Hand-written in the form of write_verilog -noattr -noexpr */

module tiny(clk, rst_n, en, count);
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
  sg13g2_nand2_1 _2_ (
    .A(count[0]),
    .B(en),
    .Y(_0_)
  );
  sg13g2_inv_1 _3_ (
    .A(_0_),
    .Y(_1_)
  );
  sg13g2_dfrbpq_1 _4_ (
    .CLK(clk),
    .D(_1_),
    .Q(count[0]),
    .RESET_B(rst_n)
  );
  assign count[1] = 1'h0;
  assign count[2] = count[1];
  assign count[3] = _1_;
endmodule
