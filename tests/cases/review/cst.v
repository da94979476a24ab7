module cst (clk, a, sel, y1, y2, y3, y4);
  input clk, a, sel;
  output y1, y2, y3, y4;
  wire q1, q2, hi, lo, s1, s2, s3, s4, n1, n2, n3, n4;
  sky130_fd_sc_hd__conb_1 t1 (.HI(hi), .LO(lo));
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(a), .Q(q1));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(a), .Q(q2));
  sky130_fd_sc_hd__buf_1 d1 (.A(q2), .X(s1));
  sky130_fd_sc_hd__buf_1 d2 (.A(s1), .X(s2));
  sky130_fd_sc_hd__buf_1 d3 (.A(s2), .X(s3));
  sky130_fd_sc_hd__buf_1 d4 (.A(s3), .X(s4));
  sky130_fd_sc_hd__xor2_1 x1 (.A(q1), .B(hi), .X(y1));
  sky130_fd_sc_hd__mux2_1 m1 (.A0(q1), .A1(s4), .S(sel), .X(y2));
  sky130_fd_sc_hd__nand2_1 g1 (.A(q2), .B(lo), .Y(n1));
  sky130_fd_sc_hd__and2_1 g2 (.A(n1), .B(q1), .X(y3));
  sky130_fd_sc_hd__o21ai_1 g3 (.A1(s4), .A2(q1), .B1(n1), .Y(y4));
endmodule
