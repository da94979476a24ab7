module sp2 (clk, in1, out1);
  input clk, in1;
  output out1;
  wire n1, n2, q1;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(n1), .Q(q1));
  sky130_fd_sc_hd__buf_1 b1 (.A(in1), .X(n1));
  sky130_fd_sc_hd__inv_2 i1 (.A(q1), .Y(n2));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(n2), .Q(out1));
endmodule
