// Clock tree with a shared clkbufkapwr_2, an inverted branch and two gated branches
module clock_tree (clk, en, en_fast, sleep_b, din, dout);
  input clk, en, en_fast, sleep_b, din;
  output dout;
  wire clk_root, clk_inv, clk_gated, clk_gated_fast, hi;
  wire q_r1, d_r2, q_r2, d_f1, q_f1, d_f2, q_f2, a_n1, d_n1, q_n1, d_n2, q_n2, d_f3;
  wire d_r3, d_r4, q_r3, d_g1, q_g1, d_g2, q_g2, d_h1, q_h1, d_h2, d_lat, q_lat, d_r5;

  // clock network
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 cb (.A(clk), .X(clk_root));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 ci (.A(clk_root), .Y(clk_inv));
  sky130_fd_sc_hd__and2_1 cg (.A(clk_root), .B(en), .X(clk_gated));
  sky130_fd_sc_hd__and2_1 cgf (.A(clk_root), .B(en_fast), .X(clk_gated_fast));
  sky130_fd_sc_hd__conb_1 tie (.HI(hi), .LO());

  // rising flops on clk_root
  sky130_fd_sc_hd__dfxtp_1 r1 (.CLK(clk_root), .D(din), .Q(q_r1));
  sky130_fd_sc_hd__buf_1 u1 (.A(q_r1), .X(d_r2));
  sky130_fd_sc_hd__dfxtp_1 r2 (.CLK(clk_root), .D(d_r2), .Q(q_r2));

  // rising-pin flops on clk_inv, clocked by the falling edge of clk
  sky130_fd_sc_hd__inv_1 u2 (.A(q_r2), .Y(d_f1));
  sky130_fd_sc_hd__dfxtp_1 f1 (.CLK(clk_inv), .D(d_f1), .Q(q_f1));
  sky130_fd_sc_hd__buf_1 u3 (.A(q_f1), .X(d_f2));
  sky130_fd_sc_hd__dfxtp_1 f2 (.CLK(clk_inv), .D(d_f2), .Q(q_f2));

  // falling-pin flops on clk_inv, clocked by the rising edge of clk
  sky130_fd_sc_hd__inv_1 u4 (.A(q_f2), .Y(a_n1));
  sky130_fd_sc_hd__inv_1 u5 (.A(a_n1), .Y(d_n1));
  sky130_fd_sc_hd__dfrtn_1 n1 (.CLK_N(clk_inv), .D(d_n1), .RESET_B(hi), .Q(q_n1));
  sky130_fd_sc_hd__buf_1 u6 (.A(q_n1), .X(d_n2));
  sky130_fd_sc_hd__dfrtn_1 n2 (.CLK_N(clk_inv), .D(d_n2), .RESET_B(hi), .Q(q_n2));
  sky130_fd_sc_hd__buf_1 u7 (.A(q_n2), .X(d_f3));
  sky130_fd_sc_hd__dfxtp_1 f3 (.CLK(clk_inv), .D(d_f3), .Q());

  // back to clk_root
  sky130_fd_sc_hd__inv_1 u8 (.A(q_n2), .Y(d_r3));
  sky130_fd_sc_hd__dfxtp_1 r3 (.CLK(clk_root), .D(d_r3), .Q(q_r3));
  sky130_fd_sc_hd__nand2_1 u9 (.A(q_f2), .B(hi), .Y(d_r4));
  sky130_fd_sc_hd__dfxtp_1 r4 (.CLK(clk_root), .D(d_r4), .Q(dout));

  // flops behind the gate with the slow enable
  sky130_fd_sc_hd__buf_1 u10 (.A(q_r3), .X(d_g1));
  sky130_fd_sc_hd__dfxtp_1 g1 (.CLK(clk_gated), .D(d_g1), .Q(q_g1));
  sky130_fd_sc_hd__inv_1 u11 (.A(q_g1), .Y(d_g2));
  sky130_fd_sc_hd__dfxtp_1 g2 (.CLK(clk_gated), .D(d_g2), .Q(q_g2));

  // the same behind the gate with the fast enable
  sky130_fd_sc_hd__buf_1 u12 (.A(q_r3), .X(d_h1));
  sky130_fd_sc_hd__dfxtp_1 h1 (.CLK(clk_gated_fast), .D(d_h1), .Q(q_h1));
  sky130_fd_sc_hd__inv_1 u13 (.A(q_h1), .Y(d_h2));
  sky130_fd_sc_hd__dfxtp_1 h2 (.CLK(clk_gated_fast), .D(d_h2), .Q());

  // latch held open, from g2 to r5
  sky130_fd_sc_hd__buf_1 u14 (.A(q_g2), .X(d_lat));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 lat (.D(d_lat), .SLEEP_B(sleep_b), .Q(q_lat));
  sky130_fd_sc_hd__inv_1 u15 (.A(q_lat), .Y(d_r5));
  sky130_fd_sc_hd__dfxtp_1 r5 (.CLK(clk_root), .D(d_r5), .Q());
endmodule
