module ordered_cell (a, y);
  input a;
  output y;

  buffer u1 (a, y);
endmodule
