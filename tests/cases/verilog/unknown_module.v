module unknown_module (a, y);
  input a;
  output y;
  wire n;

  buffer u1 (.A(a), .X(n));
  nand9 u2 (.A(n), .X(y));
endmodule
