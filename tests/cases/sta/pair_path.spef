*SPEF "IEEE 1481-1999"
*DESIGN "path"
*DATE "a test input of the obtrace sta tests, not made by a tool"
*VENDOR "obtrace"
*PROGRAM "obtrace tests"
*VERSION "0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// Test input for obtrace.sta (tests/test_sta.py), not an extraction result: the path's
// parallel met1 pair as one pi section per line. Values are sized after the Magic probe of
// two 100 um met1 lines at 0.14 um width and spacing in "Measured facts about the tools on this
// machine" (Magic): R 89.3 ohm per line, coupling 11.28 fF, ground 4.62 fF per line, each total
// split evenly over the two ends.

*NAME_MAP
*1 a
*2 b
*3 u1
*4 u2
*5 b_quiet

*PORTS
*5 I

*D_NET *1 15.9
*CONN
*I *3:Y O
*I *4:B1 I
*CAP
1 *3:Y 2.31
2 *4:B1 2.31
3 *3:Y *5 5.64
4 *4:B1 *2:1 5.64
*RES
1 *3:Y *4:B1 89.3
*END

*D_NET *2 15.9
*CONN
*P *5 I
*CAP
1 *5 2.31
2 *2:1 2.31
3 *5 *3:Y 5.64
4 *2:1 *4:B1 5.64
*RES
1 *5 *2:1 89.3
*END
