module truncated (a, y);
  input a;
  output y;
  wire n;

  buffer u1 (.A(a), .X(n));
  buffer u2 (.A(n),
