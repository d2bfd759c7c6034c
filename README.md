# odrin

odrin checks the wire model behind a port's timing. It reduces the extracted RC network of a port's net with PRIMA, plays the reduced model back in ngspice against the full net with the same transistor-level driver, and reports the error of the stage delay, the wire delay and the load-pin slew. The drivers are twins that exist in both sky130_fd_sc_hd and sky130_fd_sc_hdll, and every net is run at the corners that both libraries ship (tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95). Every number comes from the project's own ngspice runs.

The reduction follows "PRIMA: passive reduced-order interconnect macromodeling" (section "The algorithm"). A net is reduced in its admittance form, with the ports as voltage sources, so the model is passive and can be placed in any deck.

## Running it

You need Rust, ngspice 45 and the sky130A kit with sky130_fd_sc_hdll under `$PDK_ROOT` (default `/opt/pdk`).

The main job, on the net that is built in (`tests/cases/net_branch3.spef`, reduced with the order chosen automatically and played back with sky130_fd_sc_hd__buf_4 at tt):

    cargo run --release -- check

The tests:

    cargo test --release --locked

A playback runs 12 transients (four input slews of 15, 60, 250 and 900 ps, each with 1, 7 and 33 fF at every load pin) in one ngspice session, which took 13 s with buf_4 at tt on net_branch3 in a run of `odrin check --no-cache` on 2026-12-20. Results are cached in `build/cache` under the SHA-256 of the deck, the header, the cell netlists and the ngspice version, so a repeated run takes no time. `--no-cache` runs ngspice again.

With `--time-ngspice` the full net and the model run in an ngspice session each, with the cache bypassed, and `odrin check` prints for each corner the transient time of each session, summed over the 12 points, and their ratio. The times are ngspice's own (`rusage trantime` after every transient), so the loading of the kit's models is left out. Both sessions hold the same driver cell, and the error ratios are computed from these two sessions as usual. Because each session has its own step control, their figures can differ from those of the single session, by no more than 0.1 ps, which a test checks at one point. A session whose log lacks the transient time of any point, or gives it without a number, fails the run.

`odrin check` exits with status 1 when any figure misses the bound of max(2 ps, 5%). It prints the tables of every corner first, and its message gives the number of figures that missed at each corner and the cell.

Before any playback, the model is read and checked, and a model that fails is refused with its file and reason. The block moments are recomputed from G-hat, C-hat and B-hat and must agree with the stored ones within 1e-9 of each moment's largest entry, so a file whose matrices or moments were changed is caught. The moments that PRIMA matches must agree with the net's stored moments within 1e-5. These are the first q at s0 = 0, M_0 alone at another s0, and every moment of a full-order model. A moment whose entries on both sides lie below 1e-12 of the trend M_0 (M_1 / M_0)^k counts as zero, because a moment that vanishes exactly comes out as bare roundoff. The model must be of the net that `--against` gives, with the same port names and roles in the same order. `odrin reduce` checks the model it builds in the same way, so it never writes a file that `odrin check` would refuse.

## Commands

| Command | Reads | Writes |
|---|---|---|
| `odrin reduce NET.spef [--net NAME] [--ports drv,ld0,ld1] [--q auto\|N] [--s0 RAD_PER_S] [--fit-slew PS] -o NAME.red` | one net of a SPEF file | the reduced model with its block moments, the Elmore delay of every load and the order choice |
| `odrin reduce FILE.spef --net A --net B [--net C ...] [--q auto\|N] -o NAME.red` | a group of coupled nets of one SPEF file | one model of the group, with the coupling between its nets kept (see Crosstalk) |
| `odrin check [NAME.red --against NET.spef] [--cell CELL] [--corner CORNER] [--no-cache] [--time-ngspice]` | the model and the full net, the cell's netlist and Liberty header | a table of the three figures at every load pin, edge and grid point, the worst error ratios and a histogram, and with `--time-ngspice` the transient time of the full net and of the model |
| `odrin gen ladder ...` and `odrin gen tree ...` | sections, ohms and fF per section, a seed | a generated RC net as SPEF |
| `odrin gen bus --name NAME [--lines 2\|3] [--length UM] [--sections N] [--seed S] -o NAME.spef` | a line count (2 by default), a length in um (400) and a section count (40) for every line, a seed | two or three coupled met2 lines at minimum spacing as one SPEF, a net for each line |
| `odrin gen routed-tree --name NAME --nodes COUNT --ports P [--ohms R] [--ff C] [--seed S] -o NAME.spef`, and `odrin gen mesh` with the same options | a node count, a port count, ohms and fF per section (2 and 0.1 by default), a seed | a generated net of exactly that many nodes as SPEF |
| `odrin info NET.spef [--net NAME] [--ports drv,ld0,ld1]` | one net of a SPEF file | one line with the net's nodes, resistors, capacitors, couplings, ports, total R and total C |
| `odrin import NAME.ext NAME.res.ext --net NAME --ports drv,ld0[,ld1] -o NAME.spef` | the plain extraction and extresist's network of one Magic run | the net as SPEF with the `.ext` file's capacitance spread by length, the first port driving and the others loading |
| `odrin signoff-benches` | tests/cases and the kit | `signoff/benches.sample.toml`, `signoff/benches.full.toml`, and the decks and models in `build/benches` |
| `odrin kit-tables [--corner CORNER\|all] [--points 1,3,5,7\|all] [--cells tests/cases/cells.txt]` | the twin pairs, their netlists and Liberty tables | the median error of delay and transition against each library's own tables, per library and per cell, and every point in `build/kit_tables.CORNER.csv` |
| `odrin measure LOG` | a playback log | one `NAME_ratio = VALUE` line for every figure, used by the sign-off benches |
| `odrin measure --path LOG` | a path log | one `path_error_pct = VALUE` line with the worst path error, used by the path benches |
| `odrin measure --coupled LOG` and `odrin measure --glitch LOG` | a coupled or glitch log | the victim's worst `stage_ratio`, `wire_ratio` and `slew_ratio`, or the worst `glitch_ratio`, used by the crosstalk benches |
| `odrin xt-table FOLDER` | the folder of a `signoff run` with the crosstalk benches | a Markdown table of every group, pair and corner: the worst ratios, and each twin's push-out, pull-in, Miller-2 push and glitch |
| `odrin compare --pair HD:HDLL --net NET.spef [--net NET2.spef ...] [--net-name NAME] [--ports ...] [--corner all\|LIST] [--q auto\|N] [--no-cache] [--sta-only] [-o FOLDER]` | the net, both twins, their netlists and the shipped Liberty of every corner | a folder (by default `compare_NET_PAIR`, or `compare_PAIR` for several nets) with `compare.csv`, and the SPEF, Verilog, SDC and Tcl for `sta` of every net, twin and corner |
| `odrin report --cells tests/cases/cells.txt --nets DIR\|FILE [--nets ...] -o NAME.md [--corner all\|LIST] [--slew-limit PS] [--kit-points 1,3,5,7\|all] [--jobs N] [--no-cache]` | the pairs, a folder of one-net SPEF files, the kit | `NAME.md`, the findings, and beside it the folder `NAME` with the compare and kit-table CSVs and a histogram SVG per pair |
| `odrin report --verify NAME.md` | the findings and the net that its slew table names | nothing; it fails when a fresh simulation disagrees with the findings |
| `odrin pending-check` | `signoff/pending` | nothing; it fails when the open list breaks its rules |

The error ratio of a figure is |reduced - full| / max(2 ps, 5% of |full|), so a ratio above 1 is a miss. A measure that finds no crossing fails the run and gives no number. Slews are in library units: the time between the slew thresholds divided by the library's `slew_derate_from_library` (1.0 for hd and 0.75 for hdll). The thresholds come from each cell's own Liberty header.

## Playback speed

A reduced model is worth having because its playback is faster. `bench/playback_speed.sh` shows by how much, on a net of 1,001 nodes:

    bench/playback_speed.sh

It builds odrin (or takes the binary named by `ODRIN`), generates `net_speed_tree` (a 400 um met1 trunk and two branches of 300 um in 1 um sections, seed 1000) into `build/bench/playback_speed`, reduces it with `--q auto`, and runs `odrin check --no-cache --time-ngspice` with sky130_fd_sc_hd__buf_4 at tt_025C_1v80. `CELL` and `CORNER` name another cell or a single other corner. Each ngspice session runs one thread, and the two sessions run one after the other. The script prints the check's own table and then one row:

| Column | Meaning |
|---|---|
| `nodes` | the nodes of the generated net |
| `model order` | the order of the reduced model |
| `full net s`, `model s` | ngspice's transient time of each session, summed over the 12 points |
| `full/model` | the ratio of the two times |
| `worst error ratio` | the largest of the worst stage delay, wire delay and slew error ratios, and which figure it is |

It exits with an error when a step fails or a figure cannot be read from its output. The times depend on what else the machine is running, so compare the ratio rather than the seconds between runs. The script takes about 90 s. You run it yourself, because neither CI nor the tests run it. The run named in `doc/results.md` gives its figures.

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

## Comparing the twins

`odrin compare` answers the integrator's question for a net: how far does `sta`, with the kit's Liberty and the net's SPEF, stand from ngspice, for the hd cell and for its hdll twin?

    target/release/odrin compare --pair sky130_fd_sc_hd__buf_4:sky130_fd_sc_hdll__buf_4 \
        --net tests/cases/net_branch3.spef -o build/compare/net_branch3

Without `-o` the output goes into `compare_NET_PAIR` in the current folder (`compare_net_branch3_buf_4` here), or `compare_PAIR` for several nets.

The net is reduced as `odrin reduce` does it (`--q auto` unless given). One deck per net and corner holds four instances, each twin driving the full net and the reduced model, and runs the held-out grid with both output edges in one ngspice session, cached as `odrin check` caches. Then `sta` times each twin at each corner with the shipped Liberty of that corner, once with `dmp_ceff_elmore` and once with `arnoldi`, and reads the arrival and slew at every load port from the simulated input. OpenSTA's `prima` calculator needs CCS output waveforms, which the shipped NLDM files lack, so it would fall back to `dmp_ceff_elmore` and is not run. The corners are those that both libraries ship, or the list given with `--corner`. With several `--net` options the nets are compared in one run and the worst departures are taken over all of them. The nets and corners run in parallel, one ngspice session each, and `RAYON_NUM_THREADS` bounds how many run at once. With buf_4 on net_branch3 at tt, one corner took 29 s in a run of `odrin compare --no-cache` on 2026-12-20.

The output folder is written under a temporary name and renamed at the end, so a failed run leaves nothing and a new run replaces an old output whole. An existing folder is replaced only when every entry in it, at every level, is one that a compare writes, by name and by kind (a file where a file is written, a folder where a folder is). Otherwise the run stops before it starts, with the path of the first foreign entry, and nothing is removed. It holds `compare.csv` and a folder `sta/NET/TWIN_CORNER` (for example `sta/net_branch3/hdll_ss_n40C_1v44`) for each net, twin and corner. A net's folder name keeps the letters, digits, `_` and `-` of its name, and a name longer than 64 characters is cut to 47 and followed by `_` and a 16-digit hash of the whole name, so that the names built on it fit a file system:

| File | Contents |
|---|---|
| `net.spef` | the net as odrin writes it, with the driver as the instance pin `drv:X` (or Y, Z) and the loads as the design ports `ld0`, `ld1`, ... in the net's load order |
| `top.v` | the driver instance `drv`, the simulated input and every side input as input ports, and the load ports tied to the net with `assign` |
| `point0.sdc` to `point11.sdc` | one grid point each: `set_input_transition` in the library's time unit, `set_load` at every load port in its capacitive unit, `set_case_analysis` on every side input and enable at the deck's value, and `set_disable_timing` on their arcs |
| `run.tcl` | reads the Liberty, Verilog and SPEF, and reports every point, calculator, load port and edge as JSON |

You can run `sta -no_init -exit run.tcl` in such a folder yourself. `odrin compare` fails on a missing `sta`, on a crash, on any line of its output that says warning or error (the message quotes it), and on a report that is missing, repeated or cannot be parsed. `--sta-only` writes the files and runs `sta` without ngspice, which is how CI has `sta` read every net. It does not reduce the net, so it takes a net whose model would be too large for memory, but it checks the net as `reduce` does before it writes anything. When `sta` crashes, the message names the kept copy of its files and output.

The CSV has one row for each net, corner, twin, load pin, output edge and grid point. Times are in the row's `time_unit` and loads in its `capacitive_load_unit` (1ns and 1pF for both libraries). Slews are library transitions, which for hdll are the 20 to 80% time divided by 0.75, so hdll's input slews read 0.02, 0.08, 0.333333 and 1.2 ns for the grid's 15, 60, 250 and 900 ps.

| Column | Meaning |
|---|---|
| `net`, `corner`, `twin`, `load_pin`, `edge` | the net, the corner, the driving cell, the load pin as the SPEF names it, and the output edge |
| `input_slew`, `load` | the input transition and the load at every load pin |
| `time_unit`, `capacitive_load_unit` | the library's units (`1ns`, `1pF`) |
| `full_stage`, `full_wire`, `full_slew` | ngspice on the full net: input pin to load pin, driver output pin to load pin, and the load pin's slew |
| `reduced_stage`, `reduced_wire`, `reduced_slew` | the same on the reduced model |
| `dmp_ceff_elmore_stage`, `_wire`, `_slew` and `arnoldi_stage`, `_wire`, `_slew` | `sta`'s arrival at the load port, that arrival less the arrival at the driver's output pin, and the slew at the load port |
| `dmp_ceff_elmore_stage_departure_pct`, `_slew_departure_pct` and the same for `arnoldi` | (sta - ngspice) / ngspice on the full net, signed, in percent |

For one net the command prints the table, and for every run the worst departure of the stage delay and of the slew for each twin, corner and calculator, the sign kept. The departures are reported and never gated, because the Liberty is the kit's. Note three things when you read them. `sta` reports four significant digits, so above 1 ns its arrivals, and the wire delays taken as their difference, are quantised to 1 ps. `sta` adds the Liberty `capacitance` of a three-state output pin to its load (ebufn_2's Z adds 2.75 fF for hd and 2.96 fF for hdll), where the deck's cell carries its own output capacitance. And OpenSTA 3.1.0 needs two workarounds, which the files carry: the SPEF is read again for every point and calculator, because `dmp_ceff_elmore` keeps the first loads' reduction otherwise, and each SDC disables the driver's arcs that a constant turns off, because their slews are merged into the output pin otherwise (design review rows N7 and N8).

## Findings for the integrator

`odrin report` is what you hand on. It compares every net of a folder with every twin pair of a list at every shipped corner, as `odrin compare` does, drives each cell of the pairs into lumped loads at its tables' index points, as `odrin kit-tables` does, and writes the findings:

    target/release/odrin report --cells tests/cases/cells.txt --nets tests/cases -o build/report/findings.md

`--nets` takes a folder, whose `.spef` files are read in name order (its subfolders are not), or a SPEF file, and may be given again. Each file must hold one net, because a routed design's SPEF would mean hundreds of nets; take such a net with `odrin compare --net-name`. Every file is read and every net checked before the first run, so a garbled file stops the report with its file and line and writes nothing. The sessions run in parallel, one ngspice run of one thread each in a run folder of its own, `--jobs N` bounds how many run at once (one a core by default, and never more than the sessions, which a line says when you ask for more), and a line is printed as each one starts and ends. ngspice results are cached in `build/cache` as `odrin compare` caches them, the kit tables too, and `--no-cache` runs everything again.

`-o` names the findings file, which must end in `.md`. Its results go into the folder of the same name beside it: `compare_PAIR.csv` for each pair (the columns of `odrin compare`'s CSV, every net and corner), `kit_tables.CORNER.csv` for each corner and `model_error_PAIR.svg`, the histogram of each pair. The folder is written under a temporary name and renamed, then findings.md is written, so a failed report leaves neither. A results folder that holds anything else, or a folder under one of these names, is not replaced, and the message names the first such entry. An `-o` that names the cell list, a net file or any file in a `--nets` folder is refused, and so is one whose results folder holds an input, all before the first run. The findings are read back from the CSVs, and a missing or garbled CSV fails the report.

| Section | What it says |
|---|---|
| Summary | for each net and corner, the pairs whose twins both meet the slew limit at every load pin, those where only the hd or only the hdll twin does, and those where neither does |
| Which twin meets the slew limit | for each net, corner, pair and load pin, each twin's largest slew over the grid and both edges, its limit and its margin (limit less slew) |
| Where Elmore is optimistic | for each net and corner, how many points have a full-net wire delay above the loaded Elmore delay by more than max(2 ps, 5%), the point that comes closest, and every flagged point |
| Kit tables against ngspice | for each cell, corner, edge and figure with a table value more than 10% from ngspice, how many points, the largest disagreement with its sign and index, and the signed median |
| sta against ngspice | for each pair, corner and calculator, the largest departure of each twin's stage delay and slew, sign kept |
| Model error | for each pair, a histogram of the error ratios of the reduced models, with the worst |
| Not run, and left out | every net whose model misses (left out of the other sections, with its worst ratio), every session that failed and why, and what is never run |

The slew limit of a load pin is the receiving pin's `max_transition` where the SPEF names the receiving cell (`*D` on an `*I` entry) and its Liberty gives one, and else the receiving library's `default_max_transition`. A pin with no receiving cell, such as a macro's output port, takes the driving twin's own library, so the limit is 1.5 ns at tt and ff and 5 ns at ss for all of tests/cases. The slew table's Receiver column names the cell and pin behind each load pin, or says that none is named. `--slew-limit PS` sets one limit for every pin instead. A slew is compared in the receiving library's definition, so an hdll slew into an hd cell is the 20 to 80% time divided by 1.0, not 0.75. The loaded Elmore delay is the first moment from the driver's output pin with the point's load at every load pin (design review R3). The kit tables are run at every index point unless `--kit-points` names positions, as CI does with 1,4,7 on net_ladder3 and net_tree2. Their disagreements are the kit's own and are never gated.

The report exits with an error when a net's model misses or a session fails or is refused, after it has written findings that say which. `odrin report --verify NAME.md` checks the findings in two ways. It reads the slew table back and fails where a margin is not its limit less its slew, where a verdict is not the one its margins give, where a row is missing or stands twice for the nets, pairs and corners that the findings list, or where the summary does not follow from the table. Then it takes the row where the two twins differ most, simulates that net, pair and corner again with the cache bypassed, and fails unless both twins' slews agree with the findings within 0.05 ps (half the last printed digit) plus 0.01%. The same deck gives the same figures on the same ngspice, so the share only allows for another host. It fails too when no row's twins differ by more than twice that allowance, because a swap of the two columns could not be seen there. Only that one row is simulated again: the check catches a finding that is written wrongly, not a simulation that changed since. CI runs both on its fixed sample, and the planted fault `column_swap` swaps the hd and hdll columns of the slew table, which the check must catch.

The findings of the six generated nets and the five drawn nets of tests/cases and the routed net in tests/cases/routed, with all six pairs at the three corners, are in `doc/findings.md`, and `doc/results.md` names the run. clkbuf_8, mux2_4 and buf_4 meet the slew limit in both libraries on every net at every corner. The weaker inv_1, a21oi_2 and ebufn_2 meet it on net_ladder3 and net_tree2, and every pair meets it in both libraries on the five drawn nets. On the four nets of 78 fF and more (net_branch3, net_tree3, net_ladder10 and net_ladder100) at least one of their twins misses it at every corner, but for inv_1 on net_branch3 at ss, and on net_ladder10 and net_ladder100 both twins miss it everywhere. Where only one twin meets the limit, it is always the hd cell: inv_1, a21oi_2 and ebufn_2 on net_branch3 at ff, a21oi_2 on net_branch3 at ss and on net_tree3 at ff, and the same three on the routed net at tt. There the hdll twins miss only at the output port d[3], whose slew is judged in hdll's own definition (the 20 to 80% time divided by 0.75), and meet the limit at the two hd inv_1 receivers, where hd's definition applies.

## Nets

The ports of a net are its `*CONN` entries. An instance pin (`*I`) of direction O drives and one of direction I loads, and a design port (`*P`) is the other way round. A net with a bidirectional entry or without a single driver needs `--ports`, whose names are separated by commas (a space after a comma is dropped). Every output is written under a temporary name and renamed, so a failed command leaves no partial file, and an `-o` that names a folder is refused before any work. A run that is interrupted (Ctrl-C or a kill) cannot clean up, and can leave a staged folder `.NAME.partial.PID` or a file `.NAME.PID.STAMP.tmp` beside its `-o`. A stale staged folder is removed when the same `-o` is given again, and the rest stay until you remove them. `find . -name '.*.partial.*' -o -name '.*.tmp'` lists them. When the standard output is closed early (`odrin report ... | head -2`), odrin stops printing, goes on to the end of its run as if nothing had happened, and exits with status 1 and a line on the error stream.

The reader refuses what it cannot take with the file and line: an element number that a `*CAP`, `*RES` or `*INDUC` section gives twice, a value of R, C or L with a minus sign (`-0` too, since no SPEF value of these is negative), a line that ends in a backslash that escapes nothing, and a value outside the range below, which holds every on-chip wire and keeps the spread of conductances within what double precision can solve. A net with no `*CAP` section, or whose capacitors are all 0, has no delay to reduce and is refused by `reduce`, `info` and `compare`, which also refuse a load with no resistive path to the driver before `sta` or ngspice is started.

| Value | Least | Most |
|---|---|---|
| resistance | 1e-6 ohm | 1e9 ohm |
| capacitance (each entry and a net's total) | 0 | 1e-9 F |
| inductance | 0 | 1e-6 H |

Each ngspice run works in a folder of its own under `build/runs` (under `$SIGNOFF_DIR/odrin-runs` in a sign-off bench), which it removes when it succeeds. A run folder that cannot be made is named in the message. A run that fails keeps its folder, marks it with a file named `kept` and names it in its message, and you remove it when you are done. A folder without the mark whose process is gone was left by a run that was stopped, and the next odrin process to start a run removes it. When `sta` fails, its files and its output are copied into such a kept folder (`sta.log`), because the folder that `odrin compare` stages goes with the failure.

`tests/garbled.rs` feeds 250 garbled inputs, drawn with a fixed seed from the committed nets, Magic runs and a model, to `reduce`, `import` and `check`, and prints how many crashed, how many were refused without naming the file or a reason, how many left a file behind and how many were accepted where they must be refused. A case that fails stays in and stands on `signoff/pending` as `miss:test-garbled-NAME`. `tests/outputs.rs` does the same for outputs of `report` and `compare` that would replace the user's files (an `-o` over an input, a stranger's file or folder at any level of a folder that odrin replaces), and each must be refused before any run with every file left as it was. Its misses stand as `miss:test-outputs-NAME`.

A net of a file with many nets is named with `--net` (`--net-name` in `odrin compare`, where `--net` names the file), by its name with or without the file's escapes (`resp_msg[6]` or `resp_msg\[6\]`) or by its index (`*175`). An escaped space belongs to the name, so `net\ a` is the net `net a`, and it is written back escaped.

The nets of the benches are generated by `tests/cases/generate.sh` with fixed seeds, and taken from the gcd design's routed SPEF. Each section's R and C are jittered by up to 10% around the values given, which follow sky130A's Magic rules for minimum-width met1 and met2 (0.89 ohm/um, 0.08 to 0.17 fF/um).

| Net | Shape | Ports | R (ohm) | C (fF) | Model |
|---|---|---|---|---|---|
| net_ladder3 | 3 sections of 50 um met2 | drv, ld0 | 137 | 18.6 | full order |
| net_ladder10 | 10 sections of 50 ohm and 22 fF | drv, ld0 | 484 | 225.7 | q = 3, order 6 |
| net_ladder100 | 1 mm of met1 in 10 um sections | drv, ld0 | 903 | 170.4 | q = 3, order 6 |
| net_branch3 | tree, trunk of 10 and branches of 8 sections | drv, ld0, ld1 | 776 | 78.9 | q = 2, order 6 |
| net_tree2 | 200 um met2 trunk, branches of 120 and 60 um | drv, ld0, ld1 | 338 | 30.2 | q = 2, order 6 |
| net_tree3 | 150 um met1 trunk, branches of 200, 100 and 50 um | drv, ld0, ld1, ld2 | 451 | 84.4 | q = 2, order 8 |
| net_gcd_net_1 | gcd's `net_1`, from a tie cell to 22 loads | 23 instance pins | 660 | 41.1 | full order |

The order `--q auto` is the smallest q from 2 to 8 for which the model's port admittance agrees with the net's within 0.5% at seven frequencies from 1/(100 t) to 1/t, with t the fit slew (20 ps). A q of 1 is refused, because the reduced conductance matrix of a net with no path to ground is singular there. When q times the port count reaches the number of nodes, a model would be no smaller than the net, so the net is written unreduced (the full-order model, exact by Theorem 4). The criterion is the same at every size of net.

### Buses

`odrin gen bus` writes two or three parallel met2 lines at minimum width and spacing into one SPEF file, each line a net of its own. Line k, counted from 0 so that line 1 of three is the middle one, is the net `NAME_k` from the driver `NAME_k_drv` to the load `NAME_k_ld0`. It is a ladder of equal sections, each a resistor and a capacitor to ground at its far end, with the internal nodes `NAME_k:1`, `NAME_k:2` and so on. The far ends of the same section of two neighbouring lines are joined by a coupling capacitor, which both nets list with the same value, as OpenROAD's SPEF does. Every value is jittered by up to 10% from the seed, as in the ladders. A line count other than 2 or 3, a length that is not a positive number and zero sections are refused before anything is written. So are values that the SPEF reader would refuse after the jitter: a section under 1e-6 ohm (1.24e-6 um) and a net over 1e-9 F, which bounds a line at 5,864,220 um in a pair and 3,917,201 um in three.

The values per um come from `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, as Magic's extractor applies them to a 0.14 um line.

| Quantity | Per um | Section and keyword of the tech file |
|---|---|---|
| width and spacing | 0.14 um | drc, `width allm2,m2fill 140` (met2.1) and `spacing allm2 allm2,obsm2,m2fill 140` (met2.2), in nm |
| R | 0.893 ohm | extract, `resist (allm2)/metal2 125`, in milliohm per square |
| area to the substrate | 2.45 aF | extract, `defaultareacap allm2 metal2 17.5`, in aF/um² |
| fringe of a free edge | 37.76 aF | extract, `defaultperimeter allm2 metal2 37.76` |
| fringe of an edge that faces a neighbour | 1.18 aF | the free edge's fringe times (2/π) atan(0.02 × 17.5 × 0.14), with 17.5 from `defaultareacap` |
| coupling Cc of two neighbours | 113.6 aF | extract, `defaultsidewall allm2 metal2 50 0.3`, as 50 / (0.14 + 0.3) |

The capacitance to ground Cg of a line is its area plus its two edges, 41.39 aF/um for an outer line (one free edge and one facing) and 4.80 aF/um for the middle line of three. A line alone would have 77.97 aF/um, which is the 0.08 fF/um of the met2 ladders above. The neighbour takes all but 3% of a facing edge's fringe off the ground capacitance, and the lines are coupled by the sidewall rule instead, so an outer line holds 155 aF/um in all and the middle line 232 aF/um. An extraction of three 100 um lines drawn this way in Magic 8.3.629, run once on 2026-12-21 with a script that is not in the repository, gave the same Cg and Cc within 0.01%, once the 0.14 um line ends were taken off, and its DRC passed the lines and failed a spacing of 0.135 um.

`tests/cases/bus/bus2.spef` and `tests/cases/bus/bus3.spef` hold 400 um in 10 um sections. They are kept in a folder of their own, because `odrin report --nets` and the bench lists take one net a file. `odrin info` and `odrin reduce` read one line of a bus with `--net` (for example `odrin info tests/cases/bus/bus2.spef --net bus2_0`), and the reduction takes its couplings to ground.

## Crosstalk

The output ports of a macro run side by side, so a port's delay and the glitch on a quiet port depend on the neighbours. Nets that couple are reduced together as a group:

    target/release/odrin reduce tests/cases/group/coupled_pair.spef --net a --net b -o build/pair.red

The group is one admittance form over the nodes of all its nets. Each coupling capacitor between two nets of the group stands between their nodes, and each coupling to a net outside the group is grounded, as it is when a net is reduced alone. The command prints how much coupling it kept and how much it grounded. A coupling that both nets list, as OpenROAD writes it, is kept once, and the two listings must agree to 1e-6 of the larger. The ports are every net's driver and loads, net by net in the order of the `--net` options, and the `.red` file names each port's net. The order choice, the `.red` file and the subcircuit are those of one net with more ports. A group is factored through its nodes as one net is: the port rows are eliminated, and the interior block N_II + s C_II, whose C now holds the coupling capacitors between the nets, goes through one LDL^T. The first block of the Krylov basis holds each net's common mode in place of its driver's column. Until 702da2a a group went through faer's sparse LU of the whole admittance form, which refused three 4,000 um lines of `odrin gen bus` at 5,000 sections each and more ("G is singular", a residual of 1.7e-11 against 5.0e-3 where 1e-9 of it is allowed); `tests/group.rs` reduces that bus.

The passivity check holds net by net. Y-hat(0) times each net's all-ones vector must be zero to 1e-9, and with every driver held and the loads open, the DC gain from a net's driver must be 1 to its own loads and 0 to every other load, to 1e-9. The Elmore delay of a load is taken from its own driver with the other drivers held, so a coupling capacitor to a neighbour counts whole. `odrin check` plays back one net and refuses a group's model. `tests/group.rs` checks a group's moments against those of its dense admittance form, a group without coupling against its nets reduced alone, each net's DC conditions, and the Elmore delay of a two-net group by hand.

### Coupled playback

A coupled deck drives every net of a group from the same twin, because a macro's boundary is built from one library, and loads every load pin with the grid load. One net is the victim (the first of `bus2` and of the gcd pair, the middle line of `bus3`). For each grid point and victim input edge, the full nets run a copy of the group for every case and twin, and the model runs three:

| Case | Aggressors | Nets |
|---|---|---|
| quiet | input held low | full nets and model |
| same | switching with the victim | full nets and model |
| opposite, 7 offsets | switching the other way, their input edge moved by -3 to +3 thirds of the victim's quiet crossing | full nets at all seven, model at the full nets' worst for each victim load pin |
| Miller-2 | input held low, every coupling capacitor between the group's nets grounded at twice its value at both ends | full nets only |

The victim's quiet crossing is its driver's table delay at the point's slew and the victim's whole capacitance with the point's load at every load pin, the largest over the three corners, because one deck serves all of them. The offsets are fixed in `OFFSET_THIRDS` of `src/sim/coupled.rs`. The figures are those of playback (stage delay, wire delay and slew at every load pin of the victim), taken at the last crossing of each threshold, because a neighbour's edge can push a load pin across a threshold and back. The worst offset is the one with the largest full-net stage delay, and the model is compared with the full nets there, and in the quiet and same-way cases, with the playback's error ratio. The model runs one step behind the full nets: each transient holds the full nets at one grid point and edge and the model at the one before, because the worst offset is known only when the full nets' transient has been measured. The deck picks it in ngspice's control language, prints its index (`hd_worst_l0_fall_p3 = 0`), and sets the model's aggressor edge to it for the next transient; `odrin measure --coupled` fails a log whose choice printed a smaller full-net delay than the largest. The log prints six digits, so where two offsets print alike the deck's choice stands: in the full run on 702da2a, `xt_gcd_pair_buf_4` at ff had 136.2836 and 136.2841 ps at offsets 2 and 3, both printed as 1.36284E-10, and the post of that commit refused the deck's 3. A transient's cost grows faster than its copies: the first transient of `bus2` with the a21oi_2 twins at tt took 53 s with the model at all seven offsets (76 drivers), and the first two transients took 34 s this way (52 drivers), in ngspice runs on 2026-12-21 (design review N18). One deck serves the three corners and knows its corner by the supply (`@vdd[dc]`), so each corner ends its transients after its own settle time. A supply of none of its corners fails the run with a line that says so, and `odrin signoff-benches` refuses two corners of one supply. Note that the worst offset can lie at an end of the range, so a push-out is a lower bound of the worst, and a late aggressor edge can pull a settled victim back across its threshold, so the last crossing can come later than the Miller-2 case would have it (design review N17). `odrin xt-table` prints the offset of each largest push-out, and counts the points where the worst opposite-way stage delay exceeds the Miller-2 case by more than max(2 ps, 5% of the quiet delay), so that a timer which grounds the coupling at twice its value would fall short there. `tests/sta_coupling.rs` pins what OpenSTA 3.1.0 makes of the coupling that `spef::write` writes for two nets: with `read_spef -keep_capacitive_coupling` a driver is loaded with Cg, Cg + Cc and Cg + 2 Cc at `-coupling_reduction_factor` 0, 1 and 2, and without it every factor above 0 acts as 1. `tests/xt_hand.rs` builds the coupled deck of `bus2` at tt alone with the hd inv_1 at 60 ps and 7 fF, and runs an independent deck (`tests/cases/decks/hand_xt_point.sp`) of the rising input beside it. Their quiet, same-way and worst opposite-way stage delays must agree within 0.1 ps, and their push-outs within 0.2 ps.

A glitch deck holds the victim still by its driver, with the driver's input held low in one copy and high in the other, while the aggressors' input rises and then falls. The figure is the largest departure from the held level at every victim load pin while each aggressor edge settles. Its error ratio is |reduced - full| / max(5% of the full net's peak, 1% of vdd), so a peak of a few millivolts is not judged on noise. `tests/xt.rs` checks this measure against the closed form of a ramp of time t into a capacitive divider held by a resistor, V(t) = vdd (R Cc / t)(1 - exp(-t / (R (Cc + Cv)))), within 2%.

One coupled session of the two-line bus with the inv_1 twins on the four corner points of the held-out grid took 97 s at ss_n40C_1v44, and its glitch session 15 s, in runs of `signoff sim` on 2026-12-21. With the decks of 702da2a, which run the model only at the full nets' worst offset and end each corner after its own settle time (design review N18), the same coupled session took 78 s in a run of `signoff sim`.

## Large nets

Every step that touches the full net works on a sparse form of it, so a net's size is limited by memory and not by a count of unknowns. The port rows of the admittance form are eliminated, and the interior block N_II + s C_II of the nodal matrix is factored as L D L^T with the rows in faer's approximate minimum degree order. One factorization at s = 0 serves PRIMA's block solves, the net's moments and the Elmore delays with and without load, where the load pins are solved through their small Schur complement. The order choice factors N_II + jw C_II at its seven frequencies, two at a time, with the same order and elimination tree. It grows one basis a block at a time, because the model of q blocks is the leading part of the model of more, plans the memory of each order before its block is built, and hands the chosen model on to the .red file. A net with inductors, and a matrix handed in directly, goes through faer's sparse LU of the whole admittance form instead.

The L D L^T is the project's own (`src/reduce/ldl.rs`), with faer's AMD order. faer's sparse Cholesky was not used, because it factors L L^H of a Hermitian matrix, and N_II + jw C_II is complex symmetric. Its real part is positive definite, so it is factored without pivoting. faer's sparse LU would take it too, but it reports no small pivot, so a net that is singular in its values would pass unseen. The own factorization refuses a pivot below 1e-14 of the largest diagonal entry and names the node where the cancellation happened. `bench/factor_speed.rs` compares the two, and `doc/results.md` gives its figures.

The reduced model stays dense (nalgebra) and is refused above 2,000 states. Before anything large is allocated, the memory of the reduction is estimated from the net's sizes and q, and a reduction that needs more than MemAvailable of /proc/meminfo is refused with both figures.

Two steps keep the model passive on long nets, whose DC admittance is far below the conductance of one section. The common mode (every node at 1 V and no current), which the columns of G^-1 B sum to, takes the place of the driver's column in the first block, so it lies in the basis exactly. The reduced conductance is summed over the resistors as g (x_a - x_b)(x_a - x_b)^T, so it is not left to cancellation between large conductances. Without them a ladder of 1,000,000 sections of 1 ohm missed the DC conditions of the passivity check by 1.2e-9, against their limit of 1e-9.

The sparse path agrees with the dense one (nalgebra's LU, kept for matrices of up to 2,000 unknowns) on every net of tests/cases and of the gcd design, and on the reference's worked examples, to 1e-12 in basis span, reduced and net moments, Elmore delay and Y(jw) (`tests/sparse.rs`, `tests/prima_reference.rs`). Four drawn and routed nets miss that bound by up to 6.4e-11 and stand on the open list. Against exact rational moments the sparse path is the closer of the two on each of them.

### Generated large nets

`odrin gen routed-tree` and `odrin gen mesh` write a net of exactly the node count that you ask for, ports included, with the driver `drv` and the loads `ld0`, `ld1` and so on. A section is 2 ohm and 0.1 fF unless you give `--ohms` and `--ff`. Its R and C are jittered by up to 10% from the seed as in the ladders, and a seed gives the same file on every machine.

A routed tree has the driver at its root and a load at every leaf. Its branch points fall at random, and each stretch between them is a chain of sections from half to one and a half times the mean length, so no two loads are close together. A mesh is a square grid of junctions joined by straps of RC sections, with the driver at the middle junction and the loads at junctions spread evenly over the rest. The grid has enough junctions for the ports, and otherwise as many as keep about 32 sections in a span. The output line names the grid. Every node but the driver carries one capacitor.

| Shape | Fewest nodes for P ports | Resistors |
|---|---|---|
| routed tree | 2(P - 1) | nodes - 1 |
| mesh of n by n junctions | n², the smallest square that is at least 4 and at least P | nodes - 1 + (n - 1)² |

A count below the fewest nodes, fewer than two ports, a resistance or capacitance that is not positive, or a net too large for the free memory is refused, and no file is written.

`odrin info` reads one net and checks it as `odrin reduce` does, then prints its size and stops, so its run time is the read time of a reduction. The reader reads the element lines of a large section on every core, and it finds an internal node `NET:INDEX` by its index, which needs no hash.

`bench/reduce_speed.sh` generates routed trees and meshes of 1k, 10k, 100k and 1M nodes with four ports, their sections scaled so that every net holds 2 kohm and 1 pF in all, and prints for each the read time, the time and peak memory of `odrin reduce --q 4` and `--q auto`, and their ratios to the read. `PORTS`, `SIZES` and `SHAPES` change its nets, and `ODRIN` names a binary to use. It exits with an error when a step fails or when a net of four ports misses an aim: 100k nodes at q = 4 in under 1 s and three reads, and 1M nodes in under 15 s and 2 GB. The generated nets are deleted after use and never committed. `doc/results.md` gives its figures.

## Drawn nets

Five nets are drawn in Magic by `layout/draw.tcl` between sky130_fd_sc_hd cells, so that `extresist` splits them into a resistor network. Every wire is 0.14 um wide and runs from the driver's output pin to each load's input pin, with mcon (and via1 for met2) stacks on the li1 pins. The ports are labelled `drv`, `ld0` and `ld1` on the wire ends.

| Net | Wire | Driver | Loads |
|---|---|---|---|
| net_m1_100u | met1, 100 um | buf_4 (X) | inv_1 (A) |
| net_m1_400u | met1, 400 um | buf_4 (X) | inv_1 (A) |
| net_m2_100u | met2, 100 um | buf_4 (X) | inv_1 (A) |
| net_m2_400u | met2, 400 um | buf_4 (X) | inv_1 (A) |
| net_route_branch | met2 trunk of 150 um, via1, then met1 branches of 60 + 40 um to ld0 and 120 + 80 um to ld1 | buf_4 (X) | two inv_1 (A) |

To draw, check (DRC) and extract them, and import them:

    layout/extract.sh build/magic                                       # writes build/magic/NAME.ext and NAME.res.ext
    tests/cases/magic/generate.sh target/release/odrin                  # extracts and imports into tests/cases
    tests/cases/magic/generate.sh target/release/odrin build/m build/m  # the same into a folder of your own

`layout/extract.sh` sets PDK_ROOT to /opt/pdk when it is unset, because sky130A's `.magicrc` otherwise looks for the technology under `~/.ciel`. The extraction of all five took 2 s on 2026-12-21. Magic's files are committed in `tests/cases/magic` and the nets as `tests/cases/NAME.spef`, written by `generate.sh` and saying so in their first line, so `odrin compare --pair sky130_fd_sc_hd__buf_4:sky130_fd_sc_hdll__buf_4 --net tests/cases/net_m2_400u.spef` works as typed. The import tests do not need Magic, and one test extracts every net again, with PDK_ROOT unset and an empty HOME, and compares.

### Magic's lost capacitance

Magic 8.3.629's `extresist` keeps a drawn wire's resistance and loses its capacitance to the substrate. The node capacitances of its network add up to the net's coupling capacitance and no more: on the 400 um met2 line 1.173 fF, where the plain extraction's `.ext` file gives the net 31.387 fF to the substrate besides (on 8d5bb2a; the same figures were found at review on a07a678). The same line drawn vertically kept 1.28 fF at review, so the orientation is not the cause. An import of `ext2spice`'s netlist would make every drawn net a lumped capacitor at the driver, the fault that the wire-delay rows exist to catch. Magic's recipe for full RC extraction (`extract do resistance` in a flattened cell) puts all 31.4 fF on the driver node, and two port labels on one net crash `extresist` with a segmentation fault. `tests/import.rs` (`magic_keeps_only_the_coupling_in_the_network`) measures the defect on all five nets, so it fails once a Magic on the machine keeps the capacitance, and the import can then be simplified.

`odrin import NAME.ext NAME.res.ext --net NAME --ports drv,ld0 -o NAME.spef` therefore reads two files of one Magic run: the resistor network with its node coordinates from extresist's `NAME.res.ext`, and the net's capacitance to the substrate (its `node` line, under any of its `equiv` names) and its coupling capacitance (its `cap` lines) from the plain extraction's `NAME.ext`. A resistor whose ends lie more than 1 um apart (Manhattan) is a run of wire of that length, cut into sections of at most 10 um, and each section carries its share of the capacitance by length, half at each end. Resistors inside a pad or a contact stack carry none. The coupling to each other node is spread the same way, and a `cap` line to the substrate is grounded. The readers take the lines that Magic 8.3 writes and refuse a hierarchical cell (`use`, `merge`), an unknown line, a bad number, a resistor that leaves the net, a net with no run of wire, a net with no capacitance, and a net in which extresist wrote one rnode name twice, each with its file and line. The last is what Magic writes for a pin with two labels of one name: the nets A and X of sky130_fd_sc_hd__clkbuf_8's own layout, flattened and extracted the same way, are refused so on 752781e, because their resistors can't be placed, and its internal net a_110_47# is refused for having no run of wire longer than 1 um.

The nets as imported on 8d5bb2a. The wire resistance is that of extresist's resistor between the driver's pad and the load pin, 0.125 ohm per square. The Elmore delays are unloaded, with the coupling grounded as the reduction grounds it, and `tests/import.rs` holds them against the closed form of the drawn lines (0.5 R C for net_m2_400u, 0.06% apart; the two branches of net_route_branch 2.7% and 2.1% apart, where via1 adds 4.4 ohm to the trunk), within 3%.

| Net | Nodes | Wire (ohm) | C to the substrate (fF) | Coupling (fF) | Wire in sections | Elmore delay (ps) | Model |
|---|---|---|---|---|---|---|---|
| net_m1_100u | 30 | 89.16 | 8.521 | 1.206 | 102.1 um, 12 | 0.433 | q = 2, order 4 |
| net_m1_400u | 60 | 357.02 | 33.945 | 1.206 | 402.1 um, 42 | 6.274 | q = 2, order 4 |
| net_m2_100u | 30 | 89.14 | 7.996 | 1.173 | 102.1 um, 12 | 0.408 | q = 2, order 4 |
| net_m2_400u | 60 | 356.99 | 31.387 | 1.173 | 402.1 um, 42 | 5.811 | q = 2, order 4 |
| net_route_branch | 68 | 138.30, 89.08 to ld0, 178.36 to ld1 | 37.404 | 1.418 | 454.2 um, 49 | 4.845 to ld0, 5.997 to ld1 | q = 2, order 6 |

The 2.1 um of wire beyond the drawn length are resistors inside the two cells whose ends lie more than 1 um apart, which carry their share too. The five nets are played back in the full sign-off with all six pairs at the three corners, and net_m2_400u is one of the two nets of the fixed sample.

## Sign-off

The project is signed off by `signoff`, the sign-off tool that this project needs. Only a run whose last line reads SIGNOFF PASS is signed off.

    target/release/odrin signoff-benches
    signoff run signoff/odrin.toml              # the fixed sample, as CI runs it
    signoff run signoff/odrin.toml -D set=full  # every net and pair

The locked limits (`signoff/odrin.limits.toml`, and `signoff/ports.limits.toml` for the port Liberty) are copies of the shared lock, and `signoff run` fails when they differ from it. When the lock changes, copy it in from the project's root with `rsync -rl --exclude pending ../shared/lock/ .`.

Each playback bench has three spec rows (stage delay, wire delay and slew error ratio, at most 1), judged at the three corners on decks that `signoff` runs itself with the kit's netlists. The sample set plays net_branch3 and net_m2_400u back with all six pairs, and the full set takes every net of the two tables above. A net that stands on `signoff/pending` as `miss:NET` is left out of the full set by `odrin signoff-benches`, and a miss of a sample net is refused. The `kit_tables` bench prints the median error of delay and of transition for each library, each at most 25% on plain netlists, at index positions 1, 3, 5 and 7 of each axis in the sample set and at all 49 points in the full set. A kit-table row that stands on `signoff/pending` as `miss:ROW-CORNER` (for example `miss:kit_hdll_transition-ss_n40C_1v44`) is left out at that corner in both sets, with the row's reason in the bench file, and is judged at the other corners. `odrin pending-check` refuses a `miss:` row whose net or row is still judged by either bench file, one at a corner that the two libraries do not both ship, and one that names neither. Four planted faults must be caught, the fourth described below: a projection with a different left basis (`tests/faults/left_basis.patch`) must be refused by the passivity check, a lumped capacitor at the driver in place of the model (`tests/faults/lumped_driver.patch`) must fail the wire-delay row of net_m2_400u with the clkbuf_8 twins, and the hd and hdll columns of the slew table swapped in findings.md (`tests/faults/column_swap.patch`) must be refused by `odrin report --verify`. What is not met or not built yet stands in `signoff/pending`, which CI prints. CI runs `.ci/run`. The figures of the last full run are in `doc/results.md`.

The crosstalk benches take the groups of `GROUPS` in `src/xt_benches.rs`: the two-line and three-line buses of `tests/cases/bus` and the pair of gcd's routed nets with the most coupling between them (`_034_` and `net314`, 2.71 fF, which `tests/xt.rs` finds again). The sample set holds `xt_bus2_inv_1` and `glitch_bus2_inv_1` on the four corner points of the held-out grid (15 and 900 ps, 1 and 33 fF), and the full set every group with all six pairs on all 12 points. A fourth planted fault reduces each net of a group alone with its coupling grounded (`tests/faults/coupling_grounded.patch`), and the glitch row of `bus2` with inv_1 must catch it.

Each path bench (`path_A_B_PAIR`) drives net A from both twins of a pair, places sky130_fd_sc_hd__inv_1 at net A's first load pin as the receiver, and lets the receiver drive net B. The chain runs once with both full nets and once with both reduced models, on the held-out grid. The path delay runs from the input pin's crossing of the driver's input threshold to the crossing of the receiver's output threshold at net B's first load pin. The spec row bounds the worst |reduced - full| / |full| over both twins, both edges and the 12 points at 10%. The sample set holds net_branch3 then net_tree2 with all six pairs, and the full set adds net_tree3 then net_ladder10 and net_ladder100 then net_branch3, from the lists `SAMPLE_PATHS` and `FULL_PATHS` in `src/benches.rs`.

One deck serves all three corners, so its settle time must cover the slowest driver at ss. The settle time is set for each grid point from the drivers' tables at that point's slew and load, the decks keep only the vectors that they measure, and the largest step is 2 ps. The path session of a21oi_2 at ss took 81 s this way in a run of `signoff sim` on 2026-12-20, where a single settle time for the whole grid, every vector kept and a 1 ps step took 7 minutes. Note that a model which keeps a net's total capacitance hardly moves the path delay, because the receiver's delay into that capacitance is most of the path, so the wire-delay rows and not the path rows are the gate for the wire itself.

| Bench | Figure | Bound |
|---|---|---|
| `pb_NET_PAIR` | worst error ratio of stage delay, wire delay and slew | 1 |
| `xt_GROUP_PAIR` | worst error ratio of the victim's stage delay, wire delay and slew, quiet, same way and at the worst opposite-way offset | 1 |
| `glitch_GROUP_PAIR` | worst glitch ratio at the held victim's load pins | 1 |
| `path_A_B_PAIR` | worst path error | 10% |
| `kit_tables` | median error of delay and of transition for each library | 25% |

## Dependencies

| Crate | Why |
|---|---|
| nalgebra | dense LU, QR and eigenvalues for reduced models, the poles and the passivity check |
| faer | the AMD order of the sparse path, and its sparse LU for nets with inductors |
| clap (derive) | the command line |
| rayon | one worker per run folder for parallel runs |
| serde, serde_json | the .red file |
| sha2 | the cache key |
| flate2 | hdll's gzipped Liberty files |
| plotters (SVG backend only) | the histograms of the findings |
| num-rational, num-bigint, num-traits (tests only) | exact moments of the reference's worked examples |

ngspice 45, the sky130A kit and `signoff` are used where they are installed. The SPEF and Liberty readers are the project's own, because the crates for them are AGPL or unlicensed. They are limited to what odrin needs and refuse the rest with the file and line.

## Layout

| Path | Contents |
|---|---|
| `src/net` | the Net type, the SPEF reader and writer, the generators |
| `src/reduce` | MNA, dense and sparse, the L D L^T, PRIMA, moments, Elmore delay, poles, the order choice, the memory plan and the passivity check |
| `src/model` | the .red file and the ngspice subcircuits of the net and the model |
| `src/kit` | the Liberty reader, the cell netlists and the shipped corners |
| `src/sim` | the playback and path decks, ngspice runs and cache, and the measurement |
| `src/sta.rs` | the files for `sta`, its run and the parse of its reports |
| `src/findings` | `odrin compare` (both twins in ngspice and in `sta`, and the departures) and `odrin report` (the runs, the results read back, the sections of findings.md, the histograms and `--verify`) |
| `tcl` | the `sta` script template |
| `src/stage.rs` | a driver cell as the decks use it: its pins, arc, thresholds and tables |
| `src/playback.rs`, `src/kit_tables.rs` | playback of a model against its net, and the kit's tables against ngspice, both above `src/stage.rs` |
| `decks` | the deck templates of the playback, the path and the kit tables |
| `bench` | `playback_speed.sh` (the playback time of a model against its net), `reduce_speed.sh` (reduction of generated nets up to 1M nodes) and `factor_speed.rs` (the L D L^T against faer's LU) |
| `layout` | the Magic scripts that draw the nets and extract them |
| `tests/cases` | inputs that the project writes, with `generate.sh` for the nets, a routed net with instance-pin ports under a name map in `routed`, and Magic's extraction files of the drawn nets with their generator in `magic` |
| `tests/fixtures` | files taken from elsewhere, such as the gcd design's SPEF from the OpenROAD flow, each with a README that says how it was made |
| `tests/faults` | the planted faults |
| `signoff` | the configuration, the locked limits, the generated bench files and `pending`, and `kit_extracted.toml` for the kit tables on the kit's extracted layouts (a measurement, not part of the sign-off) |
| `doc/design_review.rst` | the design review table |
