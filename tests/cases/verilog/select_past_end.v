module select_past_end (d, y);
  input [3:0] d;
  output y;

  buffer u1 (.A(d[3]), .X());
  buffer u2 (.A(d[4]), .X(y));
endmodule
