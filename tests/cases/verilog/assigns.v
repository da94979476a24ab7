// Assign aliases in both declaration orders, a bus assigned bit by bit, constants.
module assigns (a, b, y, z, s);
  input a;
  input [1:0] b;
  output y;
  output [1:0] z;
  output [2:0] s;

  wire p, q, r, t;
  wire [1:0] m;
  wire low;

  buffer u1 (.A(a), .X(q));
  assign p = q;
  buffer u2 (.A(p), .X(r));
  assign t = r;
  buffer u3 (.A(t), .X(y));

  assign m = b;
  assign z = {m[0], m[1]};

  assign low = 1'b0;
  and2 u4 (.A(low), .B(a), .X());
  assign s = {1'b0, a, 1'b1};
endmodule
