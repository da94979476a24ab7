module port_too_wide (d, y);
  input [2:0] d;
  output [1:0] y;

  pair p (.i(d), .o(y));
endmodule

module pair (i, o);
  input [1:0] i;
  output [1:0] o;

  buffer b1 (.A(i[1]), .X(o[1]));
  buffer b0 (.A(i[0]), .X(o[0]));
endmodule
