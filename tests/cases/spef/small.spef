// A test input for obtrace's SPEF reader, written for it (tests/test_spef.py): two nets, one coupling
// capacitor listed in both, a name map, a port and instance pins, R in KOHM. Values are chosen so
// the SI figures are easy to check: net n1 ground 1.5 + 2.5 fF, coupling 0.75 fF, R 0.1 + 0.2 kohm.
*SPEF "IEEE 1481-1999"
*DESIGN "small"
*DATE "Thu Dec 17 00:00:00 2026"
*VENDOR "obtrace tests"
*PROGRAM "obtrace test input"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 in1
*2 n1
*3 n2
*4 u1
*5 u2

*PORTS
*1 I

*D_NET *2 4.75
*CONN
*I *4:X O *C 0.0 0.0 *D sky130_fd_sc_hd__buf_1
*I *5:A I *C 10.0 0.0 *L 0.0017
*N *2:1 *C 5.0 0.0
*CAP
1 *4:X 1.5
2 *2:1 2.5
3 *2:1 *3:1 0.75
*RES
1 *4:X *2:1 0.1
2 *2:1 *5:A 0.2
*END

/* net n2: driven from the port,
   one inner node */
*D_NET *3 1.75
*CONN
*P *1 I
*CAP
1 *1 1.0
2 *3:1 *2:1 0.75
*RES
1 *1 *3:1 0.05
*END
