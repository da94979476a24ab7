// Escaped names, buses, selects and concatenations; submodule h is wired by position.
module names (\in/a , d, q, \x[3] );
  input \in/a ;
  input [3:0] d;
  output [1:0] q;
  output \x[3] ;

  wire [0:2] up;
  wire \n/1 ;

  buffer \u/first  (.A(\in/a ), .X(\n/1 ));
  buffer last (.A(\n/1 ), .X(\x[3] ));
  and2 low (.A(d[0]), .B(d[3]), .X(up[2]));
  pick p (.D({up[2], d[2:1], \n/1 }), .Q(q));
  half h (d[3:2], up[0:1]);
endmodule

module pick (D, Q);
  input [3:0] D;
  output [1:0] Q;

  and2 g (.A(D[3]), .B(D[0]), .X(Q[1]));
  buffer b (.A(D[2]), .X(Q[0]));
endmodule

module half (i, o);
  input [1:0] i;
  output [1:0] o;
  wire m;

  and2 g (.A(i[1]), .B(i[0]), .X(m));
  buffer b0 (.A(m), .X(o[1]));
  buffer b1 (.A(i[0]), .X(o[0]));
endmodule
