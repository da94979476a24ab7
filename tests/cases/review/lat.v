module lat (clk, en, a, y);
  input clk, en, a;
  output y;
  wire q1, n1, q2, n2, q3, g;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(a), .Q(q1));
  sky130_fd_sc_hd__buf_1 b1 (.A(q1), .X(n1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 l1 (.D(n1), .SLEEP_B(clk), .Q(q2));
  sky130_fd_sc_hd__inv_1 i1 (.A(q2), .Y(n2));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(n2), .Q(q3));
  sky130_fd_sc_hd__dlxtn_1 l2 (.D(q3), .GATE_N(clk), .Q(y));
endmodule
