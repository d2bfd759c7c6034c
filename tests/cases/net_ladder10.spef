*SPEF "IEEE 1481-1998"
*DESIGN "net_ladder10"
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

*D_NET net_ladder10 225.7092239918295
*CONN
*P drv I
*P ld0 O
*CAP
1 net_ladder10:1 23.0312154732396
2 net_ladder10:2 23.503810166677114
3 net_ladder10:3 23.97539987732195
4 net_ladder10:4 23.2523645250876
5 net_ladder10:5 21.09000668505936
6 net_ladder10:6 21.06995566678669
7 net_ladder10:7 23.758340273160557
8 net_ladder10:8 21.087736533933384
9 net_ladder10:9 23.844490812772524
10 ld0 21.095903977790715
*RES
1 drv net_ladder10:1 45.333110537706894
2 net_ladder10:1 net_ladder10:2 46.3097277147874
3 net_ladder10:2 net_ladder10:3 53.56298024375583
4 net_ladder10:3 net_ladder10:4 52.87376230926248
5 net_ladder10:4 net_ladder10:5 54.73205937749349
6 net_ladder10:5 net_ladder10:6 47.41054676029485
7 net_ladder10:6 net_ladder10:7 45.01540825580247
8 net_ladder10:7 net_ladder10:8 45.41704230889107
9 net_ladder10:8 net_ladder10:9 47.229204748821445
10 net_ladder10:9 ld0 46.321658298163996
*END
