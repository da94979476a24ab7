*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE ""
*VENDOR "basalt-arrival"
*PROGRAM "tests"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET clk 1.0
*CONN
*P clk I
*I f1:CLK I
*CAP
1 clk 0.5
2 f1:CLK 0.5
*RES
1 clk f1:CLK 10
*END

*D_NET a 1.0
*CONN
*P a I
*I f1:D I
*CAP
1 a 0.5
2 f1:D 0.5
*RES
1 a f1:D 10
*END

*D_NET q 2.0
*CONN
*I f1:Q O
*I u1:A I
*CAP
1 f1:Q 1.0
2 u1:A one
*RES
1 f1:Q u1:A 10
*END

*D_NET n1 2.0
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 1.0
2 u2:A 1.0
*RES
1 u1:Y u2:A 10
*END

*D_NET y 2.0
*CONN
*I u2:X O
*P y O
*CAP
1 u2:X 1.0
2 y 1.0
*RES
1 u2:X y 10
*END
