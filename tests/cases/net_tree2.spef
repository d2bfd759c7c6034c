*SPEF "IEEE 1481-1998"
*DESIGN "net_tree2"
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

*D_NET net_tree2 30.17999706463936
*CONN
*P drv I
*P ld0 O
*P ld1 O
*CAP
1 net_tree2:1 0.723103526855119
2 net_tree2:2 0.7778221000200401
3 net_tree2:3 0.7475438330230722
4 net_tree2:4 0.7698385975868896
5 net_tree2:5 0.7758922297993933
6 net_tree2:6 0.8439752796984081
7 net_tree2:7 0.8045851801355394
8 net_tree2:8 0.8272811122388755
9 net_tree2:9 0.790484611891445
10 net_tree2:10 0.8477486632141315
11 net_tree2:11 0.7536302355314051
12 net_tree2:12 0.7615965565331055
13 net_tree2:13 0.8051219364721873
14 net_tree2:14 0.721223588519642
15 net_tree2:15 0.7937779902898395
16 net_tree2:16 0.7565244421839465
17 net_tree2:17 0.7648335341652806
18 net_tree2:18 0.7854852483125444
19 net_tree2:19 0.8749176681608444
20 net_tree2:20 0.7916895811709077
21 net_tree2:21 0.7677885687219829
22 net_tree2:22 0.8508204808684939
23 net_tree2:23 0.8788664203662395
24 net_tree2:24 0.7874504641511614
25 net_tree2:25 0.856935880478948
26 net_tree2:26 0.738352340886036
27 net_tree2:27 0.7658186358021524
28 net_tree2:28 0.7854869872909387
29 net_tree2:29 0.8487754334044857
30 net_tree2:30 0.8139769376666593
31 net_tree2:31 0.7643421241089283
32 ld0 0.744978559524206
33 net_tree2:32 0.7904748400622393
34 net_tree2:33 0.73071642385079485
35 net_tree2:34 0.8068614899773121
36 net_tree2:35 0.8065711729753944
37 net_tree2:36 0.8474592755162425
38 ld1 0.8772451131845338
*RES
1 drv net_tree2:1 8.386401714277742
2 net_tree2:1 net_tree2:2 8.45830873760888
3 net_tree2:2 net_tree2:3 8.192440304866617
4 net_tree2:3 net_tree2:4 9.482397976462918
5 net_tree2:4 net_tree2:5 8.152452931090833
6 net_tree2:5 net_tree2:6 8.230832693469122
7 net_tree2:6 net_tree2:7 8.66579928943419
8 net_tree2:7 net_tree2:8 9.188428400110675
9 net_tree2:8 net_tree2:9 8.063007058035208
10 net_tree2:9 net_tree2:10 9.357136079745523
11 net_tree2:10 net_tree2:11 8.093612899498783
12 net_tree2:11 net_tree2:12 8.967819296323249
13 net_tree2:12 net_tree2:13 9.71225628122244
14 net_tree2:13 net_tree2:14 9.277004725946655
15 net_tree2:14 net_tree2:15 9.339548652063222
16 net_tree2:15 net_tree2:16 8.469858570273411
17 net_tree2:16 net_tree2:17 8.699557529450939
18 net_tree2:17 net_tree2:18 9.52419943639205
19 net_tree2:18 net_tree2:19 9.081296204276585
20 net_tree2:19 net_tree2:20 8.434738900038553
21 net_tree2:20 net_tree2:21 8.97526442789591
22 net_tree2:21 net_tree2:22 9.670692688699074
23 net_tree2:22 net_tree2:23 8.44006630896236
24 net_tree2:23 net_tree2:24 9.466470400763317
25 net_tree2:24 net_tree2:25 8.16128536007135
26 net_tree2:25 net_tree2:26 9.664855367383545
27 net_tree2:26 net_tree2:27 9.059244711765228
28 net_tree2:27 net_tree2:28 8.232633423793663
29 net_tree2:28 net_tree2:29 8.948215705381589
30 net_tree2:29 net_tree2:30 8.894147597941236
31 net_tree2:30 net_tree2:31 9.579055350898898
32 net_tree2:31 ld0 8.266674491581462
33 net_tree2:20 net_tree2:32 9.333686367931422
34 net_tree2:32 net_tree2:33 8.938473503887554
35 net_tree2:33 net_tree2:34 9.430761622331309
36 net_tree2:34 net_tree2:35 9.48281774544275
37 net_tree2:35 net_tree2:36 9.663242358413966
38 net_tree2:36 ld1 8.264543441213931
*END
