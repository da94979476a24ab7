module top (clk, a, y);
  input clk, a;
  output y;
  wire n1;
  inv u1 (.A(a), .Y(n1));
  inv u2 (.A(a), .Y(n1));
  buffer u3 (.A(n1), .X(y));
endmodule
