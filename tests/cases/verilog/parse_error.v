module parse_error (a, y);
  input a;
  output y;

  buffer u1 (.A(a) .X(y));
endmodule
