*SPEF "IEEE 1481-1998"
*DESIGN "tree"
*DIVIDER /
*DELIMITER :
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
x O

*D_NET n 0.006
*CONN
*I u_drive:X O
*I u_near:A I
*I u_far:A I
*CAP
1 u_drive:X 0.001
2 n:1 0.002
3 u_near:A 0.001
4 u_far:A 0.002
*RES
1 u_drive:X n:1 0.1
2 n:1 u_near:A 0.2
3 n:1 u_far:A 0.3
*END
