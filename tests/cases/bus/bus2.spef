*SPEF "IEEE 1481-1998"
*DESIGN "bus2"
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
bus2_0_drv I
bus2_0_ld0 O
bus2_1_drv I
bus2_1_ld0 O

*D_NET bus2_0 62.30994450853624
*CONN
*P bus2_0_drv I
*P bus2_0_ld0 O
*CAP
1 bus2_0:1 0.3794945234362618
2 bus2_0:2 0.41860138727778477
3 bus2_0:3 0.4400308094003413
4 bus2_0:4 0.39081856574946487
5 bus2_0:5 0.39228175544678953
6 bus2_0:6 0.40537463926377803
7 bus2_0:7 0.38472976932142736
8 bus2_0:8 0.4126633037669713
9 bus2_0:9 0.38819563591393907
10 bus2_0:10 0.39034992374140934
11 bus2_0:11 0.38877037475202
12 bus2_0:12 0.38213844471083127
13 bus2_0:13 0.4350288577260968
14 bus2_0:14 0.422613145003649
15 bus2_0:15 0.374844959633225
16 bus2_0:16 0.416561996471102
17 bus2_0:17 0.3830284691848567
18 bus2_0:18 0.4140130514025041
19 bus2_0:19 0.4402256609490613
20 bus2_0:20 0.3959046952291236
21 bus2_0:21 0.41871484961702388
22 bus2_0:22 0.38769178993141887
23 bus2_0:23 0.38283241003175255
24 bus2_0:24 0.4518481321993164
25 bus2_0:25 0.4192704738949999
26 bus2_0:26 0.4357938628555426
27 bus2_0:27 0.4081483103521387
28 bus2_0:28 0.41922663683795965
29 bus2_0:29 0.38517784549186096
30 bus2_0:30 0.4500402548678563
31 bus2_0:31 0.42254317363172163
32 bus2_0:32 0.4122462342068956
33 bus2_0:33 0.41418407354777335
34 bus2_0:34 0.4192289450422629
35 bus2_0:35 0.37434577639949193
36 bus2_0:36 0.44230754795749794
37 bus2_0:37 0.43360234890743317
38 bus2_0:38 0.3967487869673287
39 bus2_0:39 0.40830000743319423
40 bus2_0_ld0 0.42790145861614903
41 bus2_0:1 bus2_1:1 1.1391189148759903
42 bus2_0:2 bus2_1:2 1.159065396632196
43 bus2_0:3 bus2_1:3 1.2274765046413403
44 bus2_0:4 bus2_1:4 1.2172207715521972
45 bus2_0:5 bus2_1:5 1.1995786192633722
46 bus2_0:6 bus2_1:6 1.197028607729496
47 bus2_0:7 bus2_1:7 1.1906576472401014
48 bus2_0:8 bus2_1:8 1.1170756790397543
49 bus2_0:9 bus2_1:9 1.1521626681957821
50 bus2_0:10 bus2_1:10 1.1406219518777383
51 bus2_0:11 bus2_1:11 1.2011347644422217
52 bus2_0:12 bus2_1:12 1.0610095758597512
53 bus2_0:13 bus2_1:13 1.1929986090882785
54 bus2_0:14 bus2_1:14 1.0912697875835886
55 bus2_0:15 bus2_1:15 1.2324590921190122
56 bus2_0:16 bus2_1:16 1.1908471996071129
57 bus2_0:17 bus2_1:17 1.0733899830157362
58 bus2_0:18 bus2_1:18 1.0551731943507207
59 bus2_0:19 bus2_1:19 1.1643454393622838
60 bus2_0:20 bus2_1:20 1.0486954229644775
61 bus2_0:21 bus2_1:21 1.2132577617400125
62 bus2_0:22 bus2_1:22 1.05653003176564
63 bus2_0:23 bus2_1:23 1.0363809290111543
64 bus2_0:24 bus2_1:24 1.122957202094381
65 bus2_0:25 bus2_1:25 1.2297316152995448
66 bus2_0:26 bus2_1:26 1.0598884163746196
67 bus2_0:27 bus2_1:27 1.1446774794079987
68 bus2_0:28 bus2_1:28 1.071924905520536
69 bus2_0:29 bus2_1:29 1.2281075157561666
70 bus2_0:30 bus2_1:30 1.2191615373894638
71 bus2_0:31 bus2_1:31 1.1692491733267966
72 bus2_0:32 bus2_1:32 1.173857190569846
73 bus2_0:33 bus2_1:33 1.0800724642719892
74 bus2_0:34 bus2_1:34 1.2359697199455732
75 bus2_0:35 bus2_1:35 1.0346481620395398
76 bus2_0:36 bus2_1:36 1.169103252972146
77 bus2_0:37 bus2_1:37 1.1608215445871196
78 bus2_0:38 bus2_1:38 1.1695288686554804
79 bus2_0:39 bus2_1:39 1.184391479957435
80 bus2_0_ld0 bus2_1_ld0 1.1325325412393918
*RES
1 bus2_0_drv bus2_0:1 8.736100825756306
2 bus2_0:1 bus2_0:2 9.539661622065717
3 bus2_0:2 bus2_0:3 9.736917126840233
4 bus2_0:3 bus2_0:4 8.106928490572226
5 bus2_0:4 bus2_0:5 9.76682614064212
6 bus2_0:5 bus2_0:6 8.170044532922955
7 bus2_0:6 bus2_0:7 9.77834643223183
8 bus2_0:7 bus2_0:8 8.820645423977124
9 bus2_0:8 bus2_0:9 8.042848122199013
10 bus2_0:9 bus2_0:10 9.347690276465368
11 bus2_0:10 bus2_0:11 9.44553768229911
12 bus2_0:11 bus2_0:12 8.075598036887005
13 bus2_0:12 bus2_0:13 9.098477305660921
14 bus2_0:13 bus2_0:14 8.862678722210713
15 bus2_0:14 bus2_0:15 9.789747763208114
16 bus2_0:15 bus2_0:16 8.267653938406431
17 bus2_0:16 bus2_0:17 9.217274144580996
18 bus2_0:17 bus2_0:18 9.618872658405941
19 bus2_0:18 bus2_0:19 8.290770755720406
20 bus2_0:19 bus2_0:20 8.677729589247166
21 bus2_0:20 bus2_0:21 9.094009802264575
22 bus2_0:21 bus2_0:22 9.74593459165783
23 bus2_0:22 bus2_0:23 9.0158711654054
24 bus2_0:23 bus2_0:24 9.033381850141799
25 bus2_0:24 bus2_0:25 9.551107181405662
26 bus2_0:25 bus2_0:26 9.732650347169084
27 bus2_0:26 bus2_0:27 8.401558318292839
28 bus2_0:27 bus2_0:28 8.114614416644907
29 bus2_0:28 bus2_0:29 9.355848846407888
30 bus2_0:29 bus2_0:30 9.14939528695835
31 bus2_0:30 bus2_0:31 9.629129540871553
32 bus2_0:31 bus2_0:32 9.641748165562541
33 bus2_0:32 bus2_0:33 9.62150769170168
34 bus2_0:33 bus2_0:34 8.698024896267484
35 bus2_0:34 bus2_0:35 9.080172027552969
36 bus2_0:35 bus2_0:36 8.393132233434518
37 bus2_0:36 bus2_0:37 8.821654700648713
38 bus2_0:37 bus2_0:38 8.43403298376069
39 bus2_0:38 bus2_0:39 9.35749110891103
40 bus2_0:39 bus2_0_ld0 9.605207614025657
*END

*D_NET bus2_1 62.51239426348751
*CONN
*P bus2_1_drv I
*P bus2_1_ld0 O
*CAP
1 bus2_1:1 0.4408924742298862
2 bus2_1:2 0.4061176295204792
3 bus2_1:3 0.4548325217003407
4 bus2_1:4 0.43482065956791797
5 bus2_1:5 0.3736996078253943
6 bus2_1:6 0.3730555673917778
7 bus2_1:7 0.3968071353291455
8 bus2_1:8 0.41339283144686934
9 bus2_1:9 0.3967569875490102
10 bus2_1:10 0.42350832032415336
11 bus2_1:11 0.4328107081089452
12 bus2_1:12 0.4487284921940468
13 bus2_1:13 0.42301687909437312
14 bus2_1:14 0.40624765772618153
15 bus2_1:15 0.37592649709401226
16 bus2_1:16 0.384393191751972
17 bus2_1:17 0.3794929195562998
18 bus2_1:18 0.4467200717160701
19 bus2_1:19 0.38253983501282474
20 bus2_1:20 0.39756511631715983
21 bus2_1:21 0.40656822352554934
22 bus2_1:22 0.37454735342397855
23 bus2_1:23 0.44204023417989225
24 bus2_1:24 0.4024969236435819
25 bus2_1:25 0.39068107108971793
26 bus2_1:26 0.41757547409537233
27 bus2_1:27 0.4500467449927509
28 bus2_1:28 0.44132383548724175
29 bus2_1:29 0.4484001115534086
30 bus2_1:30 0.44049340912009273
31 bus2_1:31 0.43535264577888944
32 bus2_1:32 0.41466601404171215
33 bus2_1:33 0.38895733802213426
34 bus2_1:34 0.4451792573398645
35 bus2_1:35 0.38054641219506133
36 bus2_1:36 0.39402161615849287
37 bus2_1:37 0.4502527383589565
38 bus2_1:38 0.4268619004763752
39 bus2_1:39 0.4262363895150004
40 bus2_1_ld0 0.4006998456665912
41 bus2_1:1 bus2_0:1 1.1391189148759903
42 bus2_1:2 bus2_0:2 1.159065396632196
43 bus2_1:3 bus2_0:3 1.2274765046413403
44 bus2_1:4 bus2_0:4 1.2172207715521972
45 bus2_1:5 bus2_0:5 1.1995786192633722
46 bus2_1:6 bus2_0:6 1.197028607729496
47 bus2_1:7 bus2_0:7 1.1906576472401014
48 bus2_1:8 bus2_0:8 1.1170756790397543
49 bus2_1:9 bus2_0:9 1.1521626681957821
50 bus2_1:10 bus2_0:10 1.1406219518777383
51 bus2_1:11 bus2_0:11 1.2011347644422217
52 bus2_1:12 bus2_0:12 1.0610095758597512
53 bus2_1:13 bus2_0:13 1.1929986090882785
54 bus2_1:14 bus2_0:14 1.0912697875835886
55 bus2_1:15 bus2_0:15 1.2324590921190122
56 bus2_1:16 bus2_0:16 1.1908471996071129
57 bus2_1:17 bus2_0:17 1.0733899830157362
58 bus2_1:18 bus2_0:18 1.0551731943507207
59 bus2_1:19 bus2_0:19 1.1643454393622838
60 bus2_1:20 bus2_0:20 1.0486954229644775
61 bus2_1:21 bus2_0:21 1.2132577617400125
62 bus2_1:22 bus2_0:22 1.05653003176564
63 bus2_1:23 bus2_0:23 1.0363809290111543
64 bus2_1:24 bus2_0:24 1.122957202094381
65 bus2_1:25 bus2_0:25 1.2297316152995448
66 bus2_1:26 bus2_0:26 1.0598884163746196
67 bus2_1:27 bus2_0:27 1.1446774794079987
68 bus2_1:28 bus2_0:28 1.071924905520536
69 bus2_1:29 bus2_0:29 1.2281075157561666
70 bus2_1:30 bus2_0:30 1.2191615373894638
71 bus2_1:31 bus2_0:31 1.1692491733267966
72 bus2_1:32 bus2_0:32 1.173857190569846
73 bus2_1:33 bus2_0:33 1.0800724642719892
74 bus2_1:34 bus2_0:34 1.2359697199455732
75 bus2_1:35 bus2_0:35 1.0346481620395398
76 bus2_1:36 bus2_0:36 1.169103252972146
77 bus2_1:37 bus2_0:37 1.1608215445871196
78 bus2_1:38 bus2_0:38 1.1695288686554804
79 bus2_1:39 bus2_0:39 1.184391479957435
80 bus2_1_ld0 bus2_0_ld0 1.1325325412393918
*RES
1 bus2_1_drv bus2_1:1 8.1989149255462
2 bus2_1:1 bus2_1:2 9.421340159024384
3 bus2_1:2 bus2_1:3 9.050080860378733
4 bus2_1:3 bus2_1:4 8.901770315991538
5 bus2_1:4 bus2_1:5 8.064251502754605
6 bus2_1:5 bus2_1:6 9.548369544187153
7 bus2_1:6 bus2_1:7 8.320268790329871
8 bus2_1:7 bus2_1:8 8.76360217955088
9 bus2_1:8 bus2_1:9 8.766190979575809
10 bus2_1:9 bus2_1:10 8.960459011011872
11 bus2_1:10 bus2_1:11 9.077331606498946
12 bus2_1:11 bus2_1:12 8.790241034297727
13 bus2_1:12 bus2_1:13 8.435564451651938
14 bus2_1:13 bus2_1:14 9.201257701684757
15 bus2_1:14 bus2_1:15 8.300657425080086
16 bus2_1:15 bus2_1:16 8.110716379117271
17 bus2_1:16 bus2_1:17 8.077847973261775
18 bus2_1:17 bus2_1:18 8.742103454452879
19 bus2_1:18 bus2_1:19 9.167410189568912
20 bus2_1:19 bus2_1:20 9.800834037977957
21 bus2_1:20 bus2_1:21 9.49010729696522
22 bus2_1:21 bus2_1:22 9.316170131977975
23 bus2_1:22 bus2_1:23 8.465126851900576
24 bus2_1:23 bus2_1:24 9.301049583044321
25 bus2_1:24 bus2_1:25 8.128226554516727
26 bus2_1:25 bus2_1:26 8.223725647560794
27 bus2_1:26 bus2_1:27 9.313286313857505
28 bus2_1:27 bus2_1:28 9.044946925233411
29 bus2_1:28 bus2_1:29 8.591779139343739
30 bus2_1:29 bus2_1:30 9.621095941616645
31 bus2_1:30 bus2_1:31 8.396717621231277
32 bus2_1:31 bus2_1:32 9.559566884525237
33 bus2_1:32 bus2_1:33 8.913191152120117
34 bus2_1:33 bus2_1:34 8.964452485068136
35 bus2_1:34 bus2_1:35 8.132635894050043
36 bus2_1:35 bus2_1:36 9.558186303415196
37 bus2_1:36 bus2_1:37 8.800476693383576
38 bus2_1:37 bus2_1:38 9.713245614497072
39 bus2_1:38 bus2_1:39 9.6738813833304
40 bus2_1:39 bus2_1_ld0 9.75392514066223
*END
