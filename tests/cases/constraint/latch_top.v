module latch_top (d, en, q);
  input d, en;
  output q;
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u1 (.D(d), .SLEEP_B(en), .Q(q));
endmodule
