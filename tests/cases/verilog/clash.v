module clash (a, y);
  input a;
  output y;
  wire \h/m ;

  buffer u1 (.A(a), .X(\h/m ));
  inner h (.i(\h/m ), .o(y));
endmodule

module inner (i, o);
  input i;
  output o;
  wire m;

  buffer b1 (.A(i), .X(m));
  buffer b2 (.A(m), .X(o));
endmodule
