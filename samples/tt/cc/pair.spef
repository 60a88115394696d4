*SPEF "IEEE 1481-1999"
*DESIGN "pair"
*DATE "Fri Dec 18 11:26:50 2026"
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

*D_NET *5 15.89749
*CONN
*P *1 I
*P *2 O
*CAP
1 *1 4.61539
2 *1 *3 11.2821
*RES
1 *1 *2 0
*END

*D_NET *6 15.89749
*CONN
*P *3 I
*P *4 O
*CAP
1 *3 4.61539
2 *3 *1 11.2821
*RES
1 *3 *4 0
*END
