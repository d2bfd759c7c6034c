*SPEF "IEEE 1481-1998"
*DESIGN "net_tree3"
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
ld2 O

*D_NET net_tree3 84.42061299010176
*CONN
*P drv I
*P ld0 O
*P ld1 O
*P ld2 O
*CAP
1 net_tree3:1 1.7749119359569077
2 net_tree3:2 1.6377281709528192
3 net_tree3:3 1.6931314689310287
4 net_tree3:4 1.6286314284554695
5 net_tree3:5 1.7416026219335058
6 net_tree3:6 1.5846264751280703
7 net_tree3:7 1.794366074644962
8 net_tree3:8 1.857704698256214
9 net_tree3:9 1.7383323285731332
10 net_tree3:10 1.867423031706777
11 net_tree3:11 1.833656334770164
12 net_tree3:12 1.869826339826293
13 net_tree3:13 1.6557637819488405
14 net_tree3:14 1.744497701783706
15 net_tree3:15 1.6451584439980066
16 net_tree3:16 1.7522965012386094
17 net_tree3:17 1.6332431370174582
18 net_tree3:18 1.822397202106285
19 net_tree3:19 1.7654410142855389
20 net_tree3:20 1.6329459622773828
21 net_tree3:21 1.7569061293896653
22 net_tree3:22 1.5982879812446815
23 net_tree3:23 1.623827631038834
24 net_tree3:24 1.6416206771747705
25 net_tree3:25 1.6018629148818894
26 net_tree3:26 1.5534137488704982
27 net_tree3:27 1.7925204742989288
28 net_tree3:28 1.6610054752792652
29 net_tree3:29 1.8272921849960275
30 net_tree3:30 1.6057455558726313
31 net_tree3:31 1.5813635237428832
32 net_tree3:32 1.5442527709660719
33 net_tree3:33 1.7105795167235384
34 net_tree3:34 1.700521117988949
35 ld0 1.707498682061865
36 net_tree3:35 1.793499457877361
37 net_tree3:36 1.6192722111171274
38 net_tree3:37 1.6108809763521828
39 net_tree3:38 1.6228981046762566
40 net_tree3:39 1.624216753004051
41 net_tree3:40 1.5710262205443226
42 net_tree3:41 1.5571241833424009
43 net_tree3:42 1.807710083916517
44 net_tree3:43 1.6766410995077168
45 ld1 1.5575497184115612
46 net_tree3:44 1.6450211569134624
47 net_tree3:45 1.6687262559887497
48 net_tree3:46 1.6625354168467577
49 net_tree3:47 1.8236181338208724
50 ld2 1.59951017946072
*RES
1 drv net_tree3:1 9.184598514727726
2 net_tree3:1 net_tree3:2 9.286787952747975
3 net_tree3:2 net_tree3:3 9.602356511276469
4 net_tree3:3 net_tree3:4 9.116022920682639
5 net_tree3:4 net_tree3:5 8.155464305054709
6 net_tree3:5 net_tree3:6 8.563767187812637
7 net_tree3:6 net_tree3:7 9.062548480884365
8 net_tree3:7 net_tree3:8 8.28068974917731
9 net_tree3:8 net_tree3:9 9.7721949702285
10 net_tree3:9 net_tree3:10 8.822369342227155
11 net_tree3:10 net_tree3:11 8.490624143111985
12 net_tree3:11 net_tree3:12 8.52902149543193
13 net_tree3:12 net_tree3:13 9.318176920888295
14 net_tree3:13 net_tree3:14 9.554881950660029
15 net_tree3:14 net_tree3:15 9.11467075183077
16 net_tree3:15 net_tree3:16 9.546429970938576
17 net_tree3:16 net_tree3:17 8.364585204209282
18 net_tree3:17 net_tree3:18 9.39581380454303
19 net_tree3:18 net_tree3:19 8.631757992409923
20 net_tree3:19 net_tree3:20 9.773200468143534
21 net_tree3:20 net_tree3:21 9.685371834140062
22 net_tree3:21 net_tree3:22 8.973939283007235
23 net_tree3:22 net_tree3:23 8.543217325929755
24 net_tree3:23 net_tree3:24 9.010041682016768
25 net_tree3:24 net_tree3:25 8.768199074092525
26 net_tree3:25 net_tree3:26 8.91738331741332
27 net_tree3:26 net_tree3:27 8.238001276243471
28 net_tree3:27 net_tree3:28 9.562007221659387
29 net_tree3:28 net_tree3:29 9.755295251552171
30 net_tree3:29 net_tree3:30 8.712326883730656
31 net_tree3:30 net_tree3:31 8.443804388668205
32 net_tree3:31 net_tree3:32 9.55562239471703
33 net_tree3:32 net_tree3:33 8.571206843746374
34 net_tree3:33 net_tree3:34 8.169436303099241
35 net_tree3:34 ld0 8.413402782186605
36 net_tree3:15 net_tree3:35 8.69951628140428
37 net_tree3:35 net_tree3:36 9.221559774592142
38 net_tree3:36 net_tree3:37 9.265934716815439
39 net_tree3:37 net_tree3:38 9.293985951091353
40 net_tree3:38 net_tree3:39 8.124921729894085
41 net_tree3:39 net_tree3:40 8.432566492314963
42 net_tree3:40 net_tree3:41 9.396120846230936
43 net_tree3:41 net_tree3:42 9.076618512227611
44 net_tree3:42 net_tree3:43 9.697582698902803
45 net_tree3:43 ld1 9.572610305670386
46 net_tree3:15 net_tree3:44 9.50035996216614
47 net_tree3:44 net_tree3:45 8.667910324605545
48 net_tree3:45 net_tree3:46 9.773249571318956
49 net_tree3:46 net_tree3:47 9.169976749635913
50 net_tree3:47 ld2 9.646507340582072
*END
