*SPEF "IEEE 1481-1998"
*DESIGN "coupled_pair"
*DATE ""
*VENDOR "odrin"
*PROGRAM "written for tests/group.rs"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a_drv I
a_ld0 O
a_ld1 O
b_drv I
b_ld0 O

*D_NET a 26.5
*CONN
*P a_drv I
*P a_ld0 O
*P a_ld1 O
*CAP
1 a:1 3.0
2 a:2 2.5
3 a:3 2.0
4 a_ld0 1.5
5 a_ld1 1.0
6 a:1 b:1 4.0
7 a:2 b:2 5.0
8 a_ld0 b_ld0 6.5
9 a:3 far:4 1.0
*RES
1 a_drv a:1 40
2 a:1 a:2 55
3 a:2 a_ld0 45
4 a:2 a:3 30
5 a:3 a_ld1 60
*END

*D_NET b 25.0
*CONN
*P b_drv I
*P b_ld0 O
*CAP
1 b:1 2.0
2 b:2 2.5
3 b_ld0 3.0
4 b:1 a:1 4.0
5 b:2 a:2 5.0
6 b_ld0 a_ld0 6.5
7 b:2 far:7 2.0
*RES
1 b_drv b:1 35
2 b:1 b:2 50
3 b:2 b_ld0 65
*END
