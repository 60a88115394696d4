*SPEF "IEEE 1481-1999"
*DESIGN "pair"
*DATE "Fri Dec 18 11:21:26 2026"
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

*D_NET *2 15.89749
*CONN
*I *4:Y O
*I *5:B1 I
*CAP
1 *4:Y 15.89749
*RES
1 *4:Y *5:B1 0
*END

*D_NET *3 15.89749
*CONN
*P *1 I
*CAP
1 *1 15.89749
*END
