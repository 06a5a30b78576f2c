module rowblock (A, B, CLK, RESET_B, Y, Q);
  input A;
  input B;
  input CLK;
  input RESET_B;
  output Y;
  output Q;

  wire a_buf;
  wire b_buf;
  wire clk_buf;
  wire clk_b;
  wire reset_b_buf;
  wire ce2_y;
  wire tg_y;
  wire q_int;

  // input buffers
  sg13g2_buf_1 in_a (.A(A), .X(a_buf));
  sg13g2_buf_1 in_b (.A(B), .X(b_buf));
  sg13g2_buf_1 in_clk (.A(CLK), .X(clk_buf));
  sg13g2_buf_1 in_reset_b (.A(RESET_B), .X(reset_b_buf));
  sg13g2_inv_1 clk_inv (.A(clk_buf), .Y(clk_b));

  // row cells, one instance each
  osh_ce2 ce2 (.A(a_buf), .B(b_buf), .Y(ce2_y));
  osh_tg tg (.A(ce2_y), .Y(tg_y), .CLK(clk_buf), .CLKB(clk_b));

  // capture as the gate closes
  sg13g2_dfrbp_1 flop (.D(tg_y), .CLK(clk_b), .RESET_B(reset_b_buf), .Q(q_int), .Q_N());

  // output buffers
  sg13g2_buf_1 out_y (.A(ce2_y), .X(Y));
  sg13g2_buf_1 out_q (.A(q_int), .X(Q));
endmodule
