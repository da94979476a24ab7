module cell_module (a, y);
  input a;
  output y;

  buffer u1 (.A(a), .X(y));
endmodule

module buffer (A, X);
  input A;
  output X;
endmodule
