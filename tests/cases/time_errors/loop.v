module top (a, y);
  input a;
  output y;
  wire n1, n2;
  nand2 u1 (.A(a), .B(n2), .Y(n1));
  inv u2 (.A(n1), .Y(n2));
  buffer u3 (.A(n1), .X(y));
endmodule
