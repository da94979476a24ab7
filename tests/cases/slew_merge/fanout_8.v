// slew merge at an isobufsrc_4 output, SLEEP from port sleep, loads on w: 8
module slew_merge (clk, din, sleep);
  input clk, din, sleep;
  wire qa, na1, na2, ns, nx, no;
  sky130_fd_sc_hd__dfxtp_1 ffa (.CLK(clk), .D(din), .Q(qa));
  sky130_fd_sc_hd__inv_1 c1 (.A(qa), .Y(na1));
  sky130_fd_sc_hd__inv_1 c2 (.A(na1), .Y(na2));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 iso (.A(na2), .SLEEP(ns), .X(nx));
  sky130_fd_sc_hd__inv_1 o (.A(nx), .Y(no));
  sky130_fd_sc_hd__dfxtp_1 ffx (.CLK(clk), .D(no), .Q());
  sky130_fd_sc_hd__inv_1 w (.A(sleep), .Y(ns));
  sky130_fd_sc_hd__dfxtp_1 s0 (.CLK(clk), .D(ns), .Q());
  sky130_fd_sc_hd__dfxtp_1 s1 (.CLK(clk), .D(ns), .Q());
  sky130_fd_sc_hd__dfxtp_1 s2 (.CLK(clk), .D(ns), .Q());
  sky130_fd_sc_hd__dfxtp_1 s3 (.CLK(clk), .D(ns), .Q());
  sky130_fd_sc_hd__dfxtp_1 s4 (.CLK(clk), .D(ns), .Q());
  sky130_fd_sc_hd__dfxtp_1 s5 (.CLK(clk), .D(ns), .Q());
  sky130_fd_sc_hd__dfxtp_1 s6 (.CLK(clk), .D(ns), .Q());
endmodule
