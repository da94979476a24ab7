module iod (clk, a, b, c, y, z);
  input clk, a, b, c;
  output y, z;
  wire n1, n2, n3, q1, q2;
  sky130_fd_sc_hd__nand2_1 g1 (.A(a), .B(b), .Y(n1));
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(n1), .Q(q1));
  sky130_fd_sc_hd__and2_1 g2 (.A(clk), .B(c), .X(n2));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(n2), .Q(q2));
  sky130_fd_sc_hd__buf_1 b1 (.A(q1), .X(y));
  sky130_fd_sc_hd__inv_1 i1 (.A(y), .Y(n3));
  sky130_fd_sc_hd__xor2_1 x1 (.A(n3), .B(q2), .X(z));
endmodule
