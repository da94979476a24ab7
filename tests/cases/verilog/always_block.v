module always_block (a, y);
  input a;
  output y;
  reg r;

  always @(a) r = a;
  buffer u1 (.A(r), .X(y));
endmodule
