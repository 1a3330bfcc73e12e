Design review
=============

Before any design work, the plan and the requirements were given to reviewers who had no part in the plan and
who were asked to break it. Each finding below is a failing case that they showed, with the fix made in the plan
and the test or run that now covers it. A finding whose part is not built yet says so and has a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A ring load written as one clkinvkapwr_1 instance with ``m=20`` is ignored by ngspice 45, because the cell's
       devices are subcircuits. The 11-stage ring then runs at 1.087 ns for every k instead of 9.79 ns at k = 20
       (both from the plan review's probe runs with ngspice-45, before the project had code).
     - high
     - Multipliers are written on the device lines of derived cells (load cell with every device at ``m=k``, scaled
       stage with only the pMOS or only the nMOS at ``m=`` m).
     - ``load_cell_matches_separate_loads`` (one stage with the load cell against k separate loads, within 0.5 %,
       at the flow's k) and ``ring_frequencies_follow_k_and_m`` (every ring slows when k doubles, the base ring by a
       period ratio above 1.6, and F1 and F2 differ from F0 by more than 5 %), both in tests/rings.rs.
   * - DR2
     - The kit's plain SPICE of lpflow_lsbuf_lh_isowell_4 leaves its output nMOS stack on a net that never reaches
       VGND, so X sits at 0.43 V with A low.
     - high
     - A DC logic check of every netlist before characterisation, and the plain lsbuf netlist taken from the kit's
       CDL. The 0.43 V is the plan review's figure, and the project's own run gives 0.428 V.
     - ``dc_logic_check_refuses_the_kit_spice_of_the_level_shifter`` in tests/cells.rs (the case
       tests/cases/lsbuf_kit_spice.toml): the kit's SPICE is refused at A=0, with X asserted at 0.428 V within
       10 mV, and the CDL netlist passes. signoff's logic check of signoff/lpflow_plain.toml runs on the CDL netlist.
   * - DR3
     - A derate taken as a ratio at every table point turns negative where the fresh delay is a small difference of
       two edges (18 ps fresh and −3 ps aged at ΔVtp = 52 mV for clkinvkapwr_1 at a 1.5 ns input slew and 0.5 fF,
       from the plan review's probe runs).
     - high
     - One least-squares ratio per arc and edge over points whose fresh delay is at least 10 % of the input slew and
       at least 5 ps. The least and greatest per-point ratios above the floor are reported beside it.
     - ``floor_at_ten_percent_of_slew`` and ``floor_at_five_ps`` (a point exactly at the floor is used and one just
       past it is not), ``least_and_greatest_in_both_orders``, ``arc_with_no_point_above_the_floor_fails``,
       ``non_positive_derate_is_refused`` and ``derate_by_hand_from_two_points``, in src/liberty/derates.rs. The
       derate table of the clean-clone CI run that reports/derates.md names. The comparison of inferred with direct
       derates is not built yet (``zigringvth:inferred-derates``).
   * - DR4
     - A stop rule of a 5-period spread under 1e-4 at a step of P/200 never converges at 30 % of the grid points
       (the plan review's probe of the k = 20, m = 30 grid; reports/ring_convergence.md gives the project's own
       spreads at the corners).
     - high
     - Step P/500, 3 periods discarded, 10 averaged, spread limit 5e-4, extension up to 40 periods.
     - reports/ring_convergence.md (every corner of every ring kind accepts at 13 periods at P/500) and
       ``grid_corners_settle_and_follow_the_shifts`` in tests/rings.rs, which runs all four grid corners of every ring
       kind in CI and compares each accepted period with a run of twice its periods.
   * - DR5
     - The ring faults cancel when the grid is simulated again with the fault and refitted, and a fault that drives
       a state out of the domain crashed the bench instead of failing a figure.
     - high
     - The calibration is a committed generated file that every inversion reads. An unsolved acceptance state counts
       in ``unsolved_states``, which must be 0. Fault runs reuse the copied cache and simulate only the rings whose
       decks the patch changes.
     - The flow rebuilds the calibration and stops when either fit inverts the grid more than 0.1 mV away from the
       committed one (``agreement_measures_a_known_offset`` and ``agreement_covers_the_split_fit`` in src/monitor/grid.rs).
       The fault entries F1, F2 and F3 in signoff/rings.toml are each caught by an inversion row in the signoff run
       named in reports/inversion.md, which gives the figures that each moved.
   * - DR6
     - The split-fit hand-off can loop, and no acceptance state lay on ΔVtn = 0, where every ageing state sits.
     - medium
     - The half is chosen once from the single-fit root, with the shared row in the upper half. The fresh state and
       every ageing state are inverted and reported beside the random states.
     - ``shared_row_goes_to_the_upper_half`` in src/monitor/calibration.rs (a root on the shared row and 1 nV either side of
       it), ``split_reads_the_half_of_the_single_root`` in src/monitor/invert.rs, and the split-fit table of
       reports/inversion.md, which lists the named states with the half that solved each.
   * - DR7
     - ``delvto`` and the gate-series source give different strong-inversion currents, so matching curves picks
       neither.
     - medium
     - A method is equivalent when the constant-current and maximum-gm thresholds move by the applied shift within
       1 mV. Of the equivalent methods the gate-series source is used.
     - reports/shift_method.md and tests/shift_study.rs.
   * - DR8
     - The fet include set lacks sky130_fd_pr__special_nfet_01v8, which the latch uses.
     - medium
     - The include set adds the special nfet and pfet model files. They also need their mismatch-slope parameter
       files, without which ngspice stops on an undefined parameter.
     - ``every_cell_loads_with_the_include_set`` in tests/rings.rs, and ``every_cell_deck_loads_with_the_include_set``
       in tests/cells.rs, which also holds each output at its rail (the latch transparent) and fails the latch's deck
       without the two special model files.
   * - DR9
     - The budget assumed a cheaper ring and fault runs that repeated the grid.
     - medium
     - Budgets rebuilt from measured figures; fault runs reuse the cache.
     - tests/run.sh prints the wall time of each step, and reports/benchmark.md gives the grid time with one worker
       and with every core.

Second review
-------------

A second reading of the plan and the specification raised two more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2.1
     - The locked limits have rows for the single fit only. A split fit whose lower half is wrong by 15 mV at
       (−80, +40) mV passes every locked row, and no ageing state reaches the lower half.
     - high
     - The specification's locked limits now hold ``inversion_split_dvtp`` and ``inversion_split_dvtn`` at 10 mV,
       and the inversion bench prints both split figures over the 20 off-grid states, of which 11 are read in the
       lower half.
     - The split rows of ``signoff run signoff/rings.toml`` and ``split_recovers_halves_that_differ`` in
       src/monitor/calibration.rs (two halves of different shape, each recovered by its own fit).
   * - R2.2
     - Latch setup taken at the last D arrival for which Q still settles lets Q arrive several regeneration time
       constants late, so OpenSTA uses a D to Q delay that no longer holds.
     - medium
     - Setup is defined by a bounded D to Q delay push-out and hold by a bound on the disturbance of Q, and a bench
       simulates the latch at the written limits.
     - The bench ``latch_constraints`` of signoff/lpflow_plain.toml reads the written Liberty, simulates the latch
       at all 48 written setup, hold and pulse-width points and prints ``failures``, which the spec row
       ``latch_constraints`` holds at 0. ``pushout_of_exactly_ten_percent_passes`` and
       ``the_output_must_end_at_its_rail`` in src/charz/constraint.rs test the rules at their limits, and
       ``a_written_setup_holds_in_a_second_simulation`` in tests/cells.rs checks one written setup in a separate
       ``ngspice -b`` run, within 10 % of the settled delay at the written value and past it 30 % short of it.

Review of the changes after the first landing
---------------------------------------------

The changes to the plan after the ring monitor landed were read again against the requirements, with the 9×9 ring grid
rebuilt. Four more cases were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR10
     - A strict half domain refuses the fresh die. The upper half's fit puts (0, 0) at ΔVtp = −0.080 mV, just below
       the shared row, and the die at (0, −100 mV) inverts to −100.5 mV, just past the grid (both from the
       reviewer's rebuilt k = 20, m = 30 grid).
     - high
     - A half accepts a root up to one grid step (25 mV) across the shared row. The domain of a reading is the grid
       widened by 2 mV on every outer edge, and a reading whose root or last Newton iterate lies beyond it is refused
       as outside the calibrated domain, with the nearest edge named.
     - ``seam_states_solve_from_either_side``, ``split_refuses_a_root_past_one_step_across_the_seam`` and
       ``guard_band_edges`` in src/monitor/invert.rs, ``invert_refuses_a_state_past_the_guard_band`` in tests/cli.rs and
       ``dies_beyond_the_grid_read_as_outside_the_domain`` in tests/rings.rs (rings simulated at (0, −200 mV) and
       (+200 mV, 0)). The fresh state of reports/inversion.md is solved by the upper half at ΔVtp = −0.077 mV
       (k = 10, m = 30).
   * - DR11
     - The locked split rows have no figure until the split fit prints one, so ``signoff run signoff/rings.toml``
       fails on main, and listing them as pending would put an accuracy check on the list.
     - high
     - The lock copy and the split fit land together, and the inversion bench prints ``split_worst_dvtp_mv`` and
       ``split_worst_dvtn_mv``.
     - The clean-clone CI run of that landing, which runs ``signoff run signoff/rings.toml`` whole.
   * - DR12
     - Setup and hold searched on one side of the falling SLEEP_B only return 0 ps for a hold that is really negative
       (the kit's hold_falling fall_constraint is −0.2 to −0.58 ns).
     - high
     - Setup and hold are signed offsets searched over ±(D ramp + SLEEP_B ramp + 1 ns), and a window that does not
       bracket the edge is an error.
     - ``hold_of_falling_data_is_negative_with_a_fast_enable_and_slow_data`` in tests/latch.rs (SLEEP_B 10 ps, D
       500 ps, falling D: a hold below zero), ``a_latch_whose_output_never_moves_is_refused_at_the_named_point`` in
       tests/latch.rs and ``a_window_that_does_not_bracket_fails`` in src/charz/constraint.rs for the window errors,
       and the latch_constraints bench and signoff's hold items of signoff/lpflow_plain.toml, which simulate the
       written negative holds.
   * - DR13
     - The wide reach map samples every 62.5 mV, so the ±150 and ±200 mV span edges fall between its points and an
       unreadable span edge could be accepted.
     - medium
     - A candidate span is judged on its own 9×9 grid, every point of which must be readable.
     - The span table of reports/geometry.md and its angle tables of the ±100, ±150, ±200 and ±250 mV grids, each
       simulated and judged on its own 9×9 grid, from the run of ``zigringvth geometry`` at commit 5d22a61. No span
       of k = 10, m = 30 passes, and that miss stands in signoff/pending (``zigringvth:geometry-span``). The rule
       itself is tested by ``readable_region_of_a_made_up_map`` in src/geometry/orthogonality.rs, and tests/geometry.rs
       runs the reach code in CI on the nine-point sample of the committed grid.

Review of the changes after three landings
------------------------------------------

The changes to the plan after the fresh Liberty landed were read again against the requirements and the landed
tree, with one OpenSTA probe on the kit library. Five more cases were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR14
     - The CI budget did not add up from its measured rows. A clean clone took 68 min on two cores, and the ageing
       states at 1.52 table points per core-second would add about 37 min of cell runs.
     - high
     - The budget is rebuilt from measured rows with the fault rebuilds counted. CI checks a nine-point sample of
       the ring grid instead of simulating the whole grid, and the geometry test runs on stored periods. The table
       point speed-up to 4.5 points per core-second is measured by the benchmark before the ageing states are added,
       and an aged latch search starts from the fresh constraint.
     - The two-core time of the clean-clone CI of this landing, and the per-step times that tests/run.sh prints.
       reports/benchmark.md gives the table-point rate of one arc with the new step rule and its agreement with the
       2 ps-step values, which the benchmark requires to 0.5 % or 0.2 ps, and the latch's constraints found at a
       10 ps step against the fine step that the searches keep. ``a_narrow_window_must_bracket`` in tests/latch.rs runs an aged
       search from the fresh value.
   * - DR15
     - A fall capacitance matched by delay can sit 28 % below the whole-swing charge (clkinvkapwr_1 A), which fails
       signoff's factor of 1.35 on every landing.
     - high
     - The lpflow configurations declare the definition in ``[models] differs``, and the project's own second
       simulation checks the whole-swing value and each edge's value at one point.
     - The whole-swing values are held to 2 % on every input pin by ``pin_capacitance_agrees_with_a_second_simulation``
       in tests/cells.rs. The delay-matched edge values and the ``differs`` declaration are not built yet
       (``zigringvth:edge-capacitance``).
   * - DR16
     - Refinement to signoff's own 5 % or 2 ps leaves no room for the faster step rule or the differences between
       the tool's decks and signoff's (up to 0.77 % at a grid point, reported by the reviewer).
     - medium
     - The project refines to 3.5 % or 1.4 ps, for the fresh and every aged file.
     - ``a_miss_inside_the_arc_bound_still_splits`` (a between point at 4 % splits its interval) and the refinement
       tests at the new bound in src/charz/refine.rs, and signoff's between-point items of every corner in the
       clean-clone CI run.
   * - DR17
     - A 3×3 geometry study cannot form the split fit, and a 5×5 study with ring runs is far over a two-minute test.
     - medium
     - The fit, split and choice code is tested on a 5×5 sub-grid of the periods stored in the committed
       calibration, and the reach and angle code on the nine-point sample.
     - tests/geometry.rs, with no ring run of its own.
   * - DR18
     - Moving the source tree into folders orphans the fault patches, and a sample check inside the acceptance bench
       would turn fault F1 into a crash of the bench.
     - low
     - The patches are made again with the move, and the sample check runs in the flow's calibration step.
     - ``signoff run`` of signoff/rings.toml (F1 to F3) and of signoff/lpflow_plain.toml (F4 and F5) in the clean-clone
       CI of this landing. The sample check is step 3 of ``zigringvth flow``.

Review of the changes after the ageing states
---------------------------------------------

After the ageing states landed, the plan gained a faster latch search with runs that end once the latch has
settled, and two readers of the landed latch code reported a fault in the push-out rule. The latch findings are
below. The derate-script findings of the same reviews (DR30, and the script half of DR31) are in the next
section.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR24
     - Regula falsi that falls back to bisection wherever the secant lands within 1 ps of an end needs as many runs
       as bisection on a smooth margin, and more on the hold margin's jump, and a run in which Q never switches
       scores an infinite push-out, so the secant returns the passing end.
     - high
     - A secant within 1 ps of an end places the run 1 ps inside that end. Once a run neither halves the bracket
       nor halves the margin of the end it replaces, bisection finishes the search. The margin test is added to the
       plan's halving test, because a secant that lands at the root of a smooth margin can leave most of the
       bracket on the other side. A figure above 20 %, and a run in which Q never switches or settles, count as
       20 %, so the margin stays finite and the first secant between a lost run and a passing one lands near the
       middle.
     - The search tests in src/charz/search.rs on made-up margins (a smooth margin closes in 6 runs against 12 for
       bisection, a jumping margin needs at most one run more than bisection, capped and flat sides converge, edges
       just inside and past 1 ps of either end, windows that do not bracket fail), and
       ``a_search_follows_the_settling_where_the_delay_passes`` in src/charz/constraint.rs. reports/benchmark.md
       compares the 42 searches with bisection over whole runs (run at 01dd771: 568 runs against 574, 0.168 against
       0.240 CPU seconds a run, no constraint more than 0.69 ps apart). On the latch's own margins the search saves
       few runs, because most of them jump where Q is lost.
   * - DR25
     - A passing hold run never moves Q, so a run that ends once Q is within 2 % of its rail after the last ramp
       ends before the disturbance reaches Q, which comes only after the D→Q delay.
     - high
     - A search run ends only after the last move, the reference run's settling time and its 10 % allowance, with
       Q and the storage node within 2 % of a rail. The bench and the second simulations run every sequence over
       its whole length.
     - ``holds_at_the_fastest_slews_hold_in_a_second_simulation`` in tests/cells.rs: at SLEEP_B and D slews of
       0.01 ns, a whole-length ``ngspice -b`` run keeps Q within 10 % of its stored rail with D changing at the
       written hold of either edge, and moves it further with D changing 20 ps earlier.
   * - DR29
     - The push-out rule read only Q's first 50 % crossing. At SLEEP_B and D slews of 0.01 ns a falling D was
       written at 172.6 ps with a push-out of −1.1 %, while Q settled far later than with D settled long before and
       the value was lost half a picosecond later. The bench used the characteriser's own measurement and passed it.
     - high
     - Setup and pulse width also hold Q's settling time (from the input's 50 % crossing until Q enters and stays
       within 10 % of the new rail) to 10 % above the reference's. The bench measures Q from the whole waveform with
       code of its own (src/liberty/latch_measure.rs). A falling ramp crosses a share f of its swing at
       mid + (0.5 − f)·ramp.
     - ``the_setup_that_lost_its_data_settles_in_a_second_simulation`` in tests/cells.rs (whole-length ``ngspice -b``
       runs measured with the bench's code, at 01dd771: Q settles 3.8 % late at the written 179.5 ps, 21.7 % late
       with D 2 ps later, and never at 172.1 ps). ``a_found_setup_settles_by_the_benchs_own_measurement`` in tests/latch.rs, which
       fault F7 (the characteriser's judge without the settling time) must fail, and the latch_constraints bench at
       every corner of signoff/lpflow_plain.toml.
   * - DR31
     - The search margin was still the 50 % push-out less 10 %, and written figures sat at 9.82 to 9.99 %, so a bench
       that measures with its own code and steps could read them just over 10 %.
     - high
     - The margin is the larger of the delay's and the settling time's push-out, and every search aims at 9.5 %,
       so the bench judges at 10 % without a tolerance.
     - ``the_search_aims_half_a_point_inside_the_rule`` in src/charz/constraint.rs and the latch_constraints bench
       at every corner of the two-core clean-clone CI run at 01dd771: no failure, and a worst push-out of 9.487 %.

Derate scripts that bound
-------------------------

The same reviews timed the derate scripts in OpenSTA against the aged libraries and found that a script built from
least-squares derates does not bound the aged delays.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR30
     - The script's -late was the greatest least-squares derate of the cell's arcs, an average. At the end-of-life
       state a falling input of clkinvkapwr_1 at 1.5 ns and 2.49 fF arrived 12 % early against the aged library,
       a chain of six inverters 3.4 % early, and early arrivals on a mixed chain came out late, which is
       optimistic for hold.
     - high
     - derate_STATE.tcl takes, per library cell and input edge, the greatest aged/fresh ratio of any table point
       above the floor over the cell's arcs as -late and the least as -early. Its header says that it bounds the
       points above the floor only and lists each arc's own pessimism. derate_STATE_fitted.tcl keeps the
       least-squares derates and says that it is not for sign-off. The per-arc derate table stays least-squares.
     - ``every_point_above_the_floor_lies_within_the_bound`` in tests/derate_bounds.rs (which also fails the script
       with -late and -early swapped), ``bounding_script_times_the_chain_outside_the_aged_library`` in tests/sta.rs
       (six clkinvkapwr_1 at 1.0 ns and 0.05 pF in OpenSTA at every state, with the test's own netlist and
       commands, against the chain section of reports/derates.md), and
       ``bound_takes_point_ratios_and_fitted_the_least_squares`` in src/liberty/derate_scripts.rs. In the run that
       reports/derates.md names, the end-of-life chain with a falling input arrives 3.42 % early with the fitted
       script, and 5.09 % late (-late) and 8.00 % early (-early) with the bound.
   * - DR31 (scripts)
     - The -early value leaves points below the floor late (optimistic for hold), a bound is pessimistic by design,
       and sourcing both scripts keeps the later one's values without a word.
     - high
     - reports/derates.md gives per state the bound's greatest pessimism and the fitted script's greatest optimism
       above the floor, and both scripts' largest error below it in ps, each with its arc and point. A derate above
       2.0, which OpenSTA warns about, is refused with the cell named. Both headers say that one script replaces
       the other's values.
     - ``every_point_below_the_floor_has_its_error_in_the_report`` in tests/derate_bounds.rs (its own computation
       of each arc's error below the floor against the report), ``derate_above_two_is_refused`` (1.999 written,
       2.001 refused) and ``headers_say_which_script_is_for_sign_off`` in src/liberty/derate_scripts.rs.

Fault rebuilds with incremental builds
--------------------------------------

The release profile was set to build incrementally so that the planted faults would rebuild in seconds. In the
project's own folder that holds: with the F4 patch taken out again, the release build took 4.6 s on two cores.
signoff builds each fault in a copy of the project under a new folder of /var/tmp, and rustc tracks the working
folder among its options, so a copy discards the incremental state and compiles the crate in full (only the
dependencies come ready from the copied target folder). Copies at another path with the F4 and the F5 patch took
112 s with incremental builds and 118 s without on two cores, so the setting neither helps nor hurts there.

.. list-table::
   :header-rows: 1

   * - clean-clone CI under ``taskset -c 0,1``
     - db45b6c
     - 419e8bb
   * - whole run
     - 1893 s
     - 1947 s
   * - build, flow, tests
     - 225 s, 709 s, 312 s
     - 146 s, 558 s, 305 s
   * - signoff of rings (F1, F2, F3 built side by side)
     - 277 s (builds 134, 131, 100 s)
     - 422 s (builds 231, 241, 128 s)
   * - signoff of lpflow_plain (F4, F5, F6, F7 built side by side)
     - 370 s (builds 134, 134, 113, 154 s)
     - 516 s (builds 169, 167, 218, 233 s)

With the sources of db45b6c, a library written by a binary from a clean build without incremental compilation, in
another build folder with a copy of the cache, equals the one from the incremental build apart from its run line and the record's library path.
Every point came from the cache in that run, which also shows the cache hit from another build path.
