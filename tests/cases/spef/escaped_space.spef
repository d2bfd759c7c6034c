*SPEF "IEEE 1481-1998"
*DESIGN "escaped_space"
*DATE ""
*VENDOR "odrin"
*PROGRAM "odrin"
*VERSION "0.1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
drv I
ld0 O

*D_NET net\ a 18.565079343760597
*CONN
*P drv I
*P ld0 O
*CAP
1 net\ a:1 6.470888215199663
2 net\ a:2 5.990129116592602
3 ld0 6.104062011968333
*RES
1 drv net\ a:1 44.383102359704765
2 net\ a:1 net\ a:2 48.2320543455447
3 net\ a:2 ld0 44.05122440255877
*END
