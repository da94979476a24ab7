module tri3 (clk, a, en_n, y, w);
  input clk, a, en_n;
  output y, w;
  wire q1, q2, n1;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(a), .Q(q1));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(en_n), .Q(q2));
  sky130_fd_sc_hd__ebufn_2 t1 (.A(q1), .TE_B(q2), .Z(y));
  sky130_fd_sc_hd__einvp_1 t2 (.A(q1), .TE(q2), .Z(n1));
  sky130_fd_sc_hd__buf_1 b1 (.A(n1), .X(w));
endmodule
