*SPEF "IEEE 1481-1999"
*DESIGN "pair"
*DATE "Fri Dec 18 11:26:51 2026"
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
*1 a_near
*2 a_far
*3 b_near
*4 b_far
*5 A
*6 B

*PORTS
*1 I
*2 O
*3 I
*4 O

*D_NET *5 15.897493
*CONN
*P *1 I
*P *2 O
*CAP
1 *1 0.229154215
2 *5:2 0.459923517
3 *5:3 0.461539423
4 *5:4 0.461539423
5 *5:5 0.461539423
6 *5:6 0.461539423
7 *5:7 0.461539423
8 *5:8 0.461539423
9 *5:9 0.461539423
10 *5:10 0.459923517
11 *2 0.235615791
12 *1 *3 0.560156149
13 *5:2 *6:2 1.1242603
14 *5:3 *6:3 1.1282103
15 *5:4 *6:4 1.1282103
16 *5:5 *6:5 1.1282103
17 *5:6 *6:6 1.1282103
18 *5:7 *6:7 1.1282103
19 *5:8 *6:8 1.1282103
20 *5:9 *6:9 1.1282103
21 *5:10 *6:10 1.1242603
22 *2 *4 0.575951153
*RES
1 *5:9 *5:10 8.92907
2 *5:8 *5:9 8.92907
3 *5:7 *5:8 8.92907
4 *5:6 *5:7 8.92907
5 *5:5 *5:6 8.92907
6 *5:4 *5:5 8.92907
7 *5:3 *5:4 8.92907
8 *5:2 *5:3 8.92907
9 *5:10 *2 8.86657
10 *5:2 *1 8.86657
*END

*D_NET *6 15.897493
*CONN
*P *3 I
*P *4 O
*CAP
1 *3 0.229154215
2 *6:2 0.459923517
3 *6:3 0.461539423
4 *6:4 0.461539423
5 *6:5 0.461539423
6 *6:6 0.461539423
7 *6:7 0.461539423
8 *6:8 0.461539423
9 *6:9 0.461539423
10 *6:10 0.459923517
11 *4 0.235615791
12 *3 *1 0.560156149
13 *6:2 *5:2 1.1242603
14 *6:3 *5:3 1.1282103
15 *6:4 *5:4 1.1282103
16 *6:5 *5:5 1.1282103
17 *6:6 *5:6 1.1282103
18 *6:7 *5:7 1.1282103
19 *6:8 *5:8 1.1282103
20 *6:9 *5:9 1.1282103
21 *6:10 *5:10 1.1242603
22 *4 *2 0.575951153
*RES
1 *6:9 *6:10 8.92907
2 *6:8 *6:9 8.92907
3 *6:7 *6:8 8.92907
4 *6:6 *6:7 8.92907
5 *6:5 *6:6 8.92907
6 *6:4 *6:5 8.92907
7 *6:3 *6:4 8.92907
8 *6:2 *6:3 8.92907
9 *6:10 *4 8.86657
10 *6:2 *3 8.86657
*END
