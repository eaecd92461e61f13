// An inverter into a register, each output loaded past any table, for the design-rule checks
module design_rules (a, clk, rst_b, y, q);
  input a, clk, rst_b;
  output y, q;

  sg13g2_inv_1 u1 (.A(a), .Y(y));
  sg13g2_dfrbp_1 r1 (.CLK(clk), .D(y), .RESET_B(rst_b), .Q(q), .Q_N());
endmodule
