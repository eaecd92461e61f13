// A register-to-register chain with four pins on every net, for sta/paths.tcl

module chain (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  wire clk_buf, d_buf, n1, n2, n3, n4, n5, n6;
  wire [3:0] launch_q_n;
  wire [2:0] open_q, open1, open2, open3, open4, open5, open6;

  sg13g2_buf_1 clock_buf (.A(clk), .X(clk_buf));
  sg13g2_buf_1 data_buf (.A(d), .X(d_buf));

  // the launching register and three copies on the data net
  sg13g2_dfrbp_1 launch (.CLK(clk_buf), .D(d_buf), .RESET_B(rst_n), .Q(n1), .Q_N(launch_q_n[0]));
  sg13g2_dfrbp_1 launch_copy0 (.CLK(clk_buf), .D(d_buf), .RESET_B(rst_n), .Q(open1[0]), .Q_N(launch_q_n[1]));
  sg13g2_dfrbp_1 launch_copy1 (.CLK(clk_buf), .D(d_buf), .RESET_B(rst_n), .Q(open1[1]), .Q_N(launch_q_n[2]));
  sg13g2_dfrbp_1 launch_copy2 (.CLK(clk_buf), .D(d_buf), .RESET_B(rst_n), .Q(open1[2]), .Q_N(launch_q_n[3]));

  // each cell of the chain and three copies of it on the same net
  sg13g2_inv_1 inv1 (.A(n1), .Y(n2));
  sg13g2_inv_1 inv1_copy0 (.A(n1), .Y(open2[0]));
  sg13g2_inv_1 inv1_copy1 (.A(n1), .Y(open2[1]));
  sg13g2_inv_1 inv1_copy2 (.A(n1), .Y(open2[2]));

  sg13g2_nand2_1 nand1 (.A(n2), .B(1'b1), .Y(n3));
  sg13g2_nand2_1 nand1_copy0 (.A(n2), .B(1'b1), .Y(open3[0]));
  sg13g2_nand2_1 nand1_copy1 (.A(n2), .B(1'b1), .Y(open3[1]));
  sg13g2_nand2_1 nand1_copy2 (.A(n2), .B(1'b1), .Y(open3[2]));

  sg13g2_buf_1 buf1 (.A(n3), .X(n4));
  sg13g2_buf_1 buf1_copy0 (.A(n3), .X(open4[0]));
  sg13g2_buf_1 buf1_copy1 (.A(n3), .X(open4[1]));
  sg13g2_buf_1 buf1_copy2 (.A(n3), .X(open4[2]));

  sg13g2_nand2_1 nand2 (.A(n4), .B(1'b1), .Y(n5));
  sg13g2_nand2_1 nand2_copy0 (.A(n4), .B(1'b1), .Y(open5[0]));
  sg13g2_nand2_1 nand2_copy1 (.A(n4), .B(1'b1), .Y(open5[1]));
  sg13g2_nand2_1 nand2_copy2 (.A(n4), .B(1'b1), .Y(open5[2]));

  sg13g2_inv_1 inv2 (.A(n5), .Y(n6));
  sg13g2_inv_1 inv2_copy0 (.A(n5), .Y(open6[0]));
  sg13g2_inv_1 inv2_copy1 (.A(n5), .Y(open6[1]));
  sg13g2_inv_1 inv2_copy2 (.A(n5), .Y(open6[2]));

  // the capturing register and three copies
  sg13g2_dfrbpq_1 capture (.CLK(clk_buf), .D(n6), .RESET_B(rst_n), .Q(q));
  sg13g2_dfrbpq_1 capture_copy0 (.CLK(clk_buf), .D(n6), .RESET_B(rst_n), .Q(open_q[0]));
  sg13g2_dfrbpq_1 capture_copy1 (.CLK(clk_buf), .D(n6), .RESET_B(rst_n), .Q(open_q[1]));
  sg13g2_dfrbpq_1 capture_copy2 (.CLK(clk_buf), .D(n6), .RESET_B(rst_n), .Q(open_q[2]));
endmodule
