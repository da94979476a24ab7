*SPEF "IEEE 1481-1998"
*DESIGN "escaped"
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

/* Names from a flattened netlist: core/u7 is one instance
   and data[0] one scalar net, so both are escaped. */
*NAME_MAP
*7 core\/u7

*D_NET data\[0\] 3.0
*CONN
*I *7:Y O
*I out_reg\[2\]:D I
*CAP
1 *7:Y 1.0 // driver side
2 data\[0\]:1 1.0
3 out_reg\[2\]:D 1.0
*RES
1 *7:Y data\[0\]:1 10.0
2 data\[0\]:1 out_reg\[2\]:D 10.0
*END
