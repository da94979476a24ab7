module garbled (a, y);
  input a;
  output ÿþy;
endmodule
