module multi_clock (clka, clkb, a, y, z);
  input clka, clkb, a;
  output y, z;
  wire q1, n1, q2, q3, n3, q4;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clka), .D(a), .Q(q1));
  sky130_fd_sc_hd__inv_1 u1 (.A(q1), .Y(n1));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clkb), .D(n1), .Q(q2));
  sky130_fd_sc_hd__dfxtp_1 ff3 (.CLK(clkb), .D(q2), .Q(q3));
  sky130_fd_sc_hd__buf_1 u3 (.A(q3), .X(n3));
  sky130_fd_sc_hd__dfxtp_1 ff4 (.CLK(clka), .D(n3), .Q(q4));
  sky130_fd_sc_hd__buf_1 u4 (.A(q4), .X(y));
  sky130_fd_sc_hd__buf_1 u5 (.A(q2), .X(z));
endmodule
