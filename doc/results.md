# Measured results

These figures come from the sign-off runs named under each table. The worst error ratio of a figure is |reduced - full| / max(2 ps, 5% of |full|) over both twins, every load pin, both edges and the 12 points of the held-out grid; a ratio above 1 would be a miss.

## Playback of the reduced models

Worst error ratio per pair and corner, over net_branch3 and net_ladder10. Every ratio is below 0.01, so the models (q = 2 for net_branch3 and q = 3 for net_ladder10, chosen automatically) play back within a hundredth of the bound.

| Pair | Corner | Stage delay | Wire delay | Slew |
|---|---|---|---|---|
| inv_1 | tt_025C_1v80 | 0.0002 | 0.0001 | 0.0009 |
| inv_1 | ss_n40C_1v44 | 0.0001 | 0.0001 | 0.0004 |
| inv_1 | ff_100C_1v95 | 0.0002 | 0.0001 | 0.0010 |
| clkbuf_8 | tt_025C_1v80 | 0.0014 | 0.0046 | 0.0076 |
| clkbuf_8 | ss_n40C_1v44 | 0.0002 | 0.0009 | 0.0032 |
| clkbuf_8 | ff_100C_1v95 | 0.0034 | 0.0095 | 0.0090 |
| mux2_4 | tt_025C_1v80 | 0.0004 | 0.0013 | 0.0043 |
| mux2_4 | ss_n40C_1v44 | 0.0000 | 0.0003 | 0.0014 |
| mux2_4 | ff_100C_1v95 | 0.0010 | 0.0019 | 0.0048 |
| a21oi_2 | tt_025C_1v80 | 0.0002 | 0.0006 | 0.0010 |
| a21oi_2 | ss_n40C_1v44 | 0.0003 | 0.0001 | 0.0004 |
| a21oi_2 | ff_100C_1v95 | 0.0003 | 0.0003 | 0.0010 |
| ebufn_2 | tt_025C_1v80 | 0.0002 | 0.0002 | 0.0005 |
| ebufn_2 | ss_n40C_1v44 | 0.0001 | 0.0001 | 0.0002 |
| ebufn_2 | ff_100C_1v95 | 0.0004 | 0.0004 | 0.0006 |
| buf_4 | tt_025C_1v80 | 0.0007 | 0.0026 | 0.0059 |
| buf_4 | ss_n40C_1v44 | 0.0002 | 0.0008 | 0.0028 |
| buf_4 | ff_100C_1v95 | 0.0015 | 0.0051 | 0.0067 |

Run: `signoff run signoff/odrin.toml -D set=full` on commit 687953d, 2026-12-20. The planted lumped capacitor at the driver raised the buf_4 wire-delay ratio on net_branch3 to between 11.2 and 20 in the same run.

## Two-stage paths

Worst path error |reduced - full| / |full| per pair and corner for net_branch3 then net_ladder10, with sky130_fd_sc_hd__inv_1 as the receiver, over both twins, both edges and the 12 points of the held-out grid. The bound is 10%. The full path delays run from 0.85 ns to 7.9 ns, and no reduced path delay differs from its full one by more than 0.02 ps, which is two units of the sixth significant digit that the deck prints. These errors are therefore at the resolution of the printed figures.

| Pair | tt_025C_1v80 | ss_n40C_1v44 | ff_100C_1v95 |
|---|---|---|---|
| inv_1 | 0.0004% | 0.0003% | 0.0007% |
| clkbuf_8 | 0.0010% | 0.0002% | 0.0013% |
| mux2_4 | 0.0009% | 0.0001% | 0.0010% |
| a21oi_2 | 0.0005% | 0.0005% | 0.0007% |
| ebufn_2 | 0.0005% | 0.0002% | 0.0007% |
| buf_4 | 0.0008% | 0.0005% | 0.0010% |

Run: `signoff run signoff/odrin.toml --only spec -j 2` on commit e55b192, 2026-12-20, which took 54 minutes on two cores, 39 of them for the 18 path sessions.

## Kit tables against ngspice

Median of |ngspice - table| / table over the twelve cells, both edges and the index points, on the kit's plain netlists. The bound is 25%.

| Corner | Points | hd delay | hd transition | hdll delay | hdll transition |
|---|---|---|---|---|---|
| tt_025C_1v80 | 49 | 9.87% | 11.05% | 12.53% | 17.35% |
| ss_n40C_1v44 | 49 | 21.48% | 21.63% | 22.80% | 26.71% (miss) |
| ff_100C_1v95 | 49 | 7.13% | 9.98% | 7.07% | 12.79% |

Run: the same full sign-off, which ends in SIGNOFF FAIL on the hdll transition median at ss. The errors there are one-sided: ngspice is faster than the table for every hdll cell, most of all for clkbuf_8 (a median of 41% on its own). The sample set's 16 points give 23.04% for the same figure, which CI signs off. The miss stands on `signoff/pending`.
