// One sg13g2_buf_1 on the clock and one on the data, each driving eight register pins, for sta/paths.tcl

module fanout (clk, rst_n, d, q);
  input clk, rst_n, d;
  output [7:0] q;
  wire clk_buf, d_buf;
  wire [2:0] q_n;

  sg13g2_buf_1 clock_buf (.A(clk), .X(clk_buf));
  sg13g2_buf_1 data_buf (.A(d), .X(d_buf));

  // every flip-flop of the library on both nets
  sg13g2_dfrbp_1 reg0 (.CLK(clk_buf), .D(d_buf), .RESET_B(rst_n), .Q(q[0]), .Q_N(q_n[0]));
  sg13g2_dfrbp_2 reg1 (.CLK(clk_buf), .D(d_buf), .RESET_B(rst_n), .Q(q[1]), .Q_N(q_n[1]));
  sg13g2_sdfbbp_1 reg2 (.CLK(clk_buf), .D(d_buf), .SCD(1'b0), .SCE(1'b0), .RESET_B(rst_n), .SET_B(1'b1),
                        .Q(q[2]), .Q_N(q_n[2]));
  sg13g2_dfrbpq_1 reg3 (.CLK(clk_buf), .D(d_buf), .RESET_B(rst_n), .Q(q[3]));
  sg13g2_dfrbpq_1 reg4 (.CLK(clk_buf), .D(d_buf), .RESET_B(rst_n), .Q(q[4]));
  sg13g2_dfrbpq_1 reg5 (.CLK(clk_buf), .D(d_buf), .RESET_B(rst_n), .Q(q[5]));
  sg13g2_dfrbpq_1 reg6 (.CLK(clk_buf), .D(d_buf), .RESET_B(rst_n), .Q(q[6]));
  sg13g2_dfrbpq_1 reg7 (.CLK(clk_buf), .D(d_buf), .RESET_B(rst_n), .Q(q[7]));
endmodule
