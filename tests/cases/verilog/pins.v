// Unconnected pins, constants on inputs, supply nets and pg pins.
module pins (d, en, q);
  input d, en;
  output q;

  wire n;
  supply1 vdd;

  latch l1 (.D(d), .SLEEP_B(1'b1), .Q(n), .VPWR(vdd), .VGND(1'b0));
  latch l2 (.D(n), .SLEEP_B(), .Q(q), .VPWR(1'b1), .VGND(1'b0));
  kbuf k1 (.A(1'b0), .KAPWR(vdd), .VPWR(vdd), .VGND());
  kbuf k2 (.A(en));
  kbuf k3 (.A(vdd), .X());
  kbuf k4 (.A(1'bz), .X());
endmodule
