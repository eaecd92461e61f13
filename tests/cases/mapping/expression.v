/* Test input: netlist with logic left as an expression */
module counter(clk, rst_n, en, count);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input en;
  wire en;
  output [3:0] count;
  wire [3:0] count;
  sg13g2_dfrbp_1 _0_ (
    .CLK(clk),
    .D(en),
    .Q(count[0]),
    .RESET_B(rst_n)
  );
  assign count[1] = ~count[0];
  assign count[3:2] = { count[0], count[0] };
endmodule
