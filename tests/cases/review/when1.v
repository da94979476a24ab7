module when1 (clk, a, b, c, s, y1, y2, y3);
  input clk, a, b, c, s;
  output y1, y2, y3;
  wire q1, q2, q3;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(a), .Q(q1));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(b), .Q(q2));
  sky130_fd_sc_hd__dfxtp_1 ff3 (.CLK(clk), .D(c), .Q(q3));
  xw x1 (.A(q1), .B(q2), .Y(y1));
  xw x2 (.A(q1), .B(s), .Y(y2));
  ao o1 (.A(s), .B(q2), .C(q3), .Y(y3));
endmodule
