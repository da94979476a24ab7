*SPEF "IEEE 1481-1998"
*DESIGN "chain"
*DATE ""
*VENDOR "basalt-arrival tests"
*PROGRAM "hand written"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n1
*2 u1
*3 u2
*4 y

*PORTS
a I
*4 O *C 40.0 2.0

// input wire, lumped on two nodes
*D_NET a 1.5
*CONN
*P a I *C 0.0 2.0
*I *2:A I *C 1.0 2.0 *L 0.0021 *D sky130_fd_sc_hd__inv_1
*CAP
1 a 0.5
2 *2:A 1.0
*RES
1 a *2:A 25.0
*END

// coupled to y, once with the node of n1 first and once second
*D_NET *1 6.5
*CONN
*I *2:Y O *C 3.0 2.0 *D sky130_fd_sc_hd__inv_1
*I *3:A I *C 20.0 2.0 *L 0.0021
*N *1:1 *C 10.0 2.0
*CAP
1 *2:Y 1.0
2 *1:1 2.0
3 *3:A 1.5
4 *1:1 *4:1 0.75
5 *4 *3:A 1.25
*RES
1 *2:Y *1:1 100.0
2 *1:1 *3:A 200.0
*END

// the driver listed after the port it drives
*D_NET *4 4.5
*CONN
*P *4 O *C 40.0 2.0
*I *3:Y O *C 21.0 2.0 *D sky130_fd_sc_hd__inv_1
*CAP
1 *3:Y 0.5
2 *4:1 1.0
3 *4 1.0
4 *4:1 *1:1 0.75
5 *3:A *4 1.25
*RES
1 *3:Y *4:1 50.0
2 *4:1 *4 50.0
*END
