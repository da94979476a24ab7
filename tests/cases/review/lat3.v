module lat3 (clk, a, rst_n, y, y2);
  input clk, a, rst_n;
  output y, y2;
  wire q1, n1, q2, clkb, q3;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(a), .Q(q1));
  sky130_fd_sc_hd__buf_1 b1 (.A(q1), .X(n1));
  sky130_fd_sc_hd__clkinv_1 ci (.A(clk), .Y(clkb));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 l1 (.D(n1), .SLEEP_B(clkb), .Q(q2));
  sky130_fd_sc_hd__dlxtp_1 l2 (.D(q2), .GATE(clk), .Q(q3));
  sky130_fd_sc_hd__buf_1 b2 (.A(q3), .X(y));
  sky130_fd_sc_hd__dlrtp_1 l3 (.D(n1), .GATE(clkb), .RESET_B(rst_n), .Q(y2));
endmodule
