*SPEF "IEEE 1481-1998"
*DESIGN "net_branch3"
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
ld1 O

*D_NET net_branch3 78.84990784615293
*CONN
*P drv I
*P ld0 O
*P ld1 O
*CAP
1 net_branch3:1 3.120176108155742
2 net_branch3:2 2.7437200420630716
3 net_branch3:3 3.0817333894365887
4 net_branch3:4 3.233231060466927
5 net_branch3:5 3.23311764099163
6 net_branch3:6 3.1271317562817937
7 net_branch3:7 2.901600357923893
8 net_branch3:8 3.1793341546851538
9 net_branch3:9 2.7623432524265322
10 net_branch3:10 3.052795927074164
11 net_branch3:11 3.2614201489195777
12 net_branch3:12 2.8146623504167673
13 net_branch3:13 3.2340833971673437
14 net_branch3:14 2.7725605851207045
15 net_branch3:15 3.2231584797896703
16 net_branch3:16 3.1347624608245585
17 net_branch3:17 3.2392835556156095
18 ld0 2.8272026341281543
19 net_branch3:18 3.101765139729322
20 net_branch3:19 2.9218135018587876
21 net_branch3:20 3.0048008791345727
22 net_branch3:21 3.2137877337905265
23 net_branch3:22 3.043837875261288
24 net_branch3:23 2.7104044104502885
25 net_branch3:24 2.793075559358832
26 ld1 3.118105445081438
*RES
1 drv net_branch3:1 27.68070205234293
2 net_branch3:1 net_branch3:2 30.67784809527975
3 net_branch3:2 net_branch3:3 28.29863465268891
4 net_branch3:3 net_branch3:4 27.810875151486904
5 net_branch3:4 net_branch3:5 29.946374730368674
6 net_branch3:5 net_branch3:6 31.190616872408082
7 net_branch3:6 net_branch3:7 29.880987024326146
8 net_branch3:7 net_branch3:8 31.304304709282974
9 net_branch3:8 net_branch3:9 28.83632504224165
10 net_branch3:9 net_branch3:10 28.038150710465136
11 net_branch3:10 net_branch3:11 31.91655093518136
12 net_branch3:11 net_branch3:12 31.017868279841135
13 net_branch3:12 net_branch3:13 30.734611411191754
14 net_branch3:13 net_branch3:14 28.29473189988839
15 net_branch3:14 net_branch3:15 30.847309768564067
16 net_branch3:15 net_branch3:16 31.170972365504053
17 net_branch3:16 net_branch3:17 28.13407313636933
18 net_branch3:17 ld0 29.569916049954767
19 net_branch3:10 net_branch3:18 29.840567080657625
20 net_branch3:18 net_branch3:19 29.27019090236063
21 net_branch3:19 net_branch3:20 27.9433139805371
22 net_branch3:20 net_branch3:21 31.24050743293943
23 net_branch3:21 net_branch3:22 28.904123629463708
24 net_branch3:22 net_branch3:23 32.3672192334996
25 net_branch3:23 net_branch3:24 30.269499564856474
26 net_branch3:24 ld1 31.105879143827863
*END
