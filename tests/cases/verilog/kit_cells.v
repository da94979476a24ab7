// The five lpflow cells in a chain, with their supplies connected.
module kit_cells (a, sleep, sleep_b, y, q);
  input a, sleep, sleep_b;
  output y, q;

  supply1 VPWR, KAPWR;
  supply0 VGND;
  wire n1, n2, n3;

  sky130_fd_sc_hd__lpflow_isobufsrc_4 iso (.A(a), .SLEEP(sleep), .X(n1),
    .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 kbuf (.A(n1), .X(n2),
    .KAPWR(KAPWR), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_8 kinv (.A(n2), .Y(y),
    .KAPWR(KAPWR), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  sky130_fd_sc_hd__lpflow_inputiso0n_1 iso0n (.A(n2), .SLEEP_B(sleep_b), .X(n3),
    .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 hold (.D(n3), .SLEEP_B(sleep_b), .Q(q),
    .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
endmodule
