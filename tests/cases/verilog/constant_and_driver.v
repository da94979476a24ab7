module constant_and_driver (a, y);
  input a;
  output y;
  wire n;

  assign n = 1'b1;
  buffer u1 (.A(a), .X(n));
  buffer u2 (.A(n), .X(y));
endmodule
