module cg (clk, en, a, y, y2);
  input clk, en, a;
  output y, y2;
  wire gclk, q1, q2, gclk2, q3;
  sky130_fd_sc_hd__dfxtp_1 ff0 (.CLK(clk), .D(en), .Q(q1));
  sky130_fd_sc_hd__and2_1 g1 (.A(clk), .B(q1), .X(gclk));
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(gclk), .D(a), .Q(y));
  sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(q1), .GCLK(gclk2));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(gclk2), .D(a), .Q(y2));
endmodule
