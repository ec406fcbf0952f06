*SPEF "IEEE 1481-1998"
*DESIGN "fan"
*DATE "none"
*VENDOR "none"
*PROGRAM "a test case in the units and name map of an extractor"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n1
*2 u1
*3 u2
*4 u3

*PORTS
a I
y O
z O

// one segment to each load, 1 mohm apiece
*D_NET *1 2.75
*CONN
*I *2:Y O *D INV
*I *3:A I *D INV
*I *4:A I *D INV
*CAP
1 *2:Y 1.5
2 *1:1 0.75
3 *3:A 0.5
*RES
1 *2:Y *1:1 0.000001
2 *1:1 *3:A 0.0000005
3 *1:1 *4:A 0.000001
*END

*D_NET a 0.5
*CONN
*P a I
*I *2:A I *D INV
*CAP
1 a 0.5
*RES
1 a *2:A 0.000001
*END

*D_NET y 2
*CONN
*I *3:Y O *D INV
*P y O
*CAP
1 *3:Y 2
*RES
1 *3:Y y 0.000001
*END

*D_NET z 0
*CONN
*I *4:Y O *D INV
*P z O
*CAP
1 *4:Y 0
*RES
1 *4:Y z 0.000001
*END
