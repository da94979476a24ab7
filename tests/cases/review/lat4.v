module lat4 (clk, sb, a, y);
  input clk, sb, a;
  output y;
  wire q1, q2;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(a), .Q(q1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 l1 (.D(q1), .SLEEP_B(sb), .Q(q2));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(q2), .Q(y));
endmodule
