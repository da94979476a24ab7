module invclk (clk, in1, out1, rst_n);
  input clk, in1, rst_n;
  output out1;
  wire n1, q1, q2, q3, clkb, clkbb, n2, n3;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(n1), .Q(q1));
  sky130_fd_sc_hd__buf_1 b1 (.A(in1), .X(n1));
  sky130_fd_sc_hd__clkinv_2 ci1 (.A(clk), .Y(clkb));
  sky130_fd_sc_hd__inv_2 i1 (.A(q1), .Y(n2));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clkb), .D(n2), .Q(q2));
  sky130_fd_sc_hd__buf_2 i2 (.A(q2), .X(n3));
  sky130_fd_sc_hd__dfrtn_1 ff3 (.CLK_N(clk), .D(q2), .RESET_B(rst_n), .Q(q3));
  sky130_fd_sc_hd__clkinv_2 ci2 (.A(clkb), .Y(clkbb));
  sky130_fd_sc_hd__dfrtn_1 ff4 (.CLK_N(clkbb), .D(q3), .RESET_B(rst_n), .Q(out1));
endmodule
