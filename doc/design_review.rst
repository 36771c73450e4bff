Design review
=============

The plan went through a design review before any design work. The review read the requirements and the plan and
worked concrete cases through it. Each finding below is fixed in the plan. The last column names the test or run that covers it, or the
row of signoff/pending that says the part is not built yet.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - One scale factor per table cannot follow a table to another corner. For dlxtp_1 D to Q fall at 1.80 V the
       125 °C to 25 °C ratio runs from 0.80 at a 1.5 ns ramp to 1.11 at 100 fF, so off-nominal tables miss.
     - high
     - Every table entry is fitted on its own values over the fit grid. SC and TC per arc stay as the study's
       reported coefficients.
     - the unseen-corner check on every written entry and cell centre (reports/use_cases.md),
       ``test_every_written_entry_is_its_own_fit`` and
       ``test_unseen_reads_the_written_table_off_grid_in_both_axes_and_in_the_last_interval``
   * - R2
     - A linear temperature term fitted over 20 to 70 °C misses -40 °C by 7.9% on slow-ramp entries.
     - high
     - A mobility exponent per entry in the additive form, fitted per supply.
     - ``test_known_curvature_comes_back`` and the unseen-corner check, whose sample runs on the slowest ramps
   * - R3
     - Stage 6 sees the SUT's edge in one loop and stage 5's in the other, so the ring reads stage 6's response to
       a sharper edge (-4% to -8% estimated on the clock gates).
     - high
     - Stage 5 is sized per cell so that n5's transition is within 10% of q's, and the stage 6 term is reported at
       every swept point.
     - ``tests/test_loops.py`` (stage 5 choice and limit), loop against direct at 1.60, 1.80 and 1.95 V in
       reports/first_cells.md. dlclkp_1 reaches 10.8% at best, pending ``odring:stage5:dlclkp_1``
   * - R4
     - The constraint pass rule passed a runt GCLK and had no delay to compare for a transparent latch.
     - high
     - The output must reach 90% and stay within 10% of the rail to the end of the window, with latch push-out
       measured from D and the clock-gate window ending at CLK fall.
     - the pass rule cases of tests/test_constraints.py (``runt_gclk``, ``latch_reverts``, ``latch_late_loss``,
       ``flip_flop_pushed_out``, ``flip_flop_falls_back``, ``clean_capture``), and the planted fault
       ``end_level_only``
   * - R5
     - Constraints cannot be scaled by a positive factor, because a hold can change sign between corners.
     - high
     - An additive fit of constraint entries, checked by bisection at -40 and 125 °C.
     - the unseen-constraint check (reports/use_cases.md, section Setup, hold and pulse width), and
       ``test_fit_follows_an_entry_that_changes_sign``
   * - R6
     - Paying the 6 s model load at every point put the CI sample at 68 minutes or more on 2 cores.
     - high
     - One ngspice process steps through its points with alterparam, reset and ``option temp``. CI time is
       measured pinned to 2 cores.
     - ``test_batched_temperature_matches_a_separate_deck`` and the CI times below
   * - R7
     - There was no error budget, so 4.5% interpolation plus 0.9% fit error gave 5.4% between grid points.
     - high
     - Interpolation 1.5% or 0.6 ps, fit 2%, time step 0.2%, our benches against signoff's 0.5%.
     - interpolation tests in ``tests/test_model.py`` and the refinement in ``tests/test_refinement.py``,
       ``test_halving_the_step_moves_d_by_less_than_two_per_mille``, and ``odring bench-share`` in CI for our
       benches against signoff's. The fit share is held by the unseen-corner check and the fit residual
   * - R8
     - The plain kit median may have no room, since the kit's tables run 20% to 60% slower than plain ngspice.
     - high
     - Measure the plain median on the nominal tables first and never move tables toward the kit.
     - signoff's reference check at tt_025C_1v80: 18.0% (bound 25%), see doc/results.rst
   * - R9
     - Settling at 0.05% moves the inversion finder's minimum from 57 °C to 49 °C or removes it.
     - medium
     - Settle to 0.005% and report the value reached. The inversion finder reports "flat within N ps" below twice
       that resolution.
     - ``test_settling_limits`` and ``test_settling_cases_from_measures`` (0.004% and 0.006%), the settling column
       of reports/first_cells.md. The finder is ``tests/test_inversion.py`` and reports/inversion.md
   * - R10
     - A flipped TC sign moves the 125 °C prediction by about 2%, inside every bound meant to catch it.
     - medium
     - Check the fit residual at every fit point, 0.3% or 0.3 ps.
     - ``test_residual_limits`` and the residual of every fit point in CI. The flip of the study's TC_a is
       caught by the study slope check instead (S2)
   * - R11
     - "Settling skipped" and "missed arc written" have nothing to act on when every run settles and nothing misses.
     - medium
     - Give each such fault its own case in tests/cases and point its fault entry at the test that reads it.
     - the ``settling_skipped`` fault reads tests/cases/settling_0p006pct.json, and the ``missed_arc_written``
       fault reads tests/cases/use_cases/nand2_1_b_off.toml

Findings on the second plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Whole cells at every use case cannot fit CI. The delay tables of three cells over the fit grid and the
       unseen runs cost about 70 minutes on 2 cores before rings and constraints.
     - high
     - CI sweeps a fixed block of entries of three arcs at three supplies (configs/ci.toml), and ``make release``
       sweeps every kit breakpoint of every arc.
     - the CI and release times under "The sweep and the use cases" and "CI within 30 minutes on 2 cores"
       below
   * - S2
     - The fault that flips the study's TC_a was to be caught by the fit residual, which does not use TC_a.
     - medium
     - The study slope check reads TC_a back from coefficients.csv and compares the change it gives over 20 to
       70 °C with the measured one, on dlxtp_1 D to Q, whose TC_a is large.
     - the ``tc_sign`` fault, ``test_slope_checks_catch_a_flipped_tc`` and ``test_slope_limits``
   * - S4
     - A hand calculation of an extracted net's capacitance from area terms alone gives 124 aF for dlxtp_1's
       a_713_21#, whose extracted total with coupling is 1,132 aF, so a 20% test fails a correct netlist.
     - medium
     - The hand calculation sums area times area capacitance and perimeter times fringe capacitance on each
       layer, and is compared with the net's grounded and coupling capacitors together.
     - ``test_net_capacitance_against_a_hand_calculation``: 1,034 aF against 1,132 aF, -8.7%, and the area terms
       alone under half the total
   * - S5
     - Loading a kit .mag and extracting writes the .ext file into the kit's own folder, which fails on a read-only
       kit and changes a writable one, with parallel builds racing on the same file.
     - medium
     - Each cell's layout is copied into a run folder of its own and extracted there, and a run folder inside the
       kit is refused.
     - ``test_extraction_leaves_a_read_only_kit_unchanged``, which extracts from a read-only copy of the kit's
       layout and holds the copy's files and digests unchanged, and ``test_run_folder_inside_the_kit_fails``

Cases from the second review
----------------------------

These cases were found by reading the plan and the specification, and case 5 by direct runs of the committed
libraries. Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 40

   * - case
     - failing case
     - status
     - fix or rule
   * - 1
     - A latch hold window that ends one D to Q delay after the closing edge passes a run in which Q is lost at
       +60 ps but crosses VDD/2 only at +250 ps, so large positive holds are never found.
     - handled
     - The window ends several D to Q delays after the later of the closing edge and the last D edge, with GATE kept
       closed, and Q must have settled there (doc/design.rst). ``test_latch_hold_window_reaches_past_a_late_loss``
       places the latch hold bench's window past such a loss, and the pass rule case ``latch_late_loss`` in
       tests/test_constraints.py must fail
   * - 2
     - Interpolating the mobility exponent between grid supplies can put a 125 °C delay 11% of d0 low, and no check
       sees it because every use case lies on a grid supply.
     - handled
     - The delays of the two neighbouring supplies are interpolated, not the coefficients, and 1.875 V (CI) and
       1.65 V (``make release``) are unseen points. ``test_delays_not_coefficients_are_interpolated`` holds a case
       where m and 1 - m fit 20 to 70 °C within 0.015% and the interpolated terms miss by 3%
   * - 3
     - A missed plain kit median is listed, CI passes, and files from the same tables still ship at other supplies.
     - handled
     - The kit median is a gate. signoff fails the run when it is missed, CI fails with it, and ``odring pending``
       fails CI when a reference row stands on the open list.
   * - 4
     - The study's TC_a can ship with a flipped sign, because the residual gate belongs to the table model.
     - handled
     - The slope of the written coefficients is checked against the measured slope over 20 to 70 °C
       (``test_slope_checks_catch_a_flipped_tc``), and the ``tc_sign`` fault flips TC_a in coefficients.csv
   * - 5
     - A shift interpolated between kit breakpoints missed refined breakpoints inside the stated range, by up to 1.6
       times the limit.
     - handled
     - Every written breakpoint is swept and judged (``test_a_cut_stops_at_a_written_breakpoint_that_a_run_judged_and_passed``,
       tests/test_written_breakpoints_ngspice.py)

Findings of the third round
---------------------------

The third round read the plan after the first fitted release. Rows T2 to T4 came with the counter.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A score that holds out only 20 or 70 °C extrapolates 10 K beyond a 40 K span, while -40 and 125 °C lie 55 K
       to 60 K beyond a 50 K span, so step noise picks the form.
     - high
     - Each form is fitted on one half of 20 to 70 °C and predicts the far end of the other, at every supply; the
       table entries run at 25 and 65 °C too, so that each half holds four temperatures. The supply hold-out ranks
       only the two joint forms. The present form stays unless another beats it by more than the score's noise,
       measured on dlclkp_1 CLK to GCLK and inv_1 A to Y rerun with the step halved (doc/design.rst, The fit).
     - ``test_score_ranks_the_forms_in_the_order_of_their_error_at_minus_40`` (a made-up entry with cubic
       curvature), ``test_a_straight_entry_keeps_the_present_form``, the rule's tests in ``tests/test_forms.py``,
       and the score of each form over the whole build in reports/use_cases.md and doc/results.rst. One made-up
       entry on which the score ranks the additive form above the present one, against their -40 °C errors, stands
       as a listed miss (``test_score_ranks_present_above_additive_where_it_extrapolates_further``)
   * - T2
     - On an ideal clock OpenSTA takes the register clock pins' slew from set_clock_transition (0 when unset), not
       from the port's input transition, so a Q0 to D0 path reads 11.6% fast against a bench with a 0.15 ns clock
       ramp on a correct library.
     - high
     - sta/counter.tcl propagates the clock and gives the clock port the bench's ramp as its input transition.
     - ``test_the_clock_pins_see_the_bench_ramp``
   * - T3
     - A free-running counter never makes the edges of some reported paths (at 0111 to 1000 D3 keeps its value),
       so a check on it measures a glitch, the wrong cycle or nothing.
     - high
     - Each reported path runs in a bench of its own (odring/path_bench.py): the path's cells from the kit's
       netlists, each net loaded by its fanout in the mapped netlist, side inputs held at the levels of the
       characterised arc, and the launching flip-flop made to switch Q with the reported edge.
     - ``test_side_inputs_sensitise_each_stage``, ``test_the_launching_flip_flop_makes_the_reported_edge`` and
       ``test_every_counter_path_meets_its_bench_at_the_nominal_point``, and ``odring counter`` in CI
   * - T4
     - 10% over a whole path hides a stage taken from the wrong edge.
     - high
     - Each stage is held to the arc bound, 5% or 2 ps, as well as the path to 10%. A gate driven by a flip-flop's
       Q takes 10% or 4 ps, for the shape of Q's edge measured in doc/design.rst.
     - ``test_a_stage_past_its_bound_fails_a_path_that_meets_ten_percent``,
       ``test_a_gate_after_a_flip_flop_takes_the_wider_figure``, ``test_each_stage_is_measured_on_its_reported_edges``
       and the planted fault ``stage_opposite_edge``, caught by ``test_every_counter_path_meets_its_bench_at_the_nominal_point``
   * - T5
     - Dropping one arc of a cell from a use case cuts timed paths silently, because OpenSTA builds no timing arc
       where a table is absent and says nothing.
     - medium
     - Each use case is judged on its own points, and a cell with any missed arc is left out of that use case whole.
       The OpenSTA script fails on an unconstrained endpoint.
     - ``test_a_cell_with_a_missed_arc_is_left_out_of_the_use_case_whole``,
       ``test_one_arc_past_the_limit_at_one_judging_point_and_inside_at_the_other`` (both orders),
       ``test_a_use_case_with_no_judging_point_is_refused`` and ``test_an_untimed_endpoint_fails``

Findings of the fourth round
----------------------------

The fourth round read the plan once it wrote each use case over the range where its fit holds, and ran OpenSTA and
Yosys on small made-up libraries.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - dlxtp_1 at tt_125C_1v60 misses setup at a 1.5 ns GATE ramp and a 0.01 ns D ramp. Judged pin by pin, D keeps
       no breakpoint and the cell is dropped whole.
     - high
     - A cell's ranges are chosen together as one box, and a setup or hold miss is charged to the slower of its two
       transitions (doc/design.rst, Written ranges).
     - ``test_a_setup_miss_at_a_slow_gate_ramp_keeps_the_whole_data_axis``
   * - U2
     - OpenSTA checks no max_transition on the pins of an ideal clock, and reads clock-to-Q and setup past their
       last breakpoint.
     - high
     - The counter is timed with a propagated clock and the bench's ramp as the clock port's input transition, and
       the script fails on any limit violation. The README gives users the same recipe.
     - ``test_a_clock_slower_than_the_cut_fails`` (0.65 ns passes and 0.66 ns fails against a CLK range cut to
       0.651 ns), and the README's recipe
   * - U3
     - Tables cut to 5 of 7 transitions but kept on the 7 by 7 template: OpenSTA reads the file, and Yosys's abc
       aborts on the index size.
     - high
     - Every written table carries a template of its own size. CI writes the cut library of the range case and
       signs it off.
     - ``test_every_written_table_has_a_template_of_its_own_size``, ``test_abc_maps_the_twisted_ring_on_the_cut_library``,
       and ``odring range-case`` with signoff/hd_plain_range_case.toml and ``odring counter`` in CI
   * - U4
     - dfrtp_2's clock-to-Q misses at 0.651 ns and its constraints pass to 0.5 ns. A pin-wide cut writes clock-to-Q
       to 0.282 ns with a max_transition of 0.5 ns, so OpenSTA extends the table by 12 to 25 ps.
     - high
     - Each table is written up to its own largest passing breakpoint, and a pin's max_transition is the smallest
       of those over its tables.
     - ``test_each_table_keeps_its_own_largest_passing_breakpoint``,
       ``test_the_limit_of_a_pin_is_the_smallest_range_over_its_tables_in_either_order`` and the planted fault
       ``table_past_range``, caught by ``test_the_slow_entry_cuts_clock_to_q_rise_and_the_clock_limit``
   * - U5
     - Two slow entries pass at 4.0% and 4.6% at 125 °C and 1.60 V, while their cell centre carries about 4.3% from
       the fit plus that corner's own interpolation error and can miss inside max_transition.
     - medium
     - The rule judges the cell centres of the unseen runs as well as the entries, and cuts below the first point
       that fails.
     - ``test_passing_entries_around_a_missing_centre_are_cut_below``

Findings of the fifth round
---------------------------

The fifth round read the plan after the counter's nor2_1 stage missed at two use cases and CI passed 45 minutes on
2 cores. It probed the pin capacitance on xor2_1 and nor2_1, a push-out search on dfrtp_2's setup, and the hdll CDL.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The settled charge of xor2_1's B reads 3.31 fF at any load, while a driving nor2_1 sees 3.6 to 3.8 fF with
       A low and about 3.0 fF with A high, so no single capacitance keeps both states of that stage within 5%.
     - high
     - None in the model, because NLDM gives a pin one capacitance. The settled charge is kept, the stage gate is
       not widened, and a stage that misses stands on the open list with its split between load and edge.
     - the counter's nor2_1 stage, a listed miss in
       ``test_the_rising_nor2_1_stage_into_xor2_1_meets_its_bound_at_the_nominal_point`` and the rows
       ``odring:corner_left_out:tt_125C_1v60:nor2_1`` and ``odring:corner_left_out:tt_125C_1v95:nor2_1``
   * - V2
     - Some pins switch no output in any side state (dlclkp_1 GATE, dfrtp_2 D), so a capacitance taken over the
       states that switch the output would measure nothing on them.
     - medium
     - Withdrawn with V1. The capacitance bench keeps its present states.
     - ``test_charge_of_the_wrong_sign_fails``, which fails a pin whose capacitance is not positive
   * - V3
     - A search on the push-out steps outside its bracket when the failing run's output collapses after reaching
       90%.
     - high
     - The push-out search is dropped (V4).
     - none needed
   * - V4
     - Holds and the disabling pulse have no output edge at their passing end, and on dfrtp_2's setup the
       push-out search saved at most 2 of 12 runs.
     - high
     - CI is costed stage by stage from a pinned run. A CI search starts from the last bracket of the full search
       that ended on the committed library's value and falls back to the full bracket where either end does not
       hold. A bracket of four 0.25 ps steps either side bisected on inside the full search's last bracket, up
       to 1.5 ps wide at slow ramps, and ended 0.875 ps away on dlxtp_1's hold, so the seeded bracket is that last
       one.
     - the cost table under "The pulse width from both states and the seeded CI searches" below, and
       ``test_a_committed_value_seeds_the_last_bracket_or_falls_back``
   * - V5
     - The hdll CDL carries sa, sb and sd on every device and m for the multiplier, and dropping the first or
       writing m as mult moves hdll inv_1 by -5.5% and +11.2% and leaves sdlclkp_4 at x1 strength.
     - medium
     - The converter (odring.cdl) carries m, mult, sa, sb and sd as the CDL gives them, in microns, and drops only
       topography, area and perim. The 0.36 µm n devices of the latches lie under every bin of nfet_01v8, so they
       go on special_nfet_01v8, as in the hd kit's own netlists.
     - ``test_every_converted_cell_carries_the_cdl_port_order_and_every_device_parameter`` (tests/test_cdl.py),
       ``test_one_point_delays_agree_with_hand_written_x_cards`` and
       ``test_the_field_notes_trial_of_the_diffusion_parameters_and_the_multiplier`` (tests/test_cdl_ngspice.py),
       and the planted fault tests/faults/cdl_m_as_mult.patch, whose [[fault]] is in signoff/hdll_plain_sample.toml

Measured cost
-------------

The plan's estimates were made on 8 cores. ``.ci/run`` was run on clean clones of commits 29723a0, 55b80ef and
6e0ae5c, pinned to 2 cores with ``taskset -c 0,1`` and an empty HOME. The three commits run the same simulations,
and the later two add tests, documents and the rule for leaving out cells. The whole run took 711 s, 739 s and
771 s, so the median is 739 s against the bound of 45 minutes. The steps below are from the 29723a0 run. The
machine is shared, so the shares within the run carry more weight than the seconds.

.. list-table::
   :header-rows: 1

   * - step
     - time
     - share of the run
   * - install (.venv, numpy, tqdm, pytest)
     - 11 s
     - 2%
   * - tests (74, ngspice ones included)
     - 87 s
     - 12%
   * - stage 5 sizing (2 cells, 3 sizes)
     - 19 s
     - 3%
   * - benches and rings (2 cells, 3 supplies, 18 processes)
     - 87 s
     - 12%
   * - nominal tables with breakpoint insertion (3 arcs, 4 pins, 929 points)
     - 499 s
     - 70%
   * - signoff run, faults included
     - 8 s
     - 1%
   * - whole ``.ci/run``
     - 711 s (median of three runs 739 s)
     - bound 45 minutes

The model load of one ngspice process is about 5 s of a 7 s single-inverter run, as the plan says. A ring or bench
process at one point takes about 10 core-seconds. Tables cost about 0.8 core-seconds a point, because a slow ramp
into a large load needs a window of up to 11 ns at a 1 ps step, and the probes at cell centres and edge midpoints
add 2.4 times the base grid. That is about six times the plan's estimate of 30 s for 49 entries over 5
temperatures, which the sweep must budget for.

Four loop cells, the time step and the CI sample
------------------------------------------------

Adding dlxtn_2 and sdlclkp_4 doubled the tables. ``.ci/run`` on a clean clone of the whole build with all four cells
(1 ps everywhere, every arc refined), pinned to 2 cores with ``taskset -c 0,1`` while other runs used the remaining
six, took 2654 s. Its tables took 1827 s, the rings and benches 393 s, stage 5 sizing over nine sizes 182 s and the
tests 204 s. That is at the 45 minute bound, with no room for a noisy machine, so CI now builds a fixed sample.

The time step was tried first. A trial rule took the largest step of an entry as a fraction of its faster 1 ps
transition, from 1 ps to 20 ps, and ran every kit breakpoint whose step is over 1 ps against the 1 ps table
(``odring step-check --reference``, 85 breakpoints over six arcs). The trial ran before each combinational edge got
its own operating point. The check that CI runs now gives a worst of -0.078% for 0.01.

============= ======================= ============================ ===================================
fraction      largest step            worst difference from 1 ps   core-seconds a point, rule / 1 ps
============= ======================= ============================ ===================================
0.01          5.7 to 6.8 ps           -0.102% (dlclkp_1 cell_fall) 1.4 to 2.0 / 3.2 to 4.4
0.02          11.4 to 13.6 ps         -0.155% (dlclkp_1 cell_fall) 1.0 to 1.3 / 2.2 to 3.3, and one run
                                                                   of dlxtn_2 GATE_N to Q stopped on
                                                                   "timestep too small"
============= ======================= ============================ ===================================

The rule with 0.01 is adopted for every point added after the kit's breakpoints, which stay at 1 ps so that the
rule always has its reference. 0.02 is not, because a run failed and its margin to the 0.2% share is small for
corners where transitions are faster than at 25 °C. Over the whole nominal build the rule saves little, because
most entries have transitions under 100 ps and so keep 1 ps. Two runs of ``odring run`` on six cores, one of this
tree and one of a copy with the rule turned off, gave 3227 and 3397 core-seconds for the same 1765 table points (1.83 and 1.92 a point),
a ratio of 0.95. The sweep will run every entry of the fit grid with the rule, where the saving on slow outputs
is the ratio in the table above.

The CI sample (configs/ci.toml) runs every ring, bench, sizing and check of every cell and makes every cell's
nominal tables on their full grids. It refines afresh one latch arc (dlxtn_2 GATE_N to Q) and one clock-gate arc
(dlclkp_1 CLK to GCLK), and the other four arcs are made on the grids of the committed library without probes.
That is 950 table points and 1811 core-seconds instead of 1765 and 3227. The library it wrote on this machine was
byte for byte the library of the whole build. ``make release`` builds everything and writes the committed library
and reports.

``.ci/run`` on a clean clone of 511710b, the first commit with the sample, pinned to 2 cores while another build
used the other six for part of the run, took 1450 s: tests 163 s, sizing 124 s, rings and benches 306 s, tables
763 s, and the step rule check, signoff and reports 66 s.

The flip-flop, the counter's gates and the CI sample
----------------------------------------------------

dfrtp_2 and the four gates brought the nominal tables from 1765 to 12503 points. The gates are cheap a point but need
three rounds of breakpoint insertion (inv_1 ends at 19 by 23), and they hold 2749 of the entries on the final grids.
``.ci/run`` on a clean clone of 76e8fdf, the first commit with them, pinned to 2 cores, spent 307 s in the tests and
556 s in sizing, rings and the clocked bench, and its tables were still running when it was stopped at 41 minutes.
The per-run logs showed where the time went. Under the pinned load ngspice took 8 s to 9 s to load the models, a
point of a gate took 0.23 s to 0.46 s, and every table run of 40 points and every ring of one supply paid the load
again.

Three changes took the cost out of the load and the idle core, with no change to any deck's points:

* A table run takes up to 200 points instead of 40.
* A ring takes every supply of its loop as points of one deck, so each cell runs two ring processes instead of six.
* The tests run in as many pytest processes as there are cores (pytest-xdist).

The CI sample also refines afresh one cheap arc, xor2_1 A to X (positive unate), instead of a latch arc and a
clock-gate arc, and CI checks the time step rule on one arc of each kind (dlxtp_1 D to Q, dlclkp_1, dfrtp_2 and
nand2_1 A to Y), while ``make steps`` checks all sixteen. Putting both edges of a gate arc into one deck point would
have halved the gates' runs, but the trial moved nor2_1 A to Y by 2.4% and xor2_1 B to X by 4.1% (doc/design.rst),
so each edge keeps its own point.

The whole build on eight cores (``odring --jobs 8 run``, 6e02ebd) then took 27 minutes, 1568 s of it in the tables:
12503 table points in 9372 core-seconds, 0.75 a point. Its library was byte for byte the one built with runs of 40
points and a ring process per supply, and so were its reports. ``.ci/run`` on a clean clone of 6e02ebd, pinned to 2
cores while the other six were idle but for a minute of tests, took 2092 s: install 23 s, tests 176 s, sizing 101 s,
rings and benches 229 s, the clocked bench 19 s, tables 1373 s (3644 points, 2476 core-seconds, 0.68 a point), the
step rule check 51 s and signoff 91 s. The library it wrote was byte for byte the committed one, and signoff's last
line was SIGNOFF PASS.

A table run can stop on "timestep too small" at exactly its stop time. Over the first three tries of the whole build,
with stops on the 0.1 ns grid or 0.5 ps past it, this hit 33 table runs. With every stop 0.37 ps past the grid it hit
one, inv_1 A to Y at a 1.1 ps step and a stop of 3.70037 ns, in the whole build and again in CI. That run passed with
its stops moved on to 0.61 ps past, which is the first of two reruns (doc/design.rst).

The sweep and the use cases
---------------------------

The whole build (``odring run --config configs/default.toml`` on 0bb7e20, with the fixes of this change to the fit
of negative gate delays and to the shift between swept entries) ran in pieces on this machine's eight cores, and each
piece was cached for the next. The nominal tables took 2246 s on six cores with other work beside them. The sweep ran
from 09:09 to 10:59 by the clock, first with six processes and from 09:37 with eight: 344 ngspice processes and
42,400 core-seconds for 16 arcs at 49 entries over 20 fit points, 85 entries and cell centres over 12 unseen points,
and the rings, clocked bench and operating points over the same points. That is about 12 core-hours with the nominal
tables, and ``make run`` about two and a half hours on eight idle cores. S1's estimate of 7 core-hours a view for the
delay tables holds for the table sweep alone.

The CI sample (configs/ci.toml) keeps every gate and fault running on a fraction of that. It sweeps dlxtp_1 D to Q,
dlclkp_1 CLK to GCLK and dfrtp_2 CLK to Q on the kit's 2 by 2 block of the slowest ramps and lightest loads, at
1.60, 1.80 and 1.95 V over the fit temperatures, and at -40 and 125 °C at those supplies and 1.875 V. The rings of
dlxtp_1 run over the same points, so loop against direct, the study slope check and the ``tc_sign`` fault run on
the arc of S2. The clock gate takes its study coefficients at the kit's third breakpoint on each axis. CI writes the
four unseen use cases and signoff/hd_plain_sample.toml signs them off. tt_100C_1v80 is left to ``make release``,
because signoff's kit median there must judge the whole library, not a block of two cells. The sample also runs
every table entry with the step rule set by the committed library's transitions, where the whole build runs the
kit's breakpoints at 1 ps, because those 1 ps runs were about half of the sample's table time. The sample's sweep took 673 s on two cores in
a trial on four of its cells while the whole build ran on the other six. The whole of ``.ci/run`` was not timed on
an idle machine before this change landed, so the CI time stays on the open list.

CI within 30 minutes on 2 cores
-------------------------------

``.ci/run`` on a clean clone of 84be999, pinned to 2 cores with ``taskset -c 0,1`` and an empty HOME, took 2217 s
while the other six cores ran a test suite and a second build for part of the time. Its nominal tables, at 900 s, and
its sweep, at 742 s, were three quarters of it. The sweep's rings and benches of dlxtp_1 were 443 of its 1295
core-seconds, and its unseen runs 533. A clean clone of 131acdf, pinned the same way while two other cores ran a step
check, took 1384 s (the table below). Clean clones of the next two commits, 8498c0b and 85e3d37, which run the same
simulations, took 1604 s and 1605 s on an otherwise idle machine that had become slower during the afternoon: the same
2027 table points cost 0.36, 0.42 and 0.39 core-seconds a point in the three runs. The median of the three is 1604 s,
against the bound of 30 minutes.

================================================ ======================== ========================
step                                             84be999                  131acdf
================================================ ======================== ========================
install                                          22 s                     18 s
tests                                            126 s                    92 s
stage 5 sizing (4 cells)                         76 s                     56 s
benches and rings                                192 s (3 supplies)       57 s (1.80 V)
clocked benches                                  19 s                     8 s
nominal tables                                   900 s (3644 points,      430 s (2027 points,
                                                 1624 core-s, 9 cells)    724 core-s, 4 cells)
sweep over the fit grid and unseen points        742 s (1295 core-s,      527 s (1005 core-s,
                                                 533 of them unseen)      326 of them unseen)
fit, checks and use cases                        20 s                     25 s
step check                                       32 s (rule only)         129 s (rule and 1 ps)
fit again and plots                              3 s                      4 s
signoff, nominal library and faults              55 s (hd_plain)          17 s (hd_plain_sample)
signoff, fitted use cases                        9 s                      11 s
bench share and histograms                       under 1 s                under 1 s
whole ``.ci/run``                                2217 s                   1384 s
================================================ ======================== ========================

The sample was cut by cells, arcs, entries and points, and every gate and planted fault still runs in CI
(``tests/test_ci_sample.py`` holds that):

* The nominal tables are made for dlxtp_1, dlclkp_1, dfrtp_2 and inv_1 only, one cell of each kind, on their full
  grids. inv_1 A to Y is refined afresh and the others take the committed library's grids. signoff/hd_plain_sample.toml
  runs the kit median on every entry of these four cells (14.96% in the run of 131acdf) and holds them to their own
  committed library, liberty/plain/sample/tt_025C_1v80.lib, which ``make sample`` writes. dlxtn_2 and sdlclkp_4 keep
  their sizing, direct benches and rings.
* The rings, direct benches and the clocked bench run at 1.80 V only. The sweep still runs dlxtp_1's rings and
  dfrtp_2's clocked bench at 1.60, 1.80 and 1.95 V over the fit temperatures.
* The unseen runs leave out 1.80 V, whose unseen points judge only tt_100C_1v80, which CI does not write. 1.875 V stays,
  because it judges the interpolation between fit supplies.
* The sweep's sources (table entries, rings, the clocked bench and the typical entries) run side by side under one
  limit of ngspice processes, where they ran one after another.
* The two ngspice tests that both run dlxtp_1's 1 ps ring share a pytest worker and its cached runs.

A ranked limit that started the sweep's rings and the refinement rounds of inv_1 ahead of the batches of table runs
was tried on 85e3d37. It gave no gain, with the tables at 473 s and the sweep at 618 s against 472 s and 625 s on
8498c0b, because the sweep already kept both cores busy (1047 core-seconds in 527 s in the run of 131acdf). It was
taken out again, so job control stays one plain limit.

Two things were added. dlxtp_1 GATE to Q is swept too, so that a latch is swept on every arc and written and signed
off at the four fitted use cases of the sample (its worst unseen error in the CI run of 131acdf was +3.21%, dlxtp_1 GATE to Q cell_fall at -40 °C and 1.875 V). The step check runs its
entries at 1 ps as well as with the rule and compares the two runs, because the sample's tables take the rule at the
kit's breakpoints and the check compared the rule with itself before. On the sample build of 131acdf it gave a worst
of -0.078% (dlxtp_1 cell_fall) at the adopted fraction of 0.01. The same check at 0.02 gave -0.155%, inside the 0.2%
share, and at 0.04 gave -0.241% on dlclkp_1 and -0.223% on dlxtp_1, which fail, so the check sees a rule about twice
as coarse as the coarsest one that holds.

Two parts will add their own runs to CI. The constraint tables (setup, hold and pulse width, one table per class in
the sample) are estimated by the plan at 5 to 10 core-minutes for a 3 by 3 table over the fit grid, so three classes
take about 8 to 15 minutes on 2 cores. The extracted view adds the Magic extraction of dlxtp_1 and dlclkp_1, their
sizing and rings at 1.80 V and their nominal tables, which cost 298 core-seconds in the plain view in that run, so about 5
minutes on 2 cores with signoff/hd_extracted.toml. With both, CI is expected at 36 to 43 minutes, inside 45, so the
sample will need another cut if the constraints come out at the top of their estimate.

Setup, hold and pulse width
---------------------------

The whole build's constraints ran in 30 ngspice processes, one for each cell and supply, with 7524 searches and
80,082 transient runs in 28,989 core-seconds, about 8 core-hours (``odring run --config configs/default.toml`` on
6af61c4, in two passes on eight cores; the first pass stopped on the abort at a stop time that 6af61c4 reads past).
That is near the plan's 5 to 10 core-minutes a 3 by 3 table over the fit grid: the 26 tables took about 19
core-minutes each, because each entry also runs at six unseen supplies and starts at 25 °C. Every search found a
value or met the ramp limit of a pulse width, and no bracket failed.

CI runs one table each of the latch, the clock gate and the flip-flop (configs/ci.toml): dlxtp_1's hold of a rising
D, dlclkp_1's hold of a falling GATE, which a runt GCLK breaks, and dfrtp_2's setup of a rising D, and since the counter dfrtp_2's hold of a rising D too, because the twisted
ring's shortest path ends on a hold check and OpenSTA reports no such path without one. Each is made whole
at the nominal point and runs over the sweep on its two fastest related ramps, at the supplies of the sample's use
cases, 1.60 and 1.95 V. In a trial of the sample's main job on one core (``odring --jobs 1 run --config
configs/ci.toml`` on 0bd2f98) the block of the two fastest constrained ramps as well took 817 core-seconds in nine
processes, 413 of them the flip-flop's, whose bench is longer by the first clock edge that presets it. ``.ci/run`` on
a clean clone of ccf6317 with that block, pinned to 2 cores while the other six were idle, took 2590 s, inside the 45
minutes but with under two minutes to spare: tests 157 s, nominal tables 571 s (479 s in the last CI before
constraints, so the machine ran slower that night), the sweep and the constraints side by side 1442 s (1003 s
before), the step check 109 s and signoff 42 s. So the sample now takes the fastest constrained ramp alone, which
halves its swept constraint entries, and a use case's table of the sample has one column. OpenSTA reads such a table
with no warning. The same block at 1.80 and 1.875 V as
well cost 1426 core-seconds in an earlier trial, and with the 1.5 ns ramps instead of 0.5 ns 1690, so both were left
to ``make release``. The largest time step was the other lever, and it stayed at a 250th of the fastest ramp from
4 to 10 ps: 10 to 20 ps saved 27% of the time but moved values by up to 1.8 ps, near the 2 ps floor of the unseen
check.

The counter in CI
-----------------

``.ci/run`` on a clean clone of 5e89828, pinned to 2 cores with an empty HOME and the other six cores idle, was
green in 3501 s, over the 45 minutes (``odring:ci_time``): tests 284 s, the main job 2621 s (tables 769 s, the
constraints with dfrtp_2's hold 1341 s beside the sweep's 1551 s), the step check 164 s, ``odring counter`` 183 s and
signoff, bench share and histograms 191 s. ``odring counter`` mapped all 13 libraries, the seven that CI writes and the
six committed ones, and ran 21 path benches: the twisted ring on the sample's nominal library and on the range case,
and the counter or the twisted ring on the five committed libraries that hold dfrtp_2.

The extracted view in CI
------------------------

The extracted view's sample (configs/ci_extracted.toml) runs after the plain one: the Magic extraction of dlxtp_1,
dlclkp_1 and the 16 cells of the rings and benches, stage 5 sizing and the rings and direct benches of both cells at
1.80 V and 25 °C, and their nominal tables on the grids of the committed liberty/extracted/tt_025C_1v80.lib, which
``make release`` refines. ``.ci/run`` on a clean clone of 103c1a6, pinned to 2 cores with an empty HOME and the other
six cores idle, was green in 2120 s. The steps of that run are below.

.. list-table::
   :header-rows: 1

   * - step
     - time
   * - install and tests (587 passed, 2 listed misses)
     - 139 s
   * - main job, plain sample
     - 1486 s
   * - main job, extracted sample (sizing 25 s, rings and benches 31 s, tables 133 s for 261 points)
     - 192 s
   * - step check, fit again and plots, range case
     - 92 s
   * - ``odring counter`` on 19 libraries, 7 of them timed
     - 116 s
   * - signoff on the four configurations, faults included, bench share and histograms
     - 95 s
   * - whole ``.ci/run``
     - 2120 s, bound 45 minutes

The plain sample's main job is the same configuration that took 2621 s in the run of 5e89828 above, so the machine
ran about 1.8 times as fast here, and the 2120 s is one run on a fast day rather than a median. The extracted
sample costs 192 s and its signoff 4 s, 9% of the run. Its tables take 0.86 core-seconds a point on the committed
grids with the step rule, against 1.43 for the refined tables of the release at 1 ps.

The pulse width from both states and the seeded CI searches
-----------------------------------------------------------

A clock gate's min_pulse_width is now bisected from both latch states, which doubles the searches of its pulse
table. CI bisects no pulse table of a clock gate, so that costs CI nothing, and the pulse test runs both searches of
dlclkp_1 at one point (about 10 s). CI's nominal constraint searches now start from the last bracket of the full
search that wrote the committed sample library, which takes the relaxed run and one run at each end instead of
the relaxed run, the bottom end and 12 steps. No CI constraint table moved to ``make release``. The four tables
that CI bisects are each needed: dlxtp_1's hold carries the latch class through its fit, dlclkp_1's hold the clock
gate class and the runt GCLK of R4, and dfrtp_2's setup and hold end the twisted ring's timed paths.

Both runs below are ``.ci/run`` on a clean clone, pinned to 2 cores (``taskset -c 0,1``) with an empty HOME. The
run of 6d24681 had the other six cores idle, and the run of 3d384fa had them busy with the release's
``odring run``. The ngspice figures are the core-seconds of each kind of run, from ``odring cost``, which CI now
prints at its end. The run of 6d24681 kept no time for 2 table runs whose logs did not read.

.. list-table::
   :header-rows: 1

   * - stage
     - 6d24681, wall
     - 6d24681, ngspice
     - 3d384fa, wall
     - 3d384fa, ngspice
   * - install and tests
     - 157 s
     -
     - 173 s
     -
   * - plain main job, whole
     - 1483 s
     -
     - 1588 s
     -
   * - nominal tables, both views (the extracted ones 144 s and 174 s of wall)
     - 467 s
     - 1132
     - 524 s
     - 1275
   * - constraints, beside the sweep
     - 843 s
     - 460
     - 808 s
     - 376
   * - sweep, beside the constraints (its noise runs and operating points included)
     - 867 s
     - 728
     - 895 s
     - 767
   * - unseen runs, inside the sweep
     -
     - 296
     -
     - 344
   * - rings, benches, sizing and clocked benches, both views
     -
     - 576
     -
     - 640
   * - fit, checks and use cases (pin capacitance 39 and 52)
     - 25 s
     -
     - 31 s
     -
   * - extracted main job, whole
     - 205 s
     -
     - 235 s
     -
   * - step check
     - 83 s
     - 160
     - 78 s
     - 154
   * - fit again and plots, range case
     - 7 s
     -
     - 7 s
     -
   * - ``odring counter``
     - 103 s
     - 162
     - 113 s
     - 180
   * - signoff hd_plain_sample, faults included (10 and 11)
     - 76 s
     -
     - 94 s
     -
   * - signoff hd_plain_sample_corners, hd_plain_range_case and hd_extracted
     - 10 s, 4 s, 4 s
     -
     - 11 s, 3 s, 5 s
     -
   * - bench share and histograms
     - 1 s
     -
     - 1 s
     -
   * - whole ``.ci/run``
     - 2133 s
     - 3554
     - 2309 s
     - 3787

The seeded searches held at all 36 nominal entries of the run of 3d384fa, and none fell back to the full bracket.
They cut the constraints' ngspice time by 18%, from 460 to 376 core-seconds, while the other kinds of run together
took 10% longer with the other cores busy. The nominal decks are a small part of it: most of the constraint time is
the 1.60 and 1.95 V decks of the sweep, where dfrtp_2's alone runs about 100 s each. The constraints finish inside
the sweep either way, so the main job's wall time is set by the sweep, and over the whole run the nominal tables
(34% of the ngspice time) and the sweep with its unseen runs (29%) are where the time goes.

The run of 3d384fa was green in 2309 s, 38.5 minutes, inside the 45 minutes, so ``odring:ci_time`` has left the
open list. The runs of 5e89828, cb155f3 and 313aa74 took 58 to 67 minutes on the same sample when this machine ran
about 1.8 times slower (the plain main job 2621 s against 1483 s). On such a day CI would again run past its bound,
and the table above shows where a further cut would have to come from.

The hdll twins and their CI sample
----------------------------------

Building the hdll twins (doc/design.rst, The hdll twins) turned up four things that the plan did not name.

* hdll's latches and flip-flop draw their transmission gates with 0.36 µm n devices, under every bin of the
  continuous nfet_01v8 model, where ngspice stops with "could not find a valid modelname". The converter puts them
  on sky130_fd_pr__special_nfet_01v8, as the hd kit's own netlists do. signoff takes the CDL as it is, so its logic
  and arcs runs of dlxtn_2, sdlclkp_4 and dfrtp_2 stop there. Those items stand on the open list as tool rows, which
  name the own checks that stand in, and signoff's kit median and its arcs of the five gates run in full.
* hdll's tt Liberty states its transitions with a slew derate of 0.75 against hd's 1, which the benches read from
  the header. ``odring twins`` compares the two libraries at the same edge, not the same table value.
* The counter's path benches on the hdll library stopped with "timestep too small" at a clock corner that fell
  half-way between two 1 ps steps after the data source's last corner. Their step is now chosen as the table benches
  choose theirs (``test_the_step_meets_no_source_corner_half_way``).
* Under ``env -i`` with no TERM, ABC never ends a command longer than 80 columns, and Yosys and ABC then wait on each
  other for good. The CI runs of f6fa011 and e850511 hung so in the test that maps the twisted ring in a pytest folder.
  Each map now keeps ABC's files in a short folder, and a run that hangs all the same is stopped after 300 s and run
  once more before it fails.

The hdll sample adds a main job, the converter's tests and planted fault, two libraries to the counter and one
signoff run. The table gives ``.ci/run`` on clean clones, pinned to 2 cores (``taskset -c 0,1``) under ``env -i``
with an empty HOME and the other cores idle, from ``odring cost``. The run of 8306d6b made dlxtn_2's tables in the
hdll sample too, ran the CDL tests' ngspice decks on as many threads as it liked at a 0.5 ps step, and timed the
counter's libraries one after another. It ended in 2827 s, past the 45 minutes. 5727a6e leaves dlxtn_2's tables to
``make release`` (105 core-seconds in the run before), runs the CDL decks on one thread at 1 ps, and times the
counter's libraries side by side, one core each.

.. list-table::
   :header-rows: 1

   * - step
     - 8306d6b
     - 5727a6e
   * - install and tests
     - 270 s
     - 189 s
   * - plain main job (its sweep)
     - 1659 s (998 s)
     - 1597 s (917 s)
   * - extracted main job
     - 221 s
     - 223 s
   * - hdll main job (its tables)
     - 307 s (229 s)
     - 282 s (195 s)
   * - step check
     - 95 s
     - 108 s
   * - ``odring counter``
     - 157 s
     - 164 s
   * - signoff hd_plain_sample, faults included
     - 81 s
     - 107 s
   * - signoff hd_plain_sample_corners, hd_plain_range_case, hd_extracted and hdll_plain_sample
     - 10 s, 5 s, 4 s, 6 s
     - 10 s, 5 s, 3 s, 6 s
   * - whole ``.ci/run``
     - 2827 s
     - 2707 s

The plain main job of the same sample took 1455 to 1588 s in the pinned runs of issue 32 and 1597 to 1659 s here,
so this machine ran about 10% slower on these two runs. The run of 5727a6e still ended 7 s past the 45 minutes:
the CDL tests' change took 80 s off the tests and dlxtn_2's tables took 25 s off the hdll job, but the counter gained
nothing from timing libraries side by side (its 27 path benches took 292 core-seconds, against 250 in the run
before), and signoff's planted faults took 26 s longer. The next commit times in CI only the libraries that CI writes
and each view's committed nominal library, 15 path benches instead of 27, and leaves the other committed libraries
to ``make counter`` in ``make release``, which commits reports/counter.md from all of them. In CI the timed-path
gate still runs on the sample's nominal library, the range case and the hdll sample (the twisted ring) and on the
committed plain and hdll nominal libraries (the counter). Reckoned from the path benches' core-seconds of the run
of 5727a6e, that takes about 75 s off a day like this one; a pinned run of that commit is not in the table.

The written breakpoints in CI
-----------------------------

Sweeping and judging every written breakpoint (issue 40) added a run of the written entries beside each swept run
of the kit's entries in the CI sample. ``.ci/run`` on a clean clone of 6bb9212, pinned to 2 cores with an empty HOME
and the other six cores idle, was green in 2785 s, 85 s past the 45 minutes, and stood on the open list as
``odring:ci_time``. Its written entries took 508 core-seconds. Both cores were busy for 2239 of the 2340 core-seconds
of the plain main job's last 1170 s, so only fewer runs could shorten it, and the fit needs its three supplies and
the hold-out score its seven temperatures. dfrtp_2 CLK to Q, the arc whose points run longest, took 565
core-seconds of that sweep with the clocked bench that sets its operating point. 8fa3b09 leaves both to
``make release``. In CI the flip-flop keeps its nominal tables, the step check, its setup and hold over the sweep
with their unseen bisection, and the timed twisted ring, and the sample's fitted libraries hold dlxtp_1 and
dlclkp_1. The table gives both pinned runs, from ``odring cost``.

.. list-table::
   :header-rows: 1

   * - step
     - 6bb9212
     - 8fa3b09
   * - install and tests
     - 205 s
     - 198 s
   * - plain main job (its sweep)
     - 1859 s (1166 s)
     - 1445 s (827 s)
   * - extracted main job
     - 215 s
     - 198 s
   * - hdll main job
     - 237 s
     - 213 s
   * - step check
     - 84 s
     - 74 s
   * - ``odring counter``
     - 73 s
     - 65 s
   * - signoff, all five configurations
     - 102 s
     - 87 s
   * - whole ``.ci/run``
     - 2785 s
     - 2289 s

The steps that 8fa3b09 did not change ran 4% to 15% faster than in the run of 6bb9212, so part of the 496 s is the
machine's own spread between the two runs. The sweep alone lost 339 s.

Bad input
---------

A session on a clean clone ran both README commands and then fed the job bad or awkward input. Each case below is a
test (``tests/test_cli.py``, ``tests/test_config.py`` and ``tests/test_runner.py``, with the configurations in
tests/cases/configs), and the last column is what the command prints now. Every error is one line on standard
error and the exit status is not zero, and nothing is simulated before it.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - input
     - seen before
     - now
   * - ``odring --jobs 0 run``
     - hung at the tables, and Ctrl-C did not end it
     - ``argument --jobs: must be a whole number of 1 or more, not '0'`` (exit 2)
   * - ``--jobs -1``
     - "max_workers must be greater than 0"
     - ``argument --jobs: must be a whole number of 1 or more, not '-1'`` (exit 2)
   * - Ctrl-C during the main job
     - new ngspice runs started for about 20 s
     - the running ngspice processes are killed, no new one starts, and the job prints ``interrupted;
       unfinished runs are redone on the next start`` (exit 130)
   * - a cached run.log truncated, emptied or edited
     - every rerun failed on that folder, or an edited value was used
     - ``the cached run ... is damaged (...); running it again``, and the run is repeated. The done mark holds
       the SHA-256 of the log
   * - ``process = "ff"``
     - the tt library was written
     - ``process: 'ff' is not characterised; accepted: tt``
   * - ``use_cases = []``, ``cells = []``
     - exit 0 with no library, or a thread pool error
     - ``use_cases: must be a list with at least one name; accepted: tt_025C_1v80``, and the same for cells
   * - a cell listed twice
     - "two jobs share a name"
     - ``cells: dlxtp_1 is listed twice``
   * - ``--vdd 0``, ``--vdd -1.8``, ``--vdd nan``, ``--temp 400``
     - a ZeroDivisionError, ngspice failures, and a silent pass at 400 °C
     - ``supply 0 V is outside 1.60 to 1.95 V``, ``supply nan V is not a number``, ``temperature 400 °C is
       outside -40 to 125 °C; ask for an extrapolation to run it``. With ``--extrapolate`` the run goes ahead
       and first prints that it is an extrapolation of the models
   * - an unknown use case, view or cell, a garbled TOML
     - tracebacks, some after a minute of simulation
     - the file, the key and what is accepted, for example ``view: 'extracted' is not characterised; accepted:
       plain`` and ``unknown cell 'nocell'; known cells: dlxtp_1, dlclkp_1``
   * - ``odring run`` from another folder
     - build/ and reports/ were written there
     - paths resolve from the project the package was installed from, or from ``--root``, which is refused
       when it holds no configs/ and signoff/
   * - a garbled signoff/pending
     - found after the Liberty file was written
     - read before the first run: ``signoff/pending:1: not a row of a key and a reason``

The supply range is that of the first release (1.60 to 1.95 V) and the temperature range that of the kit's
corners (-40 to 125 °C). The main job's configuration has no way to ask for an extrapolation, so a loop
temperature outside that range is refused there.
