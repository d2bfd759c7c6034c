Design review
=============

The plan was reviewed before the design work, and again by reading it against the specification. Each row gives the failing case, its severity, the fix and the test or run that covers it. A row whose covering part is not built yet says so, and the part stands on ``signoff/pending`` under the key given.

Rows R1 to R10 come from the first review. Rows S1 and S2 come from the second, which read the plan and simulated nothing. Rows N1 to N19 were found while the parts were built. Rows X1 to X5 come from a later round that read the sections Nets, Crosstalk and Port Liberty of the plan and measured OpenSTA 3.1.0 and Yosys 0.69 on small files. The parts that they guard are not built yet, so each names the test or run that will cover it and the ``unbuilt:`` row of ``signoff/pending`` that it waits for.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Port directions of ``*P`` entries read as instance pins. An input-port net (``*P clk I`` with ``*I u1:A I``) is refused for having no driver, and an output-port net (``*P out O`` with ``*I u2:X O``) for having two.
     - high
     - An ``*I`` of direction O and a ``*P`` of direction I drive. An ``*I`` of direction I and a ``*P`` of direction O load. A B entry, or no single driver, needs ``--ports``.
     - ``tests/spef.rs``: ``input_port_drives_its_net``, ``output_port_loads_its_net``, ``port_nets_of_a_flow_style_file`` (nets written in the form of the gcd SPEF), ``bidirectional_entry_needs_ports``, ``two_drivers_refused``, ``no_driver_refused``. ``tests/gcd.rs`` on the flow's own SPEF of gcd (``tests/fixtures/gcd/6_final.spef``): ``every_gcd_net_is_read_and_sorted_by_the_driver_rule`` (all 504 nets become nets, 468 driven by an instance pin and 36 by an input port, and none is refused) and ``gcd_port_nets_follow_the_driver_rule`` (``clk`` and ``req_msg[9]`` are driven by their ports, and ``resp_msg[6]`` loads the net that ``output51:X`` drives).
   * - R2
     - G-hat of a floating net is singular at q = 1 in the admittance form, and an expansion point applied to the first block breaks DC.
     - high
     - Nets are reduced with q of 2 or more and ``--q 1`` is refused with the reason. With ``--s0`` the first block stays G^-1 B. The passivity check asks for Y-hat(0) times the all-ones vector to be 0 and the DC gain to every load to be 1.
     - ``tests/reduce_theorems.rs``: ``q1_is_singular_for_a_floating_net`` (the condition number is infinite, where the first review gave about 1e14), ``s0_model_keeps_dc_gain_1`` (DC gain 1 of a 10-section ladder of 500 ohm and 22 fF a section at two expansion points, and a failed DC check when the first block is shifted too). The first review's admittance figures (22.6 mS and 0.166 mS) were not reproduced, so the tests pin the behaviour and not those numbers.
   * - R3
     - Elmore optimism judged from a bare-net Elmore delay against a loaded, driver-referenced delay, with sub-picosecond noise deciding the sign.
     - high
     - The Elmore delay is computed with the grid point's load at every load pin, the wire delay runs from the driver's output pin, a flag needs more than max(2 ps, 5%), and the step is small enough that halving it moves no delay by 0.1 ps.
     - ``tests/reduce_theorems.rs``: ``elmore_of_a_three_node_ladder_by_hand`` (3.1 ps unloaded, 9.1 ps with 10 fF), ``elmore_of_a_tree_with_two_loads``, ``elmore_of_a_mesh_matches_the_admittance_moments``. ``tests/playback.rs``: ``halving_the_step_moves_no_delay_by_more_than_a_tenth_of_a_ps`` (the largest step is 2 ps, and halving it moved no delay by more than 0.002 ps in a run of the test on 2026-12-20; 5 ps moved a slew by 0.2 ps against the hand-written deck, so the step stays at 2 ps), ``loaded_elmore_at_each_grid_load_by_hand`` (6.3, 8.1 and 15.9 ps for three sections of 100 ohm and 10 fF with 1, 7 and 33 fF, as ``odrin check`` prints them beside the wire delay). ``tests/report.rs``: ``elmore_optimism_of_a_three_node_ladder_by_hand`` (Elmore 6.3 ps by hand with 1 fF at the load; wire delays of 8.299 and 8.301 ps, of which only the second is flagged; 95 and 94.99 ps of Elmore against a 100 ps wire delay for the 5% side) and the section "Where Elmore is optimistic" of findings.md.
   * - R4
     - The whole sign-off matrix does not fit in CI.
     - high
     - CI signs off a fixed sample, and ``-D set=full`` takes every net and pair.
     - ``.ci/run`` prints the time of every step and the whole. The sample holds net_branch3 and net_ladder10 with all six pairs at the three corners, the path of net_branch3 then net_tree2 with all six pairs, the kit tables at index positions 1, 3, 5 and 7 and the three faults. net_m2_400u cannot join it yet (row N4, ``unbuilt:net_m2_400u``). ``.ci/run`` on a clean clone pinned to two cores took 2,091 s, 1,620 s of it for the sign-off, on commit d521208. One deck serves every corner, so its settle time covers the slowest driver at ss; the decks were brought within the budget by a settle time for each grid point, by keeping only the measured vectors and by a largest step of 2 ps (the path session of a21oi_2 at ss went from 7 minutes to 81 s). The step "report" adds ``odrin report`` on net_ladder3 and net_tree2, the two lightest nets, with all six pairs at three corners; on b6144c5 it took 780 s and the whole run 3,277 s on two cores (``doc/results.md``).
   * - R5
     - The Krylov basis and the reduced matrices of the worked examples are irrational, so exact rationals cannot hold them.
     - medium
     - Moments and the reduced transfer function are exact, computed in the unnormalized Krylov basis. X, G-hat, C-hat, B-hat and the poles are compared in floating point to their printed digits.
     - ``tests/prima_reference.rs``: ``rc_ladder_moments_are_exact``, ``rc_ladder_reduced_moments_are_exact``, ``rc_ladder_basis_and_poles_match_the_printed_digits``, ``rlc_ladder_moments_are_exact``, ``rlc_ladder_poles_match_the_printed_digits``, ``lc_ladder_gives_a_singular_reduced_g``.
   * - R6
     - Run folders named by worker collide between processes, and a result of one corner is cached under the key of another.
     - medium
     - Each process makes its own run folder (under ``$SIGNOFF_DIR`` in a bench), with a subfolder for each worker, and cache entries are written under a temporary name and renamed.
     - ``tests/playback.rs``: ``two_processes_at_two_corners_keep_their_own_results`` runs ``odrin check`` at tt and ss at once on one cache and compares each with a run of its own.
   * - R7
     - Misses keyed by cell and corner, while the model under judgement is a net's.
     - medium
     - A miss is keyed ``miss:NET`` with the worst ratio and where it occurred. A miss of a net of the fixed sample cannot be listed and fails CI.
     - ``src/pending.rs`` tests ``a_miss_outside_the_sample_may_stand`` and ``a_miss_of_a_sample_net_fails``, run by ``odrin pending-check`` in ``.ci/run``. Leaving a missed net out of the full configuration and the findings comes with the report (``unbuilt:report``).
   * - R8
     - A stage-delay bound cannot catch a wrong wire model.
     - high
     - Stage delay, wire delay and load-pin slew are all gated at max(2 ps, 5%), and a lumped capacitor at the driver is planted as a fault.
     - The ``lumped_driver`` fault of ``signoff/odrin.toml``, caught by the ``branch3_buf_4_wire`` row (wire ratios from 11.2 to 20 over the three corners, the worst at tt, in the sign-off run of 2026-12-20). On net_branch3 the wire delay is 23 to 51 ps of a 170 to 600 ps stage delay, so no change of the net's values was needed.
   * - R9
     - On a net with many pins, q times p exceeds the net, and the model is larger than the net.
     - high
     - When q times p reaches the net's nodes (and inductor currents, for the RLC examples), the net is written unreduced as the full-order model, and the .red file and the output say so. The plan first counted the unknowns (nodes plus port rows), which left this row's own failing case standing: gcd's ``net_1`` has 23 pins, 42 nodes and 65 unknowns, so at q = 2 it was reduced to 46 dense states, more than the net has nodes.
     - ``tests/reduce_theorems.rs``: ``full_order_rule_starts_where_q_p_reaches_the_nodes``, ``a_net_with_many_pins_comes_out_full_order``. ``tests/playback.rs``: ``a_full_order_model_plays_back_like_its_net`` (no figure differs by 0.05 ps in ngspice). ``tests/gcd.rs``: ``largest_gcd_net_comes_out_full_order`` (``net_1`` at q = 2, at q = 3 and with ``--q auto``) and ``full_order_model_of_the_largest_gcd_net_plays_back_exactly`` (at one point, 60 ps and 7 fF with the hd buf_4 at tt, no figure of the 132 at its 22 load pins differs by 0.05 ps, and the figures carry the SPEF pin names).
   * - R10
     - No factorization for the order choice above 2,000 unknowns, and no fill-reducing ordering.
     - medium
     - The plan chose the order from the change between q and q + 1 above 2,000 unknowns. As built, one criterion holds at every size: the full net's Y(jw) within 0.5% at the seven frequencies. N_II + jw C_II is complex symmetric with a positive definite real part, so it is factored as L D L^T without pivoting, in the AMD order and elimination tree of the real factorization (faer gives the order, and the factorization is the project's, because faer's Cholesky is for Hermitian matrices). The trial models come from one basis grown a block at a time, with the memory of each order planned before its block is built, and the chosen model is the one written at s0 = 0. One reviewer read the choice against the specification and accepted it with four changes: record it here and in the README, stop refusing ``--q auto`` where q = 8 would pass a limit, commit a run of ``--q auto`` on 100,000 nodes, and measure meshes and many-port nets. All four were made.
     - ``tests/sparse.rs``: ``order_choice_on_a_net_of_100k_nodes`` (the criterion, the fit slew and the seven frequencies in the .red file, and Y(jw) against faer's complex LU within 2.6e-10), ``a_basis_grown_block_by_block_projects_as_a_fresh_one``. ``bench/reduce_speed.sh`` on 6c56cdc: ``--q auto`` cost up to 2.3 s more than ``--q 4``, at 1,000,000 nodes, and with 16 ports it chose q = 2 in less time than ``--q 4`` took (``doc/results.md``).
   * - S1
     - The timed-path gate is in no bench file, so a path 15% off still ends in SIGNOFF PASS.
     - high
     - The path benches and their 10% rows go into both bench sets, with a fixed sample in CI, and their time into the CI budget.
     - The path benches ``path_branch3_tree2_PAIR`` of the six pairs, each with a 10% row, in both bench sets, and in the full set also ``path_tree3_ladder10_PAIR`` and ``path_ladder100_branch3_PAIR``. The worst path error of the full run of d521208 was 0.0057%. ``tests/path.rs``: ``one_path_point_agrees_with_a_hand_written_deck`` (``tests/cases/decks/hand_path_point.sp``, both edges within 0.1 ps), ``the_path_gate_catches_a_lost_capacitance_and_not_a_lumped_net``, ``path_settle_time_covers_both_stages``. ``tests/measure.rs``: ``path_error_by_hand``, ``worst_path_picks_the_largest_in_either_order``, ``path_error_just_past_the_bound``, ``a_failed_or_garbled_path_log_fails``, ``measure_command_prints_the_worst_path_error``. The path sessions are in the CI time of row R4.
   * - S2
     - ``sta`` times a different arc from the one the deck simulates, because nothing holds the side inputs.
     - high
     - ``set_case_analysis`` holds every side input and enable at the deck's value, and arrival and slew are read from the simulated input for each output edge. OpenSTA 3.1.0 still merges the slews of arcs that it disables by a constant into the output pin, so ``set_disable_timing`` must also cut the held inputs' arcs before the slew is read.
     - Every SDC that ``odrin compare`` writes holds the side inputs with ``set_case_analysis`` at the values of ``Driver.side`` and cuts their arcs with ``set_disable_timing``, and every report is read with ``-from`` the simulated input. A run of OpenSTA 3.1.0 on one mux2_4 at tt with a small SPEF, before the files existed, showed the case: without case analysis the worst arrival at X started at S (0.216 ns rising, against 0.157 ns from A0). With S and A1 held at 0 the slew read 0.0540 ns until the S and A1 arcs were disabled (0.0537 ns). ``tests/sta.rs``: ``held_side_inputs_leave_sta_the_simulated_arc`` runs mux2_4, a21oi_2 and ebufn_2 of both libraries at tt at 15 ps and 1 fF. With the files as written, the worst path at either edge starts at the simulated input, no path starts at a side input, and the arrival and the slew at the output match the arc's own ``cell_rise``, ``cell_fall`` and transition tables within 0.5%. With the case analysis and disable lines taken out of a copy of the SDC, every cell fails: mux2_4's worst path starts at S and a21oi_2's at A2, both with rising arrivals 15 to 45% above the tables, and ebufn_2, whose worst path still starts at A, gains a path from TE_B and a slew 1.8 to 2.2% off.
   * - N1
     - With the first block kept as G^-1 B, an expansion point does not remove the singular G-hat of the reference's LC example at q = 2, although the plan names ``--s0`` as its remedy.
     - low
     - None is needed for nets, which are RC. The LC case is pinned at q = 2 (singular for every s0) and at q = 3 with s0 = 1 (invertible).
     - ``tests/prima_reference.rs``: ``lc_ladder_gives_a_singular_reduced_g``.
   * - N2
     - A settle time of 3 ns plus two input ramps, the same for every driver, is too short for the hd a21oi_2 at ss: with 33 fF at both load pins of net_branch3 its output rises through 50% 3.9 ns after the input, and the 80% crossing falls after the end of the run, so the slew measure finds nothing (sign-off run of 2026-12-20, before the fix).
     - high
     - The settle time is twice the slowest of the driver's four tables at the grid's slowest input and the net's whole capacitance with the largest loads, plus twice the loaded Elmore delay and 1 ns, at every corner that the deck serves, and never less than before.
     - ``tests/playback.rs``: ``settle_time_follows_the_slowest_driver_and_corner``. The sample sign-off runs a21oi_2 and ebufn_2 at ss.
   * - N3
     - The kit-table gate on plain netlists, at most 25% median error, misses at ss for hdll transitions once all 49 index points are taken: every hdll cell's ngspice transition is faster than its table there, by signed medians from 12% to 44%. The 16 points of the sample set give 23.0%, so CI passed while the full set failed, and the miss stood on the open list while its row was still judged.
     - medium
     - The row ``kit_hdll_transition`` is left out at ss_n40C_1v44 in both bench sets, with its reason, and judged at tt and ff. The bound is unchanged. ``odrin pending-check`` refuses a ``miss:`` row whose net or row either bench file still judges. Characterization on the kit's extracted layouts was measured at all 49 points and every corner and not taken. With the 10% bound that goes with it, three of the four rows would miss at ss (14.6, 14.1 and 10.2%) and three at ff (15.6, 10.3 and 14.7%), where the plain netlists with 25% miss one row of twelve. The extracted layouts lower the error at tt and at ss but double the hd delay error at ff (7.1 to 15.6%), and their signed medians are about -14% at ss and +14% at ff for hd delay. The tables thus spread wider between ss and ff than the combined models do, which points at the models and not at the netlists. The discrete models keep 21% of the tt saturation current of a 1/0.15 um pfet_01v8_hvt at ss where the combined ones keep 26%. The Liberty files carry no model version, so which models made the tables is an inference. The drivers and the gate stay on the plain netlists with the 25% bound, because ``signoff`` simulates with the combined models.
     - ``src/benches.rs``: ``a_missed_kit_row_is_left_out_at_its_corner_only``. ``src/pending.rs``: ``a_miss_whose_part_is_still_judged_fails``. The full sign-off and ``signoff sim signoff/kit_extracted.toml kit_tables`` for the medians, and ``tests/cases/decks/review_figures.sh`` for the saturation currents and the effect of ``sa``, ``sb`` and ``sd``, all with their runs in ``doc/results.md``. ``miss:kit_hdll_transition-ss_n40C_1v44`` on ``signoff/pending``.
   * - N4
     - Magic 8.3.629 does not give a drawn wire its capacitance as a distributed network. With ``extresist`` and ``ext2spice extresist on`` a 400 um met2 line between a buf_4 and an inv_1 keeps 357 ohm but only 1.17 fF: the node capacitances of ``extresist``'s network add up to the net's coupling capacitance (1,173 aF), and its 31,387 aF to the substrate in the plain extraction's ``.ext`` file are lost (on 8d5bb2a, and at review on a07a678). The same line drawn vertically kept 1.28 fF at review on a07a678, so the orientation is not the cause. With ``extract do resistance`` all 31.4 fF sit on the driver node. Two port labels on the net crash ``extresist``. Imported from ``ext2spice``'s netlist, the drawn nets would thus be lumped capacitors at the driver, the case that the wire-delay rows exist to catch.
     - high
     - ``odrin import`` reads two files of one Magic run: the resistor network with node coordinates from ``NAME.res.ext``, and the net's substrate and coupling capacitance from the plain extraction's ``NAME.ext``. A resistor whose ends lie more than 1 um apart (Manhattan) is a run of wire, cut into sections of at most 10 um, and each section carries its share of the capacitance by length, half at each end; resistors inside pads and contact stacks carry none. The five drawn nets are played back in the full set with all six pairs at the three corners, net_m2_400u replaces net_ladder10 in the sample, and the lumped-capacitor fault runs on net_m2_400u with the clkbuf_8 twins. ``layout/extract.sh`` exports PDK_ROOT's default before Magic starts, because ``sky130A.magicrc`` looks under ``~/.ciel`` without it.
     - ``tests/import.rs``: ``imported_totals_equal_the_ext_capacitance`` (grounded and coupled totals of all five nets against the ``.ext`` node and cap lines, to 0.1%), ``elmore_delays_agree_with_the_drawn_lines`` (net_m2_400u against 0.5 R C from 400 um, 0.125 ohm per square, 0.14 um and the ``.ext`` total, and both branches of net_route_branch in the closed form of a distributed tree, within 3%), ``port_nodes_lie_the_drawn_length_apart``, ``magic_keeps_only_the_coupling_in_the_network`` (the defect itself, on all five nets), ``limits_of_the_spread_and_a_case_past_each``, ``committed_extractions_import_to_the_committed_spef``, ``fresh_extraction_agrees_with_the_committed_spef`` (Magic run again with PDK_ROOT unset and an empty HOME), ``garbled_extractions_are_refused_by_file_and_line``. The ``lumped_driver`` fault of ``signoff/odrin.toml``. The full sign-off with the five nets in ``doc/results.md``.
   * - N5
     - A model that keeps a net's total capacitance moves the path delay too little for the 10% path gate. With net_ladder10's model replaced by its total capacitance at the receiver output (every load pin tied to it), the path of net_branch3 then net_ladder10 with the hd buf_4 at tt moves by 2.1% at most, because the hd inv_1 into the ladder's 226 fF makes most of a path delay of 1.1 to 2.6 ns.
     - low
     - None in the path gate, which judges the models in a timed path. The wire itself is gated by the wire-delay rows of the playback benches at max(2 ps, 5%). The path gate does catch a model whose capacitance is wrong: net_ladder10's model with half its capacitance moves the same path by 42.8%.
     - ``tests/path.rs``: ``the_path_gate_catches_a_lost_capacitance_and_not_a_lumped_net`` runs the models, the halved net B and the lumped net B at the 12 grid points and pins both sides of the 10% bound.
   * - N6
     - The decks named their nodes, instances and measures after the SPEF pin names (``l_hd_full_u_a:A``). ngspice ends a ``$&name`` reference at the colon, so a net with instance-pin ports, which every routed net has, played back with no figure at any corner.
     - high
     - The decks name every node, instance and measure by index (``l0``, ``l1``), and the figures are mapped back to the SPEF pin names when the log is read.
     - ``tests/routed.rs``: ``a_pair_plays_back_and_reports_every_load_by_its_pin_name`` plays the inv_1 twins back at tt_025C_1v80 on ``tests/cases/routed/pins.spef`` (instance-pin ports under a name map, the divider ``/``, the bus bit ``d[3]`` and the escaped ``col\[2\]``) and checks every figure's pin name. ``the_sign_off_names_only_its_own_words`` checks the bench files and the deck of gcd ``net_1``.
   * - N7
     - OpenSTA 3.1.0's ``dmp_ceff_elmore`` keeps the reduction of the parasitics that it made for the first loads of a session, so one script over the grid times every later point with stale wire delays. On net_branch3 with the hd buf_4 at tt, 60 ps, ld0 rising, separate sessions gave 254.8, 282.6 and 383.9 ps at 0, 7 and 33 fF, and one session gave 254.8 ps at all three. A fourth point at 100 fF dropped the parasitics altogether (470.4 ps, no wire delay).
     - high
     - The run script reads the SPEF again after each point's SDC and after each change of calculator.
     - ``tests/sta.rs``: ``one_run_over_the_grid_gives_the_figures_of_one_run_per_point``. With the second read taken out of a copy of the template, a separate run of the same comparison gave 340.2 ps in the grid against 441.6 ps alone (point 8, ``dmp_ceff_elmore``, ld0 rising), and 32 of the 96 ``dmp_ceff_elmore`` figures were stale. ``arnoldi`` was not affected.
   * - N8
     - OpenSTA 3.1.0 takes the output slew from every timing group of the simulated arc, also from one whose ``when`` the held inputs make false. The hdll mux2_4 has two groups from A0 to X, and sta gave slews of 42.91 and 67.89 ps where the group that the held inputs select gives 40.43 and 65.24 ps. The arrival was right. Case analysis alone left a wrong slew for all six cells at 15 ps and 1 fF, from 0.7% (the hd mux2_4 falling, 43.76 ps against 43.47 ps) to 25% (the hdll a21oi_2 rising, 94.59 ps against 75.93 ps).
     - medium
     - Each SDC ends with a loop over the driver's edges from the simulated input to the output that disables every edge OpenSTA marks as disabled by a constant. This is OpenSTA's own Tcl inside the SDC.
     - ``tests/sta.rs``: ``held_side_inputs_leave_sta_the_simulated_arc`` (the hdll mux2_4 slews against the selected group's tables within 0.5%).
   * - N9
     - The plan read sta's figures without saying how. ``get_property`` of a pin's ``arrival_max_rise`` before timing is computed ends OpenSTA 3.1.0 with a segmentation fault (exit status 139), ``get_property`` refuses the arrival properties on a port, and a Verilog header with port expressions (``.ld0(w)``) drew "Warning 166 ... missing declaration for port w" in one script and ended ``read_spef`` with an abort (exit status 134) in another. A run that only looked for warnings in the output would have passed the crashes.
     - medium
     - Every figure comes from ``report_checks -format json`` (SI units, four significant digits) behind a marker line of the script's own. The load ports are tied to the net with ``assign``. A crash, a non-zero exit, a marker without its report and every missing or repeated figure fail the run.
     - ``tests/sta.rs``: ``a_warning_a_crash_and_a_missing_sta_fail``, ``committed_broken_reports_are_refused``, ``a_broken_report_of_a_real_run_is_refused``. ``tests/compare.rs``: ``a_failed_compare_writes_nothing``.
   * - N10
     - The plan gives one SDC for each twin and corner with ``set_input_transition`` and ``set_load``, but the grid has 12 input transitions and loads, and the plan's CI reads ``sta``'s files in one minute without saying which.
     - low
     - One complete SDC per grid point (``point0.sdc`` to ``point11.sdc``), read in turn by one script, so every point can also be run on its own. ``--net`` may be given more than once, and the worst departures are then taken over all the nets, which is the form of the table in ``doc/results.md``. The nets and corners run in parallel on rayon's pool, which ``RAYON_NUM_THREADS`` bounds. ``--sta-only`` writes the files and runs ``sta`` without ngspice. CI's step ``tests/sta_reads.sh`` runs ``odrin compare`` on net_branch3 with buf_4 at every corner, and ``--sta-only`` on every net of tests/cases and gcd's ``net_1``, so the committed SPEFs reach ``sta`` as odrin writes them for the driver instance, which is the only form that ``sta`` can link. Its time is in the runs table of ``doc/results.md``.
     - ``tests/compare.rs``: ``both_twins_on_a_ladder_at_one_corner`` (every row, the hdll transition in the CSV and in the SDC, and each twin's rows against a run of ``sta`` on that twin alone), ``a_failed_compare_writes_nothing``, ``a_second_compare_replaces_the_first``. ``.ci/run`` step "sta reads".
   * - N11
     - Two things make ``sta`` depart from ngspice that are not the wire model. The JSON report carries four significant digits, so above 1 ns every arrival, and with it the wire delay that is the difference of two, is quantised to 1 ps (a 50 ps wire read 0.049 and 0.050 ns). And ``sta`` adds the Liberty ``capacitance`` of ebufn_2's three-state output Z to its load (1 fF set, 3.754 fF seen for hd and 3.963 fF for hdll), where the deck's cell carries its own output capacitance.
     - low
     - Both are stated in the README beside the departures, and neither is corrected, because the departure is what ``sta`` does with the kit's Liberty.
     - Seen in the runs of ``tests/sta.rs`` and of ``odrin compare`` on a21oi_2; no test pins them.
   * - N12
     - The plan takes a pin's slew limit from its own ``max_transition``, else its library's ``default_max_transition``. A port net's load pin is the macro's output port, which has no Liberty pin, and a SPEF names the cell behind a load pin only with ``*D``. The two libraries also define a transition differently: a 20 to 80% time of 1.2 ns reads 1.6 ns in an hdll twin's units (derate 0.75), while an hd receiver's 1.5 ns limit holds the 1.2 ns as 1.2 ns.
     - medium
     - The receiving cell is the ``*D`` cell of a load pin's ``*I`` entry, and its library is the receiving library. A pin with no receiving cell takes the driving twin's own library. The limit is the receiving pin's ``max_transition``, else the receiving library's ``default_max_transition``, and the slew is compared in the receiving library's definition. ``--slew-limit`` sets one limit instead. findings.md names every limit that it used.
     - ``tests/report.rs``: ``slew_limits_by_hand_from_the_liberty_text`` (hd's default at tt and hdll's at ss read from the file text, hd inv_1's Y pin at 1.49835 ns, an hdll slew of 0.4 ns into an hd receiver judged as 0.3 ns, a given limit, a cell of neither library, a pin the cell lacks), ``the_worst_slew_and_the_twin_that_meets_in_either_order``.
   * - N13
     - The plan asks for a histogram of the model error ratio per pair. In bins of 0.1, as ``odrin check`` prints them, every figure of the full sign-off falls into the first bin, because the largest ratio of any net is 0.0095 (``doc/results.md``), so the histogram says nothing.
     - low
     - The findings' bins are decades up to 0.1, then 0.1 to 0.5, 0.5 to 1 and above 1, each bin holding the ratios up to its upper end, so a ratio of exactly 1 is a hit.
     - ``src/findings/histogram.rs``: ``ratios_fall_in_their_bins_at_each_edge``. The histograms of the full report are in ``doc/findings.md``.
   * - N14
     - The column-swap check simulates the slew row where the twins differ most and compares both twins with findings.md. Where no row's twins differ by more than the check allows, a swap of the columns passes it.
     - medium
     - ``odrin report --verify`` fails when the largest difference between the twins is within twice its allowance (0.05 ps plus 0.01% of the slew), saying that a swap could not be seen. Because one simulated row cannot show an edit elsewhere, it also reads every row of the slew table back against itself (each margin is its limit less its slew, each verdict follows from its margins), against the nets, pairs and corners of the findings (one row a load pin, none twice, none of a net left out) and against the summary.
     - ``tests/report.rs``: ``bad_input_fails_before_any_run_and_writes_nothing`` (twins 0.1 ps apart), ``a_small_report_agrees_with_its_own_results_and_a_fresh_simulation`` (the swapped table is refused with the figures the other way round, and an edited margin, a deleted row and an edited summary are refused). ``src/findings/verify.rs``: ``rows_that_disagree_with_themselves``. The ``column_swap`` fault of ``signoff/odrin.toml``.
   * - N15
     - On a long net the DC admittance is far below the conductance of one section, and the reduced model loses it to rounding. A ladder of 1,000,000 sections of 1 ohm failed the passivity check's DC conditions at q = 4 (Y-hat(0) 1 at 1.2e-9 of max \|Y-hat(0)\|, and the gain to the load off 1 by as much, against 1e-9).
     - high
     - The common mode (every node at 1 and no current), which is the sum of the columns of G^-1 B, takes the place of the driver's column in the first block, so the span is unchanged and the common mode lies in the basis exactly. The reduced conductance is summed over the resistors as g (x_a - x_b)(x_a - x_b)^T in place of X^T (G X).
     - ``tests/sparse.rs``: ``a_net_of_100k_nodes_reduces_and_passes_the_passivity_check``. ``bench/reduce_speed.sh`` reduces nets of 1,000,000 nodes, and ``odrin reduce --q 4`` on the 1,000,000-section ladder of ``odrin gen ladder --sections 1000000 --ohms 1 --ff 0.1`` passes.
   * - N16
     - The sparse and the dense reductions cannot agree to 1e-12 on a net whose conductances span four decades. On the drawn nets a 0.019 ohm contact sits beside sections of 8.9 ohm and cell resistors of up to 344 ohm, and both paths carry rounding near 1e-12 in the net's moments and Y(jw).
     - low
     - The bound stays at 1e-12. The four nets past it stand on the open list with their figures, and a test holds each path against exact rational moments. With the drawn nets as imported on 8d5bb2a, the sparse path is the closer on none of the four: it is within 1e-12 of exact on net_m2_100u and net_route_branch, and 2.6e-12 and 2.5e-12 from exact on the two 400 um lines, which stand on the list too. On the earlier imports, which carried 1.2 fF, it was the closer on all four.
     - ``tests/sparse.rs``: ``sparse_path_agrees_with_the_dense_one_on_every_case_net`` and ``listed_misses_against_exact_moments``. ``miss:test-sparse-net_m1_400u``, ``miss:test-sparse-net_m2_100u``, ``miss:test-sparse-net_m2_400u``, ``miss:test-sparse-net_route_branch``, ``miss:test-sparse-exact-net_m1_400u`` and ``miss:test-sparse-exact-net_m2_400u``.
   * - N17
     - The seven offsets of the plan do not always reach the worst one. In ``tests/xt_hand.rs`` (``bus2``, hd inv_1, tt, 60 ps, 7 fF) the worst offset of both edges lies at an end of the range. A wider sweep of the test's own deck put the falling push-out's peak at -4/3 (93.553 ps against 92.337 ps at -3/3), and the rising push-out grew past +3/3 (769.6 ps) to 975.1 ps at +7/3 before it dropped to 0. The rising push-out is a re-crossing: a late aggressor edge pulls the settled victim back below 50%, and the last crossing is its recovery, so it exceeds the Miller-2 push there (449 ps).
     - medium
     - The offsets stay those of the plan, from -1 to +1 times the victim's quiet crossing, and the decks take that crossing as the largest over the three corners, so the range at tt and ff is wider than their own crossing. A push-out is therefore a lower bound of the worst, and ``odrin xt-table`` prints the offset of each twin's largest push-out beside it, so that one at -3/3 or +3/3 is seen as such. The model is still judged at the full nets' worst offset of the seven.
     - ``tests/xt_hand.rs`` (``one_push_out_agrees_with_an_independent_deck``), and the push-out column of the full run in ``doc/results.md``.
   * - N18
     - The full set's crosstalk benches did not fit a session. The coupled decks ran the model at all seven offsets, although the plan and row X3 run it at the full nets' worst only, and every corner ran for the settle time of the slowest corner. A run of the full set on 977d86f took 6 to 41 min a corner for each pair of ``bus2`` and 22 to more than 47 min for ``bus3``, about 25 CPU hours in all, and was stopped unfinished. A transient's cost grows faster than its copies: the first transient of ``bus2`` with the a21oi_2 twins at tt took 64 s with 76 drivers, and 29 s with the model's seven opposite-way copies left out (48 drivers), at the same 9,162 time points, in two ngspice runs side by side on 2026-12-21.
     - high
     - The model runs one step behind the full nets, at the worst offset that the deck picks in ngspice's control language from the full nets' measures and prints, and ``odrin measure --coupled`` fails a log whose choice is not the worst of its full-net delays. The deck knows its corner by the supply and ends each transient after that corner's own settle time, by the playback's rule. The offsets still span the largest crossing over the corners (row N17). No bound, offset, step or case changed.
     - ``tests/xt.rs``: ``the_decks_choice_of_the_worst_offset_agrees_with_worst_offset_in_either_order`` (ngspice on seven delays in both orders, with equal largest ones and one larger by 0.001 ps at the end) and ``a_coupled_log_is_compared_at_the_full_nets_worst_offset`` (a choice that is not the worst fails, in both orders) and ``the_decks_choice_stands_among_equal_printed_delays_and_fails_below_them``. The full run on 702da2a failed the three rows of ``xt_gcd_pair_buf_4`` at ff: its post took the first of two offsets whose delays printed alike (136.2836 and 136.2841 ps, both 1.36284E-10), and refused the deck's choice of the second. The post now takes the deck's choice where its printed delay equals the largest printed one, and that run's log then gives ratios of 0.0024, 0.0044 and 0.0246. ``tests/xt_hand.rs``: ``a_coupled_deck_knows_its_corner_by_the_supply`` (11.133 ns at ss against 5.811 ns at ff for one point; a run at tt fails and says so; two corners of one supply are refused) and ``one_push_out_agrees_with_an_independent_deck``, whose figures did not move. ``signoff sim`` on 702da2a took 10.4 min for ``xt_bus2_a21oi_2`` at tt, 37 min before, and 78 s for the sample's ``xt_bus2_inv_1`` at ss, 97 s before (row X3).
   * - N19
     - A long bus could not be reduced as a group. ``odrin reduce`` of three 4,000 um met2 lines of ``odrin gen bus`` stopped with "G is singular" at 5,000 sections a line and more (a residual of 1.719e-11 against 4.952e-3, where the limit is 1e-9 of it), and so did two lines of 20,000 sections, although each line alone reduced. A group went through faer's sparse LU of the saddle-point admittance form, because its C is not diagonal, and three steps of iterative refinement lowered the residual only to 7.2e-12.
     - medium
     - A group is factored through its nodes as one net is. The coupling capacitors between interior nodes join the pattern of N_II + s C_II, those between an interior node and a port node, or two port nodes, join the eliminated blocks, and the LDL^T takes the whole. The residual limit stays at 1e-9; only nets with inductors still go through the general LU.
     - ``tests/group.rs``: ``a_long_three_line_bus_reduces_as_a_group`` (15,003 nodes, q = 5, the first five block moments within 3.0e-11 of the net's, the DC conditions of each net), and the group tests before it, whose figures hold.
   * - X1
     - ``sta`` counts a three-state port's net twice. The tables of ebufn_2 are indexed by the load at the pin, which already holds the net, and OpenSTA adds the pin's own off-state capacitance to that load. The ebufn_2 port on net_m2_400u (31.4 fF) into a 2 fF input was looked up at about 36 fF, and its rise read 672 ps against 380 ps, with the kit table standing in for the port's own.
     - high
     - The tables of a three-state port are indexed by the total capacitance at the pin, its own included, and simulated with an external load of the index less the pin's capacitance. The load that ``signoff``'s arcs check applies to a three-state output is read at one point of its report.json before the tables are built.
     - A test in which ``sta`` times the ebufn_2 port on the 400 um met2 line against ngspice within 10%. Waits for ``unbuilt:lib-three-state``.
   * - X2
     - ``read_spef -coupling_reduction_factor 2`` acts as 1. Two nets of 5 fF each with 10 fF of coupling gave 22 fF (0.311 ns) at every factor above 0 without ``-keep_capacitive_coupling``, and 12, 22 and 32 fF at 0, 1 and 2 with it. A coupling to a net that the Verilog lacks gives Warning 1650.
     - high
     - Coupled SPEF is read with ``-keep_capacitive_coupling``, and every coupling to a net outside the group is written as a grounded capacitor.
     - ``tests/sta_coupling.rs`` (``sta`` of two nets of 5 fF with 10 fF of coupling, as ``spef::write`` writes them): with ``-keep_capacitive_coupling`` the driver is loaded with 5, 15 and 25 fF at factors 0, 1 and 2, and without it with 5, 15 and 15 fF, under both calculators and with no warning. ``sta`` reading every coupled SPEF of ``odrin compare`` in CI waits for ``unbuilt:xt-compare``.
   * - X3
     - The coupled sample and its fault would take the CI margin. A grid point costs about ten transients with two drivers a copy, so a session takes 4 to 8 min, and nine sessions with the fault take 19 to 38 min on two cores against a margin of 17 min.
     - high
     - The glitch is a bench of its own, which is all that the fault re-runs. The model is run at the full net's worst offset only, and the sample is cut to inv_1 on the four corner points of the held-out grid. One session at ss_n40C_1v44 is timed before the sample is fixed.
     - One coupled session of ``bus2`` with inv_1 on the four corner points took 97 s at ss_n40C_1v44 and its glitch session 15 s (``signoff sim``, 2026-12-21), so the sample was fixed as planned. The runs table of ``doc/results.md`` gives the sign-off step of every CI run, which holds the coupled sample and the fault ``coupling_grounded``.
   * - X4
     - Yosys cannot map with a port library alone. ``abc -liberty`` on a library of buf_4 and ebufn_2 ports stops with "Library with only 1 cell classes cannot be used", and with inv_1 added (2 classes) abc never picks a buffer for logic.
     - medium
     - Logic is mapped with the twin's kit library at the same corner, and the port cells are placed on the design's outputs (``insbuf`` or instantiated). The check asks that every port cell is present and that every cell comes from one of the two libraries.
     - A test on a library of buf_4 ports only. Waits for ``unbuilt:lib-yosys``.
   * - X5
     - A push-out flag taken from ``sta`` measures the kit tables' error. ``sta``'s push-out is the table's load slope times Cc, so at ff, where ``sta``'s delay is 58% below ngspice's, an exact factor-2 push-out of 20 ps is flagged, and at ss an effective factor of 2.6 passes.
     - medium
     - A full-net ngspice case with the coupling grounded at 2 Cc. The flag compares the worst opposite-way stage delay with that case, and ``sta``'s three runs are shown beside it as the tables' view.
     - The coupled benches ``xt_GROUP_PAIR`` run the Miller-2 case on the full nets beside the opposite-way cases, and ``tests/xt.rs`` (``a_coupled_log_is_compared_at_the_full_nets_worst_offset``) checks the Miller-2 push-out read from a log. The flag itself and its test with unequal values in both orders and a case just past its bound on each side wait for ``unbuilt:xt-findings``.
