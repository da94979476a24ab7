// timing-graph lesson hook, B of g driven by inv_1, sink flops on B: 1
module hook (clk, din, en);
  input clk, din, en;
  wire qa, na1, na2, nb, ny, no;
  sky130_fd_sc_hd__dfxtp_1 ffa (.CLK(clk), .D(din), .Q(qa));
  sky130_fd_sc_hd__inv_1 c1 (.A(qa), .Y(na1));
  sky130_fd_sc_hd__inv_1 c2 (.A(na1), .Y(na2));
  sky130_fd_sc_hd__nand2_1 g (.A(na2), .B(nb), .Y(ny));
  sky130_fd_sc_hd__inv_1 o (.A(ny), .Y(no));
  sky130_fd_sc_hd__dfxtp_1 ffc (.CLK(clk), .D(no), .Q());
  sky130_fd_sc_hd__inv_1 w (.A(en), .Y(nb));
  sky130_fd_sc_hd__dfxtp_1 s0 (.CLK(clk), .D(nb), .Q());
endmodule
