module lat2 (clk, sb, a, y1, y2, y3);
  input clk, sb, a;
  output y1, y2, y3;
  wire q1, n1, hi, lo, clkd;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(a), .Q(q1));
  sky130_fd_sc_hd__buf_1 b1 (.A(q1), .X(n1));
  sky130_fd_sc_hd__conb_1 t1 (.HI(hi), .LO(lo));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 l1 (.D(n1), .SLEEP_B(hi), .Q(y1));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 l2 (.D(n1), .SLEEP_B(sb), .Q(y2));
  sky130_fd_sc_hd__clkbuf_1 cb (.A(clk), .X(clkd));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 l3 (.D(n1), .SLEEP_B(clkd), .Q(y3));
endmodule
