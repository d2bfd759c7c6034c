*SPEF "IEEE 1481-1998"
*DESIGN "net_ladder100"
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

*D_NET net_ladder100 170.38417874856937
*CONN
*P drv I
*P ld0 O
*CAP
1 net_ladder100:1 1.5349608686715194
2 net_ladder100:2 1.6161405447728043
3 net_ladder100:3 1.534699109539952
4 net_ladder100:4 1.8115222431028746
5 net_ladder100:5 1.7200436157754256
6 net_ladder100:6 1.7795302045607026
7 net_ladder100:7 1.6389977356331203
8 net_ladder100:8 1.6361072358614953
9 net_ladder100:9 1.701846402381094
10 net_ladder100:10 1.5814253343985618
11 net_ladder100:11 1.5565567557561553
12 net_ladder100:12 1.6929587059192137
13 net_ladder100:13 1.734501884337126
14 net_ladder100:14 1.7849611918531553
15 net_ladder100:15 1.5857428038845247
16 net_ladder100:16 1.7179254400442377
17 net_ladder100:17 1.6623536332853182
18 net_ladder100:18 1.7733172613036829
19 net_ladder100:19 1.5818104293658865
20 net_ladder100:20 1.6264173025568976
21 net_ladder100:21 1.5959986096365962
22 net_ladder100:22 1.79938970040659
23 net_ladder100:23 1.7108181867362034
24 net_ladder100:24 1.858807085476368
25 net_ladder100:25 1.7717346330887662
26 net_ladder100:26 1.7756351948898254
27 net_ladder100:27 1.6961119790994124
28 net_ladder100:28 1.5922713565851788
29 net_ladder100:29 1.7122586312162906
30 net_ladder100:30 1.6875323977711766
31 net_ladder100:31 1.6141332738818532
32 net_ladder100:32 1.7449503039607478
33 net_ladder100:33 1.8234859451681223
34 net_ladder100:34 1.7460554145300857
35 net_ladder100:35 1.7857894196523083
36 net_ladder100:36 1.6110547176005762
37 net_ladder100:37 1.6148258546127586
38 net_ladder100:38 1.5506735335441528
39 net_ladder100:39 1.6754847215696187
40 net_ladder100:40 1.8295845769554016
41 net_ladder100:41 1.8090830344920778
42 net_ladder100:42 1.789798388778113
43 net_ladder100:43 1.7668158582102593
44 net_ladder100:44 1.7633048415737379
45 net_ladder100:45 1.6200433485900557
46 net_ladder100:46 1.5731072392995504
47 net_ladder100:47 1.806209260423857
48 net_ladder100:48 1.7652391506288651
49 net_ladder100:49 1.8319392144420222
50 net_ladder100:50 1.7391120443604622
51 net_ladder100:51 1.5487274021210682
52 net_ladder100:52 1.7968000090765448
53 net_ladder100:53 1.7229766961977086
54 net_ladder100:54 1.6986171447648651
55 net_ladder100:55 1.697921334396593
56 net_ladder100:56 1.6684284139883372
57 net_ladder100:57 1.8198978605210882
58 net_ladder100:58 1.6710764985011108
59 net_ladder100:59 1.8643859517473575
60 net_ladder100:60 1.810852789443205
61 net_ladder100:61 1.7796542260967214
62 net_ladder100:62 1.5624826216377532
63 net_ladder100:63 1.6643370935757831
64 net_ladder100:64 1.8262197922737614
65 net_ladder100:65 1.5394026197244768
66 net_ladder100:66 1.7174189111925978
67 net_ladder100:67 1.8331663357386586
68 net_ladder100:68 1.8138526785339836
69 net_ladder100:69 1.7177371343187379
70 net_ladder100:70 1.6670907468854778
71 net_ladder100:71 1.865353533581573
72 net_ladder100:72 1.6052262408770003
73 net_ladder100:73 1.5681712029855553
74 net_ladder100:74 1.5738367248285864
75 net_ladder100:75 1.6092311926820136
76 net_ladder100:76 1.6474412694018286
77 net_ladder100:77 1.813523910067466
78 net_ladder100:78 1.78192945854416
79 net_ladder100:79 1.8448594611522847
80 net_ladder100:80 1.7222070883391164
81 net_ladder100:81 1.8187130478468126
82 net_ladder100:82 1.6054992646913516
83 net_ladder100:83 1.8157097725388
84 net_ladder100:84 1.598675512440636
85 net_ladder100:85 1.6412823319750352
86 net_ladder100:86 1.787385151850737
87 net_ladder100:87 1.6289511900837166
88 net_ladder100:88 1.5636594725767007
89 net_ladder100:89 1.5609431741178463
90 net_ladder100:90 1.5828614387514558
91 net_ladder100:91 1.7522234854578646
92 net_ladder100:92 1.6694328074091379
93 net_ladder100:93 1.7628072093696568
94 net_ladder100:94 1.8125995604119858
95 net_ladder100:95 1.7943398300591956
96 net_ladder100:96 1.784136587700994
97 net_ladder100:97 1.6462161827255113
98 net_ladder100:98 1.776642090624372
99 net_ladder100:99 1.808556276241795
100 ld0 1.5876513983155733
*RES
1 drv net_ladder100:1 8.254380825496595
2 net_ladder100:1 net_ladder100:2 8.44337689857254
3 net_ladder100:2 net_ladder100:3 9.199065280410403
4 net_ladder100:3 net_ladder100:4 9.259472932725252
5 net_ladder100:4 net_ladder100:5 8.217641872363378
6 net_ladder100:5 net_ladder100:6 9.693358964443274
7 net_ladder100:6 net_ladder100:7 9.669213713090434
8 net_ladder100:7 net_ladder100:8 8.168113666983398
9 net_ladder100:8 net_ladder100:9 9.031951572911296
10 net_ladder100:9 net_ladder100:10 9.038013064987194
11 net_ladder100:10 net_ladder100:11 8.291463974560772
12 net_ladder100:11 net_ladder100:12 8.240771711254597
13 net_ladder100:12 net_ladder100:13 8.48259877511572
14 net_ladder100:13 net_ladder100:14 8.596301761007393
15 net_ladder100:14 net_ladder100:15 9.355735565752266
16 net_ladder100:15 net_ladder100:16 8.346673043150203
17 net_ladder100:16 net_ladder100:17 9.353368845724841
18 net_ladder100:17 net_ladder100:18 9.315423876443303
19 net_ladder100:18 net_ladder100:19 9.303319947543724
20 net_ladder100:19 net_ladder100:20 9.059349609614715
21 net_ladder100:20 net_ladder100:21 8.547076261372045
22 net_ladder100:21 net_ladder100:22 9.59221890210764
23 net_ladder100:22 net_ladder100:23 9.786263958587508
24 net_ladder100:23 net_ladder100:24 8.563318421387818
25 net_ladder100:24 net_ladder100:25 9.693056609497734
26 net_ladder100:25 net_ladder100:26 8.824758566962274
27 net_ladder100:26 net_ladder100:27 8.094879818122605
28 net_ladder100:27 net_ladder100:28 8.148930526626224
29 net_ladder100:28 net_ladder100:29 8.324874727024305
30 net_ladder100:29 net_ladder100:30 8.122547627708755
31 net_ladder100:30 net_ladder100:31 9.685956375313125
32 net_ladder100:31 net_ladder100:32 9.776487211998074
33 net_ladder100:32 net_ladder100:33 8.428240330568334
34 net_ladder100:33 net_ladder100:34 8.098732433462258
35 net_ladder100:34 net_ladder100:35 9.107326912865734
36 net_ladder100:35 net_ladder100:36 9.148899753563965
37 net_ladder100:36 net_ladder100:37 8.937726373494305
38 net_ladder100:37 net_ladder100:38 9.294073989556846
39 net_ladder100:38 net_ladder100:39 8.136966423966676
40 net_ladder100:39 net_ladder100:40 9.066669251499434
41 net_ladder100:40 net_ladder100:41 9.294547078458788
42 net_ladder100:41 net_ladder100:42 8.836743700235868
43 net_ladder100:42 net_ladder100:43 9.670211118733828
44 net_ladder100:43 net_ladder100:44 8.039620474123605
45 net_ladder100:44 net_ladder100:45 9.595711525498785
46 net_ladder100:45 net_ladder100:46 9.594145231375418
47 net_ladder100:46 net_ladder100:47 9.689207539328239
48 net_ladder100:47 net_ladder100:48 9.088917464223579
49 net_ladder100:48 net_ladder100:49 9.670799994516026
50 net_ladder100:49 net_ladder100:50 9.226674019310101
51 net_ladder100:50 net_ladder100:51 9.119724409105544
52 net_ladder100:51 net_ladder100:52 8.67440592061682
53 net_ladder100:52 net_ladder100:53 8.128826605499412
54 net_ladder100:53 net_ladder100:54 8.134433906759387
55 net_ladder100:54 net_ladder100:55 9.26497890581564
56 net_ladder100:55 net_ladder100:56 8.38805307113051
57 net_ladder100:56 net_ladder100:57 9.45709785148041
58 net_ladder100:57 net_ladder100:58 9.295772182331037
59 net_ladder100:58 net_ladder100:59 8.578520374307137
60 net_ladder100:59 net_ladder100:60 9.568157747242843
61 net_ladder100:60 net_ladder100:61 9.438214323680246
62 net_ladder100:61 net_ladder100:62 8.410531665182326
63 net_ladder100:62 net_ladder100:63 9.764050465422958
64 net_ladder100:63 net_ladder100:64 9.15036809028958
65 net_ladder100:64 net_ladder100:65 9.781458979418973
66 net_ladder100:65 net_ladder100:66 9.384667258172485
67 net_ladder100:66 net_ladder100:67 9.663018669838834
68 net_ladder100:67 net_ladder100:68 8.203177707031815
69 net_ladder100:68 net_ladder100:69 8.995478524746474
70 net_ladder100:69 net_ladder100:70 9.6699319989168
71 net_ladder100:70 net_ladder100:71 9.77472348634649
72 net_ladder100:71 net_ladder100:72 8.801195922225503
73 net_ladder100:72 net_ladder100:73 8.439111521064579
74 net_ladder100:73 net_ladder100:74 9.498258673788001
75 net_ladder100:74 net_ladder100:75 8.695793604268706
76 net_ladder100:75 net_ladder100:76 8.178380206118842
77 net_ladder100:76 net_ladder100:77 8.084131009599908
78 net_ladder100:77 net_ladder100:78 9.785345139860945
79 net_ladder100:78 net_ladder100:79 8.697480675115806
80 net_ladder100:79 net_ladder100:80 9.287738615946015
81 net_ladder100:80 net_ladder100:81 8.861114929877749
82 net_ladder100:81 net_ladder100:82 9.645719704527343
83 net_ladder100:82 net_ladder100:83 9.401533359437268
84 net_ladder100:83 net_ladder100:84 9.430805082044213
85 net_ladder100:84 net_ladder100:85 8.926964947458844
86 net_ladder100:85 net_ladder100:86 9.62039671176951
87 net_ladder100:86 net_ladder100:87 8.987785333987507
88 net_ladder100:87 net_ladder100:88 8.951965426503454
89 net_ladder100:88 net_ladder100:89 9.628303576981375
90 net_ladder100:89 net_ladder100:90 8.823969950992318
91 net_ladder100:90 net_ladder100:91 8.84716566366298
92 net_ladder100:91 net_ladder100:92 9.724203403817553
93 net_ladder100:92 net_ladder100:93 9.427949273088952
94 net_ladder100:93 net_ladder100:94 9.781377852942
95 net_ladder100:94 net_ladder100:95 9.08183688469619
96 net_ladder100:95 net_ladder100:96 8.367559231980442
97 net_ladder100:96 net_ladder100:97 9.181058058790901
98 net_ladder100:97 net_ladder100:98 9.154252983125529
99 net_ladder100:98 net_ladder100:99 9.637342517311847
100 net_ladder100:99 ld0 9.639743054320501
*END
