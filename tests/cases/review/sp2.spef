*SPEF "IEEE 1481-1998"
*DESIGN "sp2"
*DATE "x"
*VENDOR "x"
*PROGRAM "x"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n1
*2 n2
*3 q1
*4 in1
*5 out1
*6 clk

*PORTS
in1 I
out1 O
clk I

*D_NET *1 6.5
*CONN
*I b1:X O
*I ff1:D I
*CAP
1 *1:1 2.0
2 *1:2 2.5
3 ff1:D 0.3
4 *1:2 *3:1 0.7
*RES
1 b1:X *1:1 100
2 *1:1 *1:2 200
3 *1:2 ff1:D 50
*END

*D_NET *3 12.0
*CONN
*I ff1:Q O
*I i1:A I
*CAP
1 ff1:Q 4.0
2 *3:1 5.3
3 *3:1 *1:2 0.7
*RES
1 ff1:Q *3:1 300
2 *3:1 i1:A 100
*END

*D_NET *2 3.0
*CONN
*I i1:Y O
*I ff2:D I
*CAP
1 *2:1 3.0
*RES
1 i1:Y *2:1 10
2 *2:1 ff2:D 10
*END

*D_NET *4 1.0
*CONN
*P in1 I
*I b1:A I
*CAP
1 in1 1.0
*RES
1 in1 b1:A 5
*END

*D_NET *5 1.5
*CONN
*I ff2:Q O
*P out1 O
*CAP
1 out1 1.5
*RES
1 ff2:Q out1 5
*END

*D_NET *6 0.5
*CONN
*P clk I
*I ff1:CLK I
*I ff2:CLK I
*CAP
1 clk 0.5
*RES
1 clk ff1:CLK 1
2 clk ff2:CLK 1
*END
