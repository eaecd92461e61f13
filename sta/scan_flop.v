// One sg13g2_sdfbbp_1 driven from ports, for sta/sdf_round_trip.tcl

module scan_flop (CLK, D, RESET_B, SCD, SCE, SET_B, Q, Q_N);
  input CLK, D, RESET_B, SCD, SCE, SET_B;
  output Q, Q_N;

  sg13g2_sdfbbp_1 flop (.CLK(CLK), .D(D), .RESET_B(RESET_B), .SCD(SCD), .SCE(SCE), .SET_B(SET_B),
                        .Q(Q), .Q_N(Q_N));
endmodule
