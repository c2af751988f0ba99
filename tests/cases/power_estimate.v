module puftick_ctrl (clk, gclk);
  input clk;
  output gclk;
  wire \start_gate.enable_latched ;
  sg13g2_dllrq_1 \start_gate.enable_latched$_DLATCH_N_  (.D(clk), .GATE_N(clk), .RESET_B(clk), .Q(\start_gate.enable_latched ));
  sg13g2_a21o_1 _12_ (.A1(clk), .A2(clk), .B1(clk), .X(gclk));
endmodule
