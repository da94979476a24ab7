module six_errors (a, y);
  input a;
  output y;

  buffer u1 (.A(a), .Z1(y));
  buffer u2 (.A(a), .Z2(y));
  buffer u3 (.A(a), .Z3(y));
  buffer u4 (.A(a), .Z4(y));
  buffer u5 (.A(a), .Z5(y));
  buffer u6 (.A(a), .Z6(y));
endmodule
