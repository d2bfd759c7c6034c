# odrin

odrin checks the wire model behind a port's timing. It reduces the extracted RC network of a port's net with PRIMA, plays the reduced model back in ngspice against the full net with the same transistor-level driver, and reports the error of the stage delay, the wire delay and the load-pin slew. The drivers are twins that exist in both sky130_fd_sc_hd and sky130_fd_sc_hdll, and every net is run at the corners that both libraries ship (tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95). Every number comes from the project's own ngspice runs.

The reduction follows "PRIMA: passive reduced-order interconnect macromodeling" (section "The algorithm"). A net is reduced in its admittance form, with the ports as voltage sources, so the model is passive and can be placed in any deck.

## Running it

You need Rust, ngspice 45 and the sky130A kit with sky130_fd_sc_hdll under `$PDK_ROOT` (default `/opt/pdk`).

The main job, on the net that is built in (`tests/cases/net_branch3.spef`, reduced with the order chosen automatically and played back with sky130_fd_sc_hd__buf_4 at tt):

    cargo run --release -- check

The tests:

    cargo test --release --locked

A playback runs 12 transients (four input slews of 15, 60, 250 and 900 ps, each with 1, 7 and 33 fF at every load pin) in one ngspice session, which took 40 s with buf_4 at tt in a run of `odrin check` on 2026-12-20. Results are cached in `build/cache` under the SHA-256 of the deck, the header, the cell netlists and the ngspice version, so a repeated run takes no time. `--no-cache` runs ngspice again.

## Commands

| Command | Reads | Writes |
|---|---|---|
| `odrin reduce NET.spef [--net NAME] [--ports drv,ld0,ld1] [--q auto\|N] [--s0 RAD_PER_S] [--fit-slew PS] -o NAME.red` | one net of a SPEF file | the reduced model with its block moments, the Elmore delay of every load and the order choice |
| `odrin check [NAME.red --against NET.spef] [--cell CELL] [--corner CORNER] [--no-cache]` | the model and the full net, the cell's netlist and Liberty header | a table of the three figures at every load pin, edge and grid point, the worst error ratios and a histogram |
| `odrin gen ladder ...` and `odrin gen tree ...` | sections, ohms and fF per section, a seed | a generated RC net as SPEF |
| `odrin signoff-benches` | tests/cases and the kit | `signoff/benches.sample.toml`, `signoff/benches.full.toml`, and the decks and models in `build/benches` |
| `odrin kit-tables [--corner CORNER\|all] [--points 1,3,5,7\|all] [--cells tests/cases/cells.txt]` | the twin pairs, their netlists and Liberty tables | the median error of delay and transition against each library's own tables, per library and per cell, and every point in `build/kit_tables.CORNER.csv` |
| `odrin measure LOG` | a playback log | one `NAME_ratio = VALUE` line for every figure, used by the sign-off benches |
| `odrin measure --path LOG` | a path log | one `path_error_pct = VALUE` line with the worst path error, used by the path benches |
| `odrin pending-check` | `signoff/pending` | nothing; it fails when the open list breaks its rules |

The error ratio of a figure is |reduced - full| / max(2 ps, 5% of |full|), so a ratio above 1 is a miss. A measure that finds no crossing fails the run and gives no number. Slews are in library units: the time between the slew thresholds divided by the library's `slew_derate_from_library` (1.0 for hd and 0.75 for hdll). The thresholds come from each cell's own Liberty header.

## Drivers and their arcs

The drivers are the twins of `tests/cases/cells.txt`: inv_1, clkbuf_8, mux2_4, a21oi_2, ebufn_2 and buf_4, each of sky130_fd_sc_hd and sky130_fd_sc_hdll. A pair whose twin is missing from either library's netlist or Liberty is refused by name. The hd netlists are the kit's SPICE, and the hdll netlists are its CDL with the M cards rewritten as X cards of the sky130_fd_pr models.

The arc of a cell runs from its first input, in Liberty's pin order, that has a timing arc to its output. The side inputs take the first values, counting up from all 0, under which the output follows that input, and a three-state output's enable is held active. An inverting cell's output falls when its input rises.

| Pair | Arc | Side inputs |
|---|---|---|
| inv_1 | A to Y, inverting | |
| clkbuf_8 | A to X | |
| mux2_4 | A0 to X | A1 = 0, S = 0 |
| a21oi_2 | A1 to Y, inverting | A2 = 1, B1 = 0 |
| ebufn_2 | A to Z | TE_B = 0 |
| buf_4 | A to X | |

`odrin kit-tables` drives each twin into a lumped load at its own tables' index points, with an input ramp whose 20 to 80% time is the table's input transition times the library's derate, and compares the delay and transition of both output edges with `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition`. All twelve cells run in one ngspice session a corner, which took 75 s for 16 points at tt in a run of `odrin kit-tables` on 2026-12-20.

## Nets

The ports of a net are its `*CONN` entries. An instance pin (`*I`) of direction O drives and one of direction I loads, and a design port (`*P`) is the other way round. A net with a bidirectional entry or without a single driver needs `--ports`. Every output is written under a temporary name and renamed, so a failed command leaves no partial file.

The order `--q auto` is the smallest q from 2 to 8 for which the model's port admittance agrees with the net's within 0.5% at seven frequencies from 1/(100 t) to 1/t, with t the fit slew (20 ps). A q of 1 is refused, because the reduced conductance matrix of a net with no path to ground is singular there. When q times the port count reaches the number of unknowns, the net is written unreduced. Nets above 2,000 unknowns are refused until the sparse path is built.

## Sign-off

The project is signed off by `signoff`, the sign-off tool that this project needs. Only a run whose last line reads SIGNOFF PASS is signed off.

    target/release/odrin signoff-benches
    signoff run signoff/odrin.toml              # the fixed sample, as CI runs it
    signoff run signoff/odrin.toml -D set=full  # every net and pair

Each playback bench has three spec rows (stage delay, wire delay and slew error ratio, at most 1), judged at the three corners on decks that `signoff` runs itself with the kit's netlists. The sample set plays net_branch3 back with all six pairs, and the full set adds net_ladder10. The `kit_tables` bench prints the median error of delay and of transition for each library, each at most 25% on plain netlists, at index positions 1, 3, 5 and 7 of each axis in the sample set and at all 49 points in the full set. Two planted faults must be caught: a projection with a different left basis (`tests/faults/left_basis.patch`) must be refused by the passivity check, and a lumped capacitor at the driver in place of the model (`tests/faults/lumped_driver.patch`) must fail the wire-delay row. What is not met or not built yet stands in `signoff/pending`, which CI prints. CI runs `.ci/run`. The figures of the last full run are in `doc/results.md`.

Each path bench (`path_A_B_PAIR`) drives net A from both twins of a pair, places sky130_fd_sc_hd__inv_1 at net A's first load pin as the receiver, and lets the receiver drive net B. The chain runs once with both full nets and once with both reduced models, on the held-out grid. The path delay runs from the input pin's crossing of the driver's input threshold to the crossing of the receiver's output threshold at net B's first load pin. The spec row bounds the worst |reduced - full| / |full| over both twins, both edges and the 12 points at 10%. Both sets hold net_branch3 then net_ladder10 with all six pairs, from the lists `SAMPLE_PATHS` and `FULL_PATHS` in `src/benches.rs`. The settle time must cover the receiver into net_ladder10 at ss, so a path session took from 2 minutes (inv_1) to 7 minutes (ebufn_2) a corner in a run of `signoff run signoff/odrin.toml --only spec -j 2` on 2026-12-20. Note that a model which keeps a net's total capacitance hardly moves the path delay, because the receiver's delay into that capacitance is most of the path, so the wire-delay rows and not the path rows are the gate for the wire itself.

| Bench | Figure | Bound |
|---|---|---|
| `pb_NET_PAIR` | worst error ratio of stage delay, wire delay and slew | 1 |
| `path_A_B_PAIR` | worst path error | 10% |
| `kit_tables` | median error of delay and of transition for each library | 25% |

## Dependencies

| Crate | Why |
|---|---|
| nalgebra | dense LU, QR and eigenvalues for PRIMA, the moments, the poles and the passivity check |
| clap (derive) | the command line |
| rayon | one worker per run folder for parallel runs |
| serde, serde_json | the .red file |
| sha2 | the cache key |
| flate2 | hdll's gzipped Liberty files |
| num-rational, num-bigint, num-traits (tests only) | exact moments of the reference's worked examples |

ngspice 45, the sky130A kit and `signoff` are used where they are installed. The SPEF and Liberty readers are the project's own, because the crates for them are AGPL or unlicensed. They are limited to what odrin needs and refuse the rest with the file and line.

## Layout

| Path | Contents |
|---|---|
| `src/net` | the Net type, the SPEF reader and writer, the generators |
| `src/reduce` | MNA, PRIMA, moments, Elmore delay, poles, the order choice and the passivity check |
| `src/model` | the .red file and the ngspice subcircuits of the net and the model |
| `src/kit` | the Liberty reader, the cell netlists and the shipped corners |
| `src/sim` | the playback and path decks, ngspice runs and cache, and the measurement |
| `decks` | the deck templates of the playback, the path and the kit tables |
| `tests/cases` | inputs that the project writes, with `generate.sh` for the nets |
| `tests/faults` | the planted faults |
| `signoff` | the configuration, the locked limits, the generated bench files and `pending` |
| `doc/design_review.rst` | the design review table |
