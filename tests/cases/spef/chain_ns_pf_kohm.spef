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
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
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
*D_NET a 0.0015
*CONN
*P a I *C 0.0 2.0
*I *2:A I *C 1.0 2.0 *L 0.0000021 *D sky130_fd_sc_hd__inv_1
*CAP
1 a 0.0005
2 *2:A 0.001
*RES
1 a *2:A 0.025
*END

// coupled to y, once with the node of n1 first and once second
*D_NET *1 0.0065
*CONN
*I *2:Y O *C 3.0 2.0 *D sky130_fd_sc_hd__inv_1
*I *3:A I *C 20.0 2.0 *L 0.0000021
*N *1:1 *C 10.0 2.0
*CAP
1 *2:Y 0.001
2 *1:1 0.002
3 *3:A 0.0015
4 *1:1 *4:1 0.00075
5 *4 *3:A 0.00125
*RES
1 *2:Y *1:1 0.1
2 *1:1 *3:A 0.2
*END

// the driver listed after the port it drives
*D_NET *4 0.0045
*CONN
*P *4 O *C 40.0 2.0
*I *3:Y O *C 21.0 2.0 *D sky130_fd_sc_hd__inv_1
*CAP
1 *3:Y 0.0005
2 *4:1 0.001
3 *4 0.001
4 *4:1 *1:1 0.00075
5 *3:A *4 0.00125
*RES
1 *3:Y *4:1 0.05
2 *4:1 *4 0.05
*END
