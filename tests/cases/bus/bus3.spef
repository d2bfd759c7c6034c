*SPEF "IEEE 1481-1998"
*DESIGN "bus3"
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
bus3_0_drv I
bus3_0_ld0 O
bus3_1_drv I
bus3_1_ld0 O
bus3_2_drv I
bus3_2_ld0 O

*D_NET bus3_0 61.86143244091914
*CONN
*P bus3_0_drv I
*P bus3_0_ld0 O
*CAP
1 bus3_0:1 0.42159507175950424
2 bus3_0:2 0.43818729274485357
3 bus3_0:3 0.4235266548625329
4 bus3_0:4 0.4445452300496594
5 bus3_0:5 0.43211969604692927
6 bus3_0:6 0.3946173119397891
7 bus3_0:7 0.3965752771170109
8 bus3_0:8 0.4286521790020167
9 bus3_0:9 0.37251548905192523
10 bus3_0:10 0.3850144109979787
11 bus3_0:11 0.4489658390259039
12 bus3_0:12 0.4482940378209789
13 bus3_0:13 0.38737494440485066
14 bus3_0:14 0.3976190766338084
15 bus3_0:15 0.39631945990596373
16 bus3_0:16 0.3932052026306016
17 bus3_0:17 0.430407681465044
18 bus3_0:18 0.38951335661514303
19 bus3_0:19 0.43391912181974894
20 bus3_0:20 0.3863354857940023
21 bus3_0:21 0.3839962639415524
22 bus3_0:22 0.4528718682515391
23 bus3_0:23 0.39982720534134065
24 bus3_0:24 0.4140696233432549
25 bus3_0:25 0.40527009155215134
26 bus3_0:26 0.40902431641898017
27 bus3_0:27 0.4362041982176825
28 bus3_0:28 0.37504662726414554
29 bus3_0:29 0.3966418708415769
30 bus3_0:30 0.38195760033210614
31 bus3_0:31 0.37641686697365656
32 bus3_0:32 0.4530330807054489
33 bus3_0:33 0.3954426523996868
34 bus3_0:34 0.4487594998529466
35 bus3_0:35 0.4064584089911145
36 bus3_0:36 0.444631193261027
37 bus3_0:37 0.40934937265041595
38 bus3_0:38 0.3901676028142158
39 bus3_0:39 0.42644209989219826
40 bus3_0_ld0 0.40374397202677625
41 bus3_0:1 bus3_1:1 1.1247090503032388
42 bus3_0:2 bus3_1:2 1.0385341608405543
43 bus3_0:3 bus3_1:3 1.1554740377497578
44 bus3_0:4 bus3_1:4 1.216284514872127
45 bus3_0:5 bus3_1:5 1.1398536792779036
46 bus3_0:6 bus3_1:6 1.1970980025448355
47 bus3_0:7 bus3_1:7 1.0315718576317942
48 bus3_0:8 bus3_1:8 1.1585592399069483
49 bus3_0:9 bus3_1:9 1.237434421299587
50 bus3_0:10 bus3_1:10 1.1764951079705577
51 bus3_0:11 bus3_1:11 1.1599722639240683
52 bus3_0:12 bus3_1:12 1.076815524032031
53 bus3_0:13 bus3_1:13 1.2232184412826459
54 bus3_0:14 bus3_1:14 1.18624010388176
55 bus3_0:15 bus3_1:15 1.1749915756259413
56 bus3_0:16 bus3_1:16 1.1124814492476216
57 bus3_0:17 bus3_1:17 1.1635336513965121
58 bus3_0:18 bus3_1:18 1.0345735319433799
59 bus3_0:19 bus3_1:19 1.2467956299156641
60 bus3_0:20 bus3_1:20 1.107891668870936
61 bus3_0:21 bus3_1:21 1.241381237090111
62 bus3_0:22 bus3_1:22 1.1575706946085205
63 bus3_0:23 bus3_1:23 1.0463181628373516
64 bus3_0:24 bus3_1:24 1.1361924465611173
65 bus3_0:25 bus3_1:25 1.1414328363104169
66 bus3_0:26 bus3_1:26 1.2254286540308502
67 bus3_0:27 bus3_1:27 1.1242426027321847
68 bus3_0:28 bus3_1:28 1.09927868225449
69 bus3_0:29 bus3_1:29 1.034595678734592
70 bus3_0:30 bus3_1:30 1.1861929459404174
71 bus3_0:31 bus3_1:31 1.1660437462160518
72 bus3_0:32 bus3_1:32 1.0650884409536423
73 bus3_0:33 bus3_1:33 1.1938245671543672
74 bus3_0:34 bus3_1:34 1.1248993907425413
75 bus3_0:35 bus3_1:35 1.1161224569732924
76 bus3_0:36 bus3_1:36 1.0719833368430488
77 bus3_0:37 bus3_1:37 1.0619119300809148
78 bus3_0:38 bus3_1:38 1.0284330489730363
79 bus3_0:39 bus3_1:39 1.0338459976586186
80 bus3_0_ld0 bus3_1_ld0 1.1854604369456466
*RES
1 bus3_0_drv bus3_0:1 9.352711014627712
2 bus3_0:1 bus3_0:2 9.166507035070692
3 bus3_0:2 bus3_0:3 9.458229750788902
4 bus3_0:3 bus3_0:4 9.77329559057877
5 bus3_0:4 bus3_0:5 8.736094590652423
6 bus3_0:5 bus3_0:6 8.244572567328055
7 bus3_0:6 bus3_0:7 9.404285005880338
8 bus3_0:7 bus3_0:8 8.142255093884192
9 bus3_0:8 bus3_0:9 9.66520363996533
10 bus3_0:9 bus3_0:10 9.500800310305486
11 bus3_0:10 bus3_0:11 9.394845172361752
12 bus3_0:11 bus3_0:12 9.41219501208905
13 bus3_0:12 bus3_0:13 8.729128469241573
14 bus3_0:13 bus3_0:14 9.79426011364722
15 bus3_0:14 bus3_0:15 9.320030961877672
16 bus3_0:15 bus3_0:16 9.767841832738176
17 bus3_0:16 bus3_0:17 9.393394655685444
18 bus3_0:17 bus3_0:18 8.249863377081665
19 bus3_0:18 bus3_0:19 8.891485068930855
20 bus3_0:19 bus3_0:20 9.22561040374665
21 bus3_0:20 bus3_0:21 8.200919742860357
22 bus3_0:21 bus3_0:22 9.580703824427976
23 bus3_0:22 bus3_0:23 8.716643640463303
24 bus3_0:23 bus3_0:24 8.684148708673105
25 bus3_0:24 bus3_0:25 9.249723273477839
26 bus3_0:25 bus3_0:26 8.62273234569557
27 bus3_0:26 bus3_0:27 8.689862355881035
28 bus3_0:27 bus3_0:28 9.094009864280896
29 bus3_0:28 bus3_0:29 9.725504416447647
30 bus3_0:29 bus3_0:30 8.716343531319783
31 bus3_0:30 bus3_0:31 8.32878550939579
32 bus3_0:31 bus3_0:32 9.187727175575548
33 bus3_0:32 bus3_0:33 9.225024212967053
34 bus3_0:33 bus3_0:34 8.307891541097707
35 bus3_0:34 bus3_0:35 9.656160028546756
36 bus3_0:35 bus3_0:36 9.173933134756656
37 bus3_0:36 bus3_0:37 8.310924307344404
38 bus3_0:37 bus3_0:38 8.939207219027601
39 bus3_0:38 bus3_0:39 8.137987551975346
40 bus3_0:39 bus3_0_ld0 9.52121102880892
*END

*D_NET bus3_1 92.98951104655372
*CONN
*P bus3_1_drv I
*P bus3_1_ld0 O
*CAP
1 bus3_1:1 0.04745995471168494
2 bus3_1:2 0.04431038996384566
3 bus3_1:3 0.0482786691854295
4 bus3_1:4 0.04726699003346035
5 bus3_1:5 0.05008872396327536
6 bus3_1:6 0.05016914909727942
7 bus3_1:7 0.04806904572188016
8 bus3_1:8 0.0466407034126974
9 bus3_1:9 0.050000049217848556
10 bus3_1:10 0.05270955072204379
11 bus3_1:11 0.05020295150325408
12 bus3_1:12 0.04587871882348126
13 bus3_1:13 0.05181123923664147
14 bus3_1:14 0.04347407228337482
15 bus3_1:15 0.046036420654572135
16 bus3_1:16 0.05277552072128733
17 bus3_1:17 0.0432790666301906
18 bus3_1:18 0.046298305547857013
19 bus3_1:19 0.04711792803996607
20 bus3_1:20 0.04655457587585664
21 bus3_1:21 0.047173912404787086
22 bus3_1:22 0.048148834816080516
23 bus3_1:23 0.045628006389352103
24 bus3_1:24 0.049085770882362256
25 bus3_1:25 0.04562517885796774
26 bus3_1:26 0.0513621675940696
27 bus3_1:27 0.04994378760259556
28 bus3_1:28 0.04555209376588558
29 bus3_1:29 0.04613912604912612
30 bus3_1:30 0.043746471160111823
31 bus3_1:31 0.04427974925593854
32 bus3_1:32 0.045822094466451477
33 bus3_1:33 0.04797860470954213
34 bus3_1:34 0.04439190569064813
35 bus3_1:35 0.050088369400082956
36 bus3_1:36 0.043731365034246373
37 bus3_1:37 0.043826228350198313
38 bus3_1:38 0.047647381746651787
39 bus3_1:39 0.05264780996690252
40 bus3_1_ld0 0.049158776741119734
41 bus3_1:1 bus3_0:1 1.1247090503032388
42 bus3_1:2 bus3_0:2 1.0385341608405543
43 bus3_1:3 bus3_0:3 1.1554740377497578
44 bus3_1:4 bus3_0:4 1.216284514872127
45 bus3_1:5 bus3_0:5 1.1398536792779036
46 bus3_1:6 bus3_0:6 1.1970980025448355
47 bus3_1:7 bus3_0:7 1.0315718576317942
48 bus3_1:8 bus3_0:8 1.1585592399069483
49 bus3_1:9 bus3_0:9 1.237434421299587
50 bus3_1:10 bus3_0:10 1.1764951079705577
51 bus3_1:11 bus3_0:11 1.1599722639240683
52 bus3_1:12 bus3_0:12 1.076815524032031
53 bus3_1:13 bus3_0:13 1.2232184412826459
54 bus3_1:14 bus3_0:14 1.18624010388176
55 bus3_1:15 bus3_0:15 1.1749915756259413
56 bus3_1:16 bus3_0:16 1.1124814492476216
57 bus3_1:17 bus3_0:17 1.1635336513965121
58 bus3_1:18 bus3_0:18 1.0345735319433799
59 bus3_1:19 bus3_0:19 1.2467956299156641
60 bus3_1:20 bus3_0:20 1.107891668870936
61 bus3_1:21 bus3_0:21 1.241381237090111
62 bus3_1:22 bus3_0:22 1.1575706946085205
63 bus3_1:23 bus3_0:23 1.0463181628373516
64 bus3_1:24 bus3_0:24 1.1361924465611173
65 bus3_1:25 bus3_0:25 1.1414328363104169
66 bus3_1:26 bus3_0:26 1.2254286540308502
67 bus3_1:27 bus3_0:27 1.1242426027321847
68 bus3_1:28 bus3_0:28 1.09927868225449
69 bus3_1:29 bus3_0:29 1.034595678734592
70 bus3_1:30 bus3_0:30 1.1861929459404174
71 bus3_1:31 bus3_0:31 1.1660437462160518
72 bus3_1:32 bus3_0:32 1.0650884409536423
73 bus3_1:33 bus3_0:33 1.1938245671543672
74 bus3_1:34 bus3_0:34 1.1248993907425413
75 bus3_1:35 bus3_0:35 1.1161224569732924
76 bus3_1:36 bus3_0:36 1.0719833368430488
77 bus3_1:37 bus3_0:37 1.0619119300809148
78 bus3_1:38 bus3_0:38 1.0284330489730363
79 bus3_1:39 bus3_0:39 1.0338459976586186
80 bus3_1_ld0 bus3_0_ld0 1.1854604369456466
81 bus3_1:1 bus3_2:1 1.0297734208000335
82 bus3_1:2 bus3_2:2 1.1350534527717537
83 bus3_1:3 bus3_2:3 1.23285081011792
84 bus3_1:4 bus3_2:4 1.1316417202656352
85 bus3_1:5 bus3_2:5 1.127658065670422
86 bus3_1:6 bus3_2:6 1.2230721016640236
87 bus3_1:7 bus3_2:7 1.2259975529678516
88 bus3_1:8 bus3_2:8 1.1035718365298129
89 bus3_1:9 bus3_2:9 1.239276205831195
90 bus3_1:10 bus3_2:10 1.1815621247788446
91 bus3_1:11 bus3_2:11 1.089243061845961
92 bus3_1:12 bus3_2:12 1.0370840807006135
93 bus3_1:13 bus3_2:13 1.1983424856582636
94 bus3_1:14 bus3_2:14 1.0991024864987304
95 bus3_1:15 bus3_2:15 1.2452884725261888
96 bus3_1:16 bus3_2:16 1.1398658655602424
97 bus3_1:17 bus3_2:17 1.02725545535743
98 bus3_1:18 bus3_2:18 1.1150166309101873
99 bus3_1:19 bus3_2:19 1.1964176045255464
100 bus3_1:20 bus3_2:20 1.080909560010884
101 bus3_1:21 bus3_2:21 1.1335849207595378
102 bus3_1:22 bus3_2:22 1.2305891608209239
103 bus3_1:23 bus3_2:23 1.1753226376128166
104 bus3_1:24 bus3_2:24 1.2400967978747253
105 bus3_1:25 bus3_2:25 1.0578882252432492
106 bus3_1:26 bus3_2:26 1.0241865359671812
107 bus3_1:27 bus3_2:27 1.0392173830219426
108 bus3_1:28 bus3_2:28 1.082640918028998
109 bus3_1:29 bus3_2:29 1.1316269497783226
110 bus3_1:30 bus3_2:30 1.2406864422645312
111 bus3_1:31 bus3_2:31 1.1397095395812579
112 bus3_1:32 bus3_2:32 1.2475028312580305
113 bus3_1:33 bus3_2:33 1.1973513009806525
114 bus3_1:34 bus3_2:34 1.088428786465396
115 bus3_1:35 bus3_2:35 1.2008281987375375
116 bus3_1:36 bus3_2:36 1.1883438993561974
117 bus3_1:37 bus3_2:37 1.0534850884630084
118 bus3_1:38 bus3_2:38 1.0620989065970085
119 bus3_1:39 bus3_2:39 1.1205555021494224
120 bus3_1_ld0 bus3_2_ld0 1.173209160212324
*RES
1 bus3_1_drv bus3_1:1 8.68837689476946
2 bus3_1:1 bus3_1:2 8.12672312961382
3 bus3_1:2 bus3_1:3 9.340829497559776
4 bus3_1:3 bus3_1:4 9.408029985148655
5 bus3_1:4 bus3_1:5 9.53364609970991
6 bus3_1:5 bus3_1:6 9.65238218842434
7 bus3_1:6 bus3_1:7 9.475162731283305
8 bus3_1:7 bus3_1:8 9.249707442462267
9 bus3_1:8 bus3_1:9 9.721494106447208
10 bus3_1:9 bus3_1:10 8.929069981185675
11 bus3_1:10 bus3_1:11 8.495467774546514
12 bus3_1:11 bus3_1:12 8.657710375287712
13 bus3_1:12 bus3_1:13 8.409463866966036
14 bus3_1:13 bus3_1:14 9.074174941460996
15 bus3_1:14 bus3_1:15 9.235804769692507
16 bus3_1:15 bus3_1:16 8.63784544559511
17 bus3_1:16 bus3_1:17 9.12817300505709
18 bus3_1:17 bus3_1:18 9.709851905086834
19 bus3_1:18 bus3_1:19 9.730271533629713
20 bus3_1:19 bus3_1:20 9.451084970591742
21 bus3_1:20 bus3_1:21 8.789991553164416
22 bus3_1:21 bus3_1:22 9.393434499172296
23 bus3_1:22 bus3_1:23 8.078433531320787
24 bus3_1:23 bus3_1:24 9.499225876782258
25 bus3_1:24 bus3_1:25 9.150785593575883
26 bus3_1:25 bus3_1:26 9.556588751250692
27 bus3_1:26 bus3_1:27 8.318498786224321
28 bus3_1:27 bus3_1:28 8.647118762839956
29 bus3_1:28 bus3_1:29 8.248997961619335
30 bus3_1:29 bus3_1:30 9.222134690250789
31 bus3_1:30 bus3_1:31 8.490270561158257
32 bus3_1:31 bus3_1:32 8.095317380468943
33 bus3_1:32 bus3_1:33 8.631771399543323
34 bus3_1:33 bus3_1:34 9.048937449404706
35 bus3_1:34 bus3_1:35 8.527023821495263
36 bus3_1:35 bus3_1:36 9.447635046813339
37 bus3_1:36 bus3_1:37 9.373252127652714
38 bus3_1:37 bus3_1:38 9.275612454186994
39 bus3_1:38 bus3_1:39 9.190483879173609
40 bus3_1:39 bus3_1_ld0 8.302441757033161
*END

*D_NET bus3_2 62.14326298375541
*CONN
*P bus3_2_drv I
*P bus3_2_ld0 O
*CAP
1 bus3_2:1 0.4420209081556699
2 bus3_2:2 0.40031464732865995
3 bus3_2:3 0.39519521002008555
4 bus3_2:4 0.42405461424974665
5 bus3_2:5 0.39551828387415076
6 bus3_2:6 0.4279427688752716
7 bus3_2:7 0.4552550230833158
8 bus3_2:8 0.3867852982010349
9 bus3_2:9 0.3950992482952038
10 bus3_2:10 0.4233942081606689
11 bus3_2:11 0.40891177577525364
12 bus3_2:12 0.4522189341287748
13 bus3_2:13 0.4238319416536057
14 bus3_2:14 0.4142957106822742
15 bus3_2:15 0.3936922247517144
16 bus3_2:16 0.4027588260558067
17 bus3_2:17 0.41229253896380953
18 bus3_2:18 0.3930901812655039
19 bus3_2:19 0.37586694349069485
20 bus3_2:20 0.3990325332723576
21 bus3_2:21 0.4130807584651201
22 bus3_2:22 0.43541200799763993
23 bus3_2:23 0.4450331457836205
24 bus3_2:24 0.4260141966608511
25 bus3_2:25 0.39521503893524367
26 bus3_2:26 0.39075596678682586
27 bus3_2:27 0.41356050355677086
28 bus3_2:28 0.4531441628938558
29 bus3_2:29 0.3739466691390165
30 bus3_2:30 0.4545171810166636
31 bus3_2:31 0.43389112663253806
32 bus3_2:32 0.3942011076540777
33 bus3_2:33 0.3780207825829132
34 bus3_2:34 0.43221823733249842
35 bus3_2:35 0.3780964590258419
36 bus3_2:36 0.3825009692970948
37 bus3_2:37 0.37928716852410742
38 bus3_2:38 0.4193091608557824
39 bus3_2:39 0.4132345181987763
40 bus3_2_ld0 0.4239158219679668
41 bus3_2:1 bus3_1:1 1.0297734208000335
42 bus3_2:2 bus3_1:2 1.1350534527717537
43 bus3_2:3 bus3_1:3 1.23285081011792
44 bus3_2:4 bus3_1:4 1.1316417202656352
45 bus3_2:5 bus3_1:5 1.127658065670422
46 bus3_2:6 bus3_1:6 1.2230721016640236
47 bus3_2:7 bus3_1:7 1.2259975529678516
48 bus3_2:8 bus3_1:8 1.1035718365298129
49 bus3_2:9 bus3_1:9 1.239276205831195
50 bus3_2:10 bus3_1:10 1.1815621247788446
51 bus3_2:11 bus3_1:11 1.089243061845961
52 bus3_2:12 bus3_1:12 1.0370840807006135
53 bus3_2:13 bus3_1:13 1.1983424856582636
54 bus3_2:14 bus3_1:14 1.0991024864987304
55 bus3_2:15 bus3_1:15 1.2452884725261888
56 bus3_2:16 bus3_1:16 1.1398658655602424
57 bus3_2:17 bus3_1:17 1.02725545535743
58 bus3_2:18 bus3_1:18 1.1150166309101873
59 bus3_2:19 bus3_1:19 1.1964176045255464
60 bus3_2:20 bus3_1:20 1.080909560010884
61 bus3_2:21 bus3_1:21 1.1335849207595378
62 bus3_2:22 bus3_1:22 1.2305891608209239
63 bus3_2:23 bus3_1:23 1.1753226376128166
64 bus3_2:24 bus3_1:24 1.2400967978747253
65 bus3_2:25 bus3_1:25 1.0578882252432492
66 bus3_2:26 bus3_1:26 1.0241865359671812
67 bus3_2:27 bus3_1:27 1.0392173830219426
68 bus3_2:28 bus3_1:28 1.082640918028998
69 bus3_2:29 bus3_1:29 1.1316269497783226
70 bus3_2:30 bus3_1:30 1.2406864422645312
71 bus3_2:31 bus3_1:31 1.1397095395812579
72 bus3_2:32 bus3_1:32 1.2475028312580305
73 bus3_2:33 bus3_1:33 1.1973513009806525
74 bus3_2:34 bus3_1:34 1.088428786465396
75 bus3_2:35 bus3_1:35 1.2008281987375375
76 bus3_2:36 bus3_1:36 1.1883438993561974
77 bus3_2:37 bus3_1:37 1.0534850884630084
78 bus3_2:38 bus3_1:38 1.0620989065970085
79 bus3_2:39 bus3_1:39 1.1205555021494224
80 bus3_2_ld0 bus3_1_ld0 1.173209160212324
*RES
1 bus3_2_drv bus3_2:1 8.846800528158823
2 bus3_2:1 bus3_2:2 9.01421388002562
3 bus3_2:2 bus3_2:3 9.412664658408996
4 bus3_2:3 bus3_2:4 8.596168777430632
5 bus3_2:4 bus3_2:5 9.549677132120879
6 bus3_2:5 bus3_2:6 9.450170833407865
7 bus3_2:6 bus3_2:7 9.382011962075552
8 bus3_2:7 bus3_2:8 8.08484980916035
9 bus3_2:8 bus3_2:9 9.227703936545227
10 bus3_2:9 bus3_2:10 8.092001101030057
11 bus3_2:10 bus3_2:11 8.356008775889805
12 bus3_2:11 bus3_2:12 9.225521730010255
13 bus3_2:12 bus3_2:13 8.97531747433716
14 bus3_2:13 bus3_2:14 9.719219883223055
15 bus3_2:14 bus3_2:15 8.677440075051358
16 bus3_2:15 bus3_2:16 8.647595813859963
17 bus3_2:16 bus3_2:17 9.185202085007257
18 bus3_2:17 bus3_2:18 9.012905286256258
19 bus3_2:18 bus3_2:19 9.465458889183331
20 bus3_2:19 bus3_2:20 9.579473322572447
21 bus3_2:20 bus3_2:21 8.538957391540551
22 bus3_2:21 bus3_2:22 8.440447353530256
23 bus3_2:22 bus3_2:23 9.361555077351168
24 bus3_2:23 bus3_2:24 8.609054324780093
25 bus3_2:24 bus3_2:25 8.8820716880362
26 bus3_2:25 bus3_2:26 9.471795534392879
27 bus3_2:26 bus3_2:27 8.997253808054667
28 bus3_2:27 bus3_2:28 8.231318006823585
29 bus3_2:28 bus3_2:29 8.816391331199338
30 bus3_2:29 bus3_2:30 8.127925250520237
31 bus3_2:30 bus3_2:31 8.339309073540678
32 bus3_2:31 bus3_2:32 9.605455296487737
33 bus3_2:32 bus3_2:33 9.385872837529755
34 bus3_2:33 bus3_2:34 8.308235052282104
35 bus3_2:34 bus3_2:35 9.55175191144157
36 bus3_2:35 bus3_2:36 8.667273338215658
37 bus3_2:36 bus3_2:37 9.205785808544503
38 bus3_2:37 bus3_2:38 9.302673186297374
39 bus3_2:38 bus3_2:39 8.41148029725231
40 bus3_2:39 bus3_2_ld0 9.369560240112294
*END
