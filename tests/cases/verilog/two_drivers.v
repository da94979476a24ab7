module two_drivers (a, b, y);
  input a, b;
  output y;
  wire n;

  buffer u1 (.A(a), .X(n));
  buffer u2 (.A(b), .X(n));
  buffer u3 (.A(n), .X(y));
endmodule
