module gate_assign (a, b, y);
  input a, b;
  output y;
  wire n;

  buffer u1 (.A(a), .X(n));
  assign y = n & b;
endmodule
