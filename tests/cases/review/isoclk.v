module isoclk (clk, sl, a, y);
  input clk, sl, a;
  output y;
  wire gclk, q1, kclk;
  sky130_fd_sc_hd__dfxtp_1 ff0 (.CLK(clk), .D(sl), .Q(q1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 kb (.A(clk), .X(kclk));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 iso (.A(kclk), .SLEEP(q1), .X(gclk));
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(gclk), .D(a), .Q(y));
endmodule
