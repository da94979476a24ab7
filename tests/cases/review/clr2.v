module clr2 (clk, rst_n, in1, out1);
  input clk, rst_n, in1;
  output out1;
  wire q3;
  sky130_fd_sc_hd__dfrtp_1 ff3 (.CLK(clk), .D(in1), .RESET_B(rst_n), .Q(q3));
  sky130_fd_sc_hd__dfxtp_1 ff4 (.CLK(clk), .D(q3), .Q(out1));
endmodule
