// inputisolatch_1 between two flops, an inverter after Q
module latch (clk, din, sleep_b);
  input clk, din, sleep_b;
  wire qd, nd, nq, ny;
  sky130_fd_sc_hd__dfxtp_1 ffd (.CLK(clk), .D(din), .Q(qd));
  sky130_fd_sc_hd__inv_1 d1 (.A(qd), .Y(nd));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 lat (.D(nd), .SLEEP_B(sleep_b), .Q(nq));
  sky130_fd_sc_hd__inv_1 o (.A(nq), .Y(ny));
  sky130_fd_sc_hd__dfxtp_1 ffy (.CLK(clk), .D(ny), .Q());
endmodule
