*SPEF "ieee 1481-1999"
*DESIGN "gcd"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET net1 0.002
*CONN
*I u1:X O
*I u2:A I
*CAP
1 u1:X 0.001
2 u2:A 0.001
*RES
1 u1:X u2:A 10.0
*SHORTS
1 u1:X u2:A
*END
