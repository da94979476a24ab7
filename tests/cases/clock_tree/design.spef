*SPEF "IEEE 1481-1998"
*DESIGN "clock_tree"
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

*PORTS
clk I
en I
en_fast I
sleep_b I
din I
dout O

// clock nets, met1-like trees
*D_NET clk 3.400
*CONN
*P clk I
*I cb:A I
*CAP
1 clk 1.0
2 clk:1 1.6
3 cb:A 0.8
*RES
1 clk clk:1 4.0
2 clk:1 cb:A 6.0
*END

*D_NET clk_root 13.700
*CONN
*I cb:X O
*I r1:CLK I
*I r2:CLK I
*I r3:CLK I
*I ci:A I
*I cg:A I
*I cgf:A I
*I r4:CLK I
*I r5:CLK I
*CAP
1 cb:X 0.6
2 clk_root:1 2.0
3 clk_root:2 2.5
4 clk_root:3 1.8
5 clk_root:4 2.2
6 r1:CLK 0.6
7 r2:CLK 0.7
8 r3:CLK 0.5
9 ci:A 0.5
10 cg:A 0.5
11 cgf:A 0.5
12 r4:CLK 0.6
13 r5:CLK 0.7
*RES
1 cb:X clk_root:1 5.0
2 clk_root:1 clk_root:2 8.0
3 clk_root:2 r1:CLK 3.0
4 clk_root:2 r2:CLK 4.0
5 clk_root:2 r3:CLK 3.5
6 clk_root:1 clk_root:3 6.0
7 clk_root:3 ci:A 2.0
8 clk_root:3 cg:A 3.0
9 clk_root:3 cgf:A 3.0
10 clk_root:3 clk_root:4 7.0
11 clk_root:4 r4:CLK 3.0
12 clk_root:4 r5:CLK 4.5
*END

*D_NET clk_inv 9.900
*CONN
*I ci:Y O
*I f1:CLK I
*I f2:CLK I
*I f3:CLK I
*I n1:CLK_N I
*I n2:CLK_N I
*CAP
1 ci:Y 0.8
2 clk_inv:1 2.0
3 clk_inv:2 1.7
4 clk_inv:3 2.4
5 f1:CLK 0.6
6 f2:CLK 0.5
7 f3:CLK 0.6
8 n1:CLK_N 0.6
9 n2:CLK_N 0.7
*RES
1 ci:Y clk_inv:1 4.0
2 clk_inv:1 clk_inv:2 6.0
3 clk_inv:2 f1:CLK 3.0
4 clk_inv:2 f2:CLK 2.5
5 clk_inv:2 f3:CLK 3.5
6 clk_inv:1 clk_inv:3 9.0
7 clk_inv:3 n1:CLK_N 3.0
8 clk_inv:3 n2:CLK_N 4.0
*END

*D_NET clk_gated 3.300
*CONN
*I cg:X O
*I g1:CLK I
*I g2:CLK I
*CAP
1 cg:X 0.5
2 clk_gated:1 1.5
3 g1:CLK 0.6
4 g2:CLK 0.7
*RES
1 cg:X clk_gated:1 5.0
2 clk_gated:1 g1:CLK 3.0
3 clk_gated:1 g2:CLK 4.0
*END

*D_NET clk_gated_fast 3.300
*CONN
*I cgf:X O
*I h1:CLK I
*I h2:CLK I
*CAP
1 cgf:X 0.5
2 clk_gated_fast:1 1.5
3 h1:CLK 0.6
4 h2:CLK 0.7
*RES
1 cgf:X clk_gated_fast:1 5.0
2 clk_gated_fast:1 h1:CLK 3.0
3 clk_gated_fast:1 h2:CLK 4.0
*END

// data nets, a short star each
*D_NET en 1.200
*CONN
*P en I
*I cg:B I
*CAP
1 en 0.3
2 en:1 0.6
3 cg:B 0.3
*RES
1 en en:1 6.0
2 en:1 cg:B 2.0
*END

*D_NET en_fast 1.200
*CONN
*P en_fast I
*I cgf:B I
*CAP
1 en_fast 0.3
2 en_fast:1 0.6
3 cgf:B 0.3
*RES
1 en_fast en_fast:1 6.0
2 en_fast:1 cgf:B 2.0
*END

*D_NET sleep_b 1.200
*CONN
*P sleep_b I
*I lat:SLEEP_B I
*CAP
1 sleep_b 0.3
2 sleep_b:1 0.6
3 lat:SLEEP_B 0.3
*RES
1 sleep_b sleep_b:1 6.0
2 sleep_b:1 lat:SLEEP_B 2.0
*END

*D_NET din 1.200
*CONN
*P din I
*I r1:D I
*CAP
1 din 0.3
2 din:1 0.6
3 r1:D 0.3
*RES
1 din din:1 6.0
2 din:1 r1:D 2.0
*END

*D_NET dout 1.200
*CONN
*I r4:Q O
*P dout O
*CAP
1 r4:Q 0.3
2 dout:1 0.6
3 dout 0.3
*RES
1 r4:Q dout:1 6.0
2 dout:1 dout 2.0
*END

*D_NET hi 1.800
*CONN
*I tie:HI O
*I n1:RESET_B I
*I n2:RESET_B I
*I u9:B I
*CAP
1 tie:HI 0.3
2 hi:1 0.6
3 n1:RESET_B 0.3
4 n2:RESET_B 0.3
5 u9:B 0.3
*RES
1 tie:HI hi:1 6.0
2 hi:1 n1:RESET_B 2.0
3 hi:1 n2:RESET_B 3.0
4 hi:1 u9:B 4.0
*END

*D_NET q_r1 1.200
*CONN
*I r1:Q O
*I u1:A I
*CAP
1 r1:Q 0.3
2 q_r1:1 0.6
3 u1:A 0.3
*RES
1 r1:Q q_r1:1 6.0
2 q_r1:1 u1:A 2.0
*END

*D_NET d_r2 1.200
*CONN
*I u1:X O
*I r2:D I
*CAP
1 u1:X 0.3
2 d_r2:1 0.6
3 r2:D 0.3
*RES
1 u1:X d_r2:1 6.0
2 d_r2:1 r2:D 2.0
*END

*D_NET q_r2 1.200
*CONN
*I r2:Q O
*I u2:A I
*CAP
1 r2:Q 0.3
2 q_r2:1 0.6
3 u2:A 0.3
*RES
1 r2:Q q_r2:1 6.0
2 q_r2:1 u2:A 2.0
*END

*D_NET d_f1 1.200
*CONN
*I u2:Y O
*I f1:D I
*CAP
1 u2:Y 0.3
2 d_f1:1 0.6
3 f1:D 0.3
*RES
1 u2:Y d_f1:1 6.0
2 d_f1:1 f1:D 2.0
*END

*D_NET q_f1 1.200
*CONN
*I f1:Q O
*I u3:A I
*CAP
1 f1:Q 0.3
2 q_f1:1 0.6
3 u3:A 0.3
*RES
1 f1:Q q_f1:1 6.0
2 q_f1:1 u3:A 2.0
*END

*D_NET d_f2 1.200
*CONN
*I u3:X O
*I f2:D I
*CAP
1 u3:X 0.3
2 d_f2:1 0.6
3 f2:D 0.3
*RES
1 u3:X d_f2:1 6.0
2 d_f2:1 f2:D 2.0
*END

*D_NET q_f2 1.500
*CONN
*I f2:Q O
*I u4:A I
*I u9:A I
*CAP
1 f2:Q 0.3
2 q_f2:1 0.6
3 u4:A 0.3
4 u9:A 0.3
*RES
1 f2:Q q_f2:1 6.0
2 q_f2:1 u4:A 2.0
3 q_f2:1 u9:A 3.0
*END

*D_NET a_n1 1.200
*CONN
*I u4:Y O
*I u5:A I
*CAP
1 u4:Y 0.3
2 a_n1:1 0.6
3 u5:A 0.3
*RES
1 u4:Y a_n1:1 6.0
2 a_n1:1 u5:A 2.0
*END

*D_NET d_n1 1.200
*CONN
*I u5:Y O
*I n1:D I
*CAP
1 u5:Y 0.3
2 d_n1:1 0.6
3 n1:D 0.3
*RES
1 u5:Y d_n1:1 6.0
2 d_n1:1 n1:D 2.0
*END

*D_NET q_n1 1.200
*CONN
*I n1:Q O
*I u6:A I
*CAP
1 n1:Q 0.3
2 q_n1:1 0.6
3 u6:A 0.3
*RES
1 n1:Q q_n1:1 6.0
2 q_n1:1 u6:A 2.0
*END

*D_NET d_n2 1.200
*CONN
*I u6:X O
*I n2:D I
*CAP
1 u6:X 0.3
2 d_n2:1 0.6
3 n2:D 0.3
*RES
1 u6:X d_n2:1 6.0
2 d_n2:1 n2:D 2.0
*END

*D_NET q_n2 1.500
*CONN
*I n2:Q O
*I u7:A I
*I u8:A I
*CAP
1 n2:Q 0.3
2 q_n2:1 0.6
3 u7:A 0.3
4 u8:A 0.3
*RES
1 n2:Q q_n2:1 6.0
2 q_n2:1 u7:A 2.0
3 q_n2:1 u8:A 3.0
*END

*D_NET d_f3 1.200
*CONN
*I u7:X O
*I f3:D I
*CAP
1 u7:X 0.3
2 d_f3:1 0.6
3 f3:D 0.3
*RES
1 u7:X d_f3:1 6.0
2 d_f3:1 f3:D 2.0
*END

*D_NET d_r3 1.200
*CONN
*I u8:Y O
*I r3:D I
*CAP
1 u8:Y 0.3
2 d_r3:1 0.6
3 r3:D 0.3
*RES
1 u8:Y d_r3:1 6.0
2 d_r3:1 r3:D 2.0
*END

*D_NET d_r4 1.200
*CONN
*I u9:Y O
*I r4:D I
*CAP
1 u9:Y 0.3
2 d_r4:1 0.6
3 r4:D 0.3
*RES
1 u9:Y d_r4:1 6.0
2 d_r4:1 r4:D 2.0
*END

*D_NET q_r3 1.500
*CONN
*I r3:Q O
*I u10:A I
*I u12:A I
*CAP
1 r3:Q 0.3
2 q_r3:1 0.6
3 u10:A 0.3
4 u12:A 0.3
*RES
1 r3:Q q_r3:1 6.0
2 q_r3:1 u10:A 2.0
3 q_r3:1 u12:A 3.0
*END

*D_NET d_g1 1.200
*CONN
*I u10:X O
*I g1:D I
*CAP
1 u10:X 0.3
2 d_g1:1 0.6
3 g1:D 0.3
*RES
1 u10:X d_g1:1 6.0
2 d_g1:1 g1:D 2.0
*END

*D_NET q_g1 1.200
*CONN
*I g1:Q O
*I u11:A I
*CAP
1 g1:Q 0.3
2 q_g1:1 0.6
3 u11:A 0.3
*RES
1 g1:Q q_g1:1 6.0
2 q_g1:1 u11:A 2.0
*END

*D_NET d_g2 1.200
*CONN
*I u11:Y O
*I g2:D I
*CAP
1 u11:Y 0.3
2 d_g2:1 0.6
3 g2:D 0.3
*RES
1 u11:Y d_g2:1 6.0
2 d_g2:1 g2:D 2.0
*END

*D_NET q_g2 1.200
*CONN
*I g2:Q O
*I u14:A I
*CAP
1 g2:Q 0.3
2 q_g2:1 0.6
3 u14:A 0.3
*RES
1 g2:Q q_g2:1 6.0
2 q_g2:1 u14:A 2.0
*END

*D_NET d_h1 1.200
*CONN
*I u12:X O
*I h1:D I
*CAP
1 u12:X 0.3
2 d_h1:1 0.6
3 h1:D 0.3
*RES
1 u12:X d_h1:1 6.0
2 d_h1:1 h1:D 2.0
*END

*D_NET q_h1 1.200
*CONN
*I h1:Q O
*I u13:A I
*CAP
1 h1:Q 0.3
2 q_h1:1 0.6
3 u13:A 0.3
*RES
1 h1:Q q_h1:1 6.0
2 q_h1:1 u13:A 2.0
*END

*D_NET d_h2 1.200
*CONN
*I u13:Y O
*I h2:D I
*CAP
1 u13:Y 0.3
2 d_h2:1 0.6
3 h2:D 0.3
*RES
1 u13:Y d_h2:1 6.0
2 d_h2:1 h2:D 2.0
*END

*D_NET d_lat 1.200
*CONN
*I u14:X O
*I lat:D I
*CAP
1 u14:X 0.3
2 d_lat:1 0.6
3 lat:D 0.3
*RES
1 u14:X d_lat:1 6.0
2 d_lat:1 lat:D 2.0
*END

*D_NET q_lat 1.200
*CONN
*I lat:Q O
*I u15:A I
*CAP
1 lat:Q 0.3
2 q_lat:1 0.6
3 u15:A 0.3
*RES
1 lat:Q q_lat:1 6.0
2 q_lat:1 u15:A 2.0
*END

*D_NET d_r5 1.200
*CONN
*I u15:Y O
*I r5:D I
*CAP
1 u15:Y 0.3
2 d_r5:1 0.6
3 r5:D 0.3
*RES
1 u15:Y d_r5:1 6.0
2 d_r5:1 r5:D 2.0
*END
