*SPEF "IEEE 1481-1998"
*DESIGN "odd_delimiters"
*DATE ""
*VENDOR "basalt-arrival tests"
*PROGRAM "hand written"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER .
*DELIMITER |
*BUS_DELIMITER < >
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
out<2> O

*D_NET top.bus<3> 2.0
*CONN
*I core.u7|Y O
*P out<2> O
*CAP
1 top.bus<3>|1 2.0
*RES
1 core.u7|Y top.bus<3>|1 5.0
2 top.bus<3>|1 out<2> 5.0
*END
