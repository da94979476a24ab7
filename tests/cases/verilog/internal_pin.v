module internal_pin (d, q);
  input d;
  output q;

  latch l1 (.D(d), .SLEEP_B(1'b1), .Q(q), .IQ());
endmodule
