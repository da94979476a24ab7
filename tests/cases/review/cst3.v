module cst3 (clk, a, sel, y2);
  input clk, a, sel;
  output y2;
  wire q1, q2, s1, m;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(a), .Q(q1));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(a), .Q(q2));
  sky130_fd_sc_hd__buf_1 d1 (.A(q2), .X(s1));
  sky130_fd_sc_hd__mux2_1 m1 (.A0(q1), .A1(s1), .S(sel), .X(m));
  sky130_fd_sc_hd__inv_1 i1 (.A(m), .Y(y2));
endmodule
