# Findings: hd and hdll twins on 12 nets

Written by `odrin report --cells tests/cases/cells.txt --nets tests/cases --nets tests/cases/routed/pins.spef --jobs 3 -o doc/findings.md`. Do not edit: run the command again.

Each net was driven from the sky130_fd_sc_hd cell and from its sky130_fd_sc_hdll twin of every pair, in ngspice with the kit's transistor netlists at ff_100C_1v95, ss_n40C_1v44, tt_025C_1v80, on the full net and on its PRIMA model. The grid has 12 points (input slews of 15, 60, 250 and 900 ps from 20 to 80%, each with 1, 7 and 33 fF at every load pin) and both output edges. Where a point is named, its input transition is in the driving twin's definition, so hdll's read 20, 80, 333 and 1200 ps. OpenSTA timed the same points with the shipped Liberty and the net's SPEF. Times are in the libraries' units, and a slew is the 20 to 80% time divided by the library's `slew_derate_from_library` (1.0 for hd, 0.75 for hdll).

## Summary

A twin meets the slew limit on a net at a corner when the slew at every load pin stays within the limit at every grid point and edge. The limits and the margins are in the section below.

| Net | Corner | Both twins meet | Only hd meets | Only hdll meets | Neither meets |
|---|---|---|---|---|---|
| `net_branch3` | ff_100C_1v95 | clkbuf_8, mux2_4, buf_4 | inv_1, a21oi_2, ebufn_2 |  |  |
| `net_branch3` | ss_n40C_1v44 | inv_1, clkbuf_8, mux2_4, buf_4 | a21oi_2 |  | ebufn_2 |
| `net_branch3` | tt_025C_1v80 | clkbuf_8, mux2_4, buf_4 |  |  | inv_1, a21oi_2, ebufn_2 |
| `net_ladder10` | ff_100C_1v95 | clkbuf_8, mux2_4, buf_4 |  |  | inv_1, a21oi_2, ebufn_2 |
| `net_ladder10` | ss_n40C_1v44 | clkbuf_8, mux2_4, buf_4 |  |  | inv_1, a21oi_2, ebufn_2 |
| `net_ladder10` | tt_025C_1v80 | clkbuf_8, mux2_4, buf_4 |  |  | inv_1, a21oi_2, ebufn_2 |
| `net_ladder100` | ff_100C_1v95 | clkbuf_8, mux2_4, buf_4 |  |  | inv_1, a21oi_2, ebufn_2 |
| `net_ladder100` | ss_n40C_1v44 | clkbuf_8, mux2_4, buf_4 |  |  | inv_1, a21oi_2, ebufn_2 |
| `net_ladder100` | tt_025C_1v80 | clkbuf_8, mux2_4, buf_4 |  |  | inv_1, a21oi_2, ebufn_2 |
| `net_ladder3` | ff_100C_1v95 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_ladder3` | ss_n40C_1v44 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_ladder3` | tt_025C_1v80 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_m1_100u` | ff_100C_1v95 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_m1_100u` | ss_n40C_1v44 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_m1_100u` | tt_025C_1v80 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_m1_400u` | ff_100C_1v95 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_m1_400u` | ss_n40C_1v44 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_m1_400u` | tt_025C_1v80 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_m2_100u` | ff_100C_1v95 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_m2_100u` | ss_n40C_1v44 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_m2_100u` | tt_025C_1v80 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_m2_400u` | ff_100C_1v95 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_m2_400u` | ss_n40C_1v44 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_m2_400u` | tt_025C_1v80 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_route_branch` | ff_100C_1v95 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_route_branch` | ss_n40C_1v44 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_route_branch` | tt_025C_1v80 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_tree2` | ff_100C_1v95 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_tree2` | ss_n40C_1v44 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_tree2` | tt_025C_1v80 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `net_tree3` | ff_100C_1v95 | clkbuf_8, mux2_4, buf_4 | a21oi_2 |  | inv_1, ebufn_2 |
| `net_tree3` | ss_n40C_1v44 | clkbuf_8, mux2_4, buf_4 |  |  | inv_1, a21oi_2, ebufn_2 |
| `net_tree3` | tt_025C_1v80 | clkbuf_8, mux2_4, buf_4 |  |  | inv_1, a21oi_2, ebufn_2 |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2, buf_4 |  |  |  |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | clkbuf_8, mux2_4, buf_4 | inv_1, a21oi_2, ebufn_2 |  |  |

## Nets and pairs

| Net | File | Load pins | R (ohm) | C (fF) | Model | Left out |
|---|---|---|---|---|---|---|
| `net_branch3` | `tests/cases/net_branch3.spef` | 2 | 776.3 | 78.85 | q = 2, order 6 | no |
| `net_ladder10` | `tests/cases/net_ladder10.spef` | 1 | 484.2 | 225.71 | q = 3, order 6 | no |
| `net_ladder100` | `tests/cases/net_ladder100.spef` | 1 | 902.8 | 170.38 | q = 3, order 6 | no |
| `net_ladder3` | `tests/cases/net_ladder3.spef` | 1 | 136.7 | 18.57 | full order (6 states) | no |
| `net_m1_100u` | `tests/cases/net_m1_100u.spef` | 1 | 1964.2 | 9.73 | q = 2, order 4 | no |
| `net_m1_400u` | `tests/cases/net_m1_400u.spef` | 1 | 2232.0 | 35.15 | q = 2, order 4 | no |
| `net_m2_100u` | `tests/cases/net_m2_100u.spef` | 1 | 1973.1 | 9.17 | q = 2, order 4 | no |
| `net_m2_400u` | `tests/cases/net_m2_400u.spef` | 1 | 2241.0 | 32.56 | q = 2, order 4 | no |
| `net_route_branch` | `tests/cases/net_route_branch.spef` | 2 | 2837.5 | 38.82 | q = 2, order 6 | no |
| `net_tree2` | `tests/cases/net_tree2.spef` | 2 | 338.2 | 30.18 | q = 2, order 6 | no |
| `net_tree3` | `tests/cases/net_tree3.spef` | 3 | 451.4 | 84.42 | q = 2, order 8 | no |
| `u_sram/col[2]/sense_in` | `tests/cases/routed/pins.spef` | 3 | 379.0 | 20.80 | q = 2, order 8 | no |

| Pair | hd cell | hdll cell | Arc |
|---|---|---|---|
| inv_1 | sky130_fd_sc_hd__inv_1 | sky130_fd_sc_hdll__inv_1 | A to Y, inverting |
| clkbuf_8 | sky130_fd_sc_hd__clkbuf_8 | sky130_fd_sc_hdll__clkbuf_8 | A to X |
| mux2_4 | sky130_fd_sc_hd__mux2_4 | sky130_fd_sc_hdll__mux2_4 | A0 to X, A1 = 0, S = 0 |
| a21oi_2 | sky130_fd_sc_hd__a21oi_2 | sky130_fd_sc_hdll__a21oi_2 | A1 to Y, inverting, A2 = 1, B1 = 0 |
| ebufn_2 | sky130_fd_sc_hd__ebufn_2 | sky130_fd_sc_hdll__ebufn_2 | A to Z, TE_B = 0 |
| buf_4 | sky130_fd_sc_hd__buf_4 | sky130_fd_sc_hdll__buf_4 | A to X |

| Corner | Process | Supply (V) | Temperature (C) |
|---|---|---|---|
| ff_100C_1v95 | ff | 1.95 | 100 |
| ss_n40C_1v44 | ss | 1.44 | -40 |
| tt_025C_1v80 | tt | 1.8 | 25 |

## Which twin meets the slew limit

The limit of a load pin is the receiving pin's `max_transition` where the SPEF names the receiving cell (`*D` on the pin's `*I` entry) and its Liberty gives one, and else the receiving library's `default_max_transition`. These limits were used: default_max_transition of sky130_fd_sc_hd at ff_100C_1v95, 1.5 ns; default_max_transition of sky130_fd_sc_hdll at ff_100C_1v95, 1.5 ns; default_max_transition of sky130_fd_sc_hd at ss_n40C_1v44, 5 ns; default_max_transition of sky130_fd_sc_hdll at ss_n40C_1v44, 5 ns; default_max_transition of sky130_fd_sc_hd at tt_025C_1v80, 1.5 ns; default_max_transition of sky130_fd_sc_hdll at tt_025C_1v80, 1.5 ns; max_transition of sky130_fd_sc_hd__inv_1 A at ff_100C_1v95, 1.5 ns; max_transition of sky130_fd_sc_hd__inv_1 A at ss_n40C_1v44, 5 ns; max_transition of sky130_fd_sc_hd__inv_1 A at tt_025C_1v80, 1.5 ns.

Each slew is the largest over the 12 points and both edges of the full net, and the margin is the limit less that slew. A twin meets the limit at a pin when its margin is not negative. Where the Receiver column names no cell, as at a macro's output port, each twin is judged in its own library, so the hd slew is in hd's definition and the hdll slew in hdll's. Where it names a cell, both twins' slews are in that cell's library's definition. Slews, limits and margins are in ns.

| Net | Corner | Pair | Load pin | Receiver | hd slew | hd limit | hd margin | hdll slew | hdll limit | hdll margin | Meets |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `net_branch3` | ff_100C_1v95 | inv_1 | `ld0` | none named | 1.3434 | 1.5000 | +0.1566 | 1.5826 | 1.5000 | -0.0826 | hd only |
| `net_branch3` | ff_100C_1v95 | inv_1 | `ld1` | none named | 1.3434 | 1.5000 | +0.1566 | 1.5826 | 1.5000 | -0.0826 | hd only |
| `net_branch3` | ss_n40C_1v44 | inv_1 | `ld0` | none named | 4.4074 | 5.0000 | +0.5925 | 4.7966 | 5.0000 | +0.2034 | both |
| `net_branch3` | ss_n40C_1v44 | inv_1 | `ld1` | none named | 4.4074 | 5.0000 | +0.5925 | 4.7966 | 5.0000 | +0.2034 | both |
| `net_branch3` | tt_025C_1v80 | inv_1 | `ld0` | none named | 1.5521 | 1.5000 | -0.0521 | 1.9202 | 1.5000 | -0.4202 | neither |
| `net_branch3` | tt_025C_1v80 | inv_1 | `ld1` | none named | 1.5521 | 1.5000 | -0.0521 | 1.9202 | 1.5000 | -0.4202 | neither |
| `net_ladder10` | ff_100C_1v95 | inv_1 | `ld0` | none named | 2.3723 | 1.5000 | -0.8723 | 2.7818 | 1.5000 | -1.2818 | neither |
| `net_ladder10` | ss_n40C_1v44 | inv_1 | `ld0` | none named | 7.8504 | 5.0000 | -2.8504 | 8.5412 | 5.0000 | -3.5412 | neither |
| `net_ladder10` | tt_025C_1v80 | inv_1 | `ld0` | none named | 2.7533 | 1.5000 | -1.2533 | 3.4035 | 1.5000 | -1.9035 | neither |
| `net_ladder100` | ff_100C_1v95 | inv_1 | `ld0` | none named | 1.8847 | 1.5000 | -0.3847 | 2.2231 | 1.5000 | -0.7231 | neither |
| `net_ladder100` | ss_n40C_1v44 | inv_1 | `ld0` | none named | 6.1871 | 5.0000 | -1.1871 | 6.7345 | 5.0000 | -1.7345 | neither |
| `net_ladder100` | tt_025C_1v80 | inv_1 | `ld0` | none named | 2.1862 | 1.5000 | -0.6862 | 2.7059 | 1.5000 | -1.2059 | neither |
| `net_ladder3` | ff_100C_1v95 | inv_1 | `ld0` | none named | 0.5655 | 1.5000 | +0.9345 | 0.6778 | 1.5000 | +0.8222 | both |
| `net_ladder3` | ss_n40C_1v44 | inv_1 | `ld0` | none named | 1.5761 | 5.0000 | +3.4238 | 1.7148 | 5.0000 | +3.2852 | both |
| `net_ladder3` | tt_025C_1v80 | inv_1 | `ld0` | none named | 0.5899 | 1.5000 | +0.9101 | 0.7388 | 1.5000 | +0.7612 | both |
| `net_m1_100u` | ff_100C_1v95 | inv_1 | `ld0` | none named | 0.5023 | 1.5000 | +0.9977 | 0.6058 | 1.5000 | +0.8942 | both |
| `net_m1_100u` | ss_n40C_1v44 | inv_1 | `ld0` | none named | 1.3083 | 5.0000 | +3.6917 | 1.4234 | 5.0000 | +3.5766 | both |
| `net_m1_100u` | tt_025C_1v80 | inv_1 | `ld0` | none named | 0.5117 | 1.5000 | +0.9883 | 0.6448 | 1.5000 | +0.8552 | both |
| `net_m1_400u` | ff_100C_1v95 | inv_1 | `ld0` | none named | 0.6926 | 1.5000 | +0.8074 | 0.8246 | 1.5000 | +0.6754 | both |
| `net_m1_400u` | ss_n40C_1v44 | inv_1 | `ld0` | none named | 2.0803 | 5.0000 | +2.9197 | 2.2637 | 5.0000 | +2.7363 | both |
| `net_m1_400u` | tt_025C_1v80 | inv_1 | `ld0` | none named | 0.7487 | 1.5000 | +0.7513 | 0.9316 | 1.5000 | +0.5684 | both |
| `net_m2_100u` | ff_100C_1v95 | inv_1 | `ld0` | none named | 0.4985 | 1.5000 | +1.0015 | 0.6014 | 1.5000 | +0.8986 | both |
| `net_m2_100u` | ss_n40C_1v44 | inv_1 | `ld0` | none named | 1.2914 | 5.0000 | +3.7086 | 1.4051 | 5.0000 | +3.5949 | both |
| `net_m2_100u` | tt_025C_1v80 | inv_1 | `ld0` | none named | 0.5070 | 1.5000 | +0.9930 | 0.6392 | 1.5000 | +0.8608 | both |
| `net_m2_400u` | ff_100C_1v95 | inv_1 | `ld0` | none named | 0.6727 | 1.5000 | +0.8273 | 0.8021 | 1.5000 | +0.6979 | both |
| `net_m2_400u` | ss_n40C_1v44 | inv_1 | `ld0` | none named | 2.0019 | 5.0000 | +2.9981 | 2.1785 | 5.0000 | +2.8215 | both |
| `net_m2_400u` | tt_025C_1v80 | inv_1 | `ld0` | none named | 0.7239 | 1.5000 | +0.7761 | 0.9015 | 1.5000 | +0.5985 | both |
| `net_route_branch` | ff_100C_1v95 | inv_1 | `ld0` | none named | 0.9875 | 1.5000 | +0.5125 | 1.1620 | 1.5000 | +0.3380 | both |
| `net_route_branch` | ff_100C_1v95 | inv_1 | `ld1` | none named | 0.9875 | 1.5000 | +0.5125 | 1.1621 | 1.5000 | +0.3379 | both |
| `net_route_branch` | ss_n40C_1v44 | inv_1 | `ld0` | none named | 3.1889 | 5.0000 | +1.8111 | 3.4694 | 5.0000 | +1.5306 | both |
| `net_route_branch` | ss_n40C_1v44 | inv_1 | `ld1` | none named | 3.1889 | 5.0000 | +1.8111 | 3.4694 | 5.0000 | +1.5306 | both |
| `net_route_branch` | tt_025C_1v80 | inv_1 | `ld0` | none named | 1.1169 | 1.5000 | +0.3831 | 1.3814 | 1.5000 | +0.1186 | both |
| `net_route_branch` | tt_025C_1v80 | inv_1 | `ld1` | none named | 1.1170 | 1.5000 | +0.3831 | 1.3815 | 1.5000 | +0.1185 | both |
| `net_tree2` | ff_100C_1v95 | inv_1 | `ld0` | none named | 0.9163 | 1.5000 | +0.5837 | 1.0804 | 1.5000 | +0.4196 | both |
| `net_tree2` | ff_100C_1v95 | inv_1 | `ld1` | none named | 0.9162 | 1.5000 | +0.5838 | 1.0803 | 1.5000 | +0.4197 | both |
| `net_tree2` | ss_n40C_1v44 | inv_1 | `ld0` | none named | 2.9278 | 5.0000 | +2.0722 | 3.1855 | 5.0000 | +1.8145 | both |
| `net_tree2` | ss_n40C_1v44 | inv_1 | `ld1` | none named | 2.9278 | 5.0000 | +2.0722 | 3.1855 | 5.0000 | +1.8145 | both |
| `net_tree2` | tt_025C_1v80 | inv_1 | `ld0` | none named | 1.0281 | 1.5000 | +0.4719 | 1.2727 | 1.5000 | +0.2273 | both |
| `net_tree2` | tt_025C_1v80 | inv_1 | `ld1` | none named | 1.0281 | 1.5000 | +0.4719 | 1.2726 | 1.5000 | +0.2274 | both |
| `net_tree3` | ff_100C_1v95 | inv_1 | `ld0` | none named | 1.6763 | 1.5000 | -0.1763 | 1.9609 | 1.5000 | -0.4609 | neither |
| `net_tree3` | ff_100C_1v95 | inv_1 | `ld1` | none named | 1.6763 | 1.5000 | -0.1763 | 1.9609 | 1.5000 | -0.4609 | neither |
| `net_tree3` | ff_100C_1v95 | inv_1 | `ld2` | none named | 1.6763 | 1.5000 | -0.1762 | 1.9609 | 1.5000 | -0.4609 | neither |
| `net_tree3` | ss_n40C_1v44 | inv_1 | `ld0` | none named | 5.5659 | 5.0000 | -0.5659 | 6.0547 | 5.0000 | -1.0547 | neither |
| `net_tree3` | ss_n40C_1v44 | inv_1 | `ld1` | none named | 5.5659 | 5.0000 | -0.5659 | 6.0547 | 5.0000 | -1.0547 | neither |
| `net_tree3` | ss_n40C_1v44 | inv_1 | `ld2` | none named | 5.5659 | 5.0000 | -0.5659 | 6.0547 | 5.0000 | -1.0547 | neither |
| `net_tree3` | tt_025C_1v80 | inv_1 | `ld0` | none named | 1.9458 | 1.5000 | -0.4458 | 2.4042 | 1.5000 | -0.9042 | neither |
| `net_tree3` | tt_025C_1v80 | inv_1 | `ld1` | none named | 1.9457 | 1.5000 | -0.4457 | 2.4042 | 1.5000 | -0.9042 | neither |
| `net_tree3` | tt_025C_1v80 | inv_1 | `ld2` | none named | 1.9457 | 1.5000 | -0.4457 | 2.4042 | 1.5000 | -0.9042 | neither |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | inv_1 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 1.1114 | 1.5000 | +0.3886 | 0.9773 | 1.5000 | +0.5227 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | inv_1 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 1.1114 | 1.5000 | +0.3886 | 0.9773 | 1.5000 | +0.5227 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | inv_1 | `d[3]` | none named | 1.1115 | 1.5000 | +0.3885 | 1.3032 | 1.5000 | +0.1968 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | inv_1 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 3.6400 | 5.0000 | +1.3600 | 2.9697 | 5.0000 | +2.0303 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | inv_1 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 3.6400 | 5.0000 | +1.3600 | 2.9697 | 5.0000 | +2.0303 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | inv_1 | `d[3]` | none named | 3.6400 | 5.0000 | +1.3600 | 3.9596 | 5.0000 | +1.0404 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | inv_1 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 1.2710 | 1.5000 | +0.2290 | 1.1778 | 1.5000 | +0.3222 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | inv_1 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 1.2710 | 1.5000 | +0.2290 | 1.1778 | 1.5000 | +0.3222 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | inv_1 | `d[3]` | none named | 1.2710 | 1.5000 | +0.2290 | 1.5705 | 1.5000 | -0.0705 | hd only |
| `net_branch3` | ff_100C_1v95 | clkbuf_8 | `ld0` | none named | 0.2085 | 1.5000 | +1.2915 | 0.2634 | 1.5000 | +1.2366 | both |
| `net_branch3` | ff_100C_1v95 | clkbuf_8 | `ld1` | none named | 0.2085 | 1.5000 | +1.2915 | 0.2634 | 1.5000 | +1.2366 | both |
| `net_branch3` | ss_n40C_1v44 | clkbuf_8 | `ld0` | none named | 0.5860 | 5.0000 | +4.4140 | 0.6445 | 5.0000 | +4.3555 | both |
| `net_branch3` | ss_n40C_1v44 | clkbuf_8 | `ld1` | none named | 0.5860 | 5.0000 | +4.4140 | 0.6445 | 5.0000 | +4.3555 | both |
| `net_branch3` | tt_025C_1v80 | clkbuf_8 | `ld0` | none named | 0.2333 | 1.5000 | +1.2667 | 0.2970 | 1.5000 | +1.2030 | both |
| `net_branch3` | tt_025C_1v80 | clkbuf_8 | `ld1` | none named | 0.2333 | 1.5000 | +1.2667 | 0.2969 | 1.5000 | +1.2031 | both |
| `net_ladder10` | ff_100C_1v95 | clkbuf_8 | `ld0` | none named | 0.3392 | 1.5000 | +1.1608 | 0.4205 | 1.5000 | +1.0795 | both |
| `net_ladder10` | ss_n40C_1v44 | clkbuf_8 | `ld0` | none named | 1.0199 | 5.0000 | +3.9800 | 1.1172 | 5.0000 | +3.8828 | both |
| `net_ladder10` | tt_025C_1v80 | clkbuf_8 | `ld0` | none named | 0.3877 | 1.5000 | +1.1123 | 0.4876 | 1.5000 | +1.0124 | both |
| `net_ladder100` | ff_100C_1v95 | clkbuf_8 | `ld0` | none named | 0.2999 | 1.5000 | +1.2001 | 0.3849 | 1.5000 | +1.1151 | both |
| `net_ladder100` | ss_n40C_1v44 | clkbuf_8 | `ld0` | none named | 0.8205 | 5.0000 | +4.1795 | 0.9044 | 5.0000 | +4.0956 | both |
| `net_ladder100` | tt_025C_1v80 | clkbuf_8 | `ld0` | none named | 0.3370 | 1.5000 | +1.1630 | 0.4296 | 1.5000 | +1.0704 | both |
| `net_ladder3` | ff_100C_1v95 | clkbuf_8 | `ld0` | none named | 0.0921 | 1.5000 | +1.4079 | 0.1141 | 1.5000 | +1.3859 | both |
| `net_ladder3` | ss_n40C_1v44 | clkbuf_8 | `ld0` | none named | 0.2214 | 5.0000 | +4.7786 | 0.2449 | 5.0000 | +4.7551 | both |
| `net_ladder3` | tt_025C_1v80 | clkbuf_8 | `ld0` | none named | 0.0950 | 1.5000 | +1.4050 | 0.1236 | 1.5000 | +1.3764 | both |
| `net_m1_100u` | ff_100C_1v95 | clkbuf_8 | `ld0` | none named | 0.0828 | 1.5000 | +1.4172 | 0.1027 | 1.5000 | +1.3973 | both |
| `net_m1_100u` | ss_n40C_1v44 | clkbuf_8 | `ld0` | none named | 0.1879 | 5.0000 | +4.8121 | 0.2088 | 5.0000 | +4.7912 | both |
| `net_m1_100u` | tt_025C_1v80 | clkbuf_8 | `ld0` | none named | 0.0844 | 1.5000 | +1.4156 | 0.1103 | 1.5000 | +1.3897 | both |
| `net_m1_400u` | ff_100C_1v95 | clkbuf_8 | `ld0` | none named | 0.1124 | 1.5000 | +1.3876 | 0.1407 | 1.5000 | +1.3593 | both |
| `net_m1_400u` | ss_n40C_1v44 | clkbuf_8 | `ld0` | none named | 0.2863 | 5.0000 | +4.7137 | 0.3159 | 5.0000 | +4.6841 | both |
| `net_m1_400u` | tt_025C_1v80 | clkbuf_8 | `ld0` | none named | 0.1191 | 1.5000 | +1.3809 | 0.1540 | 1.5000 | +1.3460 | both |
| `net_m2_100u` | ff_100C_1v95 | clkbuf_8 | `ld0` | none named | 0.0823 | 1.5000 | +1.4177 | 0.1021 | 1.5000 | +1.3980 | both |
| `net_m2_100u` | ss_n40C_1v44 | clkbuf_8 | `ld0` | none named | 0.1859 | 5.0000 | +4.8141 | 0.2066 | 5.0000 | +4.7934 | both |
| `net_m2_100u` | tt_025C_1v80 | clkbuf_8 | `ld0` | none named | 0.0838 | 1.5000 | +1.4162 | 0.1096 | 1.5000 | +1.3904 | both |
| `net_m2_400u` | ff_100C_1v95 | clkbuf_8 | `ld0` | none named | 0.1099 | 1.5000 | +1.3901 | 0.1376 | 1.5000 | +1.3624 | both |
| `net_m2_400u` | ss_n40C_1v44 | clkbuf_8 | `ld0` | none named | 0.2765 | 5.0000 | +4.7235 | 0.3054 | 5.0000 | +4.6946 | both |
| `net_m2_400u` | tt_025C_1v80 | clkbuf_8 | `ld0` | none named | 0.1160 | 1.5000 | +1.3840 | 0.1502 | 1.5000 | +1.3498 | both |
| `net_route_branch` | ff_100C_1v95 | clkbuf_8 | `ld0` | none named | 0.1488 | 1.5000 | +1.3512 | 0.1836 | 1.5000 | +1.3164 | both |
| `net_route_branch` | ff_100C_1v95 | clkbuf_8 | `ld1` | none named | 0.1492 | 1.5000 | +1.3508 | 0.1842 | 1.5000 | +1.3158 | both |
| `net_route_branch` | ss_n40C_1v44 | clkbuf_8 | `ld0` | none named | 0.4249 | 5.0000 | +4.5751 | 0.4660 | 5.0000 | +4.5340 | both |
| `net_route_branch` | ss_n40C_1v44 | clkbuf_8 | `ld1` | none named | 0.4249 | 5.0000 | +4.5751 | 0.4661 | 5.0000 | +4.5339 | both |
| `net_route_branch` | tt_025C_1v80 | clkbuf_8 | `ld0` | none named | 0.1637 | 1.5000 | +1.3363 | 0.2082 | 1.5000 | +1.2918 | both |
| `net_route_branch` | tt_025C_1v80 | clkbuf_8 | `ld1` | none named | 0.1640 | 1.5000 | +1.3360 | 0.2087 | 1.5000 | +1.2913 | both |
| `net_tree2` | ff_100C_1v95 | clkbuf_8 | `ld0` | none named | 0.1405 | 1.5000 | +1.3595 | 0.1741 | 1.5000 | +1.3259 | both |
| `net_tree2` | ff_100C_1v95 | clkbuf_8 | `ld1` | none named | 0.1404 | 1.5000 | +1.3596 | 0.1739 | 1.5000 | +1.3261 | both |
| `net_tree2` | ss_n40C_1v44 | clkbuf_8 | `ld0` | none named | 0.3924 | 5.0000 | +4.6076 | 0.4308 | 5.0000 | +4.5692 | both |
| `net_tree2` | ss_n40C_1v44 | clkbuf_8 | `ld1` | none named | 0.3924 | 5.0000 | +4.6076 | 0.4308 | 5.0000 | +4.5692 | both |
| `net_tree2` | tt_025C_1v80 | clkbuf_8 | `ld0` | none named | 0.1534 | 1.5000 | +1.3466 | 0.1959 | 1.5000 | +1.3041 | both |
| `net_tree2` | tt_025C_1v80 | clkbuf_8 | `ld1` | none named | 0.1533 | 1.5000 | +1.3467 | 0.1957 | 1.5000 | +1.3043 | both |
| `net_tree3` | ff_100C_1v95 | clkbuf_8 | `ld0` | none named | 0.2361 | 1.5000 | +1.2639 | 0.2881 | 1.5000 | +1.2119 | both |
| `net_tree3` | ff_100C_1v95 | clkbuf_8 | `ld1` | none named | 0.2358 | 1.5000 | +1.2642 | 0.2876 | 1.5000 | +1.2124 | both |
| `net_tree3` | ff_100C_1v95 | clkbuf_8 | `ld2` | none named | 0.2357 | 1.5000 | +1.2643 | 0.2875 | 1.5000 | +1.2125 | both |
| `net_tree3` | ss_n40C_1v44 | clkbuf_8 | `ld0` | none named | 0.7243 | 5.0000 | +4.2757 | 0.7922 | 5.0000 | +4.2078 | both |
| `net_tree3` | ss_n40C_1v44 | clkbuf_8 | `ld1` | none named | 0.7242 | 5.0000 | +4.2758 | 0.7921 | 5.0000 | +4.2079 | both |
| `net_tree3` | ss_n40C_1v44 | clkbuf_8 | `ld2` | none named | 0.7242 | 5.0000 | +4.2758 | 0.7921 | 5.0000 | +4.2079 | both |
| `net_tree3` | tt_025C_1v80 | clkbuf_8 | `ld0` | none named | 0.2684 | 1.5000 | +1.2316 | 0.3372 | 1.5000 | +1.1628 | both |
| `net_tree3` | tt_025C_1v80 | clkbuf_8 | `ld1` | none named | 0.2682 | 1.5000 | +1.2318 | 0.3368 | 1.5000 | +1.1632 | both |
| `net_tree3` | tt_025C_1v80 | clkbuf_8 | `ld2` | none named | 0.2682 | 1.5000 | +1.2318 | 0.3368 | 1.5000 | +1.1632 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | clkbuf_8 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 0.1617 | 1.5000 | +1.3383 | 0.1479 | 1.5000 | +1.3521 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | clkbuf_8 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 0.1614 | 1.5000 | +1.3386 | 0.1475 | 1.5000 | +1.3525 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | clkbuf_8 | `d[3]` | none named | 0.1619 | 1.5000 | +1.3381 | 0.1975 | 1.5000 | +1.3025 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | clkbuf_8 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 0.4799 | 5.0000 | +4.5201 | 0.3940 | 5.0000 | +4.6060 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | clkbuf_8 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 0.4799 | 5.0000 | +4.5201 | 0.3939 | 5.0000 | +4.6061 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | clkbuf_8 | `d[3]` | none named | 0.4799 | 5.0000 | +4.5201 | 0.5253 | 5.0000 | +4.4747 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | clkbuf_8 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 0.1796 | 1.5000 | +1.3204 | 0.1704 | 1.5000 | +1.3296 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | clkbuf_8 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 0.1794 | 1.5000 | +1.3206 | 0.1701 | 1.5000 | +1.3299 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | clkbuf_8 | `d[3]` | none named | 0.1798 | 1.5000 | +1.3202 | 0.2275 | 1.5000 | +1.2725 | both |
| `net_branch3` | ff_100C_1v95 | mux2_4 | `ld0` | none named | 0.3659 | 1.5000 | +1.1341 | 0.4468 | 1.5000 | +1.0532 | both |
| `net_branch3` | ff_100C_1v95 | mux2_4 | `ld1` | none named | 0.3659 | 1.5000 | +1.1341 | 0.4468 | 1.5000 | +1.0532 | both |
| `net_branch3` | ss_n40C_1v44 | mux2_4 | `ld0` | none named | 1.1396 | 5.0000 | +3.8604 | 1.2463 | 5.0000 | +3.7537 | both |
| `net_branch3` | ss_n40C_1v44 | mux2_4 | `ld1` | none named | 1.1396 | 5.0000 | +3.8604 | 1.2463 | 5.0000 | +3.7537 | both |
| `net_branch3` | tt_025C_1v80 | mux2_4 | `ld0` | none named | 0.4212 | 1.5000 | +1.0788 | 0.5274 | 1.5000 | +0.9726 | both |
| `net_branch3` | tt_025C_1v80 | mux2_4 | `ld1` | none named | 0.4212 | 1.5000 | +1.0788 | 0.5274 | 1.5000 | +0.9726 | both |
| `net_ladder10` | ff_100C_1v95 | mux2_4 | `ld0` | none named | 0.6274 | 1.5000 | +0.8726 | 0.7553 | 1.5000 | +0.7447 | both |
| `net_ladder10` | ss_n40C_1v44 | mux2_4 | `ld0` | none named | 2.0036 | 5.0000 | +2.9964 | 2.1867 | 5.0000 | +2.8133 | both |
| `net_ladder10` | tt_025C_1v80 | mux2_4 | `ld0` | none named | 0.7260 | 1.5000 | +0.7740 | 0.9042 | 1.5000 | +0.5958 | both |
| `net_ladder100` | ff_100C_1v95 | mux2_4 | `ld0` | none named | 0.5192 | 1.5000 | +0.9808 | 0.6392 | 1.5000 | +0.8608 | both |
| `net_ladder100` | ss_n40C_1v44 | mux2_4 | `ld0` | none named | 1.5941 | 5.0000 | +3.4059 | 1.7441 | 5.0000 | +3.2559 | both |
| `net_ladder100` | tt_025C_1v80 | mux2_4 | `ld0` | none named | 0.5976 | 1.5000 | +0.9024 | 0.7490 | 1.5000 | +0.7510 | both |
| `net_ladder3` | ff_100C_1v95 | mux2_4 | `ld0` | none named | 0.1434 | 1.5000 | +1.3566 | 0.1745 | 1.5000 | +1.3255 | both |
| `net_ladder3` | ss_n40C_1v44 | mux2_4 | `ld0` | none named | 0.4225 | 5.0000 | +4.5775 | 0.4632 | 5.0000 | +4.5368 | both |
| `net_ladder3` | tt_025C_1v80 | mux2_4 | `ld0` | none named | 0.1575 | 1.5000 | +1.3425 | 0.2000 | 1.5000 | +1.3000 | both |
| `net_m1_100u` | ff_100C_1v95 | mux2_4 | `ld0` | none named | 0.1249 | 1.5000 | +1.3751 | 0.1523 | 1.5000 | +1.3477 | both |
| `net_m1_100u` | ss_n40C_1v44 | mux2_4 | `ld0` | none named | 0.3554 | 5.0000 | +4.6446 | 0.3904 | 5.0000 | +4.6096 | both |
| `net_m1_100u` | tt_025C_1v80 | mux2_4 | `ld0` | none named | 0.1347 | 1.5000 | +1.3653 | 0.1719 | 1.5000 | +1.3281 | both |
| `net_m1_400u` | ff_100C_1v95 | mux2_4 | `ld0` | none named | 0.1819 | 1.5000 | +1.3181 | 0.2223 | 1.5000 | +1.2777 | both |
| `net_m1_400u` | ss_n40C_1v44 | mux2_4 | `ld0` | none named | 0.5502 | 5.0000 | +4.4498 | 0.6024 | 5.0000 | +4.3976 | both |
| `net_m1_400u` | tt_025C_1v80 | mux2_4 | `ld0` | none named | 0.2042 | 1.5000 | +1.2958 | 0.2579 | 1.5000 | +1.2421 | both |
| `net_m2_100u` | ff_100C_1v95 | mux2_4 | `ld0` | none named | 0.1238 | 1.5000 | +1.3762 | 0.1510 | 1.5000 | +1.3490 | both |
| `net_m2_100u` | ss_n40C_1v44 | mux2_4 | `ld0` | none named | 0.3513 | 5.0000 | +4.6487 | 0.3859 | 5.0000 | +4.6141 | both |
| `net_m2_100u` | tt_025C_1v80 | mux2_4 | `ld0` | none named | 0.1334 | 1.5000 | +1.3666 | 0.1703 | 1.5000 | +1.3297 | both |
| `net_m2_400u` | ff_100C_1v95 | mux2_4 | `ld0` | none named | 0.1764 | 1.5000 | +1.3236 | 0.2159 | 1.5000 | +1.2841 | both |
| `net_m2_400u` | ss_n40C_1v44 | mux2_4 | `ld0` | none named | 0.5306 | 5.0000 | +4.4694 | 0.5812 | 5.0000 | +4.4188 | both |
| `net_m2_400u` | tt_025C_1v80 | mux2_4 | `ld0` | none named | 0.1976 | 1.5000 | +1.3024 | 0.2498 | 1.5000 | +1.2502 | both |
| `net_route_branch` | ff_100C_1v95 | mux2_4 | `ld0` | none named | 0.2612 | 1.5000 | +1.2388 | 0.3151 | 1.5000 | +1.1849 | both |
| `net_route_branch` | ff_100C_1v95 | mux2_4 | `ld1` | none named | 0.2614 | 1.5000 | +1.2386 | 0.3154 | 1.5000 | +1.1846 | both |
| `net_route_branch` | ss_n40C_1v44 | mux2_4 | `ld0` | none named | 0.8275 | 5.0000 | +4.1725 | 0.9042 | 5.0000 | +4.0958 | both |
| `net_route_branch` | ss_n40C_1v44 | mux2_4 | `ld1` | none named | 0.8275 | 5.0000 | +4.1725 | 0.9043 | 5.0000 | +4.0957 | both |
| `net_route_branch` | tt_025C_1v80 | mux2_4 | `ld0` | none named | 0.2995 | 1.5000 | +1.2005 | 0.3748 | 1.5000 | +1.1252 | both |
| `net_route_branch` | tt_025C_1v80 | mux2_4 | `ld1` | none named | 0.2996 | 1.5000 | +1.2004 | 0.3750 | 1.5000 | +1.1250 | both |
| `net_tree2` | ff_100C_1v95 | mux2_4 | `ld0` | none named | 0.2426 | 1.5000 | +1.2574 | 0.2936 | 1.5000 | +1.2064 | both |
| `net_tree2` | ff_100C_1v95 | mux2_4 | `ld1` | none named | 0.2426 | 1.5000 | +1.2574 | 0.2935 | 1.5000 | +1.2065 | both |
| `net_tree2` | ss_n40C_1v44 | mux2_4 | `ld0` | none named | 0.7622 | 5.0000 | +4.2378 | 0.8333 | 5.0000 | +4.1667 | both |
| `net_tree2` | ss_n40C_1v44 | mux2_4 | `ld1` | none named | 0.7622 | 5.0000 | +4.2378 | 0.8333 | 5.0000 | +4.1667 | both |
| `net_tree2` | tt_025C_1v80 | mux2_4 | `ld0` | none named | 0.2772 | 1.5000 | +1.2228 | 0.3476 | 1.5000 | +1.1524 | both |
| `net_tree2` | tt_025C_1v80 | mux2_4 | `ld1` | none named | 0.2772 | 1.5000 | +1.2228 | 0.3475 | 1.5000 | +1.1525 | both |
| `net_tree3` | ff_100C_1v95 | mux2_4 | `ld0` | none named | 0.4404 | 1.5000 | +1.0596 | 0.5259 | 1.5000 | +0.9741 | both |
| `net_tree3` | ff_100C_1v95 | mux2_4 | `ld1` | none named | 0.4403 | 1.5000 | +1.0597 | 0.5258 | 1.5000 | +0.9742 | both |
| `net_tree3` | ff_100C_1v95 | mux2_4 | `ld2` | none named | 0.4403 | 1.5000 | +1.0597 | 0.5257 | 1.5000 | +0.9743 | both |
| `net_tree3` | ss_n40C_1v44 | mux2_4 | `ld0` | none named | 1.4242 | 5.0000 | +3.5758 | 1.5538 | 5.0000 | +3.4462 | both |
| `net_tree3` | ss_n40C_1v44 | mux2_4 | `ld1` | none named | 1.4242 | 5.0000 | +3.5758 | 1.5537 | 5.0000 | +3.4463 | both |
| `net_tree3` | ss_n40C_1v44 | mux2_4 | `ld2` | none named | 1.4242 | 5.0000 | +3.5758 | 1.5537 | 5.0000 | +3.4463 | both |
| `net_tree3` | tt_025C_1v80 | mux2_4 | `ld0` | none named | 0.5096 | 1.5000 | +0.9904 | 0.6342 | 1.5000 | +0.8658 | both |
| `net_tree3` | tt_025C_1v80 | mux2_4 | `ld1` | none named | 0.5095 | 1.5000 | +0.9905 | 0.6340 | 1.5000 | +0.8660 | both |
| `net_tree3` | tt_025C_1v80 | mux2_4 | `ld2` | none named | 0.5095 | 1.5000 | +0.9905 | 0.6340 | 1.5000 | +0.8660 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | mux2_4 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 0.2919 | 1.5000 | +1.2081 | 0.2619 | 1.5000 | +1.2381 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | mux2_4 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 0.2918 | 1.5000 | +1.2082 | 0.2617 | 1.5000 | +1.2383 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | mux2_4 | `d[3]` | none named | 0.2920 | 1.5000 | +1.2080 | 0.3493 | 1.5000 | +1.1507 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | mux2_4 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 0.9393 | 5.0000 | +4.0607 | 0.7691 | 5.0000 | +4.2309 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | mux2_4 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 0.9393 | 5.0000 | +4.0607 | 0.7691 | 5.0000 | +4.2309 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | mux2_4 | `d[3]` | none named | 0.9393 | 5.0000 | +4.0607 | 1.0255 | 5.0000 | +3.9745 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | mux2_4 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 0.3360 | 1.5000 | +1.1640 | 0.3145 | 1.5000 | +1.1855 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | mux2_4 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 0.3359 | 1.5000 | +1.1641 | 0.3144 | 1.5000 | +1.1856 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | mux2_4 | `d[3]` | none named | 0.3361 | 1.5000 | +1.1639 | 0.4194 | 1.5000 | +1.0806 | both |
| `net_branch3` | ff_100C_1v95 | a21oi_2 | `ld0` | none named | 1.1945 | 1.5000 | +0.3055 | 1.6250 | 1.5000 | -0.1250 | hd only |
| `net_branch3` | ff_100C_1v95 | a21oi_2 | `ld1` | none named | 1.1945 | 1.5000 | +0.3056 | 1.6250 | 1.5000 | -0.1250 | hd only |
| `net_branch3` | ss_n40C_1v44 | a21oi_2 | `ld0` | none named | 4.9248 | 5.0000 | +0.0752 | 5.2885 | 5.0000 | -0.2885 | hd only |
| `net_branch3` | ss_n40C_1v44 | a21oi_2 | `ld1` | none named | 4.9248 | 5.0000 | +0.0752 | 5.2885 | 5.0000 | -0.2885 | hd only |
| `net_branch3` | tt_025C_1v80 | a21oi_2 | `ld0` | none named | 1.5510 | 1.5000 | -0.0510 | 1.9955 | 1.5000 | -0.4955 | neither |
| `net_branch3` | tt_025C_1v80 | a21oi_2 | `ld1` | none named | 1.5510 | 1.5000 | -0.0510 | 1.9955 | 1.5000 | -0.4955 | neither |
| `net_ladder10` | ff_100C_1v95 | a21oi_2 | `ld0` | none named | 2.0832 | 1.5000 | -0.5832 | 2.8333 | 1.5000 | -1.3333 | neither |
| `net_ladder10` | ss_n40C_1v44 | a21oi_2 | `ld0` | none named | 8.7439 | 5.0000 | -3.7439 | 9.3845 | 5.0000 | -4.3845 | neither |
| `net_ladder10` | tt_025C_1v80 | a21oi_2 | `ld0` | none named | 2.7393 | 1.5000 | -1.2393 | 3.5213 | 1.5000 | -2.0213 | neither |
| `net_ladder100` | ff_100C_1v95 | a21oi_2 | `ld0` | none named | 1.6649 | 1.5000 | -0.1649 | 2.2675 | 1.5000 | -0.7675 | neither |
| `net_ladder100` | ss_n40C_1v44 | a21oi_2 | `ld0` | none named | 6.8941 | 5.0000 | -1.8941 | 7.4033 | 5.0000 | -2.4033 | neither |
| `net_ladder100` | tt_025C_1v80 | a21oi_2 | `ld0` | none named | 2.1770 | 1.5000 | -0.6770 | 2.8005 | 1.5000 | -1.3005 | neither |
| `net_ladder3` | ff_100C_1v95 | a21oi_2 | `ld0` | none named | 0.4988 | 1.5000 | +1.0012 | 0.6701 | 1.5000 | +0.8299 | both |
| `net_ladder3` | ss_n40C_1v44 | a21oi_2 | `ld0` | none named | 1.7893 | 5.0000 | +3.2107 | 1.9226 | 5.0000 | +3.0774 | both |
| `net_ladder3` | tt_025C_1v80 | a21oi_2 | `ld0` | none named | 0.5900 | 1.5000 | +0.9100 | 0.7675 | 1.5000 | +0.7325 | both |
| `net_m1_100u` | ff_100C_1v95 | a21oi_2 | `ld0` | none named | 0.4388 | 1.5000 | +1.0612 | 0.5881 | 1.5000 | +0.9119 | both |
| `net_m1_100u` | ss_n40C_1v44 | a21oi_2 | `ld0` | none named | 1.4924 | 5.0000 | +3.5076 | 1.6041 | 5.0000 | +3.3959 | both |
| `net_m1_100u` | tt_025C_1v80 | a21oi_2 | `ld0` | none named | 0.5065 | 1.5000 | +0.9935 | 0.6611 | 1.5000 | +0.8389 | both |
| `net_m1_400u` | ff_100C_1v95 | a21oi_2 | `ld0` | none named | 0.6162 | 1.5000 | +0.8838 | 0.8323 | 1.5000 | +0.6677 | both |
| `net_m1_400u` | ss_n40C_1v44 | a21oi_2 | `ld0` | none named | 2.3472 | 5.0000 | +2.6528 | 2.5219 | 5.0000 | +2.4781 | both |
| `net_m1_400u` | tt_025C_1v80 | a21oi_2 | `ld0` | none named | 0.7543 | 1.5000 | +0.7457 | 0.9771 | 1.5000 | +0.5229 | both |
| `net_m2_100u` | ff_100C_1v95 | a21oi_2 | `ld0` | none named | 0.4351 | 1.5000 | +1.0649 | 0.5830 | 1.5000 | +0.9170 | both |
| `net_m2_100u` | ss_n40C_1v44 | a21oi_2 | `ld0` | none named | 1.4737 | 5.0000 | +3.5263 | 1.5840 | 5.0000 | +3.4160 | both |
| `net_m2_100u` | tt_025C_1v80 | a21oi_2 | `ld0` | none named | 0.5014 | 1.5000 | +0.9986 | 0.6546 | 1.5000 | +0.8454 | both |
| `net_m2_400u` | ff_100C_1v95 | a21oi_2 | `ld0` | none named | 0.5982 | 1.5000 | +0.9018 | 0.8075 | 1.5000 | +0.6925 | both |
| `net_m2_400u` | ss_n40C_1v44 | a21oi_2 | `ld0` | none named | 2.2603 | 5.0000 | +2.7397 | 2.4286 | 5.0000 | +2.5714 | both |
| `net_m2_400u` | tt_025C_1v80 | a21oi_2 | `ld0` | none named | 0.7289 | 1.5000 | +0.7711 | 0.9448 | 1.5000 | +0.5552 | both |
| `net_route_branch` | ff_100C_1v95 | a21oi_2 | `ld0` | none named | 0.8799 | 1.5000 | +0.6201 | 1.1935 | 1.5000 | +0.3065 | both |
| `net_route_branch` | ff_100C_1v95 | a21oi_2 | `ld1` | none named | 0.8799 | 1.5000 | +0.6201 | 1.1935 | 1.5000 | +0.3065 | both |
| `net_route_branch` | ss_n40C_1v44 | a21oi_2 | `ld0` | none named | 3.5771 | 5.0000 | +1.4229 | 3.8408 | 5.0000 | +1.1592 | both |
| `net_route_branch` | ss_n40C_1v44 | a21oi_2 | `ld1` | none named | 3.5771 | 5.0000 | +1.4229 | 3.8408 | 5.0000 | +1.1592 | both |
| `net_route_branch` | tt_025C_1v80 | a21oi_2 | `ld0` | none named | 1.1232 | 1.5000 | +0.3768 | 1.4474 | 1.5000 | +0.0526 | both |
| `net_route_branch` | tt_025C_1v80 | a21oi_2 | `ld1` | none named | 1.1232 | 1.5000 | +0.3768 | 1.4475 | 1.5000 | +0.0525 | both |
| `net_tree2` | ff_100C_1v95 | a21oi_2 | `ld0` | none named | 0.8169 | 1.5000 | +0.6831 | 1.1074 | 1.5000 | +0.3926 | both |
| `net_tree2` | ff_100C_1v95 | a21oi_2 | `ld1` | none named | 0.8169 | 1.5000 | +0.6831 | 1.1074 | 1.5000 | +0.3926 | both |
| `net_tree2` | ss_n40C_1v44 | a21oi_2 | `ld0` | none named | 3.2874 | 5.0000 | +1.7126 | 3.5302 | 5.0000 | +1.4698 | both |
| `net_tree2` | ss_n40C_1v44 | a21oi_2 | `ld1` | none named | 3.2874 | 5.0000 | +1.7126 | 3.5302 | 5.0000 | +1.4698 | both |
| `net_tree2` | tt_025C_1v80 | a21oi_2 | `ld0` | none named | 1.0353 | 1.5000 | +0.4647 | 1.3354 | 1.5000 | +0.1646 | both |
| `net_tree2` | tt_025C_1v80 | a21oi_2 | `ld1` | none named | 1.0353 | 1.5000 | +0.4647 | 1.3353 | 1.5000 | +0.1647 | both |
| `net_tree3` | ff_100C_1v95 | a21oi_2 | `ld0` | none named | 1.4779 | 1.5000 | +0.0221 | 2.0087 | 1.5000 | -0.5087 | hd only |
| `net_tree3` | ff_100C_1v95 | a21oi_2 | `ld1` | none named | 1.4778 | 1.5000 | +0.0222 | 2.0086 | 1.5000 | -0.5086 | hd only |
| `net_tree3` | ff_100C_1v95 | a21oi_2 | `ld2` | none named | 1.4778 | 1.5000 | +0.0222 | 2.0086 | 1.5000 | -0.5086 | hd only |
| `net_tree3` | ss_n40C_1v44 | a21oi_2 | `ld0` | none named | 6.2137 | 5.0000 | -1.2137 | 6.6687 | 5.0000 | -1.6687 | neither |
| `net_tree3` | ss_n40C_1v44 | a21oi_2 | `ld1` | none named | 6.2137 | 5.0000 | -1.2137 | 6.6687 | 5.0000 | -1.6687 | neither |
| `net_tree3` | ss_n40C_1v44 | a21oi_2 | `ld2` | none named | 6.2137 | 5.0000 | -1.2137 | 6.6687 | 5.0000 | -1.6687 | neither |
| `net_tree3` | tt_025C_1v80 | a21oi_2 | `ld0` | none named | 1.9415 | 1.5000 | -0.4415 | 2.4960 | 1.5000 | -0.9960 | neither |
| `net_tree3` | tt_025C_1v80 | a21oi_2 | `ld1` | none named | 1.9415 | 1.5000 | -0.4415 | 2.4959 | 1.5000 | -0.9959 | neither |
| `net_tree3` | tt_025C_1v80 | a21oi_2 | `ld2` | none named | 1.9415 | 1.5000 | -0.4415 | 2.4959 | 1.5000 | -0.9959 | neither |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | a21oi_2 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 0.9881 | 1.5000 | +0.5119 | 1.0057 | 1.5000 | +0.4943 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | a21oi_2 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 0.9881 | 1.5000 | +0.5119 | 1.0056 | 1.5000 | +0.4944 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | a21oi_2 | `d[3]` | none named | 0.9881 | 1.5000 | +0.5119 | 1.3409 | 1.5000 | +0.1591 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | a21oi_2 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 4.0784 | 5.0000 | +0.9216 | 3.2835 | 5.0000 | +1.7165 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | a21oi_2 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 4.0784 | 5.0000 | +0.9216 | 3.2835 | 5.0000 | +1.7165 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | a21oi_2 | `d[3]` | none named | 4.0784 | 5.0000 | +0.9216 | 4.3780 | 5.0000 | +0.6220 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | a21oi_2 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 1.2748 | 1.5000 | +0.2252 | 1.2306 | 1.5000 | +0.2694 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | a21oi_2 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 1.2748 | 1.5000 | +0.2252 | 1.2306 | 1.5000 | +0.2694 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | a21oi_2 | `d[3]` | none named | 1.2748 | 1.5000 | +0.2252 | 1.6409 | 1.5000 | -0.1409 | hd only |
| `net_branch3` | ff_100C_1v95 | ebufn_2 | `ld0` | none named | 1.2137 | 1.5000 | +0.2863 | 1.6751 | 1.5000 | -0.1751 | hd only |
| `net_branch3` | ff_100C_1v95 | ebufn_2 | `ld1` | none named | 1.2137 | 1.5000 | +0.2863 | 1.6751 | 1.5000 | -0.1751 | hd only |
| `net_branch3` | ss_n40C_1v44 | ebufn_2 | `ld0` | none named | 5.0951 | 5.0000 | -0.0951 | 5.5422 | 5.0000 | -0.5422 | neither |
| `net_branch3` | ss_n40C_1v44 | ebufn_2 | `ld1` | none named | 5.0951 | 5.0000 | -0.0951 | 5.5422 | 5.0000 | -0.5422 | neither |
| `net_branch3` | tt_025C_1v80 | ebufn_2 | `ld0` | none named | 1.5989 | 1.5000 | -0.0989 | 2.0669 | 1.5000 | -0.5669 | neither |
| `net_branch3` | tt_025C_1v80 | ebufn_2 | `ld1` | none named | 1.5989 | 1.5000 | -0.0989 | 2.0669 | 1.5000 | -0.5669 | neither |
| `net_ladder10` | ff_100C_1v95 | ebufn_2 | `ld0` | none named | 2.1390 | 1.5000 | -0.6390 | 2.9473 | 1.5000 | -1.4473 | neither |
| `net_ladder10` | ss_n40C_1v44 | ebufn_2 | `ld0` | none named | 9.0581 | 5.0000 | -4.0581 | 9.8469 | 5.0000 | -4.8469 | neither |
| `net_ladder10` | tt_025C_1v80 | ebufn_2 | `ld0` | none named | 2.8269 | 1.5000 | -1.3269 | 3.6509 | 1.5000 | -2.1509 | neither |
| `net_ladder100` | ff_100C_1v95 | ebufn_2 | `ld0` | none named | 1.7069 | 1.5000 | -0.2069 | 2.3552 | 1.5000 | -0.8552 | neither |
| `net_ladder100` | ss_n40C_1v44 | ebufn_2 | `ld0` | none named | 7.1383 | 5.0000 | -2.1383 | 7.7641 | 5.0000 | -2.7641 | neither |
| `net_ladder100` | tt_025C_1v80 | ebufn_2 | `ld0` | none named | 2.2451 | 1.5000 | -0.7451 | 2.9015 | 1.5000 | -1.4015 | neither |
| `net_ladder3` | ff_100C_1v95 | ebufn_2 | `ld0` | none named | 0.4384 | 1.5000 | +1.0616 | 0.6060 | 1.5000 | +0.8940 | both |
| `net_ladder3` | ss_n40C_1v44 | ebufn_2 | `ld0` | none named | 1.8418 | 5.0000 | +3.1582 | 2.0054 | 5.0000 | +2.9946 | both |
| `net_ladder3` | tt_025C_1v80 | ebufn_2 | `ld0` | none named | 0.5773 | 1.5000 | +0.9227 | 0.7478 | 1.5000 | +0.7522 | both |
| `net_m1_100u` | ff_100C_1v95 | ebufn_2 | `ld0` | none named | 0.3659 | 1.5000 | +1.1341 | 0.5060 | 1.5000 | +0.9940 | both |
| `net_m1_100u` | ss_n40C_1v44 | ebufn_2 | `ld0` | none named | 1.5337 | 5.0000 | +3.4663 | 1.6706 | 5.0000 | +3.3294 | both |
| `net_m1_100u` | tt_025C_1v80 | ebufn_2 | `ld0` | none named | 0.4811 | 1.5000 | +1.0189 | 0.6237 | 1.5000 | +0.8763 | both |
| `net_m1_400u` | ff_100C_1v95 | ebufn_2 | `ld0` | none named | 0.5773 | 1.5000 | +0.9227 | 0.7978 | 1.5000 | +0.7022 | both |
| `net_m1_400u` | ss_n40C_1v44 | ebufn_2 | `ld0` | none named | 2.4207 | 5.0000 | +2.5793 | 2.6351 | 5.0000 | +2.3649 | both |
| `net_m1_400u` | tt_025C_1v80 | ebufn_2 | `ld0` | none named | 0.7600 | 1.5000 | +0.7400 | 0.9838 | 1.5000 | +0.5162 | both |
| `net_m2_100u` | ff_100C_1v95 | ebufn_2 | `ld0` | none named | 0.3615 | 1.5000 | +1.1385 | 0.4998 | 1.5000 | +1.0002 | both |
| `net_m2_100u` | ss_n40C_1v44 | ebufn_2 | `ld0` | none named | 1.5144 | 5.0000 | +3.4856 | 1.6496 | 5.0000 | +3.3504 | both |
| `net_m2_100u` | tt_025C_1v80 | ebufn_2 | `ld0` | none named | 0.4751 | 1.5000 | +1.0249 | 0.6160 | 1.5000 | +0.8840 | both |
| `net_m2_400u` | ff_100C_1v95 | ebufn_2 | `ld0` | none named | 0.5563 | 1.5000 | +0.9437 | 0.7689 | 1.5000 | +0.7311 | both |
| `net_m2_400u` | ss_n40C_1v44 | ebufn_2 | `ld0` | none named | 2.3305 | 5.0000 | +2.6695 | 2.5371 | 5.0000 | +2.4629 | both |
| `net_m2_400u` | tt_025C_1v80 | ebufn_2 | `ld0` | none named | 0.7321 | 1.5000 | +0.7679 | 0.9478 | 1.5000 | +0.5522 | both |
| `net_route_branch` | ff_100C_1v95 | ebufn_2 | `ld0` | none named | 0.8741 | 1.5000 | +0.6259 | 1.2064 | 1.5000 | +0.2936 | both |
| `net_route_branch` | ff_100C_1v95 | ebufn_2 | `ld1` | none named | 0.8742 | 1.5000 | +0.6258 | 1.2064 | 1.5000 | +0.2936 | both |
| `net_route_branch` | ss_n40C_1v44 | ebufn_2 | `ld0` | none named | 3.6969 | 5.0000 | +1.3031 | 4.0213 | 5.0000 | +0.9787 | both |
| `net_route_branch` | ss_n40C_1v44 | ebufn_2 | `ld1` | none named | 3.6969 | 5.0000 | +1.3031 | 4.0213 | 5.0000 | +0.9787 | both |
| `net_route_branch` | tt_025C_1v80 | ebufn_2 | `ld0` | none named | 1.1549 | 1.5000 | +0.3451 | 1.4932 | 1.5000 | +0.0068 | both |
| `net_route_branch` | tt_025C_1v80 | ebufn_2 | `ld1` | none named | 1.1549 | 1.5000 | +0.3451 | 1.4932 | 1.5000 | +0.0068 | both |
| `net_tree2` | ff_100C_1v95 | ebufn_2 | `ld0` | none named | 0.8045 | 1.5000 | +0.6955 | 1.1106 | 1.5000 | +0.3894 | both |
| `net_tree2` | ff_100C_1v95 | ebufn_2 | `ld1` | none named | 0.8045 | 1.5000 | +0.6955 | 1.1106 | 1.5000 | +0.3894 | both |
| `net_tree2` | ss_n40C_1v44 | ebufn_2 | `ld0` | none named | 3.3963 | 5.0000 | +1.6037 | 3.6948 | 5.0000 | +1.3052 | both |
| `net_tree2` | ss_n40C_1v44 | ebufn_2 | `ld1` | none named | 3.3963 | 5.0000 | +1.6037 | 3.6948 | 5.0000 | +1.3052 | both |
| `net_tree2` | tt_025C_1v80 | ebufn_2 | `ld0` | none named | 1.0621 | 1.5000 | +0.4379 | 1.3736 | 1.5000 | +0.1264 | both |
| `net_tree2` | tt_025C_1v80 | ebufn_2 | `ld1` | none named | 1.0621 | 1.5000 | +0.4379 | 1.3736 | 1.5000 | +0.1264 | both |
| `net_tree3` | ff_100C_1v95 | ebufn_2 | `ld0` | none named | 1.5131 | 1.5000 | -0.0131 | 2.0852 | 1.5000 | -0.5852 | neither |
| `net_tree3` | ff_100C_1v95 | ebufn_2 | `ld1` | none named | 1.5131 | 1.5000 | -0.0131 | 2.0852 | 1.5000 | -0.5852 | neither |
| `net_tree3` | ff_100C_1v95 | ebufn_2 | `ld2` | none named | 1.5131 | 1.5000 | -0.0131 | 2.0852 | 1.5000 | -0.5852 | neither |
| `net_tree3` | ss_n40C_1v44 | ebufn_2 | `ld0` | none named | 6.4328 | 5.0000 | -1.4328 | 6.9933 | 5.0000 | -1.9933 | neither |
| `net_tree3` | ss_n40C_1v44 | ebufn_2 | `ld1` | none named | 6.4328 | 5.0000 | -1.4328 | 6.9933 | 5.0000 | -1.9933 | neither |
| `net_tree3` | ss_n40C_1v44 | ebufn_2 | `ld2` | none named | 6.4328 | 5.0000 | -1.4328 | 6.9933 | 5.0000 | -1.9933 | neither |
| `net_tree3` | tt_025C_1v80 | ebufn_2 | `ld0` | none named | 2.0028 | 1.5000 | -0.5028 | 2.5870 | 1.5000 | -1.0870 | neither |
| `net_tree3` | tt_025C_1v80 | ebufn_2 | `ld1` | none named | 2.0028 | 1.5000 | -0.5028 | 2.5870 | 1.5000 | -1.0870 | neither |
| `net_tree3` | tt_025C_1v80 | ebufn_2 | `ld2` | none named | 2.0028 | 1.5000 | -0.5028 | 2.5870 | 1.5000 | -1.0870 | neither |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | ebufn_2 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 0.9926 | 1.5000 | +0.5074 | 1.0267 | 1.5000 | +0.4733 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | ebufn_2 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 0.9925 | 1.5000 | +0.5075 | 1.0267 | 1.5000 | +0.4733 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | ebufn_2 | `d[3]` | none named | 0.9926 | 1.5000 | +0.5074 | 1.3690 | 1.5000 | +0.1310 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | ebufn_2 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 4.2171 | 5.0000 | +0.7829 | 3.4394 | 5.0000 | +1.5606 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | ebufn_2 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 4.2171 | 5.0000 | +0.7829 | 3.4394 | 5.0000 | +1.5606 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | ebufn_2 | `d[3]` | none named | 4.2171 | 5.0000 | +0.7829 | 4.5859 | 5.0000 | +0.4141 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | ebufn_2 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 1.3136 | 1.5000 | +0.1864 | 1.2733 | 1.5000 | +0.2267 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | ebufn_2 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 1.3136 | 1.5000 | +0.1864 | 1.2733 | 1.5000 | +0.2267 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | ebufn_2 | `d[3]` | none named | 1.3136 | 1.5000 | +0.1864 | 1.6978 | 1.5000 | -0.1978 | hd only |
| `net_branch3` | ff_100C_1v95 | buf_4 | `ld0` | none named | 0.3633 | 1.5000 | +1.1367 | 0.4419 | 1.5000 | +1.0581 | both |
| `net_branch3` | ff_100C_1v95 | buf_4 | `ld1` | none named | 0.3633 | 1.5000 | +1.1367 | 0.4419 | 1.5000 | +1.0581 | both |
| `net_branch3` | ss_n40C_1v44 | buf_4 | `ld0` | none named | 1.1328 | 5.0000 | +3.8672 | 1.2377 | 5.0000 | +3.7623 | both |
| `net_branch3` | ss_n40C_1v44 | buf_4 | `ld1` | none named | 1.1328 | 5.0000 | +3.8672 | 1.2377 | 5.0000 | +3.7623 | both |
| `net_branch3` | tt_025C_1v80 | buf_4 | `ld0` | none named | 0.4180 | 1.5000 | +1.0820 | 0.5223 | 1.5000 | +0.9777 | both |
| `net_branch3` | tt_025C_1v80 | buf_4 | `ld1` | none named | 0.4180 | 1.5000 | +1.0820 | 0.5223 | 1.5000 | +0.9777 | both |
| `net_ladder10` | ff_100C_1v95 | buf_4 | `ld0` | none named | 0.6254 | 1.5000 | +0.8746 | 0.7517 | 1.5000 | +0.7483 | both |
| `net_ladder10` | ss_n40C_1v44 | buf_4 | `ld0` | none named | 1.9968 | 5.0000 | +3.0032 | 2.1780 | 5.0000 | +2.8220 | both |
| `net_ladder10` | tt_025C_1v80 | buf_4 | `ld0` | none named | 0.7233 | 1.5000 | +0.7767 | 0.9000 | 1.5000 | +0.6000 | both |
| `net_ladder100` | ff_100C_1v95 | buf_4 | `ld0` | none named | 0.5171 | 1.5000 | +0.9829 | 0.6353 | 1.5000 | +0.8647 | both |
| `net_ladder100` | ss_n40C_1v44 | buf_4 | `ld0` | none named | 1.5873 | 5.0000 | +3.4127 | 1.7356 | 5.0000 | +3.2644 | both |
| `net_ladder100` | tt_025C_1v80 | buf_4 | `ld0` | none named | 0.5948 | 1.5000 | +0.9052 | 0.7446 | 1.5000 | +0.7554 | both |
| `net_ladder3` | ff_100C_1v95 | buf_4 | `ld0` | none named | 0.1379 | 1.5000 | +1.3621 | 0.1658 | 1.5000 | +1.3342 | both |
| `net_ladder3` | ss_n40C_1v44 | buf_4 | `ld0` | none named | 0.4153 | 5.0000 | +4.5847 | 0.4538 | 5.0000 | +4.5462 | both |
| `net_ladder3` | tt_025C_1v80 | buf_4 | `ld0` | none named | 0.1519 | 1.5000 | +1.3481 | 0.1913 | 1.5000 | +1.3087 | both |
| `net_m1_100u` | ff_100C_1v95 | buf_4 | `ld0` | none named | 0.1192 | 1.5000 | +1.3808 | 0.1433 | 1.5000 | +1.3567 | both |
| `net_m1_100u` | ss_n40C_1v44 | buf_4 | `ld0` | none named | 0.3480 | 5.0000 | +4.6520 | 0.3805 | 5.0000 | +4.6195 | both |
| `net_m1_100u` | tt_025C_1v80 | buf_4 | `ld0` | none named | 0.1288 | 1.5000 | +1.3712 | 0.1628 | 1.5000 | +1.3372 | both |
| `net_m1_400u` | ff_100C_1v95 | buf_4 | `ld0` | none named | 0.1772 | 1.5000 | +1.3228 | 0.2144 | 1.5000 | +1.2856 | both |
| `net_m1_400u` | ss_n40C_1v44 | buf_4 | `ld0` | none named | 0.5434 | 5.0000 | +4.4566 | 0.5938 | 5.0000 | +4.4062 | both |
| `net_m1_400u` | tt_025C_1v80 | buf_4 | `ld0` | none named | 0.1993 | 1.5000 | +1.3007 | 0.2502 | 1.5000 | +1.2498 | both |
| `net_m2_100u` | ff_100C_1v95 | buf_4 | `ld0` | none named | 0.1181 | 1.5000 | +1.3819 | 0.1421 | 1.5000 | +1.3579 | both |
| `net_m2_100u` | ss_n40C_1v44 | buf_4 | `ld0` | none named | 0.3438 | 5.0000 | +4.6562 | 0.3759 | 5.0000 | +4.6241 | both |
| `net_m2_100u` | tt_025C_1v80 | buf_4 | `ld0` | none named | 0.1274 | 1.5000 | +1.3726 | 0.1612 | 1.5000 | +1.3388 | both |
| `net_m2_400u` | ff_100C_1v95 | buf_4 | `ld0` | none named | 0.1716 | 1.5000 | +1.3284 | 0.2079 | 1.5000 | +1.2921 | both |
| `net_m2_400u` | ss_n40C_1v44 | buf_4 | `ld0` | none named | 0.5238 | 5.0000 | +4.4762 | 0.5725 | 5.0000 | +4.4275 | both |
| `net_m2_400u` | tt_025C_1v80 | buf_4 | `ld0` | none named | 0.1926 | 1.5000 | +1.3074 | 0.2420 | 1.5000 | +1.2580 | both |
| `net_route_branch` | ff_100C_1v95 | buf_4 | `ld0` | none named | 0.2578 | 1.5000 | +1.2422 | 0.3087 | 1.5000 | +1.1913 | both |
| `net_route_branch` | ff_100C_1v95 | buf_4 | `ld1` | none named | 0.2580 | 1.5000 | +1.2420 | 0.3089 | 1.5000 | +1.1911 | both |
| `net_route_branch` | ss_n40C_1v44 | buf_4 | `ld0` | none named | 0.8209 | 5.0000 | +4.1791 | 0.8957 | 5.0000 | +4.1043 | both |
| `net_route_branch` | ss_n40C_1v44 | buf_4 | `ld1` | none named | 0.8209 | 5.0000 | +4.1791 | 0.8958 | 5.0000 | +4.1042 | both |
| `net_route_branch` | tt_025C_1v80 | buf_4 | `ld0` | none named | 0.2956 | 1.5000 | +1.2044 | 0.3686 | 1.5000 | +1.1314 | both |
| `net_route_branch` | tt_025C_1v80 | buf_4 | `ld1` | none named | 0.2957 | 1.5000 | +1.2043 | 0.3688 | 1.5000 | +1.1312 | both |
| `net_tree2` | ff_100C_1v95 | buf_4 | `ld0` | none named | 0.2389 | 1.5000 | +1.2611 | 0.2868 | 1.5000 | +1.2132 | both |
| `net_tree2` | ff_100C_1v95 | buf_4 | `ld1` | none named | 0.2389 | 1.5000 | +1.2611 | 0.2867 | 1.5000 | +1.2133 | both |
| `net_tree2` | ss_n40C_1v44 | buf_4 | `ld0` | none named | 0.7557 | 5.0000 | +4.2443 | 0.8249 | 5.0000 | +4.1751 | both |
| `net_tree2` | ss_n40C_1v44 | buf_4 | `ld1` | none named | 0.7557 | 5.0000 | +4.2443 | 0.8249 | 5.0000 | +4.1751 | both |
| `net_tree2` | tt_025C_1v80 | buf_4 | `ld0` | none named | 0.2732 | 1.5000 | +1.2268 | 0.3410 | 1.5000 | +1.1590 | both |
| `net_tree2` | tt_025C_1v80 | buf_4 | `ld1` | none named | 0.2732 | 1.5000 | +1.2268 | 0.3410 | 1.5000 | +1.1590 | both |
| `net_tree3` | ff_100C_1v95 | buf_4 | `ld0` | none named | 0.4381 | 1.5000 | +1.0619 | 0.5215 | 1.5000 | +0.9785 | both |
| `net_tree3` | ff_100C_1v95 | buf_4 | `ld1` | none named | 0.4380 | 1.5000 | +1.0620 | 0.5213 | 1.5000 | +0.9787 | both |
| `net_tree3` | ff_100C_1v95 | buf_4 | `ld2` | none named | 0.4380 | 1.5000 | +1.0620 | 0.5213 | 1.5000 | +0.9787 | both |
| `net_tree3` | ss_n40C_1v44 | buf_4 | `ld0` | none named | 1.4173 | 5.0000 | +3.5827 | 1.5451 | 5.0000 | +3.4549 | both |
| `net_tree3` | ss_n40C_1v44 | buf_4 | `ld1` | none named | 1.4173 | 5.0000 | +3.5827 | 1.5450 | 5.0000 | +3.4550 | both |
| `net_tree3` | ss_n40C_1v44 | buf_4 | `ld2` | none named | 1.4173 | 5.0000 | +3.5827 | 1.5450 | 5.0000 | +3.4550 | both |
| `net_tree3` | tt_025C_1v80 | buf_4 | `ld0` | none named | 0.5066 | 1.5000 | +0.9934 | 0.6294 | 1.5000 | +0.8706 | both |
| `net_tree3` | tt_025C_1v80 | buf_4 | `ld1` | none named | 0.5065 | 1.5000 | +0.9935 | 0.6293 | 1.5000 | +0.8707 | both |
| `net_tree3` | tt_025C_1v80 | buf_4 | `ld2` | none named | 0.5065 | 1.5000 | +0.9935 | 0.6293 | 1.5000 | +0.8707 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | buf_4 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 0.2888 | 1.5000 | +1.2112 | 0.2574 | 1.5000 | +1.2426 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | buf_4 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 0.2887 | 1.5000 | +1.2113 | 0.2573 | 1.5000 | +1.2427 | both |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | buf_4 | `d[3]` | none named | 0.2889 | 1.5000 | +1.2111 | 0.3434 | 1.5000 | +1.1566 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | buf_4 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 0.9325 | 5.0000 | +4.0675 | 0.7626 | 5.0000 | +4.2374 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | buf_4 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 0.9325 | 5.0000 | +4.0675 | 0.7626 | 5.0000 | +4.2374 | both |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | buf_4 | `d[3]` | none named | 0.9325 | 5.0000 | +4.0675 | 1.0168 | 5.0000 | +3.9832 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | buf_4 | `u_sram/u_buf/_7_:A` | sky130_fd_sc_hd__inv_1 A | 0.3324 | 1.5000 | +1.1676 | 0.3101 | 1.5000 | +1.1899 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | buf_4 | `u_sram/col[2]/u_inv:A` | sky130_fd_sc_hd__inv_1 A | 0.3323 | 1.5000 | +1.1677 | 0.3100 | 1.5000 | +1.1900 | both |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | buf_4 | `d[3]` | none named | 0.3325 | 1.5000 | +1.1675 | 0.4135 | 1.5000 | +1.0865 | both |

## Where Elmore is optimistic

The Elmore delay of a load pin is the first moment of the net's voltage transfer from the driver's output pin, with the point's load at every load pin. It is optimistic where the wire delay that ngspice measures on the full net, from the driver's output pin to the load pin, exceeds it by more than max(2 ps, 5% of the wire delay). That happened at 44 of 16416 points (every twin, edge and grid point). The table gives, for each net and corner, the point whose wire delay lies furthest above Elmore, or closest below it.

| Net | Corner | Points | Optimistic | Wire delay (ps) | Elmore (ps) | Wire less Elmore (ps) | At |
|---|---|---|---|---|---|---|---|
| `net_branch3` | ff_100C_1v95 | 576 | 6 | 54.24 | 49.82 | +4.42 | clkbuf_8 hdll ld0 rise, 20 ps, 33 fF |
| `net_branch3` | ss_n40C_1v44 | 576 | 0 | 50.42 | 49.82 | +0.60 | clkbuf_8 hdll ld0 fall, 20 ps, 33 fF |
| `net_branch3` | tt_025C_1v80 | 576 | 0 | 52.32 | 49.82 | +2.50 | clkbuf_8 hdll ld0 rise, 80 ps, 33 fF |
| `net_ladder10` | ff_100C_1v95 | 288 | 10 | 81.05 | 76.02 | +5.03 | clkbuf_8 hdll ld0 rise, 80 ps, 33 fF |
| `net_ladder10` | ss_n40C_1v44 | 288 | 0 | 77.05 | 76.02 | +1.03 | clkbuf_8 hd ld0 fall, 60 ps, 33 fF |
| `net_ladder10` | tt_025C_1v80 | 288 | 0 | 78.70 | 76.02 | +2.68 | clkbuf_8 hdll ld0 rise, 80 ps, 33 fF |
| `net_ladder100` | ff_100C_1v95 | 288 | 20 | 117.55 | 107.11 | +10.43 | clkbuf_8 hdll ld0 rise, 20 ps, 33 fF |
| `net_ladder100` | ss_n40C_1v44 | 288 | 0 | 109.12 | 107.11 | +2.00 | clkbuf_8 hdll ld0 fall, 20 ps, 33 fF |
| `net_ladder100` | tt_025C_1v80 | 288 | 8 | 113.89 | 107.11 | +6.78 | clkbuf_8 hdll ld0 rise, 20 ps, 33 fF |
| `net_ladder3` | ff_100C_1v95 | 288 | 0 | 6.30 | 6.19 | +0.11 | clkbuf_8 hdll ld0 rise, 20 ps, 33 fF |
| `net_ladder3` | ss_n40C_1v44 | 288 | 0 | 6.21 | 6.19 | +0.02 | clkbuf_8 hd ld0 rise, 15 ps, 33 fF |
| `net_ladder3` | tt_025C_1v80 | 288 | 0 | 6.26 | 6.19 | +0.08 | clkbuf_8 hd ld0 rise, 15 ps, 33 fF |
| `net_m1_100u` | ff_100C_1v95 | 288 | 0 | 3.41 | 3.38 | +0.04 | clkbuf_8 hdll ld0 rise, 20 ps, 33 fF |
| `net_m1_100u` | ss_n40C_1v44 | 288 | 0 | 3.39 | 3.38 | +0.01 | clkbuf_8 hd ld0 rise, 15 ps, 33 fF |
| `net_m1_100u` | tt_025C_1v80 | 288 | 0 | 3.40 | 3.38 | +0.03 | clkbuf_8 hd ld0 rise, 15 ps, 33 fF |
| `net_m1_400u` | ff_100C_1v95 | 288 | 0 | 18.80 | 18.06 | +0.74 | clkbuf_8 hdll ld0 rise, 20 ps, 33 fF |
| `net_m1_400u` | ss_n40C_1v44 | 288 | 0 | 18.20 | 18.06 | +0.14 | clkbuf_8 hd ld0 rise, 15 ps, 33 fF |
| `net_m1_400u` | tt_025C_1v80 | 288 | 0 | 18.55 | 18.06 | +0.49 | clkbuf_8 hd ld0 rise, 60 ps, 33 fF |
| `net_m2_100u` | ff_100C_1v95 | 288 | 0 | 3.39 | 3.35 | +0.04 | buf_4 hdll ld0 rise, 80 ps, 33 fF |
| `net_m2_100u` | ss_n40C_1v44 | 288 | 0 | 3.36 | 3.35 | +0.01 | clkbuf_8 hd ld0 rise, 15 ps, 33 fF |
| `net_m2_100u` | tt_025C_1v80 | 288 | 0 | 3.38 | 3.35 | +0.02 | clkbuf_8 hd ld0 rise, 15 ps, 33 fF |
| `net_m2_400u` | ff_100C_1v95 | 288 | 0 | 18.30 | 17.59 | +0.71 | clkbuf_8 hdll ld0 rise, 20 ps, 33 fF |
| `net_m2_400u` | ss_n40C_1v44 | 288 | 0 | 17.73 | 17.59 | +0.14 | clkbuf_8 hd ld0 rise, 15 ps, 33 fF |
| `net_m2_400u` | tt_025C_1v80 | 288 | 0 | 18.07 | 17.59 | +0.48 | clkbuf_8 hd ld0 rise, 15 ps, 33 fF |
| `net_route_branch` | ff_100C_1v95 | 576 | 0 | 21.92 | 21.01 | +0.91 | clkbuf_8 hdll ld1 rise, 20 ps, 33 fF |
| `net_route_branch` | ss_n40C_1v44 | 576 | 0 | 21.14 | 21.01 | +0.13 | clkbuf_8 hd ld1 rise, 15 ps, 33 fF |
| `net_route_branch` | tt_025C_1v80 | 576 | 0 | 21.52 | 21.01 | +0.50 | clkbuf_8 hd ld1 rise, 60 ps, 33 fF |
| `net_tree2` | ff_100C_1v95 | 576 | 0 | 20.58 | 19.68 | +0.90 | clkbuf_8 hdll ld0 rise, 20 ps, 33 fF |
| `net_tree2` | ss_n40C_1v44 | 576 | 0 | 19.81 | 19.68 | +0.13 | clkbuf_8 hd ld0 rise, 15 ps, 33 fF |
| `net_tree2` | tt_025C_1v80 | 576 | 0 | 20.19 | 19.68 | +0.51 | clkbuf_8 hd ld0 rise, 60 ps, 33 fF |
| `net_tree3` | ff_100C_1v95 | 864 | 0 | 33.49 | 32.18 | +1.31 | clkbuf_8 hdll ld0 rise, 20 ps, 33 fF |
| `net_tree3` | ss_n40C_1v44 | 864 | 0 | 32.42 | 32.18 | +0.24 | clkbuf_8 hdll ld0 fall, 20 ps, 33 fF |
| `net_tree3` | tt_025C_1v80 | 864 | 0 | 32.86 | 32.18 | +0.68 | clkbuf_8 hdll ld0 rise, 80 ps, 33 fF |
| `u_sram/col[2]/sense_in` | ff_100C_1v95 | 864 | 0 | 18.10 | 17.55 | +0.55 | clkbuf_8 hdll d[3] rise, 20 ps, 33 fF |
| `u_sram/col[2]/sense_in` | ss_n40C_1v44 | 864 | 0 | 17.62 | 17.55 | +0.08 | clkbuf_8 hdll d[3] fall, 20 ps, 33 fF |
| `u_sram/col[2]/sense_in` | tt_025C_1v80 | 864 | 0 | 17.84 | 17.55 | +0.29 | clkbuf_8 hd d[3] rise, 15 ps, 33 fF |

Every point where Elmore is optimistic:

| Net | Corner | Twin | Load pin | Edge | Input (ps) | Load (fF) | Wire delay (ps) | Elmore (ps) | Short by |
|---|---|---|---|---|---|---|---|---|---|
| `net_branch3` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 20 | 33 | 54.24 | 49.82 | 4.42 ps (8.2%) |
| `net_branch3` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 80 | 33 | 54.24 | 49.82 | 4.42 ps (8.2%) |
| `net_branch3` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 333 | 33 | 53.77 | 49.82 | 3.95 ps (7.3%) |
| `net_branch3` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld1` | rise | 20 | 33 | 54.02 | 49.61 | 4.41 ps (8.2%) |
| `net_branch3` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld1` | rise | 80 | 33 | 54.02 | 49.61 | 4.41 ps (8.2%) |
| `net_branch3` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld1` | rise | 333 | 33 | 53.55 | 49.61 | 3.94 ps (7.4%) |
| `net_ladder10` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 20 | 1 | 63.99 | 60.52 | 3.47 ps (5.4%) |
| `net_ladder10` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 20 | 7 | 67.17 | 63.43 | 3.74 ps (5.6%) |
| `net_ladder10` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 20 | 33 | 81.05 | 76.02 | 5.03 ps (6.2%) |
| `net_ladder10` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 80 | 1 | 63.99 | 60.52 | 3.47 ps (5.4%) |
| `net_ladder10` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 80 | 7 | 67.17 | 63.43 | 3.74 ps (5.6%) |
| `net_ladder10` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 80 | 33 | 81.05 | 76.02 | 5.03 ps (6.2%) |
| `net_ladder10` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 333 | 1 | 63.92 | 60.52 | 3.40 ps (5.3%) |
| `net_ladder10` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 333 | 7 | 67.10 | 63.43 | 3.67 ps (5.5%) |
| `net_ladder10` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 333 | 33 | 80.98 | 76.02 | 4.96 ps (6.1%) |
| `net_ladder10` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 1200 | 33 | 80.36 | 76.02 | 4.34 ps (5.4%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_8 | `ld0` | rise | 15 | 33 | 113.53 | 107.11 | 6.41 ps (5.6%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_8 | `ld0` | rise | 60 | 33 | 113.52 | 107.11 | 6.41 ps (5.6%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_8 | `ld0` | rise | 250 | 33 | 112.93 | 107.11 | 5.82 ps (5.2%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 20 | 1 | 84.90 | 78.22 | 6.67 ps (7.9%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 20 | 7 | 90.98 | 83.64 | 7.34 ps (8.1%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 20 | 33 | 117.55 | 107.11 | 10.43 ps (8.9%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 80 | 1 | 84.89 | 78.22 | 6.66 ps (7.9%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 80 | 7 | 90.98 | 83.64 | 7.34 ps (8.1%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 80 | 33 | 117.54 | 107.11 | 10.42 ps (8.9%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 333 | 1 | 84.15 | 78.22 | 5.93 ps (7.0%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 333 | 7 | 90.18 | 83.64 | 6.54 ps (7.2%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 333 | 33 | 116.47 | 107.11 | 9.35 ps (8.0%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__mux2_4 | `ld0` | rise | 20 | 33 | 113.22 | 107.11 | 6.10 ps (5.4%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__mux2_4 | `ld0` | rise | 80 | 33 | 113.22 | 107.11 | 6.10 ps (5.4%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__mux2_4 | `ld0` | rise | 333 | 33 | 113.21 | 107.11 | 6.10 ps (5.4%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__mux2_4 | `ld0` | rise | 1200 | 33 | 112.97 | 107.11 | 5.85 ps (5.2%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__buf_4 | `ld0` | rise | 20 | 33 | 113.36 | 107.11 | 6.25 ps (5.5%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__buf_4 | `ld0` | rise | 80 | 33 | 113.36 | 107.11 | 6.24 ps (5.5%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__buf_4 | `ld0` | rise | 333 | 33 | 113.36 | 107.11 | 6.24 ps (5.5%) |
| `net_ladder100` | ff_100C_1v95 | sky130_fd_sc_hdll__buf_4 | `ld0` | rise | 1200 | 33 | 113.18 | 107.11 | 6.07 ps (5.4%) |
| `net_ladder100` | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_8 | `ld0` | rise | 15 | 33 | 113.56 | 107.11 | 6.44 ps (5.7%) |
| `net_ladder100` | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_8 | `ld0` | rise | 60 | 33 | 113.55 | 107.11 | 6.44 ps (5.7%) |
| `net_ladder100` | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_8 | `ld0` | rise | 250 | 33 | 113.46 | 107.11 | 6.35 ps (5.6%) |
| `net_ladder100` | tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 20 | 7 | 88.14 | 83.64 | 4.50 ps (5.1%) |
| `net_ladder100` | tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 20 | 33 | 113.89 | 107.11 | 6.78 ps (6.0%) |
| `net_ladder100` | tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 80 | 7 | 88.14 | 83.64 | 4.50 ps (5.1%) |
| `net_ladder100` | tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 80 | 33 | 113.89 | 107.11 | 6.78 ps (6.0%) |
| `net_ladder100` | tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_8 | `ld0` | rise | 333 | 33 | 113.75 | 107.11 | 6.64 ps (5.8%) |

## Kit tables against ngspice

Each cell of the pairs was driven into a lumped load at its own tables' index points (every index point of both axes), with an input ramp whose 20 to 80% time is the table's transition times the library's derate. A table value disagrees with ngspice where |ngspice - table| / |table| exceeds 10%. 137 of the 144 cell, corner, edge and figure groups hold such a point, and those are listed, with the largest disagreement (sign kept, positive where ngspice is slower), the table and ngspice figures there, and the signed median over the group. Note that a delay near zero, which the tables hold for a slow input into a light load, gives a large share from a few picoseconds. These are the kit's own figures: they are reported and never gated.

| Cell | Corner | Edge | Figure | Over 10% | Largest | At index (transition, load) | Table (ps) | ngspice (ps) | Median |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | ff_100C_1v95 | rise | delay | 44 of 49 | +66.5% | (2, 7): 23.1 ps, 249.03 fF | 978.36 | 1628.69 | +30.7% |
| sky130_fd_sc_hd__inv_1 | ff_100C_1v95 | rise | transition | 35 of 49 | +58.4% | (5, 7): 282.3 ps, 249.03 fF | 1423.06 | 2254.66 | +26.6% |
| sky130_fd_sc_hd__inv_1 | ff_100C_1v95 | fall | delay | 17 of 49 | -460.6% | (7, 3): 1500.0 ps, 3.96 fF | 4.65 | -16.77 | -3.5% |
| sky130_fd_sc_hd__inv_1 | ff_100C_1v95 | fall | transition | 17 of 49 | -32.8% | (1, 1): 10.0 ps, 0.50 fF | 6.53 | 4.38 | -6.0% |
| sky130_fd_sc_hdll__inv_1 | ff_100C_1v95 | rise | delay | 35 of 49 | +19.8% | (2, 7): 23.1 ps, 165.49 fF | 742.50 | 889.43 | +10.5% |
| sky130_fd_sc_hdll__inv_1 | ff_100C_1v95 | rise | transition | 32 of 49 | -27.1% | (1, 1): 10.0 ps, 0.50 fF | 17.11 | 12.48 | +7.1% |
| sky130_fd_sc_hdll__inv_1 | ff_100C_1v95 | fall | delay | 22 of 49 | +304.2% | (7, 3): 1500.0 ps, 3.46 fF | -9.01 | 18.41 | +5.1% |
| sky130_fd_sc_hdll__inv_1 | ff_100C_1v95 | fall | transition | 18 of 49 | -41.2% | (1, 1): 10.0 ps, 0.50 fF | 9.41 | 5.53 | -5.0% |
| sky130_fd_sc_hd__clkbuf_8 | ff_100C_1v95 | rise | delay | 28 of 49 | -22.6% | (1, 1): 10.0 ps, 0.50 fF | 64.88 | 50.24 | -12.5% |
| sky130_fd_sc_hd__clkbuf_8 | ff_100C_1v95 | rise | transition | 26 of 49 | -30.0% | (2, 1): 23.1 ps, 0.50 fF | 17.72 | 12.41 | -12.1% |
| sky130_fd_sc_hd__clkbuf_8 | ff_100C_1v95 | fall | delay | 5 of 49 | -11.7% | (2, 7): 23.1 ps, 1270.76 fF | 854.39 | 754.60 | -0.2% |
| sky130_fd_sc_hd__clkbuf_8 | ff_100C_1v95 | fall | transition | 46 of 49 | -16.1% | (4, 1): 122.5 ps, 0.50 fF | 17.67 | 14.83 | -13.8% |
| sky130_fd_sc_hdll__clkbuf_8 | ff_100C_1v95 | rise | delay | 34 of 49 | -24.3% | (1, 7): 10.0 ps, 837.72 fF | 825.01 | 624.66 | -14.4% |
| sky130_fd_sc_hdll__clkbuf_8 | ff_100C_1v95 | rise | transition | 49 of 49 | -36.2% | (3, 1): 53.1 ps, 0.50 fF | 26.53 | 16.92 | -26.7% |
| sky130_fd_sc_hdll__clkbuf_8 | ff_100C_1v95 | fall | delay | 9 of 49 | -13.2% | (1, 1): 10.0 ps, 0.50 fF | 78.28 | 67.98 | -7.2% |
| sky130_fd_sc_hdll__clkbuf_8 | ff_100C_1v95 | fall | transition | 49 of 49 | -34.7% | (4, 1): 122.5 ps, 0.50 fF | 25.84 | 16.87 | -19.1% |
| sky130_fd_sc_hd__mux2_4 | ff_100C_1v95 | rise | delay | 33 of 49 | +86.6% | (7, 1): 1500.0 ps, 0.50 fF | 97.52 | 181.95 | +15.5% |
| sky130_fd_sc_hd__mux2_4 | ff_100C_1v95 | rise | transition | 25 of 49 | -15.1% | (4, 1): 122.5 ps, 0.50 fF | 20.54 | 17.43 | +2.4% |
| sky130_fd_sc_hd__mux2_4 | ff_100C_1v95 | fall | delay | 4 of 49 | -12.5% | (7, 1): 1500.0 ps, 0.50 fF | 499.95 | 437.54 | -3.0% |
| sky130_fd_sc_hd__mux2_4 | ff_100C_1v95 | fall | transition | 39 of 49 | -18.2% | (4, 1): 122.5 ps, 0.50 fF | 36.66 | 29.98 | -12.4% |
| sky130_fd_sc_hdll__mux2_4 | ff_100C_1v95 | rise | delay | 13 of 49 | +67.5% | (7, 1): 1500.0 ps, 0.50 fF | 132.69 | 222.21 | +0.9% |
| sky130_fd_sc_hdll__mux2_4 | ff_100C_1v95 | rise | transition | 45 of 49 | -20.2% | (2, 1): 23.1 ps, 0.50 fF | 29.36 | 23.42 | -12.7% |
| sky130_fd_sc_hdll__mux2_4 | ff_100C_1v95 | fall | transition | 35 of 49 | -28.3% | (1, 1): 10.0 ps, 0.50 fF | 54.78 | 39.29 | -15.2% |
| sky130_fd_sc_hd__a21oi_2 | ff_100C_1v95 | rise | delay | 23 of 49 | -34.0% | (7, 1): 1500.0 ps, 0.50 fF | 268.20 | 177.14 | -6.3% |
| sky130_fd_sc_hd__a21oi_2 | ff_100C_1v95 | rise | transition | 10 of 49 | -28.6% | (1, 1): 10.0 ps, 0.50 fF | 32.29 | 23.04 | -2.6% |
| sky130_fd_sc_hd__a21oi_2 | ff_100C_1v95 | fall | delay | 38 of 49 | +1141.0% | (6, 1): 650.7 ps, 0.50 fF | -2.95 | 30.69 | +18.2% |
| sky130_fd_sc_hd__a21oi_2 | ff_100C_1v95 | fall | transition | 28 of 49 | -19.4% | (1, 1): 10.0 ps, 0.50 fF | 19.61 | 15.80 | -1.4% |
| sky130_fd_sc_hdll__a21oi_2 | ff_100C_1v95 | rise | delay | 45 of 49 | -41.2% | (7, 1): 1500.0 ps, 0.50 fF | 252.77 | 148.60 | -19.8% |
| sky130_fd_sc_hdll__a21oi_2 | ff_100C_1v95 | rise | transition | 36 of 49 | -34.6% | (1, 1): 10.0 ps, 0.50 fF | 52.41 | 34.26 | -11.7% |
| sky130_fd_sc_hdll__a21oi_2 | ff_100C_1v95 | fall | delay | 49 of 49 | +1470.0% | (7, 4): 1500.0 ps, 7.75 fF | -8.00 | 109.60 | +24.8% |
| sky130_fd_sc_hdll__a21oi_2 | ff_100C_1v95 | fall | transition | 27 of 49 | +24.4% | (2, 7): 23.1 ps, 120.17 fF | 448.48 | 558.14 | -1.2% |
| sky130_fd_sc_hd__ebufn_2 | ff_100C_1v95 | rise | delay | 9 of 49 | -37.2% | (7, 1): 1500.0 ps, 3.31 fF | 124.14 | 77.91 | +2.5% |
| sky130_fd_sc_hd__ebufn_2 | ff_100C_1v95 | rise | transition | 27 of 49 | +42.6% | (3, 1): 53.1 ps, 3.31 fF | 30.13 | 42.96 | +14.4% |
| sky130_fd_sc_hd__ebufn_2 | ff_100C_1v95 | fall | delay | 3 of 49 | +12.9% | (7, 1): 1500.0 ps, 3.31 fF | 298.96 | 337.45 | +5.1% |
| sky130_fd_sc_hd__ebufn_2 | ff_100C_1v95 | fall | transition | 15 of 49 | +30.0% | (2, 1): 23.1 ps, 3.31 fF | 18.26 | 23.75 | +4.6% |
| sky130_fd_sc_hdll__ebufn_2 | ff_100C_1v95 | rise | transition | 21 of 49 | +37.1% | (1, 1): 10.0 ps, 3.51 fF | 47.23 | 64.76 | +7.9% |
| sky130_fd_sc_hdll__ebufn_2 | ff_100C_1v95 | fall | transition | 19 of 49 | +27.8% | (1, 1): 10.0 ps, 3.51 fF | 27.30 | 34.89 | +8.8% |
| sky130_fd_sc_hd__buf_4 | ff_100C_1v95 | rise | delay | 30 of 49 | +31.3% | (7, 7): 1500.0 ps, 802.93 fF | 1084.21 | 1423.16 | +12.3% |
| sky130_fd_sc_hd__buf_4 | ff_100C_1v95 | rise | transition | 24 of 49 | +21.3% | (7, 7): 1500.0 ps, 802.93 fF | 1500.68 | 1820.57 | +8.6% |
| sky130_fd_sc_hd__buf_4 | ff_100C_1v95 | fall | delay | 15 of 49 | +20.3% | (1, 2): 10.0 ps, 1.71 fF | 67.37 | 81.04 | +6.4% |
| sky130_fd_sc_hdll__buf_4 | ff_100C_1v95 | rise | delay | 14 of 49 | +76.5% | (7, 1): 1500.0 ps, 0.50 fF | 74.12 | 130.81 | -3.3% |
| sky130_fd_sc_hdll__buf_4 | ff_100C_1v95 | rise | transition | 31 of 49 | -25.4% | (3, 1): 53.1 ps, 0.50 fF | 22.18 | 16.54 | -11.3% |
| sky130_fd_sc_hdll__buf_4 | ff_100C_1v95 | fall | transition | 20 of 49 | -22.5% | (5, 1): 282.3 ps, 0.50 fF | 30.53 | 23.66 | -7.7% |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | rise | delay | 36 of 49 | +29.4% | (3, 7): 79.4 ps, 212.11 fF | 3719.22 | 4813.08 | +16.7% |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | rise | transition | 39 of 49 | +29.7% | (4, 7): 223.6 ps, 212.11 fF | 4950.11 | 6422.62 | +17.0% |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | fall | delay | 49 of 49 | -58.2% | (7, 1): 5000.0 ps, 0.50 fF | 1258.56 | 525.67 | -25.7% |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | fall | transition | 36 of 49 | -55.4% | (1, 1): 10.0 ps, 0.50 fF | 15.63 | 6.98 | -24.6% |
| sky130_fd_sc_hdll__inv_1 | ss_n40C_1v44 | rise | delay | 11 of 49 | -33.5% | (1, 1): 10.0 ps, 0.50 fF | 57.96 | 38.56 | -3.0% |
| sky130_fd_sc_hdll__inv_1 | ss_n40C_1v44 | rise | transition | 18 of 49 | -44.0% | (1, 1): 10.0 ps, 0.50 fF | 62.82 | 35.20 | -4.3% |
| sky130_fd_sc_hdll__inv_1 | ss_n40C_1v44 | fall | delay | 48 of 49 | -40.7% | (1, 1): 10.0 ps, 0.50 fF | 25.03 | 14.84 | -18.4% |
| sky130_fd_sc_hdll__inv_1 | ss_n40C_1v44 | fall | transition | 38 of 49 | -55.3% | (2, 1): 28.2 ps, 0.50 fF | 22.70 | 10.15 | -17.4% |
| sky130_fd_sc_hd__clkbuf_8 | ss_n40C_1v44 | rise | delay | 49 of 49 | -37.6% | (1, 1): 10.0 ps, 0.50 fF | 210.69 | 131.47 | -27.4% |
| sky130_fd_sc_hd__clkbuf_8 | ss_n40C_1v44 | rise | transition | 49 of 49 | -49.5% | (1, 1): 10.0 ps, 0.50 fF | 55.30 | 27.93 | -31.3% |
| sky130_fd_sc_hd__clkbuf_8 | ss_n40C_1v44 | fall | delay | 36 of 49 | -34.6% | (1, 1): 10.0 ps, 0.50 fF | 355.40 | 232.50 | -20.4% |
| sky130_fd_sc_hd__clkbuf_8 | ss_n40C_1v44 | fall | transition | 49 of 49 | -37.6% | (3, 1): 79.4 ps, 0.50 fF | 56.06 | 34.98 | -24.1% |
| sky130_fd_sc_hdll__clkbuf_8 | ss_n40C_1v44 | rise | delay | 49 of 49 | -41.1% | (1, 7): 10.0 ps, 710.12 fF | 3057.27 | 1801.82 | -32.2% |
| sky130_fd_sc_hdll__clkbuf_8 | ss_n40C_1v44 | rise | transition | 49 of 49 | -56.0% | (2, 1): 28.2 ps, 0.50 fF | 78.48 | 34.54 | -43.7% |
| sky130_fd_sc_hdll__clkbuf_8 | ss_n40C_1v44 | fall | delay | 49 of 49 | -39.3% | (1, 1): 10.0 ps, 0.50 fF | 367.85 | 223.35 | -23.1% |
| sky130_fd_sc_hdll__clkbuf_8 | ss_n40C_1v44 | fall | transition | 47 of 49 | -46.9% | (1, 1): 10.0 ps, 0.50 fF | 76.36 | 40.52 | -23.3% |
| sky130_fd_sc_hd__mux2_4 | ss_n40C_1v44 | rise | delay | 49 of 49 | -37.0% | (1, 1): 10.0 ps, 0.50 fF | 289.28 | 182.35 | -22.9% |
| sky130_fd_sc_hd__mux2_4 | ss_n40C_1v44 | rise | transition | 49 of 49 | -42.6% | (4, 1): 223.6 ps, 0.50 fF | 67.09 | 38.54 | -23.2% |
| sky130_fd_sc_hd__mux2_4 | ss_n40C_1v44 | fall | delay | 42 of 49 | -34.9% | (1, 1): 10.0 ps, 0.50 fF | 907.26 | 590.28 | -25.5% |
| sky130_fd_sc_hd__mux2_4 | ss_n40C_1v44 | fall | transition | 47 of 49 | -25.8% | (3, 2): 79.4 ps, 1.61 fF | 124.45 | 92.31 | -22.6% |
| sky130_fd_sc_hdll__mux2_4 | ss_n40C_1v44 | rise | delay | 49 of 49 | -35.1% | (1, 1): 10.0 ps, 0.50 fF | 304.10 | 197.22 | -28.5% |
| sky130_fd_sc_hdll__mux2_4 | ss_n40C_1v44 | rise | transition | 49 of 49 | -48.1% | (2, 1): 28.2 ps, 0.50 fF | 91.34 | 47.42 | -33.7% |
| sky130_fd_sc_hdll__mux2_4 | ss_n40C_1v44 | fall | delay | 49 of 49 | -36.8% | (1, 1): 10.0 ps, 0.50 fF | 870.74 | 550.56 | -28.4% |
| sky130_fd_sc_hdll__mux2_4 | ss_n40C_1v44 | fall | transition | 49 of 49 | -40.6% | (1, 1): 10.0 ps, 0.50 fF | 166.60 | 98.99 | -30.3% |
| sky130_fd_sc_hd__a21oi_2 | ss_n40C_1v44 | rise | delay | 44 of 49 | -47.2% | (1, 1): 10.0 ps, 0.50 fF | 242.51 | 127.99 | -19.8% |
| sky130_fd_sc_hd__a21oi_2 | ss_n40C_1v44 | rise | transition | 45 of 49 | -45.5% | (1, 1): 10.0 ps, 0.50 fF | 138.66 | 75.62 | -22.3% |
| sky130_fd_sc_hd__a21oi_2 | ss_n40C_1v44 | fall | delay | 49 of 49 | -39.6% | (7, 1): 5000.0 ps, 0.50 fF | 1242.49 | 750.90 | -20.8% |
| sky130_fd_sc_hd__a21oi_2 | ss_n40C_1v44 | fall | transition | 37 of 49 | -45.2% | (2, 1): 28.2 ps, 0.50 fF | 33.17 | 18.17 | -17.3% |
| sky130_fd_sc_hdll__a21oi_2 | ss_n40C_1v44 | rise | delay | 49 of 49 | -55.5% | (1, 1): 10.0 ps, 0.50 fF | 248.91 | 110.80 | -35.3% |
| sky130_fd_sc_hdll__a21oi_2 | ss_n40C_1v44 | rise | transition | 46 of 49 | -56.8% | (4, 1): 223.6 ps, 0.50 fF | 194.38 | 84.00 | -37.7% |
| sky130_fd_sc_hdll__a21oi_2 | ss_n40C_1v44 | fall | delay | 29 of 49 | -21.6% | (1, 1): 10.0 ps, 0.50 fF | 41.91 | 32.84 | -11.6% |
| sky130_fd_sc_hdll__a21oi_2 | ss_n40C_1v44 | fall | transition | 26 of 49 | -38.4% | (1, 1): 10.0 ps, 0.50 fF | 46.65 | 28.75 | -11.8% |
| sky130_fd_sc_hd__ebufn_2 | ss_n40C_1v44 | rise | delay | 49 of 49 | -22.6% | (7, 2): 5000.0 ps, 3.79 fF | 2242.50 | 1734.64 | -15.4% |
| sky130_fd_sc_hd__ebufn_2 | ss_n40C_1v44 | rise | transition | 34 of 49 | +31.6% | (5, 1): 630.0 ps, 3.05 fF | 116.29 | 153.06 | -3.2% |
| sky130_fd_sc_hd__ebufn_2 | ss_n40C_1v44 | fall | delay | 33 of 49 | -26.2% | (1, 7): 10.0 ps, 120.81 fF | 1085.55 | 801.54 | -18.4% |
| sky130_fd_sc_hd__ebufn_2 | ss_n40C_1v44 | fall | transition | 32 of 49 | -27.1% | (2, 7): 28.2 ps, 120.81 fF | 972.72 | 709.60 | -18.1% |
| sky130_fd_sc_hdll__ebufn_2 | ss_n40C_1v44 | rise | delay | 49 of 49 | -28.4% | (1, 7): 10.0 ps, 94.32 fF | 3145.66 | 2251.50 | -21.3% |
| sky130_fd_sc_hdll__ebufn_2 | ss_n40C_1v44 | rise | transition | 31 of 49 | -27.5% | (3, 7): 79.4 ps, 94.32 fF | 4992.04 | 3618.57 | -16.4% |
| sky130_fd_sc_hdll__ebufn_2 | ss_n40C_1v44 | fall | delay | 39 of 49 | -28.6% | (1, 4): 10.0 ps, 9.52 fF | 455.30 | 325.08 | -22.8% |
| sky130_fd_sc_hdll__ebufn_2 | ss_n40C_1v44 | fall | transition | 46 of 49 | -19.0% | (3, 4): 79.4 ps, 9.52 fF | 151.14 | 122.40 | -17.7% |
| sky130_fd_sc_hd__buf_4 | ss_n40C_1v44 | rise | delay | 49 of 49 | -38.3% | (1, 1): 10.0 ps, 0.50 fF | 172.18 | 106.32 | -24.3% |
| sky130_fd_sc_hd__buf_4 | ss_n40C_1v44 | rise | transition | 49 of 49 | -39.9% | (2, 1): 28.2 ps, 0.50 fF | 47.21 | 28.39 | -16.3% |
| sky130_fd_sc_hd__buf_4 | ss_n40C_1v44 | fall | delay | 36 of 49 | -29.6% | (1, 1): 10.0 ps, 0.50 fF | 364.58 | 256.71 | -20.1% |
| sky130_fd_sc_hd__buf_4 | ss_n40C_1v44 | fall | transition | 46 of 49 | -24.0% | (4, 5): 223.6 ps, 54.36 fF | 166.23 | 126.27 | -22.7% |
| sky130_fd_sc_hdll__buf_4 | ss_n40C_1v44 | rise | delay | 49 of 49 | -38.7% | (1, 1): 10.0 ps, 0.50 fF | 180.52 | 110.68 | -27.9% |
| sky130_fd_sc_hdll__buf_4 | ss_n40C_1v44 | rise | transition | 49 of 49 | -51.7% | (1, 1): 10.0 ps, 0.50 fF | 69.61 | 33.59 | -32.5% |
| sky130_fd_sc_hdll__buf_4 | ss_n40C_1v44 | fall | delay | 49 of 49 | -35.8% | (1, 1): 10.0 ps, 0.50 fF | 381.63 | 244.98 | -21.0% |
| sky130_fd_sc_hdll__buf_4 | ss_n40C_1v44 | fall | transition | 48 of 49 | -37.0% | (1, 1): 10.0 ps, 0.50 fF | 75.09 | 47.31 | -24.1% |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | rise | delay | 37 of 49 | +34.9% | (7, 2): 1500.0 ps, 1.34 fF | 216.57 | 292.19 | +19.0% |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | rise | transition | 31 of 49 | +29.9% | (4, 7): 122.5 ps, 181.28 fF | 1467.88 | 1907.45 | +10.0% |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | fall | delay | 26 of 49 | -298.0% | (7, 1): 1500.0 ps, 0.50 fF | 31.75 | -62.86 | -10.7% |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | fall | transition | 16 of 49 | -40.1% | (1, 1): 10.0 ps, 0.50 fF | 7.81 | 4.67 | -7.0% |
| sky130_fd_sc_hdll__inv_1 | tt_025C_1v80 | rise | delay | 12 of 49 | -26.9% | (1, 1): 10.0 ps, 0.50 fF | 22.05 | 16.13 | +1.2% |
| sky130_fd_sc_hdll__inv_1 | tt_025C_1v80 | rise | transition | 20 of 49 | -36.8% | (2, 1): 23.1 ps, 0.50 fF | 23.09 | 14.60 | +0.4% |
| sky130_fd_sc_hdll__inv_1 | tt_025C_1v80 | fall | delay | 16 of 49 | -76.7% | (7, 1): 1500.0 ps, 0.50 fF | 32.63 | 7.59 | -2.9% |
| sky130_fd_sc_hdll__inv_1 | tt_025C_1v80 | fall | transition | 18 of 49 | -42.8% | (1, 1): 10.0 ps, 0.50 fF | 11.27 | 6.44 | -5.6% |
| sky130_fd_sc_hd__clkbuf_8 | tt_025C_1v80 | rise | delay | 49 of 49 | -27.2% | (1, 1): 10.0 ps, 0.50 fF | 87.40 | 63.60 | -19.6% |
| sky130_fd_sc_hd__clkbuf_8 | tt_025C_1v80 | rise | transition | 49 of 49 | -37.0% | (2, 1): 23.1 ps, 0.50 fF | 22.09 | 13.91 | -22.7% |
| sky130_fd_sc_hd__clkbuf_8 | tt_025C_1v80 | fall | delay | 28 of 49 | -19.0% | (1, 1): 10.0 ps, 0.50 fF | 103.22 | 83.58 | -11.0% |
| sky130_fd_sc_hd__clkbuf_8 | tt_025C_1v80 | fall | transition | 49 of 49 | -31.0% | (2, 1): 23.1 ps, 0.50 fF | 21.13 | 14.58 | -17.7% |
| sky130_fd_sc_hdll__clkbuf_8 | tt_025C_1v80 | rise | delay | 44 of 49 | -30.9% | (1, 7): 10.0 ps, 622.11 fF | 895.96 | 619.24 | -20.8% |
| sky130_fd_sc_hdll__clkbuf_8 | tt_025C_1v80 | rise | transition | 49 of 49 | -40.2% | (4, 1): 122.5 ps, 0.50 fF | 32.21 | 19.28 | -33.0% |
| sky130_fd_sc_hdll__clkbuf_8 | tt_025C_1v80 | fall | delay | 43 of 49 | -23.6% | (1, 1): 10.0 ps, 0.50 fF | 116.18 | 88.73 | -14.2% |
| sky130_fd_sc_hdll__clkbuf_8 | tt_025C_1v80 | fall | transition | 42 of 49 | -38.5% | (1, 1): 10.0 ps, 0.50 fF | 31.43 | 19.31 | -21.6% |
| sky130_fd_sc_hd__mux2_4 | tt_025C_1v80 | rise | delay | 13 of 49 | -12.6% | (1, 1): 10.0 ps, 0.50 fF | 107.60 | 94.04 | -6.4% |
| sky130_fd_sc_hd__mux2_4 | tt_025C_1v80 | rise | transition | 29 of 49 | -32.2% | (1, 1): 10.0 ps, 0.50 fF | 28.23 | 19.14 | -15.6% |
| sky130_fd_sc_hd__mux2_4 | tt_025C_1v80 | fall | delay | 39 of 49 | -26.2% | (1, 1): 10.0 ps, 0.50 fF | 239.65 | 176.85 | -15.3% |
| sky130_fd_sc_hd__mux2_4 | tt_025C_1v80 | fall | transition | 31 of 49 | -26.3% | (2, 1): 23.1 ps, 0.50 fF | 42.36 | 31.20 | -11.1% |
| sky130_fd_sc_hdll__mux2_4 | tt_025C_1v80 | rise | delay | 29 of 49 | -17.6% | (1, 7): 10.0 ps, 367.37 fF | 922.07 | 759.96 | -11.4% |
| sky130_fd_sc_hdll__mux2_4 | tt_025C_1v80 | rise | transition | 49 of 49 | -31.0% | (2, 1): 23.1 ps, 0.50 fF | 38.21 | 26.37 | -21.0% |
| sky130_fd_sc_hdll__mux2_4 | tt_025C_1v80 | fall | delay | 49 of 49 | -21.2% | (1, 1): 10.0 ps, 0.50 fF | 246.51 | 194.35 | -15.1% |
| sky130_fd_sc_hdll__mux2_4 | tt_025C_1v80 | fall | transition | 42 of 49 | -33.7% | (3, 1): 53.1 ps, 0.50 fF | 63.44 | 42.07 | -20.9% |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | rise | delay | 38 of 49 | -38.1% | (1, 1): 10.0 ps, 0.50 fF | 70.44 | 43.58 | -16.4% |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | rise | transition | 28 of 49 | -36.5% | (2, 1): 23.1 ps, 0.50 fF | 43.77 | 27.79 | -11.2% |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | fall | delay | 5 of 49 | -23.3% | (7, 1): 1500.0 ps, 0.50 fF | 43.03 | 33.01 | -0.5% |
| sky130_fd_sc_hd__a21oi_2 | tt_025C_1v80 | fall | transition | 17 of 49 | -27.2% | (1, 1): 10.0 ps, 0.50 fF | 21.11 | 15.36 | -4.0% |
| sky130_fd_sc_hdll__a21oi_2 | tt_025C_1v80 | rise | delay | 49 of 49 | -44.8% | (1, 1): 10.0 ps, 0.50 fF | 80.01 | 44.15 | -28.8% |
| sky130_fd_sc_hdll__a21oi_2 | tt_025C_1v80 | rise | transition | 41 of 49 | -44.1% | (1, 1): 10.0 ps, 0.50 fF | 67.81 | 37.94 | -22.2% |
| sky130_fd_sc_hdll__a21oi_2 | tt_025C_1v80 | fall | delay | 29 of 49 | +67.6% | (7, 1): 1500.0 ps, 0.50 fF | 61.04 | 102.33 | +11.1% |
| sky130_fd_sc_hdll__a21oi_2 | tt_025C_1v80 | fall | transition | 25 of 49 | -20.8% | (1, 1): 10.0 ps, 0.50 fF | 29.17 | 23.10 | -2.1% |
| sky130_fd_sc_hd__ebufn_2 | tt_025C_1v80 | rise | delay | 18 of 49 | -26.6% | (7, 3): 1500.0 ps, 5.91 fF | 325.46 | 238.74 | -7.9% |
| sky130_fd_sc_hd__ebufn_2 | tt_025C_1v80 | rise | transition | 19 of 49 | +39.6% | (3, 1): 53.1 ps, 3.25 fF | 38.48 | 53.71 | +5.6% |
| sky130_fd_sc_hd__ebufn_2 | tt_025C_1v80 | fall | transition | 8 of 49 | +15.4% | (4, 1): 122.5 ps, 3.25 fF | 23.30 | 26.88 | -0.2% |
| sky130_fd_sc_hdll__ebufn_2 | tt_025C_1v80 | rise | delay | 34 of 49 | -17.8% | (1, 7): 10.0 ps, 88.12 fF | 904.24 | 743.12 | -12.4% |
| sky130_fd_sc_hdll__ebufn_2 | tt_025C_1v80 | rise | transition | 31 of 49 | +28.6% | (4, 1): 122.5 ps, 3.46 fF | 58.19 | 74.83 | -2.3% |
| sky130_fd_sc_hdll__ebufn_2 | tt_025C_1v80 | fall | transition | 7 of 49 | +13.1% | (5, 1): 282.3 ps, 3.46 fF | 35.25 | 39.85 | +1.8% |
| sky130_fd_sc_hd__buf_4 | tt_025C_1v80 | rise | delay | 31 of 49 | -23.0% | (1, 1): 10.0 ps, 0.50 fF | 71.66 | 55.17 | -13.7% |
| sky130_fd_sc_hd__buf_4 | tt_025C_1v80 | rise | transition | 23 of 49 | -28.0% | (2, 1): 23.1 ps, 0.50 fF | 18.12 | 13.04 | -9.9% |
| sky130_fd_sc_hd__buf_4 | tt_025C_1v80 | fall | delay | 5 of 49 | -11.9% | (1, 1): 10.0 ps, 0.50 fF | 103.31 | 91.00 | -6.2% |
| sky130_fd_sc_hd__buf_4 | tt_025C_1v80 | fall | transition | 19 of 49 | -15.4% | (3, 1): 53.1 ps, 0.50 fF | 20.11 | 17.02 | -9.7% |
| sky130_fd_sc_hdll__buf_4 | tt_025C_1v80 | rise | delay | 34 of 49 | -21.0% | (1, 1): 10.0 ps, 0.50 fF | 76.42 | 60.37 | -14.0% |
| sky130_fd_sc_hdll__buf_4 | tt_025C_1v80 | rise | transition | 49 of 49 | -35.1% | (2, 1): 23.1 ps, 0.50 fF | 27.43 | 17.80 | -19.6% |
| sky130_fd_sc_hdll__buf_4 | tt_025C_1v80 | fall | delay | 25 of 49 | -17.8% | (1, 1): 10.0 ps, 0.50 fF | 116.78 | 96.00 | -10.1% |
| sky130_fd_sc_hdll__buf_4 | tt_025C_1v80 | fall | transition | 33 of 49 | -28.1% | (3, 1): 53.1 ps, 0.50 fF | 30.96 | 22.26 | -13.5% |

## sta against ngspice

The departure is (sta - ngspice) / ngspice on the full net, of the stage delay (input pin to load pin) and of the load pin's slew. Each entry is the largest over the nets, load pins, edges and points, with its sign, so a positive entry means that sta is slower than the transistors. OpenSTA's prima calculator needs CCS output waveforms, which the shipped NLDM Liberty lacks, so it would fall back to dmp_ceff_elmore and is not run.

| Pair | Corner | Calculator | hd stage | hd slew | hdll stage | hdll slew |
|---|---|---|---|---|---|---|
| inv_1 | ff_100C_1v95 | dmp_ceff_elmore | -39.4% | -37.9% | -37.0% | -20.3% |
| inv_1 | ff_100C_1v95 | arnoldi | -39.7% | -36.0% | -37.0% | -17.7% |
| inv_1 | ss_n40C_1v44 | dmp_ceff_elmore | +40.2% | +42.4% | +26.8% | +28.2% |
| inv_1 | ss_n40C_1v44 | arnoldi | +40.1% | +44.6% | +26.8% | +30.3% |
| inv_1 | tt_025C_1v80 | dmp_ceff_elmore | -23.0% | -25.0% | -9.6% | -13.6% |
| inv_1 | tt_025C_1v80 | arnoldi | -23.4% | -22.6% | -10.2% | -12.1% |
| clkbuf_8 | ff_100C_1v95 | dmp_ceff_elmore | +20.8% | +20.2% | +26.3% | +36.4% |
| clkbuf_8 | ff_100C_1v95 | arnoldi | +20.9% | +34.3% | +25.4% | +40.3% |
| clkbuf_8 | ss_n40C_1v44 | dmp_ceff_elmore | +53.3% | +60.8% | +65.4% | +89.7% |
| clkbuf_8 | ss_n40C_1v44 | arnoldi | +53.3% | +66.0% | +67.9% | +95.8% |
| clkbuf_8 | tt_025C_1v80 | dmp_ceff_elmore | +31.4% | +38.5% | +38.7% | +49.1% |
| clkbuf_8 | tt_025C_1v80 | arnoldi | +31.4% | +43.1% | +37.8% | +54.1% |
| mux2_4 | ff_100C_1v95 | dmp_ceff_elmore | -29.8% | +18.8% | -33.6% | +18.3% |
| mux2_4 | ff_100C_1v95 | arnoldi | -29.8% | +29.5% | -33.6% | +29.2% |
| mux2_4 | ss_n40C_1v44 | dmp_ceff_elmore | +48.6% | +32.4% | +53.5% | +56.3% |
| mux2_4 | ss_n40C_1v44 | arnoldi | +48.6% | +40.4% | +53.5% | +62.2% |
| mux2_4 | tt_025C_1v80 | dmp_ceff_elmore | +29.3% | +18.1% | +22.2% | +25.4% |
| mux2_4 | tt_025C_1v80 | arnoldi | +29.3% | +30.2% | +22.3% | +35.8% |
| a21oi_2 | ff_100C_1v95 | dmp_ceff_elmore | -64.5% | -17.6% | -79.8% | -22.0% |
| a21oi_2 | ff_100C_1v95 | arnoldi | -64.5% | -13.4% | -79.8% | +21.0% |
| a21oi_2 | ss_n40C_1v44 | dmp_ceff_elmore | +42.7% | +31.1% | +73.8% | +62.1% |
| a21oi_2 | ss_n40C_1v44 | arnoldi | +42.7% | +35.5% | +73.8% | +66.3% |
| a21oi_2 | tt_025C_1v80 | dmp_ceff_elmore | +25.7% | +15.6% | +42.8% | +32.7% |
| a21oi_2 | tt_025C_1v80 | arnoldi | +25.7% | +19.7% | +42.8% | +37.2% |
| ebufn_2 | ff_100C_1v95 | dmp_ceff_elmore | +29.5% | +8.8% | +17.9% | +17.2% |
| ebufn_2 | ff_100C_1v95 | arnoldi | +29.5% | +12.0% | +17.8% | +19.0% |
| ebufn_2 | ss_n40C_1v44 | dmp_ceff_elmore | +36.9% | +45.1% | +56.3% | +60.8% |
| ebufn_2 | ss_n40C_1v44 | arnoldi | +39.1% | +45.3% | +56.4% | +54.4% |
| ebufn_2 | tt_025C_1v80 | dmp_ceff_elmore | +31.5% | +20.5% | +32.9% | +35.9% |
| ebufn_2 | tt_025C_1v80 | arnoldi | +31.4% | +20.4% | +32.9% | +33.5% |
| buf_4 | ff_100C_1v95 | dmp_ceff_elmore | -20.0% | -20.3% | -33.9% | +15.4% |
| buf_4 | ff_100C_1v95 | arnoldi | -20.5% | +22.7% | -33.9% | +21.6% |
| buf_4 | ss_n40C_1v44 | dmp_ceff_elmore | +44.5% | +32.2% | +52.5% | +56.3% |
| buf_4 | ss_n40C_1v44 | arnoldi | +44.5% | +44.0% | +52.5% | +62.2% |
| buf_4 | tt_025C_1v80 | dmp_ceff_elmore | +21.1% | +15.9% | +21.1% | +27.7% |
| buf_4 | tt_025C_1v80 | arnoldi | +21.1% | +27.9% | +21.1% | +33.0% |

## Model error

The error ratio of a figure is |reduced - full| / max(2 ps, 5% of |full|), over the stage delay, the wire delay and the slew, so a ratio above 1 is a miss. The histograms count every figure of both twins at every net, corner, load pin, edge and point, those of a missed net too. Each pair's histogram is also drawn in `findings/`.

| Pair | Figures | Above 1 | Worst ratio | At |
|---|---|---|---|---|
| inv_1 | 8208 | 0 | 0.0035 | `net_m2_400u` wire at ff_100C_1v95, hd ld0 fall, 15 ps, 1 fF |
| clkbuf_8 | 8208 | 0 | 0.0095 | `net_branch3` wire at ff_100C_1v95, hd ld1 fall, 15 ps, 1 fF |
| mux2_4 | 8208 | 0 | 0.0049 | `net_branch3` slew at ff_100C_1v95, hd ld1 fall, 250 ps, 1 fF |
| a21oi_2 | 8208 | 0 | 0.0015 | `net_m2_400u` slew at ff_100C_1v95, hd ld0 fall, 15 ps, 1 fF |
| ebufn_2 | 8208 | 0 | 0.0009 | `net_m2_400u` slew at ff_100C_1v95, hd ld0 fall, 900 ps, 1 fF |
| buf_4 | 8208 | 0 | 0.0065 | `net_branch3` slew at ff_100C_1v95, hd ld1 fall, 250 ps, 1 fF |

inv_1 ([SVG](<findings/model_error_inv_1.svg>)):

```
up to 0.0001       7625  ########################################
0.0001 to 0.001     563  ###
0.001 to 0.01        20  #
0.01 to 0.1           0  
0.1 to 0.5            0  
0.5 to 1              0  
above 1               0  
```

clkbuf_8 ([SVG](<findings/model_error_clkbuf_8.svg>)):

```
up to 0.0001       5659  ########################################
0.0001 to 0.001    1796  #############
0.001 to 0.01       753  ######
0.01 to 0.1           0  
0.1 to 0.5            0  
0.5 to 1              0  
above 1               0  
```

mux2_4 ([SVG](<findings/model_error_mux2_4.svg>)):

```
up to 0.0001       6673  ########################################
0.0001 to 0.001    1294  ########
0.001 to 0.01       241  ##
0.01 to 0.1           0  
0.1 to 0.5            0  
0.5 to 1              0  
above 1               0  
```

a21oi_2 ([SVG](<findings/model_error_a21oi_2.svg>)):

```
up to 0.0001       7612  ########################################
0.0001 to 0.001     589  ####
0.001 to 0.01         7  #
0.01 to 0.1           0  
0.1 to 0.5            0  
0.5 to 1              0  
above 1               0  
```

ebufn_2 ([SVG](<findings/model_error_ebufn_2.svg>)):

```
up to 0.0001       7690  ########################################
0.0001 to 0.001     518  ###
0.001 to 0.01         0  
0.01 to 0.1           0  
0.1 to 0.5            0  
0.5 to 1              0  
above 1               0  
```

buf_4 ([SVG](<findings/model_error_buf_4.svg>)):

```
up to 0.0001       6298  ########################################
0.0001 to 0.001    1525  ##########
0.001 to 0.01       385  ###
0.01 to 0.1           0  
0.1 to 0.5            0  
0.5 to 1              0  
above 1               0  
```

## Not run, and left out

- OpenSTA's `prima` calculator: needs CCS output waveforms, which the shipped NLDM Liberty lacks, so it would fall back to dmp_ceff_elmore and is not run.
