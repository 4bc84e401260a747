// Garbled on purpose: the SPEF that fanload.sta.design writes for the point SHIELD of
// tests/test_sta.py, with C2's value on out0:1 written as a word.
*SPEF "IEEE 1481-1998"
*DESIGN "ceff"
*DATE "fanload"
*VENDOR "fanload"
*PROGRAM "fanload"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
in0 I
out0 O

*D_NET in0 0
*CONN
*P in0 I
*I u0:A I
*RES
1 in0 in0:1 0
2 in0:1 u0:A 0
*END

*D_NET out0 62
*CONN
*I u0:X O
*P out0 O
*CAP
1 u0:X 2
2 out0:1 sixty
*RES
1 u0:X out0:1 5
2 out0:1 out0 0
*END
