# Review table

Each finding of the design review of the plan (DR1 to DR13), of its review after the first two
steps (DR14 to DR18), after the layout step (DR19 to DR28) and of the plan for the bias cell inside,
the views and the z path (DR29 to DR35), and each case of the second review of the plan (R2-1 to
R2-5), with the test or run that covers it now, or the later step that will.
"Run" names a command of this repository; "test" names a pytest file and function.

| id | finding, in short | covered by | state |
|---|---|---|---|
| DR1 | the bias law moves every branch current; sizing never saw it | benches/bias_model.sp (real pnp_05v5 and res_xhigh_po, ideal amplifier only) in `make topology` and in the bias cell's own bench bias_match; bias current at the nine points in docs/design.md section 4; test test_benches.py::test_bias_model_sources_its_current; since the bias cell moved inside the conveyor (section 12.6), every conveyor bench and the idd row of `signoff run` carry the real reference and its five branches | covered; the real bias cell (docs/design.md section 12) is within 1.0 % of the model at the nine points and 1.51 % at the 30 corner points, on the schematic (`make check-bias`) and after extraction (own stretch row bias_model_match in `signoff run`) |
| DR2 | the study's model header was not signoff's | tubas/header.py builds each corner from the continuous parameter files (res and cap corner included); tests test_header.py, test_header_deck.py (against the deck of one `signoff sim` run kept in tests/fixtures/, and against the kit's own tt section at one operating point, to 0.1 %) | covered |
| DR3 | the named xn feedback fault may not be catchable | `make topology` column "Rxn at M12 W/10" (606 to 1354 ohm at the nine points); [[fault]] xn_feedback_tenth in `signoff run` | covered; the gm/ID bound was not written (R2-5) |
| DR4 | Rx and supply bind at ff 125 C too | `make topology` at the nine points: saturation margin of every device, Rx and idd at ff 125 C 1.98 V | covered |
| DR5 | wide pending rows hid regressions; unbuilt rows never read | signoff/pending item by item; `make release` refuses any row: test test_release.py | covered |
| DR6 | alpha never run under mismatch | stretch rows alpha_p_mc, alpha_n_mc in `signoff run` (40 fixed-seed samples); the study's objective, alpha over 16 samples of its own seeds (tubas/sizer/search.py, [study.spread] of design/dccii.toml); the mirror-area sweep `python -m tubas.study sweep` (docs/sizing.md); test test_study.py::test_the_spread_against_a_plain_computation | measured and missed: the window needs about 20 times the mirrors' gate area, which takes the bandwidth under its row (docs/sizing.md); first of three attempts recorded |
| DR7 | fp prediction with nominal values and no answer for a missing crossing | benches/apf.sp runs one R1 unit and C1 on their own and a second conveyor for Rxp and Rxn at every point; tubas/apf.py predicts fp with R1 + Rxp and 2 R1 + Rxn; R2 and R3 are two R1 units; `make check-apf` in `make test`; stretch rows apf_fp_error, apf_phase_error in `signoff run`; [[fault]] apf_r2_equals_r1; tests test_apf.py (hand calculation, ideal-conveyor second simulation, no crossing, just past 5 % and 5 deg, worst in both orders, missing and garbled sweep) | covered (docs/apf.md) |
| DR8 | the sign of Iz was not fixed | benches take currents into the terminals; test test_benches.py::test_swapped_z_sign_leaves_the_alpha_window (ideal conveyor with the z sign swapped fails alpha) | covered for the conveyor and the filter (test_apf.py::test_a_filter_of_the_wrong_sign_misses_by_half_a_turn: the phase comparison reads absolute phase); the Verilog-A model comes later |
| DR9 | `make` reran the study and rewrote the committed sizes | `make test` and `make signoff` build only from design/dccii.toml; `make` (the study, also `make size`) writes only under build/size/, proposal.toml among them, `make adopt` writes design/dccii.toml and rebuilds lef/dccii.lef (tubas/sizer/adoption.py); trials run in order with a fixed seed; fault patches edit the template's device lines | covered |
| DR10 | the study's cost | one ngspice process and one thread a run, the corner points of a trial in parallel, on the continuous-model header (test test_header_deck.py against signoff's deck); test test_study.py::test_the_study_figure_against_signoff_sim (itransfer at tt against `signoff sim`, to 5e-5); the time of `make size` in the README and docs/sizing.md | covered |
| DR11 | "meets every binding row before extraction" went stale | `make schematic-rows` in `make test`: `signoff sim ... --schematic --samples 0` for each conveyor bench, every binding row at the 30 corner points held to its limit by tubas/rowcheck.py; tests test_rowcheck.py | covered |
| DR12 | alpha's window hides Rz and copy-gain targets | `make topology` columns Rz, copy_p, copy_n at the nine points; docs/design.md section 6 | covered |
| DR13 | body-tied tubs conflict with common centroid | two tubs, tied as in docs/design.md section 5 (tub 1: M1, p-well and ring at y; tub 2: every other NMOS, p-well at vss, ring at vdd), each in a p+ guard ring; common centroid with dummies in section 9; `make check-rings` and its faults ring_gap and dnw_removed; tests/test_layout.py (every NMOS in a tub of its body net, shared centroids); LVS, DRC and every row in `signoff run`; the rampup bench's iy_ramp row for no junction from y to vdd | met; extraction with wire resistance (DR23) |
| DR14 | the damping row as first written could pass the ringing loop | own binding rows damp_p, damp_n (benches/xstep.sp: second extreme over the first about the settled value, within 40 ns, 0 with no second extreme) at every corner after extraction in `signoff run`; test test_benches.py::test_xstep_damping_of_an_ideal_tank (ideal tank at zeta 0.3, 0.44, 0.48, 1.5 against exp(-pi zeta / sqrt(1 - zeta^2)), both ports swapped); [[fault]] xp_compensation_removed (M39 and R39 left out) fails damp_p at all 30 points after extraction, 0.53 to 1.00 (`signoff run` in `bash .ci/run` at commit 691ca6a); second method `make check-loop` (tubas/loop.py, phase margin with the loop broken at the follower drain, held to 48 deg, in `make test`), test test_loop.py (ideal two-pole loop against the hand calculation, least margin in both orders, a loop whose gain never reaches 1 fails) | covered |
| DR15 | capacitance alone cannot damp the x-port loop within the bandwidth row | docs/design.md section 8: the two-pole relation, and the lead resistors R38, R39 that multiply the damping term by 1 + gm12 R38 at no current; `make screen` and `python -m tubas.loop NETLIST --crossings` on trial netlists (table in section 8) | fixed by a lead zero instead of follower current; idd unchanged |
| DR16 | a maximin objective spends idd and bandwidth on an unreachable mismatch window | tubas/sizer (constraints, search): every binding row at every point a constraint, idd held at 380 uA, extraction guard bands in design/dccii.toml; the one objective is alpha's spread; the sweep of docs/sizing.md checks the estimate; tests test_study.py (limits, required margin, guard bands) | covered; the window is out of reach with this topology (docs/sizing.md), first attempt recorded |
| DR17 | trials that stop early look nearly feasible to TPE | every run of a trial goes ahead; each constraint is the miss as a share of the limit or window; a trial that fails to run scores ten times the worst violation seen on every constraint; the start is trial 0; tests test_study.py::test_a_trial_that_fails_to_run_is_worse_than_every_complete_one, test_a_failed_trial_scores_past_anything_seen, test_a_miss_is_a_share_of_the_limit_or_of_the_window | covered |
| DR18 | the mixed corners were named without the passives that make them worst | `make screen` (tubas/screen.py: 40 crossing points on the schematic, the worst point of each row on each side), report docs/screen.md; the same on the extracted netlist, `make screen-extracted` (same eight corners, no miss); tests test_screen.py; the seven crossing corners in signoff/dccii.toml, judged after extraction in `signoff run` | covered |
| R2-1 | the filter can lose half its gain through Rz in parallel with R3 | docs/design.md section 6: Rz 0.81 to 2.2 Mohm after extraction at the 30 corner points (stretch row rz, `make rows` at commit 9907af6), so Rz/(Rz + 40 kohm) is at least 0.953; the filter's own row apf_gain (greatest gain deviation from 10 kHz to 10 MHz, at most 1 dB) in `signoff run` and `make check-apf`; test test_apf.py::test_gain_just_inside_and_just_past_its_limit | covered (docs/apf.md) |
| R2-2 | no check drives a signal current: class AB untested | benches/classab.sp (40 uA forced into and out of each x port, the other port on its 10 kohm), stretch rows classab_push_p/_n, classab_pull_p/_n in `signoff run`; tests test_benches.py::test_classab_subtracts_the_pins_current_at_rest (a standing 1.3 uA into each x node leaves the hand figures) and test_bench_on_ideal_conveyor[classab] | still open: pulling is class A, 47.9 % at xp and 48.0 % at xn at sf -40 C 1.62 V, and pushing into xn reads 7.32 % there, push_p 0.26 % at most (`make signoff` on the tree of commit 16a5ac8); printed as missed stretch rows in every run |
| R2-3 | the p-well tied to y is forward-biased into its deep n-well at power-up | deep n-well ring tied to y, M2 and M14 moved out of the tub (docs/design.md section 5); own binding row iy_ramp (rampup bench with the kit's deep n-well diode added) | fixed: 9.2 mA into y at ss -40 C before, 1.1 to 23 uA after extraction now |
| R2-4 | nothing checks the x-port loops' stability | own binding rows ring_p, ring_n (benches/xstep.sp, rated 0.2 pF) at every corner after extraction; test test_benches.py::test_xstep_reports_an_oscillating_port | found unstable (302 mV peak-to-peak) and fixed: 3.1 uV at most at the 30 corner points after extraction, over 60 to 100 ns after each step (CI run of commit 31e1772) |
| R2-5 | the feedback device restricted so that a fault gets caught | no gm/ID bound is written; M12 sized on performance (docs/design.md section 3.2); the fault still fails rxn (188 to 2853 ohm at the 30 corner points, `make rows` at commit 9907af6) | fixed |
| DR19 | the start was bound by a stretch row and missed the binding ones | `tubas size --start` (tubas/size.py): no mismatch-area bound; each candidate judged by the equation model for rxp, rxn, bw_p, bw_n and idd at the 30 points with the study's guard bands and margins; the model's bandwidth from the conveyor's network with each device's charge matrix and the lead networks at dn and dp, in `make check-model` at three points (docs/equations.md); tests test_size.py, test_model.py (the drain pole against a hand figure), test_check_model.py | fixed for Rx: the start's rxn is 67.8 ohm on ngspice, against 2,427 ohm for the start bound by mismatch (docs/sizing.md); the start of the hand-sized design missed bw_n after its guard band; the start of the adopted design meets every judged row and misses alpha_n on ngspice, 0.9619 at sf_cold_high 1.62 V, which the start does not judge (own:sizer:start) |
| DR20 | no study reached the table from its own start | tubas/sizer/search.py: each trial runs first at the seven points of [study] screen and runs the rest only if every constraint holds there; a screened-out trial's unrun constraints sum past every whole trial; tests test_study.py::test_a_trial_that_misses_at_a_screening_point_is_not_run_further, test_two_trials_that_ran_whole_rank_by_their_summed_miss_in_either_order, test_no_whole_trial_can_sum_past_a_screened_one; `make size-benchmark` (docs/sizing.md) | covered: from the start alone, 25 of the 150 trials of `make` and every TPE and CMA-ES study of the benchmark met every row (docs/sizing.md); the start of the adopted design misses alpha_n (own:sizer:start) |
| DR21 | the one objective could not move | tubas/sizer/search.py and front.py: two objectives, alpha's spread past its window over the study's 16 samples and the greatest idd over the points, every binding row a constraint; the feasible trials' Pareto front (pareto_front); tests test_study.py::test_of_two_front_designs_the_narrower_spread_is_proposed_in_either_order, test_an_infeasible_trial_is_never_on_the_front, test_a_dominated_trial_is_never_proposed, test_a_trial_missing_a_figure_fails; the 240-trial study (docs/sizing.md, The front at 240 trials) | covered: under the first bands 28 of 116 feasible trials formed the front, from 291.5 to 378.3 uA, the spread from 1.589 to 0.839 past the window along it |
| DR22 | the bias model's ideal amplifier hides the loop's headroom | the bias cell's N-input amplifier (docs/design.md section 12); `python -m tubas.bias headroom`: every node against its window at ss -40 C 1.62 V, least margin 0.259 V, tail at 0.30 V; the amplifier's branches counted in the cell | met on the schematic; the conveyor's idd with the cell inside it comes with the move (unbuilt:cell:bias) |
| DR23 | the wire-resistance 'tool:' row was not true | signoff/dccii.toml: parasitics = "rc" on dccii and `klu` in the spice options, so `signoff run` in `bash .ci/run` extracts and simulates the conveyor with wire resistance; the 'tool:' row own:parasitics_rc is gone; test test_loop.py::test_margins_of_an_ideal_loop_match_the_hand_calculation runs under KLU (check-loop forms the loop gain without dividing by a node that KLU solves to exactly 0); KLU against the default solver on one resistive xport deck, 0.0009 % apart, and the least margin of every binding row with and without wire resistance, docs/design.md section 9.1; the fall of Rx explained net by net, section 9.2 | covered |
| DR24 | guard bands under 1 would ease limits on the schematic | tubas/sizer/constraints.py guarded(): a max row takes the greater of 1 and its ratio, a min row the lesser, so the margins hold on the schematic value too; alpha_p and alpha_n guarded; the bands in design/dccii.toml come from the resistive run (docs/design.md section 9.1); tests test_study.py::test_a_guard_band_under_1_never_lets_a_schematic_miss_pass (rxn 101 ohm fails, 99 ohm passes, with the ratios 0.86 and 0.96 in both orders), test_a_guard_band_tightens_the_min_and_the_max_side_in_either_order, test_guard_bands_take_the_least_and_greatest_ratio_in_either_order, test_the_guard_reader_fails_on_a_missing_or_garbled_run ; bands of two layouts merged to the wider (`python -m tubas.study guards --with`), and the stored trials rescored under the design file's bands (rescored); tests test_study.py::test_two_layouts_bands_merge_to_the_wider_in_either_order, test_a_tighter_band_in_the_design_takes_a_stored_trial_off_the_front | covered |
| DR25 | the study drew finger counts that the layout refuses, and adoption wrote first | the four matched groups' counts drawn even or from 1, 2, 4, 6, 8 ([study.params] of design/dccii.toml); the start's counts on the same grid; `make adopt` builds the proposal in a scratch clone of HEAD, copies every rebuilt LEF, runs `signoff run` there whole and writes design/dccii.toml, the LEFs and docs/rows.md only after SIGNOFF PASS; tests test_study.py::test_every_draw_of_a_matched_group_can_be_laid_out, test_adoption_refuses_a_proposal_the_layout_generator_refuses, test_only_a_last_line_of_signoff_pass_signs_off, test_size.py::test_each_roles_counts_lie_on_the_grid_and_inside_the_study | covered: the first proposal, trial 199, was refused after extraction (rxn 107.6 ohm); its layout's bands are merged into the design file (docs/sizing.md, Adoption) |
| DR26 | the start was judged where few rows are worst | `make gmid` builds tables for every process and temperature of the configuration; the start takes its bias from the bias cell's own run (the reference inside the conveyor) at each of the 30 points with that corner's passives and is judged at all of them; one ngspice pass at the screening points before it is enqueued, written into build/size/start.toml; tests test_gmid.py::test_a_table_for_every_process_and_temperature_of_the_configuration, test_size.py | covered; the pass showed the hand-sized design's start missing bw_n at sf_cold_high 1.62 V, and shows the adopted design's start missing alpha_n there |
| DR27 | the CMA-ES arm could not run on the study | cmaes in pyproject.toml; `python -m tubas.study benchmark` runs TPE, random sampling and CMA-ES on one score (1000 plus the summed miss, else the greatest idd over 400 uA), 45 trials a study (four CMA-ES generations of 11 after the start); tests test_study.py::test_a_trial_that_misses_ranks_behind_every_feasible_one, test_two_feasible_trials_rank_by_supply_current_in_either_order, test_the_benchmark_score_of_a_screened_trial_is_behind_every_whole_one | covered (docs/sizing.md, Samplers) |
| DR28 | the proposal rule gave alpha's spread no effect | the proposal is the front's design of narrowest spread, the lesser idd on a tie (proposal_of); adoption refuses a proposal the committed design dominates (check_dominance); a proposal keeps the stretch rows the committed design meets ([study] keep, keep_misses); tests test_study.py::test_a_dominated_trial_is_never_proposed, test_adoption_refuses_a_proposal_that_the_committed_design_dominates, test_the_plot_and_the_front_come_from_the_study_records, test_a_trial_that_misses_a_kept_row_leaves_the_front_in_either_order, test_a_kept_row_just_past_its_limit_is_a_miss | covered: trial 32 adopted after SIGNOFF PASS; alpha_p_mc 0.948 to 1.052 and alpha_n_mc 0.900 to 1.071 against 0.903 to 1.101 and 0.897 to 1.110 for the hand-sized design |
| DR29 | a conveyor whose reference rests in its zero state passes rows, and the guard could not see it under a layout fault | every conveyor bench and the apf bench print vbias, M5's gate, at their operating points, held by the own binding rows ref_xport to ref_apf (at least 0.3 V) in `signoff run`; the benches start the reference with gmin stepping off and nodesets on xbias.e1 and xbias.n2; the layout carries texts ibias, xbias_e1 and xbias_n2 in dccii's top cell (tubas/layout/dccii.py, NAMED), so that under the fault feedback_wire_open_rx the nodesets reach the nets (`signoff sim signoff/dccii.toml xport` on a patched copy: no 'Nodeset on non-existent node' warning, rxn 74 kohm) | covered; the first whole spec run caught a real case, ref_yport at 0.089 V at tt_cold_high, where the yport bench's sense source had sent the operating point to ngspice's transient fallback (docs/design.md section 12.6) |
| DR30 | the start-up fault's conveyor twin as a spec fault breaks the CI budget | `make check-startup` (tubas/bias.py, check_startup): the locked startup row (rampup) on the conveyor's schematic at the five -40 C corners, in `make test`; [[fault]] startup_removed_dccii runs it on a copy without the start-up path; tests test_startup.py (just past 0.95 at the first and the last corner, garbled and missing figures, a crashed run, a missing netlist, the cold corners in either order); rampup keeps the default voltage tolerance | covered: without the path idd_ratio reads 2.7e-6 to 2.0e-5 at the five corners, with it 1.000 |
| DR31 | the study offers a sampler that cannot run it | `python -m tubas.study run --sampler cmaes` refuses with one line before it opens a study or runs a trial; `run` takes TPE and random sampling, `benchmark` keeps CMA-ES on its one score; tests test_study.py::test_run_refuses_cmaes_before_it_runs_anything, test_benchmark_keeps_cmaes_among_its_samplers | covered |
| DR32 | Rx has almost no margin under mismatch where it is worst | own stretch rows rxp_mc and rxn_mc in `signoff run` (the xport bench's 40 fixed-seed samples at ss_cold 1.62 V, mean + 3 sigma at most 100 ohm); the spread traced to the reference's current (`python -m tubas.zpath rx`, docs/design.md section 13.1) and the bias cell's R1 made 16 times larger; the study holds both rows as constraints with its own 16 samples at ss_cold 1.62 V after the bands of rxp and rxn ([study.mismatch] of design/dccii.toml); tests test_study.py::test_mean_plus_3_sigma_just_past_the_limit_after_the_band_misses, test_the_worst_corner_of_a_sampled_row_is_taken_in_either_order, test_the_study_holds_rxn_mc_as_a_constraint_and_a_missing_sample_fails_the_trial, test_a_rows_limit_and_corners_come_from_the_configuration | open: rxp_mc 92.3 ohm met and rxn_mc 102.9 ohm missed (`make signoff` on the tree of commit 099768e), 95.9 ohm for the same Rx before the P mirror's four more extracted devices redrew the samples (Topology study and design, section 13.5); in the study the committed design misses both after the bands, rxp_mc 92.49 and rxn_mc 94.09 ohm on the schematic (Sizing, section Rx under mismatch), listed as own:sizer:rx_mc. The third attempt's candidates were judged by `python -m tubas.zpath candidates` (Topology study and design, section 13.4; tests test_zpath.py); alpha_p_mc, alpha_n_mc and the pull rows stand as out of reach (section 13.6) |
| DR33 | the PostgreSQL test could not start its server | tests/test_postgres.py: initdb and pg_ctl of Debian's postgresql under its own account, socket in the data folder; two worker processes (`tubas.sizer.search.run_study` with a worker name) share one study of tests/cases/postgres; one is stopped mid-trial and started again, which marks that trial failed (fail_stopped); five trials, four complete, one failed, and the four designs through SQLite give the same figures; server stopped and folder removed in any case; .ci/run installs postgresql; test test_postgres.py::test_two_workers_share_one_study_and_a_stopped_trial_counts_once_as_failed | covered (24 s on four cores at commit 1271a98; 47 s under `taskset -c 4-7` at commit 0dd90d2, with the Rx rows over mismatch samples at ss_cold) |
| DR34 | check-va could pass a wrong model and fail a right one | `make check-va` in `make test` (tubas/va.py): one filter deck run at every corner on the schematic with the transistors and with the model characterised from the same schematic, fp within 1 %, phase at fp within 1 deg, |H| within 0.2 dB from fp/100 to 10 fp; the x sources work about the characterised operating point (vcm + vos + beta (Vy - vcm)); the model's operating point and port set-ups at tt held to the committed card within 1 % and 1 deg (Vx - Vy, Zx, alpha, beta, Yy, Yz, idd); [[fault]] va_alpha_n_reversed; tests test_va.py (each limit just inside and just past, the worst point in both orders, a port figure of the wrong sense, the model in the ideal filter against the hand calculation, a missing osdi, the kit nokit, a crashed run) | covered: worst fp 0.225 % and phase 0.130 deg at sf_cold_high 1.62 V, |H| 0.175 dB at sf_cold_low 1.62 V (`make check-va` on the tree of commit 099768e, docs/va.md) |
| DR35 | the model's parameters and the datasheet's plots would go stale | va/dccii.lib written from a whole run's report.json, values.csv and apf logs (`make va-table`), with its run and the sha256 of the design files; docs/datasheet.md and its plots written by `make datasheet` from the same run, its extracted netlists and own sweeps, each plot stamped with the design files' sha256; after `signoff run` in `make test`, `make check-va-table` and `make check-datasheet` fail where a figure lies further than 0.1 % or one count of its last digit from the run's, where the datasheet's open items differ from signoff/pending, or where a sha256 differs from the files as committed; tests test_va.py and test_datasheet.py (a stale figure, a changed design file, a plot of another design, a row missing, a missing or garbled report, a missing section, least and greatest in both orders) | covered (docs/va.md; docs/datasheet.md, Held to the run) |
