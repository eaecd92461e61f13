// A clock through sg13g2_slgcp_1 to one register, for sta/clock_gate.tcl

module clock_gate (clk, rst_n, enable, scan_enable, d, q);
  input clk, rst_n, enable, scan_enable, d;
  output q;
  wire enable_q, gated_clk, d_q, enable_q_n, d_q_n, q_n;

  // enable register and gate, on the free-running clock
  sg13g2_dfrbp_1 enable_reg (.CLK(clk), .D(enable), .RESET_B(rst_n), .Q(enable_q), .Q_N(enable_q_n));
  sg13g2_slgcp_1 gate (.CLK(clk), .GATE(enable_q), .SCE(scan_enable), .GCLK(gated_clk));

  // launch on the free-running clock, capture on the gated clock
  sg13g2_dfrbp_1 launch_reg (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(d_q), .Q_N(d_q_n));
  sg13g2_dfrbp_1 gated_reg (.CLK(gated_clk), .D(d_q), .RESET_B(rst_n), .Q(q), .Q_N(q_n));
endmodule
