*SPEF "IEEE 1481-1998"
*DESIGN "sta_wall"
*DATE "unused"
*VENDOR "forgedelay"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
clk I
d I
a I
q O
x O

*D_NET sleep_b 0.010
*CONN
*I u_buf:X O
*I u_latch:SLEEP_B I
*I u_iso:SLEEP I
*CAP
1 u_buf:X 0.004
2 u_latch:SLEEP_B 0.003
3 u_iso:SLEEP 0.003
*RES
1 u_buf:X u_latch:SLEEP_B 0.1
2 u_buf:X u_iso:SLEEP 0.2
*END

*D_NET data 0.006
*CONN
*I u_shift:X O
*I u_latch:D I
*CAP
1 u_shift:X 0.003
2 u_latch:D 0.003
*RES
1 u_shift:X u_latch:D 0.1
*END

*D_NET q 0.005
*CONN
*I u_latch:Q O
*P q O
*CAP
1 u_latch:Q 0.0025
2 q 0.0025
*RES
1 u_latch:Q q 0.05
*END

*D_NET x 0.008
*CONN
*I u_iso:X O
*P x O
*CAP
1 u_iso:X 0.004
2 x 0.004
*RES
1 u_iso:X x 0.05
*END
