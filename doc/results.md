# Measured results

These figures come from the sign-off runs named under each table. The error ratio of a figure is |reduced - full| / max(2 ps, 5% of |full|), taken over both twins, every load pin, both edges and the 12 points of the held-out grid, and a ratio above 1 would be a miss. The path error is |reduced - full| / |full| of the path delay, with a bound of 10%.

## Playback of the reduced models

Worst error ratio of each net over the six pairs and the three corners, with the pair and corner where it occurred. A worst ratio that rounds to 0.0000 names no place.

| Net | Model | Stage delay | Wire delay | Slew |
|---|---|---|---|---|
| net_branch3 | q = 2, order 6 | 0.0032 (clkbuf_8, ff) | 0.0095 (clkbuf_8, ff) | 0.0088 (clkbuf_8, ff) |
| net_ladder3 | full order | 0.0001 (mux2_4, tt) | 0.0000 | 0.0000 |
| net_ladder10 | q = 3, order 6 | 0.0001 (clkbuf_8, ff) | 0.0004 (inv_1, ff) | 0.0003 (inv_1, ss) |
| net_ladder100 | q = 3, order 6 | 0.0002 (clkbuf_8, ss) | 0.0006 (clkbuf_8, ff) | 0.0003 (clkbuf_8, ff) |
| net_tree2 | q = 2, order 6 | 0.0002 (clkbuf_8, ff) | 0.0006 (inv_1, ff) | 0.0014 (clkbuf_8, ff) |
| net_tree3 | q = 2, order 8 | 0.0004 (clkbuf_8, ff) | 0.0010 (clkbuf_8, ff) | 0.0023 (clkbuf_8, ff) |
| net_gcd_net_1 | full order (65 states, 23 pins) | 0.0001 (mux2_4, tt) | 0.0000 | 0.0000 |
| net_m1_100u | q = 2, order 4 | 0.0002 (clkbuf_8, tt) | 0.0002 (buf_4, ff) | 0.0005 (clkbuf_8, tt) |
| net_m1_400u | q = 2, order 4 | 0.0017 (clkbuf_8, ff) | 0.0024 (clkbuf_8, ff) | 0.0086 (clkbuf_8, tt) |
| net_m2_100u | q = 2, order 4 | 0.0002 (clkbuf_8, tt) | 0.0002 (ebufn_2, ff) | 0.0002 (buf_4, ss) |
| net_m2_400u | q = 2, order 4 | 0.0016 (clkbuf_8, ff) | 0.0034 (inv_1, ff) | 0.0075 (clkbuf_8, tt) |
| net_route_branch | q = 2, order 6 | 0.0004 (clkbuf_8, ff) | 0.0016 (inv_1, ff) | 0.0029 (clkbuf_8, ff) |

The figures come from the full sign-off on 8d5bb2a (`signoff run signoff/odrin.toml -D set=full -j 5`, SIGNOFF PASS with 238 of 238 spec rows and the three faults), read from each bench's `post.log` for every corner. The last five nets are the drawn ones of the README, imported from Magic's `.ext` and `.res.ext` files, with all six pairs at the three corners. Their models are the smallest of all (q = 2 with two ports) and stay below 0.01 everywhere; the slew of the two 400 um lines with clkbuf_8 at tt gives their largest ratios (0.0086 and 0.0075).

No net misses, so none stands on `signoff/pending` as `miss:NET`. The models were chosen by `--q auto` at the fit slew of 20 ps. The strongest driver, clkbuf_8 at ff, gives the largest ratios, because its fast edges reach the highest frequencies of the net.


## Two-stage paths

Worst path error of each path over the six pairs and the three corners, with sky130_fd_sc_hd__inv_1 as the receiver, in the full sign-off on 8d5bb2a. Where several pairs print the same worst error, the first in the alphabetical order of the bench names is named.

| Net A | Net B | Worst path error |
|---|---|---|
| net_branch3 | net_tree2 | 0.0057% (clkbuf_8, ff) |
| net_tree3 | net_ladder10 | 0.0010% (clkbuf_8, tt) |
| net_ladder100 | net_branch3 | 0.0010% (buf_4, tt) |

A path error this small is at the resolution of the six digits that the deck prints. A path gate of 10% does not catch a net lumped into its total capacitance (2.1% on net_branch3 then net_ladder10 in `tests/path.rs`), which is why the wire-delay rows gate the wire itself.

## Crosstalk

The coupled and glitch benches of the full set: `bus2` and `bus3` from `odrin gen bus` and the gcd pair (`_034_` and `net314`), each with all six pairs on all 12 points of the held-out grid at the three corners. The victim's stage delay, wire delay and slew take the playback's error ratio in the quiet, same-way and worst opposite-way cases, and the glitch peak takes |reduced - full| / max(5% of the full net's peak, 1% of vdd).

The full sign-off on 004e6a0 (`signoff run signoff/odrin.toml -D set=full -j 7`, 100.2 min on 8 cores with nothing else running) ended SIGNOFF PASS: 310 of 310 spec rows, with the four faults caught. Its group models come from the nodal factorization (design review N19), and every figure in the two tables below prints the same as in the run on 702da2a, whose log of `xt_gcd_pair_buf_4` at ff was read there by the post of e1df9b6; the longest session was `xt_bus3_ebufn_2` at ss_n40C_1v44, 2,276 s between the times of its deck file and its log file.

The run before it, on 702da2a, ended SIGNOFF FAIL: 307 of 310 spec rows passed, with the four faults caught. The three rows that failed are those of `xt_gcd_pair_buf_4` at ff_100C_1v95, which gave no value: the post step of that commit refused the deck's choice of offset 3, whose delay printed alike with offset 2's (136.2841 and 136.2836 ps, both 1.36284E-10), and took the first of the two (design review N18). The post of e1df9b6 accepts the deck's choice where its printed delay equals the largest printed one, and on 004e6a0 these rows gave 0.002367, 0.004405 and 0.0246.

Worst ratio of each group over the six pairs and three corners, in the run on 004e6a0, with the pair and corner:

| Group | Model | Stage delay | Wire delay | Slew | Glitch |
|---|---|---|---|---|---|
| bus2 | q = 2, order 8 | 0.0145 (clkbuf_8, ff) | 0.0544 (mux2_4, tt) | 0.0317 (clkbuf_8, ff) | 0.0219 (clkbuf_8, ff) |
| bus3 | q = 3, order 18 | 0.0055 (a21oi_2, ss) | 0.0084 (clkbuf_8, tt) | 0.0145 (clkbuf_8, tt) | 0.0010 (buf_4, tt) |
| gcd_pair | full order (15 states, 5 pins) | 0.0024 (buf_4, ff) | 0.0051 (clkbuf_8, ff) | 0.0280 (clkbuf_8, tt) | 0.0000 |

The gcd pair's model is the nets themselves, because q times its five ports reaches their nodes, so its ratios measure only the deck and the solver. Every other figure below is of the full nets. The table is printed by `odrin xt-table build/signoff/odrin-full` after the run on 004e6a0. A push-out is the worst opposite-way stage delay less the quiet one, at the offset given in thirds of the victim's quiet crossing; a pull-in is the quiet delay less the same-way one; the Miller-2 push is the quiet delay with every coupling capacitor grounded at twice its value, less the quiet one, at the point of the largest push-out; Miller-2 falls short where the worst opposite-way delay exceeds it by more than max(2 ps, 5% of the quiet delay). A glitch is the largest of the full nets, in millivolts and as a share of the supply.

| Group | Pair | Corner | Worst ratio: stage, wire, slew, glitch | Push-out hd, hdll (ps, at the offset in thirds) | Pull-in hd, hdll (ps) | Miller-2 push at the worst push-out, hd, hdll (ps) | Points where Miller-2 falls short, hd, hdll | Glitch hd, hdll (mV, share of vdd) |
|---|---|---|---|---|---|---|---|---|
| bus2 | inv_1 | ff_100C_1v95 | 0.002, 0.003, 0.002, 0.001 | 875.3 (+2/3), 626.0 (+1/3) | 287.4, 250.7 | 403.2, 345.1 | 12 of 24, 12 of 24 | 835 (42.8%), 778 (39.9%) |
| bus2 | inv_1 | ss_n40C_1v44 | 0.001, 0.003, 0.002, 0.001 | 2286.9 (+3/3), 2037.1 (+3/3) | 893.3, 727.9 | 1223.1, 1039.7 | 12 of 24, 12 of 24 | 810 (56.2%), 742 (51.6%) |
| bus2 | inv_1 | tt_025C_1v80 | 0.001, 0.007, 0.002, 0.001 | 1212.7 (+3/3), 935.0 (+2/3) | 277.8, 267.9 | 460.2, 431.1 | 12 of 24, 12 of 24 | 797 (44.3%), 743 (41.3%) |
| bus2 | clkbuf_8 | ff_100C_1v95 | 0.015, 0.046, 0.032, 0.022 | 76.3 (+0/3), 54.2 (+0/3) | 45.5, 41.5 | 52.5, 46.1 | 7 of 24, 2 of 24 | 529 (27.1%), 522 (26.8%) |
| bus2 | clkbuf_8 | ss_n40C_1v44 | 0.003, 0.046, 0.008, 0.006 | 316.8 (+1/3), 226.8 (+0/3) | 124.0, 101.4 | 147.0, 126.6 | 12 of 24, 11 of 24 | 475 (33.0%), 391 (27.2%) |
| bus2 | clkbuf_8 | tt_025C_1v80 | 0.004, 0.017, 0.027, 0.016 | 87.0 (+0/3), 69.5 (+0/3) | 48.1, 47.4 | 58.4, 55.8 | 6 of 24, 3 of 24 | 503 (27.9%), 474 (26.3%) |
| bus2 | mux2_4 | ff_100C_1v95 | 0.001, 0.007, 0.013, 0.008 | 158.4 (+0/3), 60.5 (+0/3) | 74.6, 64.6 | 91.5, 74.2 | 9 of 24, 0 of 24 | 554 (28.4%), 525 (26.9%) |
| bus2 | mux2_4 | ss_n40C_1v44 | 0.001, 0.052, 0.002, 0.002 | 719.2 (+1/3), 508.9 (+0/3) | 251.9, 207.4 | 277.2, 234.8 | 12 of 24, 12 of 24 | 528 (36.7%), 449 (31.2%) |
| bus2 | mux2_4 | tt_025C_1v80 | 0.002, 0.054, 0.009, 0.006 | 191.1 (+0/3), 86.3 (-1/3) | 82.8, 78.6 | 102.7, 92.6 | 9 of 24, 0 of 24 | 534 (29.6%), 493 (27.4%) |
| bus2 | a21oi_2 | ff_100C_1v95 | 0.001, 0.022, 0.002, 0.002 | 759.7 (+1/3), 773.2 (+1/3) | 226.2, 220.4 | 356.6, 358.1 | 12 of 24, 12 of 24 | 775 (39.8%), 769 (39.4%) |
| bus2 | a21oi_2 | ss_n40C_1v44 | 0.003, 0.001, 0.002, 0.001 | 2752.2 (+3/3), 2544.6 (+3/3) | 1063.2, 844.7 | 1413.0, 1171.7 | 12 of 24, 12 of 24 | 808 (56.1%), 742 (51.5%) |
| bus2 | a21oi_2 | tt_025C_1v80 | 0.002, 0.015, 0.002, 0.001 | 901.9 (+1/3), 877.1 (+1/3) | 280.1, 274.3 | 462.5, 455.8 | 12 of 24, 12 of 24 | 782 (43.4%), 743 (41.3%) |
| bus2 | ebufn_2 | ff_100C_1v95 | 0.001, 0.010, 0.003, 0.002 | 788.8 (+1/3), 801.3 (+1/3) | 237.0, 237.4 | 314.3, 318.5 | 12 of 24, 12 of 24 | 798 (40.9%), 795 (40.8%) |
| bus2 | ebufn_2 | ss_n40C_1v44 | 0.001, 0.012, 0.001, 0.000 | 2756.8 (+3/3), 2523.9 (+3/3) | 1215.3, 988.1 | 1314.3, 1094.9 | 12 of 24, 12 of 24 | 815 (56.6%), 755 (52.4%) |
| bus2 | ebufn_2 | tt_025C_1v80 | 0.000, 0.005, 0.002, 0.001 | 1043.3 (+1/3), 1014.1 (+1/3) | 333.7, 321.8 | 412.6, 406.2 | 12 of 24, 12 of 24 | 800 (44.5%), 764 (42.5%) |
| bus2 | buf_4 | ff_100C_1v95 | 0.002, 0.016, 0.023, 0.013 | 153.3 (+0/3), 131.3 (+0/3) | 71.1, 59.8 | 91.7, 78.7 | 9 of 24, 9 of 24 | 688 (35.3%), 663 (34.0%) |
| bus2 | buf_4 | ss_n40C_1v44 | 0.001, 0.041, 0.007, 0.004 | 927.4 (+2/3), 616.1 (+2/3) | 251.2, 206.5 | 276.2, 234.8 | 12 of 24, 12 of 24 | 673 (46.7%), 607 (42.2%) |
| bus2 | buf_4 | tt_025C_1v80 | 0.001, 0.003, 0.019, 0.010 | 177.4 (+0/3), 165.7 (+0/3) | 80.7, 74.2 | 102.6, 97.5 | 9 of 24, 9 of 24 | 671 (37.3%), 630 (35.0%) |
| bus3 | inv_1 | ff_100C_1v95 | 0.001, 0.005, 0.001, 0.000 | 2169.2 (+3/3), 2214.7 (+3/3) | 509.4, 440.2 | 713.3, 612.1 | 12 of 24, 12 of 24 | 1488 (76.3%), 1403 (71.9%) |
| bus3 | inv_1 | ss_n40C_1v44 | 0.001, 0.001, 0.000, 0.000 | 4168.6 (+3/3), 3631.7 (+3/3) | 1681.8, 1372.6 | 2244.6, 1891.0 | 12 of 24, 12 of 24 | 1251 (86.9%), 1213 (84.2%) |
| bus3 | inv_1 | tt_025C_1v80 | 0.000, 0.001, 0.001, 0.000 | 2256.7 (+3/3), 2299.8 (+3/3) | 535.0, 506.4 | 828.7, 778.7 | 12 of 24, 12 of 24 | 1394 (77.4%), 1352 (75.1%) |
| bus3 | clkbuf_8 | ff_100C_1v95 | 0.002, 0.004, 0.012, 0.001 | 640.1 (+3/3), 433.0 (+2/3) | 81.0, 73.6 | 96.6, 83.5 | 14 of 24, 16 of 24 | 1031 (52.9%), 967 (49.6%) |
| bus3 | clkbuf_8 | ss_n40C_1v44 | 0.001, 0.008, 0.004, 0.001 | 1307.7 (+3/3), 1254.4 (+3/3) | 230.9, 189.5 | 280.6, 237.9 | 12 of 24, 12 of 24 | 949 (65.9%), 867 (60.2%) |
| bus3 | clkbuf_8 | tt_025C_1v80 | 0.002, 0.008, 0.014, 0.001 | 777.0 (+3/3), 777.9 (+3/3) | 88.1, 86.0 | 107.2, 102.0 | 16 of 24, 18 of 24 | 985 (54.7%), 917 (51.0%) |
| bus3 | mux2_4 | ff_100C_1v95 | 0.000, 0.002, 0.008, 0.000 | 1144.8 (+3/3), 1148.6 (+3/3) | 138.4, 119.7 | 171.4, 146.3 | 12 of 24, 12 of 24 | 1104 (56.6%), 985 (50.5%) |
| bus3 | mux2_4 | ss_n40C_1v44 | 0.000, 0.002, 0.001, 0.000 | 1938.0 (+3/3), 1845.0 (+3/3) | 465.7, 384.2 | 537.5, 451.7 | 12 of 24, 12 of 24 | 990 (68.7%), 922 (64.0%) |
| bus3 | mux2_4 | tt_025C_1v80 | 0.001, 0.008, 0.005, 0.000 | 1614.3 (+3/3), 1182.9 (+3/3) | 155.2, 146.7 | 193.4, 182.8 | 12 of 24, 12 of 24 | 1039 (57.7%), 960 (53.3%) |
| bus3 | a21oi_2 | ff_100C_1v95 | 0.001, 0.001, 0.002, 0.000 | 3763.1 (+3/3), 3828.4 (+3/3) | 417.0, 406.7 | 626.8, 635.0 | 12 of 24, 12 of 24 | 1397 (71.6%), 1372 (70.4%) |
| bus3 | a21oi_2 | ss_n40C_1v44 | 0.005, 0.001, 0.005, 0.000 | 5101.7 (+3/3), 4453.1 (+3/3) | 1992.8, 1587.1 | 2609.0, 2204.4 | 12 of 24, 12 of 24 | 1243 (86.3%), 1203 (83.5%) |
| bus3 | a21oi_2 | tt_025C_1v80 | 0.001, 0.003, 0.001, 0.000 | 3753.6 (+3/3), 3822.0 (+3/3) | 529.5, 514.5 | 851.7, 828.1 | 12 of 24, 12 of 24 | 1367 (75.9%), 1335 (74.2%) |
| bus3 | ebufn_2 | ff_100C_1v95 | 0.000, 0.001, 0.002, 0.000 | 3975.6 (+3/3), 3903.2 (+3/3) | 445.6, 446.7 | 583.9, 590.7 | 12 of 24, 12 of 24 | 1422 (72.9%), 1403 (72.0%) |
| bus3 | ebufn_2 | ss_n40C_1v44 | 0.001, 0.004, 0.001, 0.000 | 5164.8 (+3/3), 4436.9 (+3/3) | 2240.0, 1824.7 | 2540.5, 2101.5 | 12 of 24, 12 of 24 | 1250 (86.8%), 1215 (84.4%) |
| bus3 | ebufn_2 | tt_025C_1v80 | 0.000, 0.001, 0.003, 0.000 | 3983.9 (+3/3), 3897.8 (+3/3) | 623.0, 601.5 | 779.6, 764.2 | 12 of 24, 12 of 24 | 1386 (77.0%), 1359 (75.5%) |
| bus3 | buf_4 | ff_100C_1v95 | 0.001, 0.003, 0.008, 0.001 | 1409.6 (+3/3), 1414.0 (+3/3) | 134.1, 113.0 | 170.4, 145.3 | 12 of 24, 12 of 24 | 1285 (65.9%), 1198 (61.4%) |
| bus3 | buf_4 | ss_n40C_1v44 | 0.000, 0.001, 0.002, 0.000 | 1625.0 (+3/3), 1551.0 (+3/3) | 464.3, 382.6 | 536.9, 452.4 | 12 of 24, 12 of 24 | 1122 (78.0%), 1079 (75.0%) |
| bus3 | buf_4 | tt_025C_1v80 | 0.001, 0.003, 0.008, 0.001 | 1485.8 (+3/3), 1474.0 (+3/3) | 151.2, 139.2 | 191.9, 181.1 | 12 of 24, 12 of 24 | 1223 (67.9%), 1170 (65.0%) |
| gcd_pair | inv_1 | ff_100C_1v95 | 0.002, 0.003, 0.016, 0.000 | 40.1 (+0/3), 43.2 (+0/3) | 44.3, 47.5 | 26.7, 35.2 | 12 of 48, 14 of 48 | 257 (13.2%), 258 (13.3%) |
| gcd_pair | inv_1 | ss_n40C_1v44 | 0.001, 0.001, 0.004, 0.000 | 133.9 (+3/3), 108.0 (+2/3) | 101.1, 84.5 | 65.4, 54.8 | 14 of 48, 14 of 48 | 228 (15.9%), 209 (14.5%) |
| gcd_pair | inv_1 | tt_025C_1v80 | 0.001, 0.002, 0.008, 0.000 | 71.5 (+1/3), 64.2 (+0/3) | 60.6, 62.3 | 42.4, 42.8 | 16 of 48, 14 of 48 | 247 (13.7%), 238 (13.2%) |
| gcd_pair | clkbuf_8 | ff_100C_1v95 | 0.001, 0.005, 0.026, 0.000 | 3.6 (+0/3), 3.8 (+0/3) | 5.4, 5.8 | 2.3, 3.1 | 0 of 48, 0 of 48 | 82 (4.2%), 89 (4.6%) |
| gcd_pair | clkbuf_8 | ss_n40C_1v44 | 0.000, 0.002, 0.006, 0.000 | 15.7 (-1/3), 13.8 (-1/3) | 12.5, 10.6 | 8.1, 7.7 | 0 of 48, 0 of 48 | 55 (3.8%), 55 (3.8%) |
| gcd_pair | clkbuf_8 | tt_025C_1v80 | 0.002, 0.005, 0.028, 0.000 | 4.2 (+0/3), 4.2 (+0/3) | 7.5, 8.0 | 2.7, 3.5 | 0 of 48, 0 of 48 | 82 (4.6%), 80 (4.4%) |
| gcd_pair | mux2_4 | ff_100C_1v95 | 0.001, 0.002, 0.011, 0.000 | 6.4 (+0/3), 4.5 (+0/3) | 9.1, 9.5 | 4.6, 4.6 | 0 of 48, 0 of 48 | 90 (4.6%), 99 (5.1%) |
| gcd_pair | mux2_4 | ss_n40C_1v44 | 0.001, 0.001, 0.002, 0.000 | 31.0 (-1/3), 25.4 (-1/3) | 25.1, 21.0 | 15.3, 12.8 | 0 of 48, 0 of 48 | 52 (3.6%), 55 (3.8%) |
| gcd_pair | mux2_4 | tt_025C_1v80 | 0.000, 0.003, 0.012, 0.000 | 11.2 (-1/3), 9.2 (-1/3) | 10.7, 11.0 | 7.8, 7.9 | 0 of 48, 0 of 48 | 88 (4.9%), 87 (4.8%) |
| gcd_pair | a21oi_2 | ff_100C_1v95 | 0.001, 0.002, 0.010, 0.000 | 33.1 (+0/3), 37.1 (+0/3) | 31.3, 31.9 | 25.8, 26.4 | 14 of 48, 14 of 48 | 194 (10.0%), 193 (9.9%) |
| gcd_pair | a21oi_2 | ss_n40C_1v44 | 0.002, 0.001, 0.004, 0.000 | 150.8 (+2/3), 118.5 (+1/3) | 121.3, 97.9 | 76.7, 62.3 | 16 of 48, 16 of 48 | 179 (12.4%), 162 (11.2%) |
| gcd_pair | a21oi_2 | tt_025C_1v80 | 0.001, 0.004, 0.007, 0.000 | 41.9 (+0/3), 51.7 (+0/3) | 46.5, 45.2 | 26.7, 34.6 | 14 of 48, 12 of 48 | 192 (10.7%), 182 (10.1%) |
| gcd_pair | ebufn_2 | ff_100C_1v95 | 0.001, 0.004, 0.013, 0.000 | 30.7 (+0/3), 30.8 (+0/3) | 25.0, 24.8 | 17.0, 17.3 | 10 of 48, 10 of 48 | 208 (10.7%), 208 (10.7%) |
| gcd_pair | ebufn_2 | ss_n40C_1v44 | 0.000, 0.001, 0.002, 0.000 | 153.2 (+0/3), 124.2 (-1/3) | 127.1, 104.1 | 76.1, 63.1 | 16 of 48, 16 of 48 | 175 (12.1%), 161 (11.2%) |
| gcd_pair | ebufn_2 | tt_025C_1v80 | 0.001, 0.004, 0.006, 0.000 | 42.4 (+0/3), 41.2 (+0/3) | 34.8, 33.8 | 22.1, 22.5 | 12 of 48, 10 of 48 | 201 (11.2%), 193 (10.7%) |
| gcd_pair | buf_4 | ff_100C_1v95 | 0.002, 0.004, 0.025, 0.000 | 8.6 (+0/3), 6.6 (+0/3) | 8.8, 8.9 | 4.5, 3.7 | 0 of 48, 0 of 48 | 116 (6.0%), 126 (6.4%) |
| gcd_pair | buf_4 | ss_n40C_1v44 | 0.002, 0.001, 0.004, 0.000 | 31.5 (-1/3), 26.0 (-1/3) | 25.2, 21.0 | 15.6, 13.0 | 8 of 48, 8 of 48 | 88 (6.1%), 88 (6.1%) |
| gcd_pair | buf_4 | tt_025C_1v80 | 0.002, 0.003, 0.014, 0.000 | 11.4 (-1/3), 9.3 (-1/3) | 9.9, 10.2 | 7.2, 7.3 | 0 of 48, 0 of 48 | 119 (6.6%), 116 (6.4%) |

On the buses the largest push-out of every pair sits at +3/3 or close to it, and runs to several nanoseconds at ss: a late aggressor edge pulls the settled victim back across its threshold, and the last crossing is its recovery (design review N17). The offsets stop at +3/3, so these push-outs are lower bounds of the worst. Miller-2 falls short at 12 of the 24 points with the inv_1, a21oi_2 and ebufn_2 twins on `bus2` at every corner, at 12 to 18 with every pair on `bus3`, and at 0 to 12 with the clkbuf_8, buf_4 and mux2_4 twins on `bus2`. The middle line of `bus3`, with an aggressor on each side, sees glitches of 49.6% to 86.9% of vdd, and `bus2` of 26.3% to 56.6%. The gcd pair, with 2.7 fF of coupling between the nets, sees push-outs of 3.6 to 153.2 ps, Miller-2 short at 0 to 16 of its 48 points, and glitches of 3.6% to 15.9% of vdd.

## Kit tables against ngspice

Median of |ngspice - table| / table over the twelve cells, both edges and all 49 index points. The plain rows come from the full sign-off on 5e76bb0, which simulates the kit's plain netlists, and the bound there is 25%. The full sign-off on 8d5bb2a printed the same judged medians (21.4818% for hd delay at ss, the largest). The extracted rows come from `signoff sim signoff/kit_extracted.toml kit_tables -j 3` on 4f1662a with the configuration of 5e76bb0, which simulates the kit's layouts as `signoff` extracts them (`parasitics = "c"`). The bound that goes with those is 10%, and no gate judges them.

| Corner | Netlists | hd delay | hd transition | hdll delay | hdll transition |
|---|---|---|---|---|---|
| tt_025C_1v80 | plain | 9.87% | 11.01% | 12.53% | 17.30% |
| tt_025C_1v80 | extracted | 6.69% | 5.06% | 6.62% | 5.36% |
| ss_n40C_1v44 | plain | 21.48% | 21.59% | 22.80% | 26.71% (miss) |
| ss_n40C_1v44 | extracted | 14.55% | 14.11% | 10.24% | 9.75% |
| ff_100C_1v95 | plain | 7.13% | 9.79% | 7.07% | 12.72% |
| ff_100C_1v95 | extracted | 15.64% | 10.28% | 14.67% | 4.84% |

The hdll transition median at ss misses on the plain netlists, because ngspice is faster than the table there for every hdll cell. The row `kit_hdll_transition` is left out at ss_n40C_1v44 in both bench sets and stands on `signoff/pending` as `miss:kit_hdll_transition-ss_n40C_1v44`. On the extracted layouts the signed median of hd delay is -13.8% at ss and +14.2% at ff, so the tables are slower than ngspice at ss and faster at ff. The drivers stay on the plain netlists (design review N3).

Two causes that the review named were measured with `tests/cases/decks/review_figures.sh` on a1a50c3, in ngspice's hsa mode as odrin runs it.

| Figure | Combined models | Discrete models |
|---|---|---|
| pfet_01v8_hvt 1/0.15 um saturation current, tt_025C_1v80 | 133.7 uA | 148.3 uA |
| the same at ss_n40C_1v44 | 35.2 uA (26.3% of tt) | 31.0 uA (20.9% of tt) |
| the ss section at 1.8 V and 25 C | 109.3 uA (81.7% of tt) | 102.2 uA (68.9% of tt) |

The ss section of the discrete models is thus slower than that of the combined models, which `signoff` and odrin use. The CDL's `sa`, `sb` and `sd` matter too. The rising delay of sky130_fd_sc_hdll__inv_1 at ss_n40C_1v44, input transition index 4 (223.6 ps) and load index 7 (157.9 fF), is 3.059 ns with them, as `odrin kit-tables` simulates it, and 4.271 ns with them removed, where the table gives 2.920 ns. A run of the same circuit without hsa mode gave 2.723 and 3.643 ns.

## sta against ngspice

Worst departure, (sta - ngspice) / ngspice on the full net, of the stage delay and of the load-pin slew for each pair and corner, taken over seven nets, every load pin, both output edges and the 12 points of the held-out grid, with the sign of the largest. The nets are the six generated nets of `tests/cases` and `tests/cases/routed/pins.spef`. The five drawn nets have a table of their own below, from a later run. `sta` (OpenSTA 3.1.0) ran with the shipped Liberty of each corner and odrin's SPEF. The figures come from `tests/compare_all.sh` on 89bd2c8 (a run on d160c0a gave the same table), whose ngspice results were taken from `build/cache`, filled by the script's first run on the same decks (126 sessions, 24 min with four to five at a time on a shared machine), and whose `sta` runs were made afresh (1.5 min in all).

| Pair | Corner | hd stage (dmp) | hd slew (dmp) | hdll stage (dmp) | hdll slew (dmp) | hd stage (arnoldi) | hd slew (arnoldi) | hdll stage (arnoldi) | hdll slew (arnoldi) |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | tt_025C_1v80 | -23.0% | -25.0% | -9.6% | -13.6% | -23.4% | -22.6% | -10.2% | -12.1% |
| inv_1 | ss_n40C_1v44 | +37.1% | +39.5% | +23.4% | +25.5% | +37.4% | +40.6% | +23.1% | +27.1% |
| inv_1 | ff_100C_1v95 | -39.4% | -37.9% | -28.0% | -20.3% | -39.7% | -36.0% | -28.0% | -17.7% |
| clkbuf_8 | tt_025C_1v80 | +31.0% | +32.1% | +38.7% | +45.0% | +30.9% | +39.4% | +37.8% | +53.5% |
| clkbuf_8 | ss_n40C_1v44 | +51.8% | +52.5% | +65.4% | +81.0% | +51.8% | +58.9% | +67.9% | +89.1% |
| clkbuf_8 | ff_100C_1v95 | +18.1% | +18.8% | +26.3% | +31.9% | +18.2% | +34.3% | +25.4% | +39.3% |
| mux2_4 | tt_025C_1v80 | +27.3% | +15.0% | +20.6% | +24.3% | +27.2% | +30.2% | +22.3% | +35.8% |
| mux2_4 | ss_n40C_1v44 | +47.3% | +28.7% | +52.0% | +51.3% | +47.3% | +40.4% | +52.0% | +56.8% |
| mux2_4 | ff_100C_1v95 | -27.9% | +18.8% | -31.4% | +14.6% | -27.9% | +29.5% | -31.4% | +29.2% |
| a21oi_2 | tt_025C_1v80 | +19.6% | +12.8% | +36.5% | +28.8% | +19.5% | +15.6% | +36.4% | +32.1% |
| a21oi_2 | ss_n40C_1v44 | +34.8% | +28.5% | +65.1% | +58.3% | +34.8% | +29.9% | +65.0% | +59.8% |
| a21oi_2 | ff_100C_1v95 | -48.5% | -17.6% | -58.2% | -22.0% | -48.4% | -13.4% | -58.1% | -18.2% |
| ebufn_2 | tt_025C_1v80 | +26.0% | +15.7% | +29.8% | +29.6% | +25.9% | +16.6% | +30.1% | +28.9% |
| ebufn_2 | ss_n40C_1v44 | +36.9% | +43.1% | +50.8% | +53.5% | +39.1% | +43.8% | +51.0% | +48.1% |
| ebufn_2 | ff_100C_1v95 | +19.6% | +7.3% | +15.0% | +12.6% | +19.5% | +10.2% | +14.9% | +14.2% |
| buf_4 | tt_025C_1v80 | +18.2% | +15.9% | +20.9% | +22.8% | +18.1% | +27.9% | +20.6% | +29.1% |
| buf_4 | ss_n40C_1v44 | +37.8% | +31.6% | +50.1% | +49.6% | +37.8% | +44.0% | +50.0% | +54.4% |
| buf_4 | ff_100C_1v95 | -20.0% | -20.3% | -30.7% | +10.4% | -20.5% | +22.7% | -30.6% | +21.6% |

The share of the 624 rows of each pair and corner (both twins, seven nets) at which `dmp_ceff_elmore`'s stage delay lies above ngspice's, counted in the same run's `compare.csv` files:

| Pair | tt_025C_1v80 | ss_n40C_1v44 | ff_100C_1v95 |
|---|---|---|---|
| inv_1 | 28% | 50% | 13% |
| clkbuf_8 | 100% | 100% | 85% |
| mux2_4 | 98% | 100% | 57% |
| a21oi_2 | 50% | 100% | 28% |
| ebufn_2 | 100% | 100% | 45% |
| buf_4 | 96% | 100% | 14% |

`sta` is thus slower than ngspice at ss for five pairs at every point, where the kit's tables are slower than the combined models (the kit-table medians above), and faster at most rows at ff for four of the six pairs. The largest departures fall at the smallest load, 1 fF on net_ladder3 (18.6 fF), and at the fastest input. At ff and the slowest input the tables' delay can fall as the input transition grows (sky130_fd_sc_hdll__buf_4's `cell_rise` at ff_100C_1v95 and its smallest load drops from 97.6 ps at 0.65 ns to 74.1 ps at 1.5 ns), while ngspice's rises, which gives the negative worsts of buf_4 and mux2_4 there. On net_branch3 with buf_4 at tt, `dmp_ceff_elmore` put the stage delay -0.1 to +9.5% off ngspice for hd and +5.5 to +20.0% for hdll. The two calculators differ on the stage delay by up to 13% of ngspice's figure (buf_4 at tt), and `arnoldi`'s slew is the higher at most rows.

### The five drawn nets

The same figures for the five nets drawn in Magic (net_m1_100u, net_m1_400u, net_m2_100u, net_m2_400u and net_route_branch, imported on 8d5bb2a), each with all six pairs at the three corners: `RAYON_NUM_THREADS=3 ODRIN=... OUT=build/compare_drawn tests/compare_all.sh tests/cases/net_m1_100u.spef ... tests/cases/net_route_branch.spef` on 1de3cb4, with odrin built at 8d5bb2a (the same sources of the import and the decks). All 90 sessions ran afresh, in 47 min with three at a time beside the full sign-off on a shared machine, and `sta` ran in each.

| Pair | Corner | hd stage (dmp) | hd slew (dmp) | hdll stage (dmp) | hdll slew (dmp) | hd stage (arnoldi) | hd slew (arnoldi) | hdll stage (arnoldi) | hdll slew (arnoldi) |
|---|---|---|---|---|---|---|---|---|---|
| inv_1 | tt_025C_1v80 | -22.4% | -23.9% | -9.0% | -10.7% | -22.8% | -21.9% | -9.5% | +9.6% |
| inv_1 | ss_n40C_1v44 | +40.2% | +42.4% | +26.8% | +28.2% | +40.1% | +44.6% | +26.8% | +30.3% |
| inv_1 | ff_100C_1v95 | -38.9% | -37.7% | -37.0% | -19.1% | -39.2% | -35.7% | -37.0% | -16.4% |
| clkbuf_8 | tt_025C_1v80 | +31.4% | +38.5% | +35.4% | +49.1% | +31.4% | +43.1% | +34.8% | +54.1% |
| clkbuf_8 | ss_n40C_1v44 | +53.3% | +60.8% | +62.7% | +89.7% | +53.3% | +66.0% | +61.9% | +95.8% |
| clkbuf_8 | ff_100C_1v95 | +20.8% | +20.2% | +23.6% | +36.4% | +20.9% | +31.2% | +22.9% | +40.3% |
| mux2_4 | tt_025C_1v80 | +29.3% | +18.1% | +22.2% | +25.4% | +29.3% | +25.7% | +22.2% | +33.5% |
| mux2_4 | ss_n40C_1v44 | +48.6% | +32.4% | +53.5% | +56.3% | +48.6% | +37.4% | +53.5% | +62.2% |
| mux2_4 | ff_100C_1v95 | -29.8% | -15.1% | -33.6% | +18.3% | -29.8% | +28.9% | -33.6% | +24.9% |
| a21oi_2 | tt_025C_1v80 | +25.7% | +15.6% | +42.8% | +32.7% | +25.7% | +19.7% | +42.8% | +37.2% |
| a21oi_2 | ss_n40C_1v44 | +42.7% | +31.1% | +73.8% | +62.1% | +42.7% | +35.5% | +73.8% | +66.3% |
| a21oi_2 | ff_100C_1v95 | -64.5% | -16.9% | -79.8% | -20.9% | -64.5% | -12.4% | -79.8% | +21.0% |
| ebufn_2 | tt_025C_1v80 | +31.5% | +20.5% | +32.9% | +35.9% | +31.4% | +20.4% | +32.9% | +33.5% |
| ebufn_2 | ss_n40C_1v44 | +36.8% | +45.1% | +56.3% | +60.8% | +38.0% | +45.3% | +56.4% | +54.4% |
| ebufn_2 | ff_100C_1v95 | +29.5% | +8.8% | +17.9% | +17.2% | +29.5% | +12.0% | +17.8% | +19.0% |
| buf_4 | tt_025C_1v80 | +21.1% | +13.7% | +21.1% | +27.7% | +21.1% | +26.4% | +21.1% | +33.0% |
| buf_4 | ss_n40C_1v44 | +44.5% | +32.2% | +52.5% | +56.3% | +44.5% | +42.2% | +52.5% | +62.2% |
| buf_4 | ff_100C_1v95 | -18.3% | -20.0% | -33.9% | +15.4% | -18.8% | +21.0% | -33.9% | +20.2% |

The share of the 288 rows of each pair and corner (both twins, five nets) at which `dmp_ceff_elmore`'s stage delay lies above ngspice's, counted in the same run's `compare.csv` files:

| Pair | tt_025C_1v80 | ss_n40C_1v44 | ff_100C_1v95 |
|---|---|---|---|
| inv_1 | 28% | 54% | 13% |
| clkbuf_8 | 100% | 100% | 72% |
| mux2_4 | 95% | 100% | 47% |
| a21oi_2 | 51% | 100% | 31% |
| ebufn_2 | 100% | 100% | 61% |
| buf_4 | 93% | 100% | 15% |

On these nets the departure is the cell's and not the wire's. `sta`'s wire delay, from the driver's output pin to the load pin, lies within 1.42 ps of ngspice's with `dmp_ceff_elmore` and within 2.42 ps with `arnoldi` at every row, where ngspice's wire delay runs from 0.49 ps (net_m2_100u) to 21.92 ps (net_route_branch). The largest gaps fall on the 400 um lines and the branched route with the clkbuf_8 and buf_4 twins at ff and the 33 fF load. The stage delay departs as on the generated nets: by up to +53.3% (hd) and +62.7% (hdll) for clkbuf_8 at ss, and by -64.5% (hd) and -79.8% (hdll) for a21oi_2 at ff, both at the falling edge on net_m2_100u with the slowest input of the grid (900 ps for hd, 1200 ps for hdll) and the 1 fF load.

## Findings for the integrator

`odrin report --cells tests/cases/cells.txt --nets tests/cases --nets tests/cases/routed/pins.spef --jobs 3 -o doc/findings.md` on 752781e wrote `doc/findings.md` and the histograms beside it, which are committed. Its CSVs are not. The report covers the six generated nets, the five drawn nets and the routed net with all six pairs at the three corners. Of its 216 playback sessions, 91 came from `build/cache` (the 90 of the drawn nets filled by `tests/compare_all.sh` on 1de3cb4, and one more) and 125 ran afresh, because the decks of the older nets have changed since their cache entries were written. Its kit tables at all 49 index points came from the cache of the report on 180d59d. The run took 40 min with three sessions at a time, beside the full sign-off. `odrin report --verify doc/findings.md` then simulated net_ladder10 with the ebufn_2 twins at tt, where the twins' slews differ most (2.8269 and 3.6509 ns), and agreed to the printed digit.

The findings answer the integrator's question as follows. The strong drivers (clkbuf_8, mux2_4 and buf_4) meet the slew limit in both libraries on every net at every corner. The weaker inv_1, a21oi_2 and ebufn_2 meet it on net_ladder3 and net_tree2, and every pair meets it in both libraries on all five drawn nets at every corner, the 400 um lines and the branched route of 35 to 39 fF included. On the four nets of 78 fF and more (net_branch3, net_tree3, net_ladder10 and net_ladder100) at least one of their twins misses it at every corner, but for inv_1 on net_branch3 at ss, and on net_ladder10 and net_ladder100 both twins miss it everywhere. Where only one twin meets the limit it is always the hd cell: inv_1, a21oi_2 and ebufn_2 on net_branch3 at ff, a21oi_2 on net_branch3 at ss and on net_tree3 at ff, and the same three on the routed net at tt. There the hdll twins miss only at the output port d[3], whose slew is judged in hdll's own definition (the 20 to 80% time divided by 0.75), and meet the limit at the two hd inv_1 receivers, where hd's definition applies.

The loaded Elmore delay was optimistic by more than max(2 ps, 5%) at 44 of 16,416 points, all of them rising edges of the strongest drivers (clkbuf_8 in both libraries, and hdll's buf_4 and mux2_4) at ff and tt, on net_branch3, net_ladder10 and net_ladder100. The largest shortfall is 10.43 ps, 8.9% of a 117.55 ps wire delay, on net_ladder100 with hdll's clkbuf_8 at ff. A fast driver's output pin rises quickly through the near capacitance and slowly through the far, so the wire's 50% delay from that pin can exceed the first moment. At the other 16,372 points Elmore was above the wire delay or within the bound. On the drawn nets the wire delay exceeds the loaded Elmore delay by 0.91 ps at most (net_route_branch with hdll's clkbuf_8 at ff, 21.92 against 21.01 ps), far within the bound. 137 of the 144 kit-table groups (cell, corner, edge and figure) hold a point more than 10% from ngspice, and the largest reach several hundred percent where a table holds a delay of a few picoseconds or a negative one. The worst model error ratio is 0.0095, on net_branch3 with clkbuf_8 at ff, as in the full sign-off, and on the drawn nets 0.0035 (net_m2_400u's wire delay with hd inv_1 at ff).

## Playback speed

`bench/playback_speed.sh` on c32188a, with sky130_fd_sc_hd__buf_4 at tt_025C_1v80 on the 12 points of the held-out grid, one ngspice session after the other on a machine that other work shared:

| Net | Nodes | Model | Full net | Model | Full/model | Worst error ratio |
|---|---|---|---|---|---|---|
| net_speed_tree | 1,001 | q = 3, order 9 | 38.7 s | 3.8 s | 10.2 | 0.001 (slew) |

The times are ngspice's transient analysis time of each session. An earlier run of the script gave 43.1 and 4.5 s (ratio 9.7) while the machine was busier. Note that a whole session gains less than its transients, because every session first loads the kit's models, which takes about 8 s here. Run directly in ngspice from two decks of the same circuits, with `rusage all` in place of `rusage trantime`, the model's session took 13.0 s of wall time and the full net's 44.1 s, a ratio of 3.4.

## Large nets

`bench/reduce_speed.sh` on 6c56cdc, one run, on generated nets of 4 ports whose sections add up to 2 kohm and 1 pF at every size (the same net extracted ever finer). The read is `odrin info`, which reads the SPEF on all cores and checks the net as `reduce` does. Each reduction includes its read. Memory is the peak resident size.

| Net | Nodes | Read | `--q 4` | Peak | Ratio to read | `--q auto` | Peak | Ratio to read | Chosen |
|---|---|---|---|---|---|---|---|---|---|
| routed tree | 1,000 | 0.010 s | 0.015 s | 7 MB | 1.5 | 0.037 s | 7 MB | 3.9 | q = 4 |
| routed tree | 10,000 | 0.022 s | 0.052 s | 19 MB | 2.4 | 0.080 s | 18 MB | 3.7 | q = 4 |
| routed tree | 100,000 | 0.126 s | 0.493 s | 141 MB | 3.9 | 0.662 s | 145 MB | 5.3 | q = 4 |
| routed tree | 1,000,000 | 1.154 s | 5.56 s | 1,364 MB | 4.8 | 7.81 s | 1,363 MB | 6.8 | q = 4 |
| mesh | 1,000 | 0.011 s | 0.019 s | 7 MB | 1.7 | 0.018 s | 7 MB | 1.6 | q = 3 |
| mesh | 10,000 | 0.027 s | 0.090 s | 20 MB | 3.3 | 0.074 s | 20 MB | 2.7 | q = 2 |
| mesh | 100,000 | 0.137 s | 0.625 s | 166 MB | 4.6 | 0.707 s | 163 MB | 5.2 | q = 2 |
| mesh | 1,000,000 | 1.292 s | 5.89 s | 1,324 MB | 4.6 | 6.64 s | 1,461 MB | 5.1 | q = 2 |

Of the aims, 100,000 nodes at q = 4 in under 1 s and 1,000,000 nodes in under 15 s and 2 GB are met. The reduction of 100,000 nodes within three reads is not: it took 3.9 reads on the routed tree and 4.6 on the mesh, and the list holds it as `miss:bench-reduce-100k-read-ratio`. The seconds move by about 20% from run to run on this machine, and an earlier run on 40f18bf, before the last changes to the factorization's solves and the Gram-Schmidt, gave 3.0 and 3.2 reads. The order choice costs the difference between the two columns, up to 2.3 s.

With 16 ports (`PORTS=16 SIZES=100000`, the same run), the basis has four times the columns, and `--q 4` took 1.91 s on the routed tree and 2.15 s on the mesh (12 and 14 reads, 376 and 380 MB), while `--q auto` chose q = 2 in 1.54 and 1.69 s.

A ladder of 1,600 sections took 0.01 s at q = 4 and with `--q auto` (q = 4) on b59d1e0. The review that filed the sparse path measured 5.9 s and 110 s for the dense path there, and 4.7 s for the reference's own implementation. A ladder of 100,000 sections, which made the dense path abort on an 80 GB allocation, took 0.36 s and 99 MB at q = 4.

`bench/factor_speed.rs` on b59d1e0 (`cargo run --release --example factor_speed -- N`), one thread, on a tree of four equal branches with 5 ports, with the ratio to the project's real L D L^T:

| Step | 100,000 nodes | Ratio | 1,000,000 nodes | Ratio |
|---|---|---|---|---|
| project: system, AMD order and symbolic | 0.042 s | | 0.613 s | |
| project: real L D L^T and p solves | 0.020 s | 1.00 | 0.222 s | 1.00 |
| faer: real sparse LU and p solves | 0.085 s | 4.29 | 0.813 s | 3.66 |
| project: complex L D L^T and Y(jw) | 0.047 s | 2.34 | 0.490 s | 2.21 |
| faer: complex sparse LU and p solves | 0.106 s | 5.34 | 1.071 s | 4.83 |

faer's LU includes its own column ordering, which the project pays once in its first row for the real and all seven complex factorizations.

## Planted faults

| Fault | Caught by | Figure |
|---|---|---|
| `left_basis` | the passivity check of `odrin reduce` | refused with "not passive" |
| `lumped_driver` | `m2_400u_clkbuf_8_wire` | wire ratio 3.02 to 9.15 at all 140 values, the worst at ff (full sign-off on 8d5bb2a); on net_branch3 with buf_4, before 8d5bb2a, 11.2 to 20 |
| `column_swap` | `odrin report --verify` of a report of net_ladder10 with the inv_1 twins at tt | refused: findings 3.4035 and 2.7533 ns against a fresh 2.7533 and 3.4035 ns, the hd and hdll figures the other way round (a worktree of 123ef38 with the patch applied, run outside `signoff`); in the sign-off of `.ci/run` on 06efb42 on net_ladder10 the command printed 'disagrees with a fresh simulation' |

## Runs

| Run | Commit | Machine | Time | Verdict |
|---|---|---|---|---|
| `signoff run signoff/odrin.toml -D set=full -j 6` | d521208 | 6 cores | 40.6 min | SIGNOFF FAIL: 147 of 148 spec rows pass, the one miss is the hdll transition median at ss |
| `signoff run signoff/odrin.toml -D set=full -j 6` | 5e76bb0 | 6 cores | 40.1 min | SIGNOFF PASS: 148 of 148 spec rows, with `kit_hdll_transition` left out at ss_n40C_1v44, where it printed 26.71%, and both faults |
| `signoff sim signoff/kit_extracted.toml kit_tables -j 3` | 4f1662a, configuration of 5e76bb0 | 3 cores | 7.0 min | not a sign-off; the extracted medians above |
| `tests/compare_all.sh` (`odrin compare` of six pairs on seven nets at three corners) | 89bd2c8, ngspice from the cache of the first run | 8 cores, four at a time | 1.5 min | not a sign-off; the table of `sta` against ngspice above |
| `tests/compare_all.sh` on a new cache | 3f8bdb5 (the compare code of a07a678) | 8 cores, five at a time, shared | 25.5 min | the same table of `sta` against ngspice to the printed digit |
| `odrin report` of tests/cases and the routed net, six pairs, three corners | 180d59d, ngspice from the cache above and of the kit tables' first run | 8 cores, six at a time | 85 s | not a sign-off; `doc/findings.md` |
| `odrin report` of tests/cases (12 nets) and the routed net, six pairs, three corners | 752781e, 91 sessions and the kit tables from the cache | 8 cores, three at a time, beside the full sign-off | 40 min | not a sign-off; `doc/findings.md` |
| `bench/playback_speed.sh` | c32188a | 8 cores, one session at a time, shared | 78 s | not a sign-off; the playback speed above |
| `bench/reduce_speed.sh`, and again with `PORTS=16 SIZES=100000` | 6c56cdc | 8 cores | about 2 min | not a sign-off; the large nets above, one aim missed |
| `bench/factor_speed.rs` at 100,000 and 1,000,000 nodes | b59d1e0 | 1 thread | 10 s | not a sign-off; the factorizations above |
| `signoff run signoff/odrin.toml -D set=full -j 5` | 8d5bb2a | 8 cores, shared with `tests/compare_all.sh` and `odrin report` | 82.5 min: spec rows 4,740 s, faults 208 s | SIGNOFF PASS: 238 of 238 spec rows (the 148 before and 90 of the five drawn nets), with `kit_hdll_transition` left out at ss_n40C_1v44, and the three faults |
| `tests/compare_all.sh` on the five drawn nets | 1de3cb4, odrin of 8d5bb2a | 8 cores, three at a time beside the full sign-off | 47 min | not a sign-off; the table of the drawn nets above |
| `.ci/run` on a clean clone, empty HOME | d521208 | 2 cores (taskset) | 2,091 s, of which 1,620 s sign-off | SIGNOFF PASS on the sample set (46 rows, two faults) |
| `.ci/run` on a clean clone, empty HOME | b15ba6b | 2 cores (taskset) | 2,106 s, of which 97 s the step "sta reads" (51 s of it the compare of net_branch3 at three corners) and 1,498 s sign-off | SIGNOFF PASS on the sample set (46 rows, two faults) |
| `.ci/run` on a clean clone, empty HOME | 06efb42 | 2 cores (taskset), other runs on the machine's other cores | 3,956 s, of which 1,201 s the step "report" on net_branch3 and net_ladder10 with kit points 1,3,5,7, the sample that b6144c5 replaced | SIGNOFF PASS on the sample set (46 rows, three faults) |
| `.ci/run` on a clean clone, empty HOME | b6144c5 | 2 cores (taskset) | 3,277 s: build 146 s, tests 438 s, report 780 s, report verify 40 s, sta reads 79 s, sign-off 1,788 s (spec rows 1,592 s, faults 193 s) | SIGNOFF PASS on the sample set (46 rows, three faults) |
| `.ci/run` on a clean clone, empty HOME | c0e8520 | 2 cores (taskset) | 2,930 s: build 156 s, tests 448 s, report 734 s, report verify 28 s, sta reads 53 s, sign-off 1,507 s (spec rows 1,331 s, faults 157 s) | SIGNOFF PASS on the sample set (46 rows, three faults) |
| `.ci/run` on a clean clone, empty HOME | 9812783 | 2 cores (taskset) | 2,974 s: build 260 s, tests 455 s, report 543 s, report verify 30 s, sta reads 71 s, sign-off 1,610 s (spec rows 1,338 s, faults 270 s) | SIGNOFF PASS on the sample set (46 rows, three faults) |
| `.ci/run` on a clean clone, empty HOME | c82a1ce | 2 cores (taskset) | 3,162 s: build 270 s, tests 411 s, report 639 s, report verify 38 s, sta reads 69 s, sign-off 1,732 s (spec rows 1,464 s, faults 265 s) | SIGNOFF PASS on the sample set (46 rows, three faults) |
| `.ci/run` on a clean clone, under `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d)` | daaf92b | 2 cores (taskset), builds on the other cores | 2,443 s: build 230 s, tests 413 s, benches 4 s, report 500 s, report verify 23 s, sta reads 56 s, sign-off 1,216 s (spec rows 1,004 s, faults 211 s) | SIGNOFF PASS on the sample set (46 rows, three faults) |
| `.ci/run` on a clean clone, under `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d)` | 4b23105 | 2 cores (taskset), builds on the other cores | 2,120 s: build 185 s, tests 408 s, benches 3 s, report 443 s, report verify 19 s, sta reads 46 s, sign-off 1,015 s | SIGNOFF PASS on the sample set (46 rows, three faults) |
| `.ci/run` on a clean clone, under `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d)` | 1d40efc, the first with the crosstalk sample | 2 cores (taskset), the full sign-off on the other six | 2,806 s: build 231 s, tests 482 s, benches 3 s, report 503 s, report verify 30 s, sta reads 48 s, sign-off 1,508 s (spec rows 1,195 s, faults 312 s). The new rows: `xt_bus2_inv_1` 117 to 119 s and `glitch_bus2_inv_1` 13 s at each corner, and the fault `coupling_grounded` 108 s | SIGNOFF PASS on the sample set (50 rows, four faults) |
| `.ci/run` on a clean clone, under `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d)` | 8aa70fc | 2 cores (taskset), the full sign-off on the other six | 2,585 s: build 225 s, tests 415 s, benches 3 s, report 438 s, report verify 26 s, sta reads 46 s, sign-off 1,431 s | SIGNOFF PASS on the sample set (50 rows, four faults) |
| `signoff run signoff/odrin.toml -D set=full -j 7` | 702da2a, the first full set with the crosstalk benches | 8 cores, shared with test runs and builds of a worktree | 144.9 min: spec rows 8,575 s, faults 117 s | SIGNOFF FAIL: 307 of 310 spec rows pass, and the four faults; the three rows of `xt_gcd_pair_buf_4` at ff_100C_1v95 gave no value, because the post refused a tie at six digits (design review N18) |
| `signoff sim signoff/odrin.toml xt_gcd_pair_buf_4 -D set=full --corner ff_100C_1v95` | e1df9b6 | 8 cores, shared | 3.1 min | not a sign-off; the three rows met (0.002367, 0.004405, 0.0246) |
| `signoff run signoff/odrin.toml -D set=full -j 7` | 004e6a0 | 8 cores, nothing else running | 100.2 min: spec rows 5,890 s, faults 119 s | SIGNOFF PASS: 310 of 310 spec rows, with `kit_hdll_transition` left out at ss_n40C_1v44, and the four faults |

The playback and path figures above come from the full run on 8d5bb2a. On the seven older nets they differ from those of the full run on d521208 by at most 0.0001 in a ratio (net_tree2's stage delay, 0.0003 then and 0.0002 now), and where the worst ratio prints the same, the pair or corner named may differ between the runs. The full run on 5e76bb0 had repeated d521208's figures and its plain kit-table medians. The `lumped_driver` fault moved from net_branch3 with buf_4 to net_m2_400u with clkbuf_8 on 8d5bb2a, and the full run caught it there.

The step "report" of `.ci/run` plays 36 sessions (net_ladder3 and net_tree2, six pairs, three corners) and the kit tables at index positions 1, 4 and 7, and took 780 s on two cores in the run of b6144c5, where the plan allows it 8 minutes. A session of the sample takes 33 to 64 s on this machine (ebufn_2 on net_ladder3 at ss 33 s, mux2_4 on net_ladder3 at tt 59 s, ebufn_2 on net_tree2 at ss 64 s, each timed with `odrin compare --no-cache` on one core with the binary of 180d59d), not the 18 to 37 s that the plan took from buf_4, because a deck's length is set by its slowest driver's settle time and its largest step of 2 ps. The whole run ended 5.4 minutes inside the 60-minute bound. The `column_swap` fault of that run printed 'disagrees with a fresh simulation', and the verify step simulated net_tree2 with the ebufn_2 twins at tt again and agreed with its findings (1.0621 and 1.3736 ns).
