module top (clk, a, y);
  input clk, a;
  output y;
  wire n1, q;
  dff f1 (.CLK(clk), .D(a), .Q(q));
  inv u1 (.A(q), .Y(n1));
  buffer u2 (.A(n1), .X(y