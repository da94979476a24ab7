module mc (clka, clkb, a, b, y, z);
  input clka, clkb, a, b;
  output y, z;
  wire qa1, qa2, qb1, qb2, n1;
  sky130_fd_sc_hd__dfxtp_1 fa1 (.CLK(clka), .D(a), .Q(qa1));
  sky130_fd_sc_hd__dfxtp_1 fa2 (.CLK(clka), .D(qa1), .Q(y));
  sky130_fd_sc_hd__dfxtp_1 fb1 (.CLK(clkb), .D(b), .Q(qb1));
  sky130_fd_sc_hd__inv_1 i1 (.A(qa1), .Y(n1));
  sky130_fd_sc_hd__dfxtp_1 fb2 (.CLK(clkb), .D(n1), .Q(z));
endmodule
