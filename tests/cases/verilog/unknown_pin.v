module unknown_pin (a, y);
  input a;
  output y;

  buffer u1 (.A(a), .Z(y));
endmodule
