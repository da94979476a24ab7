module x_on_pin (a, y);
  input a;
  output y;

  and2 u1 (.A(a), .B(1'bx), .X(y));
endmodule
