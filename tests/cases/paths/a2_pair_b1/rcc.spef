*SPEF "IEEE 1481-1999"
*DESIGN "pair"
*DATE "Fri Dec 18 11:21:29 2026"
*VENDOR "obtrace"
*PROGRAM "obtrace.spef.writer"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 b_quiet
*2 a
*3 b
*4 u1
*5 u2

*PORTS
*1 I

*D_NET *2 15.897493
*CONN
*I *4:Y O
*I *5:B1 I
*CAP
1 *4:Y 0.229154215
2 *2:2 0.459923517
3 *2:3 0.461539423
4 *2:4 0.461539423
5 *2:5 0.461539423
6 *2:6 0.461539423
7 *2:7 0.461539423
8 *2:8 0.461539423
9 *2:9 0.461539423
10 *2:10 0.459923517
11 *5:B1 0.235615791
12 *4:Y *1 0.560156149
13 *2:2 *3:2 1.1242603
14 *2:3 *3:3 1.1282103
15 *2:4 *3:4 1.1282103
16 *2:5 *3:5 1.1282103
17 *2:6 *3:6 1.1282103
18 *2:7 *3:7 1.1282103
19 *2:8 *3:8 1.1282103
20 *2:9 *3:9 1.1282103
21 *2:10 *3:10 1.1242603
22 *5:B1 *3:11 0.575951153
*RES
1 *2:9 *2:10 8.92907
2 *2:8 *2:9 8.92907
3 *2:7 *2:8 8.92907
4 *2:6 *2:7 8.92907
5 *2:5 *2:6 8.92907
6 *2:4 *2:5 8.92907
7 *2:3 *2:4 8.92907
8 *2:2 *2:3 8.92907
9 *2:10 *5:B1 8.86657
10 *2:2 *4:Y 8.86657
*END

*D_NET *3 15.897493
*CONN
*P *1 I
*CAP
1 *1 0.229154215
2 *3:2 0.459923517
3 *3:3 0.461539423
4 *3:4 0.461539423
5 *3:5 0.461539423
6 *3:6 0.461539423
7 *3:7 0.461539423
8 *3:8 0.461539423
9 *3:9 0.461539423
10 *3:10 0.459923517
11 *3:11 0.235615791
12 *1 *4:Y 0.560156149
13 *3:2 *2:2 1.1242603
14 *3:3 *2:3 1.1282103
15 *3:4 *2:4 1.1282103
16 *3:5 *2:5 1.1282103
17 *3:6 *2:6 1.1282103
18 *3:7 *2:7 1.1282103
19 *3:8 *2:8 1.1282103
20 *3:9 *2:9 1.1282103
21 *3:10 *2:10 1.1242603
22 *3:11 *5:B1 0.575951153
*RES
1 *3:9 *3:10 8.92907
2 *3:8 *3:9 8.92907
3 *3:7 *3:8 8.92907
4 *3:6 *3:7 8.92907
5 *3:5 *3:6 8.92907
6 *3:4 *3:5 8.92907
7 *3:3 *3:4 8.92907
8 *3:2 *3:3 8.92907
9 *3:10 *3:11 8.86657
10 *3:2 *1 8.86657
*END
