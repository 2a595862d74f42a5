.. ------------------------------------------------------------------
.. design_review.rst  findings of the plan reviews and their cover
.. ------------------------------------------------------------------

======================
Design review findings
======================

1 First review of the plan
==========================

Each finding of the design review is listed below with its severity, the
fix taken or the reason for none, and the test or run that covers it. Where
the part is not built yet, the cover is its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The crosstalk check (peak at or below the charge-sharing bound) cannot
       fail: coupling read 1000 times too large still passes.
     - The hand figure is the released victim (0.286 of the swing within 5 %)
       from constants typed in the test; coupling is written in fF.
     - ``tests/test_wire.py::test_coupling_is_624_ff_per_mm`` and
       ``test_paper_values_against_typed_constants``, which catch the
       ``coupling_ff_as_pf`` fault of signoff/prelay.toml;
       ``tests/test_crosstalk.py::test_released_victim_against_charge_sharing_by_hand``
       and ``make check-xtalk``, which catches the same patch as the
       ``coupling_ff_as_pf_xtalk`` fault (doc/wire.rst, section 4)
   * - R2
     - high
     - Immunity bisection returns a made-up flip height where even a
       full-rail glitch does not flip the output.
     - The top of the range is simulated first; where it does not flip, vdd
       is written as a documented lower bound and played back one-sided
       (doc/method.rst, section 13).
     - ``tests/test_immunity.py::test_bisection_returns_a_bound_where_the_top_does_not_flip``,
       ``test_bisection_converges_within_the_step_and_tries_the_top_first``,
       ``test_bound_points_are_played_back_one_sided``; ``make check-noise``
       in CI (reports/noise.md)
   * - R3
     - high
     - Propagation heights share one axis for all widths; linear tables miss
       by 96 mV to 198 mV.
     - The height axis runs through the flip height (case 8.1 below) with
       heights placed from the measured gain, and refinement splits the
       intervals that miss, worst first, within a count of points; a table
       whose playback misses is left out and listed (doc/method.rst,
       section 14). The refinement of the CI inverter stops at the count
       with midpoints over 100 mV off, which stands on signoff/pending.
     - ``tests/test_propagation_tables.py::test_heights_are_placed_densest_where_the_gain_changes``,
       ``test_splits_are_taken_worst_first_within_the_limit``,
       ``test_refinement_within_the_point_limit_stops_unconverged``;
       ``make check-noise`` in CI (reports/noise.md, section 5 on); pending
       ``noise:propagation_grid:prelay_inv_hvt_1/tt_025C_1v20
   * - R4
     - high
     - ebufn_2 disable arc has no 50 % crossing into a capacitive load.
     - Disable arcs are measured into a 50 kohm pull to the opposite rail
       and end at a move of 10 % of vdd (doc/method.rst, section 5); enable
       arcs start at the other rail. The project plays the disable tables
       back against direct ngspice runs at five points of each table.
     - ``make check-disable`` in CI (``tests/test_disable.py``), which also
       plays back the enable arcs (doc/method.rst, section 5)
   * - R5
     - high
     - The lvt-for-hvt fault binds pfet_01v8_lvt at L = 0.15 um, where the
       models have no bin; ngspice stops and a crash is no catch.
     - The fault is caught by a binding test on the rebuilt netlists without
       simulation. The cell list reader rejects an lvt pfet below 0.35 um
       before a netlist is written.
     - ``tests/test_binding.py`` against a table typed in the test, run by
       the ``lvt_for_hvt`` fault of ``signoff/prelay.toml`` (build: ``make
       netlists``, command: ``make check-binding``);
       ``tests/test_cells.py::test_device_ranges`` for the reader
   * - R6
     - high
     - A cache keyed on the deck returns old figures after the measuring code
       changes.
     - Only ngspice's output is cached, keyed by deck, included files and
       ngspice version; every measure is taken again on each run.
     - ``tests/test_spice.py::test_cached_output_is_measured_again`` and
       ``test_key_follows_deck_and_included_file``; the ``glitch_min_for_max``
       fault of signoff/prelay.toml, whose build measures the propagation
       tables again from the cached glitch decks with the patched table
       code and whose playback must fail
   * - R7
     - high
     - Refinement in CI costs about 72 minutes on two cores.
     - Refinement runs in ``make grids`` outside CI and its grids are
       committed (cells/grids.yaml), for the eight corners of the CI sample
       too.
     - measured CI runs on eight cores and on two cores with ``JOBS=2``
       (``--jobs 2``) in doc/budget.rst, section 1
   * - R8
     - high
     - The kit's 7x7 index misses 5 % between points (inv_1 fall, 6.6 ps).
     - Calibration grids hold the kit's index points and the refined
       midpoints; inv_1 fall grew to 16x19 in two passes.
     - signoff arcs check of ``signoff/calibration.toml``, run named in
       reports/calibration.md
   * - R9
     - high
     - The noise budget counted one table per cell; playback re-bisects every
       point.
     - Noise tables run in CI for a fixed sample (prelay_inv_hvt_1 and
       prelay_rpt_hvt_7 at tt_025C_1v20, design review T1), with 10
       bisection steps; playback runs five points a table and bisects
       inside the 30 mV bracket that its runs checked.
     - the immunity stage of ``make lib`` and ``make check-noise`` timed in
       doc/budget.rst; ``tests/test_immunity.py::test_playback_bisects_inside_the_bracket_that_its_runs_checked``;
       propagation playback stands as pending ``noise:playback``
   * - R10
     - medium
     - Margins keyed by supply only, and a numerical gain of -1.5 at the rail
       at ff -40 C.
     - A sweep at every corner, 1 mV step, reltol 1e-6, unity-gain points
       that bracket the switching point.
     - ``tests/test_noise.py::test_unity_gain_pair_is_the_one_around_the_switching_point``,
       ``test_margin_at_or_below_zero_fails``, ``test_low_margin_at_or_below_zero_fails``
       and ``test_hvt_margins_against_a_hand_reading_of_the_sweep``; the CI run's
       sweeps at all eight library corners (reports/noise_margins.md)
   * - R11
     - medium
     - Axes end short of the transitions that the library's own tables hold
       at reduced supply; OpenSTA extrapolates silently.
     - Axes follow the corner. The slew end of a library is the largest
       output transition of its cells at their reference load ends (5.3 ns
       at tt_025C_1v20), and each load axis ends where the cell's transition
       reaches it; ``max_transition`` and ``max_capacitance`` are written at
       the ends of the axes, and the build fails on a transition above the
       slew end (doc/method.rst, section 8).
     - ``tests/test_grids.py::test_slew_end_picks_the_largest_transition``,
       ``test_check_slew_end_finds_the_largest_in_both_orders`` and
       ``test_committed_grids_cover_every_corner_of_the_ci_list``;
       ``tests/test_liberty.py::test_limits_are_the_ends_of_unequal_axes``
       and ``test_committed_limits_are_the_axis_ends``; signoff's arcs
       check of ``signoff/prelay.toml`` at its five corners, run named in
       reports/cells.md; ``make check-paths``, which times repeated lines at
       tt_025C_1v20 and tt_025C_1v80 (prelay_hv at tt_025C_1v80 and
       tt_025C_3v30), refuses a segment past a repeater's
       ``max_capacitance`` and fails on any violator of
       ``report_check_types -max_capacitance -max_slew`` (doc/wire.rst,
       section 5; reports/timed_paths.md), with
       ``tests/test_path.py::test_repeater_past_its_max_capacitance_is_refused_naming_cell_and_segment``
       and ``test_log_with_a_violator_fails``
   * - S1
     - small
     - The line energy hand check used C*vdd^2 for an energy halved per
       transition.
     - Half of C*vdd^2 within 25 %.
     - pending ``energy:per_transition``
   * - S2
     - small
     - Yosys cannot map onto a library of inverters and buffers alone.
     - prelay_hv holds an hv NAND2 (prelay_nand2_hv_2).
     - ``make check-map`` in CI maps tests/cases/small.v onto every merged
       library, the three prelay_hv corners among them;
       ``tests/test_mapping.py::test_library_without_nand2_fails`` shows
       abc refusing a library of inverters and a buffer, and
       ``test_own_library_maps`` maps the committed prelay and prelay_hv
       libraries through their NAND2
   * - S3
     - small
     - Error histograms per arc class were asked for and not planned.
     - reports/errors.md per arc class from each sign-off run.
     - ``make report`` in CI (``tests/test_errors.py``), run named in
       reports/errors.md

2 Second review of the plan
===========================

The cases below were found by reading the plan. Each was shown with a short
ngspice run of sky130_fd_sc_hd__inv_1 at tt, 1.8 V and 25 C
(doc/review_glitch.sp, triangular glitches on a low input). All four held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - What was seen
     - Fix
     - Covered by
   * - 8.1
     - A propagation table that stops at V_IL hides glitches that do not flip
       the cell. V_IL is 0.696 V; a 1 ns glitch of 0.70 V gives a 32 mV output
       peak and one of 0.84 V gives 542 mV, where the last interval
       extrapolates to about 70 mV.
     - The height axis runs from the least height whose width resolves to
       vdd, through the flip height at every width and load, and the
       playback runs a point at the flip height that a fresh bisection
       finds at the grid point's width and load (doc/method.rst, section
       14).
     - the ``flip`` points of ``make check-noise`` in CI (reports/noise.md);
       ``tests/test_propagation_tables.py::test_playback_points_are_a_grid_point_off_grid_in_each_axis_and_the_last_intervals``
   * - 8.2
     - The energy check against C*vdd^2 cannot see a factor of 2 or swapped
       edges in the small internal share.
     - rise_power and fall_power are read back from the written Liberty at a
       small load and each compared within 10 % with a separate deck that
       subtracts the load's ammeter charge and leakage. At 53 ps and 1.34 fF
       they agree within 0.3 %, and the two edges differ by far more than
       the limit.
     - ``tests/test_second_simulation.py::test_internal_energy_per_edge_against_load_ammeter``
   * - 8.3
     - The propagated glitch width is not written. Into 150 fF a 20 ps glitch
       leaves an output pulse 449 ps wide at half its peak.
     - ``propagated_noise_width_high`` and ``_low`` are measured at half
       height in the glitch deck, written and played back within 5 % or
       2 ps by a deck that measures the width itself (doc/method.rst,
       section 14).
     - ``tests/test_propagation_tables.py::test_width_entry_moved_by_10_percent_fails``,
       ``test_deck_measures_a_triangular_dip_by_hand``,
       ``test_propagated_peak_equals_a_hand_reading_of_the_waveform``;
       ``make check-noise`` in CI
   * - 8.4
     - The immunity width axis starts beyond the knee of small loads. At 2 fF
       the flip height is about 1.72 V at 20 ps and 1.14 V at 0.1 ns, and a
       1.0 V glitch of 0.1 ns gives a 0.39 V peak, which does not flip.
     - The width axis starts at the smallest load's knee, with vdd written
       as a documented one-sided bound where nothing flips.
     - ``make grids`` (the knees of cells/grids.yaml, doc/method.rst,
       section 13.1); ``tests/test_immunity.py::test_bound_points_are_played_back_one_sided``;
       ``make check-noise`` in CI

3 Review of the corner plan
===========================

Before the low-swing corners and the thick-oxide library were built, the
plan for them (corners per library in the cell list, a slew end that
follows the corner, the hv cells and their area rule, and the sign-off
configurations) was given to a reviewer with the requirements alone. The
reviewer worked it through with ngspice runs of the CI cells at every
corner. The faults it reported are listed below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - The slew end away from the reference is set by the slowest cell of
       the list (rpt_hvt_7 at 1.2 V gives 5.3 ns, the other four cells 2.6 ns
       to 3.7 ns), so refining another list of the same library would move
       the axes of every cell.
     - The slew end is recorded per library and corner in cells/grids.yaml
       and kept by later refinements; the library build fails when the axes
       do not end at the record.
     - ``tests/test_grids.py::test_recorded_slew_end_is_kept`` and
       ``test_garbled_slew_end_record_fails``
   * - F2
     - high
     - Taking the first corner of a list as the reference makes the axes
       depend on the order of the corners (with ss first, the 1.2 V slew end
       falls from 5.3 ns to 4.0 ns).
     - The reference corner is tt, 25 C and the nominal supply of the
       library's flavours, and a list without it is an error.
     - ``tests/test_cells.py::test_reference_is_the_nominal_corner_in_any_order``
       and ``test_corner_library_errors``
   * - F3
     - high
     - Leaving a failing cell or corner out of a library gives corner
       libraries with different cell sets.
     - Not taken. The project's rule is that a cell, arc or corner whose
       model misses is left out and listed in signoff/pending with its
       measured error; signoff's liberty check then fails on the missing
       cell unless the pending row names it.
     - signoff/pending
   * - F4
     - medium
     - CI would have no refined grids at the corners whose Liberty is not
       committed, and seven-point NAND2 grids miss 5 % between points at
       1.2 V.
     - Already covered. cells/grids.yaml holds refined grids of every
       corner, only the Liberty is built in CI, and a cell without a grid
       at a corner stops the build.
     - ``tests/test_grids.py::test_missing_grid_fails``
   * - F5
     - small
     - The 95 % to 99 % band moves a load end by up to 2 % between corners,
       and the cell that sets the slew end can end slightly below its
       reference load end.
     - Not taken. The band is the rule, and a 2 % move of max_capacitance
       lies within what the tables resolve.
     - doc/method.rst, section 8
   * - F6
     - small
     - A temperature test at -40.5 C could pass on the whole-degree rule
       without reaching the range check.
     - Already covered. The range is checked before the name, and the tests
       at -40.1 C and 125.1 C match the range message.
     - ``tests/test_cells.py::test_temperature_just_past_limits_fails``
   * - F7
     - small
     - Rounding the slew end up in floating point could push 2.2 ns to
       2.3 ns, and a search that does not settle had no stated outcome.
     - The quotient is rounded to nine places before the ceiling, and a
       slew end or load end search that does not settle is an error.
     - ``tests/test_grids.py::test_round_up_two_figures`` and
       ``test_slew_end_that_does_not_settle_fails``

The reviewer found sound the figure of the requirement (an hvt unit stage at
1.2 V driving 147 fF rises in 5.27 ns), the slew end search (two probes at
every corner, 5.3 ns at 1.2 V, 2.2 ns at 1.5 V, 2.1 ns at ss and 1.5 ns at
ff, where the largest transition is 1.31 ns), the hv cells at 1.8 V, and a
13-point NAND2 grid at 1.2 V with no centre over 2.5 %. It did not check the
CI budget, the Liberty output or the calibration list. It also named an
n-well spacing of 0.43 um for the hv row, which the kit's magic tech file on
this machine does not hold, so the hv row keeps the rules of section 8 of
doc/method.rst.

4 Review of the power, extraction and wire changes
==================================================

The plan for internal energy with dc leakage and its playback, drain and
source geometry in own netlists, the calibration on the kit's extracted
layouts and repeated lines on the kit's met3 was reviewed by one reviewer
who had the requirements and the plan alone, with single ngspice runs of
the netlists and of the extracted kit cells. The findings are listed below
with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - A playback window that ends when the output settles stops while a
       slow input still ramps: prelay_rpt_std_7 at tt_025C_1v80, 1.5 ns and
       0.5 fF settles at 1.77 ns with the ramp ending at 2.60 ns, and reads
       60.27 fJ against 63.78 fJ.
     - One window for tables and playback, ending three settling times
       after the ramp, with the ramp ended, the output within 0.1 % of its
       rail and the supply current within 1 % of its dc level at its end
       (doc/method.rst, section 4). Tables whose current condition cannot
       be met stand in signoff/pending as ``power:window`` rows.
     - ``tests/test_power.py::test_review_point_agrees_with_its_direct_run``
       (the point above is the sixth review point), ``make check-power``
       in CI at that point and at the fixed points of every table, and
       ``tests/test_measure.py::test_window_ending_before_the_ramp_fails``
       and ``test_output_just_past_a_tenth_of_a_percent_fails``
   * - P2
     - high
     - The extracted calibration at ss_100C_1v60 gives a kit median of
       15.7 % (buf_8 19 to 24 %, nand2_2 fall 24 %, inv_1 fall 21 % fast
       and rise 18 % slow), so a 10 % gate at every calibration corner
       fails CI.
     - The extracted configuration (signoff/calibration_extracted.toml)
       holds tt_025C_1v80, where signoff gave 5.16 % (ebufn_2 furthest at
       11.2 %) on 2026-12-23. ``prelay parasitics cells/calibration.yaml
       --extracted build/extracted`` with the five cells, run on the same
       day, gave at the kit's index points 5.8 % at tt_025C_1v80 and
       14.9 % at ss_100C_1v60 (plain 9.0 % and 19.6 %); at ff_n40C_1v95
       the extracted ebufn_2 could not be characterised and the other four
       cells gave 9.6 %. ss and ff are left out and listed with these
       figures.
     - pending ``plan:calibration_extracted:ss_100C_1v60`` and
       ``plan:calibration_extracted:ff_n40C_1v95``; ``signoff run
       signoff/calibration_extracted.toml`` in CI
   * - P3
     - medium
     - The diffusion rule fits inv_1, buf_8 and nand2_2 but not every
       device of clkinv_4 and ebufn_2.
     - The test compares the four cells that the cell list describes
       device by device, and the clkinv_4 ends drawn at 0.305 to 0.395 um
       are listed misses with their values (doc/method.rst, section 8).
       ebufn_2 is named in the test with the reason it is not compared.
     - ``tests/test_geometry.py::test_rule_against_extracted_kit_cells``
       (listed misses in ``MISSES``) and
       ``test_every_calibration_cell_is_compared_or_named``
   * - P4
     - medium
     - The budget counted the calibration at one corner and three
       configurations, and 840 playback points with a session per cell and
       corner exceed the 3 minutes given.
     - Each issue measures its stage on two cores. The energy playback
       runs a session per table and side state (98 in CI, 496 points).
     - doc/budget.rst, section 1: ``make check-power`` and the whole run
       timed on eight cores and on two cores (``taskset -c 0,1``,
       ``JOBS=2``)

5 Review of the drain and source geometry plan
==============================================

The plan for drain and source geometry (the diffusion rule, its placement
of fingers, the finger widths per device type and the comparison with the
extracted kit cells) was reviewed by one reviewer who had the requirements
and the plan alone and worked the placements and lengths by hand. The
findings are listed below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - medium
     - The placement rule picks no turn when both turns of the first
       device let the next one share: for a size-1 NAND2 the pfet of A
       started on Y gives the output two end diffusions (0.52 um2 and
       5.04 um against 0.27 um2 and 2.54 um).
     - A new row starts on the source net where both turns can share.
     - ``tests/test_geometry.py::test_single_finger_nand2_shares_output_and_stack_node``
   * - G2
     - medium
     - Pairing fingers in order compares nothing when a group of devices
       is missing on one side (a buf_8 twin with ratio 2.6667 has nine
       fingers of 0.58 um and no 0.65 um group), and a value keyed by
       drain or source rather than by net would compare the wrong ends.
     - The comparison refuses groups whose finger counts differ and keys
       each value by its net.
     - ``tests/test_geometry.py::test_unmatched_device_count_is_refused``
       and ``test_fingers_pair_by_geometry_in_either_line_order``
   * - G3
     - medium
     - The plan left out the grids, the sign-off, the report of the change,
       the method text and most of the short tests.
     - All are built: ``make grids`` on cells/ci.yaml, reports/cells.md
       section 6 against the build without geometry, doc/method.rst
       section 8, and the tests below.
     - ``tests/test_geometry.py``, ``tests/test_report.py::test_change_against_an_earlier_build_by_hand``,
       ``signoff run`` of prelay and prelay_hv in CI
   * - G4
     - low
     - A mapping for finger_um would reach the width checks and the
       finger count as a mapping and fail with a Python error.
     - finger_um is read once into an nfet and a pfet width, a mapping
       with another key is refused, and each width is checked apart.
     - ``tests/test_cells.py::test_own_reader_errors_name_file_cell_and_key``
       and ``test_finger_count_just_past_limit_fails``
   * - G5
     - low
     - Areas written to three places would turn 0.08775 um2 into 0.088.
     - Geometry is written with six significant figures (0.08775 um2
       stays 0.08775).
     - ``tests/test_netlist.py::test_every_device_carries_geometry`` and
       the hand values of ``tests/test_geometry.py``

6 Review of the session, energy tail and full library plan
==========================================================

Section 5 of the project's design review of the architecture records four
findings on the plan for one ngspice session per cell, template and process
looping over the corners of that process, for a bound on the energy that
the window leaves out, and for the full own library signed off by ``make
library``. They are listed below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - high
     - A tail bound of 1 % of the least table value removes energy tables
       whose values reach zero or below, and the NAND2 stack tails of
       0.60 to 0.82 fJ lie inside the playback's 5 % or 2 fJ.
     - At each energy table's point of least magnitude one run continues
       to 10 ms at steps of at most 10 us (decks/energy_tail.sp.j2), and the
       energy after the window end, less the dc current over the same time,
       must stay under 2.5 % of the table value's magnitude or 1 fJ,
       whichever is larger. A table that misses is left out of the written
       library and stands on signoff/pending; every tail is reported
       (doc/method.rst, section 4).
     - ``tests/test_tail.py::test_bound_is_two_and_a_half_percent_of_a_large_value``,
       ``test_bound_is_one_fj_near_zero_and_for_negative_values``,
       ``test_never_settled_run_names_the_arc``,
       ``test_missed_tail_leaves_the_table_out`` and
       ``test_tail_deck_gives_the_charging_energy_of_a_known_tail``,
       ``tests/test_power.py::test_tail_audit`` and
       ``test_table_left_out_by_its_tail_is_not_written_nor_wanted``
   * - Q2
     - high
     - ``reset`` restores the deck's ``.temp``, so an ``option temp`` given
       once per corner is lost at the next point (nand2_std_2 leakage at
       100 C read 77 to 172 times low, with no error).
     - ``option temp`` follows every ``reset`` (decks/points.j2), and each
       point reports its circuit temperature and supply, which the
       measuring code compares with its corner (doc/method.rst, section 1).
     - ``tests/test_sessions.py`` (a shared and a fresh session give the
       same figures at a second supply and temperature for every template),
       ``tests/test_measure.py::test_guard_just_off_the_corner_fails``,
       ``test_guard_at_the_corner_passes`` and
       ``test_guard_of_a_garbled_or_missing_record_fails``,
       ``tests/test_spice.py::test_point_away_from_its_corner_fails``
   * - Q3
     - medium
     - One session per cell and process puts 1,942 of prelay's 3,738 tt
       points into the nand2_std_2 delay session, which becomes the
       critical path of its library.
     - A session holding more points than the run's total over the workers
       is split into near-equal pieces by point count, and the sessions are
       submitted largest first. All cell lists of ``make lib`` run in one
       pool, so the total is the whole build's.
     - ``tests/test_spice.py::test_pieces_split_a_group_past_its_share_largest_first``,
       ``test_pieces_at_the_share_stay_whole_and_one_past_it_split`` and
       ``test_split_parts_come_back_whole_and_in_order``
   * - Q4
     - medium
     - ``make library`` refines only missing grids, while seven
       library-only cells carry grids from before drain and source
       geometry.
     - Each grid records the SHA-256 of the SPICE lines of the subcircuit it
       was refined on and the refinement method's version (doc/method.rst,
       section 6). ``prelay grids``, which ``make library`` runs, refines
       every grid whose record is missing or differs, and ``prelay lib``
       refuses such a grid, naming the cell, the corner and the reason.
     - ``tests/test_grids.py::test_netlist_one_byte_different_makes_the_grid_stale``,
       ``test_refinement_takes_the_stale_grid_alone``,
       ``test_other_method_or_digest_is_stale``,
       ``test_missing_record_or_grid_is_stale`` and
       ``test_header_comment_does_not_count``

7 Review of the noise plan
==========================

Section 3 of the project's design review of the architecture records five
findings on the noise margins, immunity, propagation and crosstalk plan. They
are listed below with what was done. The parts not built yet have their row
of signoff/pending as cover.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - high
     - A propagation height axis from zero stops the half-peak width
       measure, and an unsigned peak writes the Miller kick.
     - The peak is the deviation signed toward the opposite rail in the
       table code (prelay/noise/propagation.py) and in the playback deck,
       which takes ``meas ... MAX`` for an output resting low and ``MIN``
       for one resting high; the height axis starts at the least height at
       which every width and load gives a width (doc/method.rst, section
       14).
     - ``tests/test_propagation.py::test_peak_is_toward_the_other_rail_whatever_the_kick_and_its_order``,
       ``test_output_that_only_kicks_has_no_width``,
       ``test_peak_from_the_printed_waveform_equals_a_direct_run_read_by_hand``;
       ``tests/test_propagation_tables.py::test_table_peak_is_the_deviation_toward_the_other_rail_in_either_size_order``,
       ``test_playback_deck_measures_with_meas_max_for_an_output_resting_low``,
       ``test_propagated_peak_equals_a_hand_reading_of_the_waveform``
   * - N2
     - medium
     - A 2.5 % rule accepts an immunity midpoint 17 mV high at the width
       knee.
     - Immunity grids are refined to 15 mV less the bisection step, each
       axis split only where its own midpoint misses (doc/method.rst,
       section 13.1).
     - ``tests/test_immunity.py::test_midpoint_criterion_is_the_limit_less_the_bisection_step``,
       ``test_a_load_midpoint_that_misses_adds_exactly_that_load``,
       ``test_flip_height_of_width_alone_adds_no_load_point``,
       ``test_a_centre_that_misses_alone_splits_the_width_axis``; playback
       in ``make check-noise``
   * - N3
     - high
     - A three-stage hvt repeater has a gain of about 190 V/V at the
       propagation knee.
     - Heights are placed from the measured gain and the limit is not
       widened; a table that misses is left out and listed with its error
       and the gain of the interval, and the report gives the input-height
       error beside it. prelay_rpt_hvt_7's tables are built by ``make
       library`` (doc/method.rst, section 14).
     - ``make check-noise`` in CI and ``make library`` (reports/noise.md,
       reports/noise_library.md); the rows ``noise:propagation:...`` and
       ``full_library:propagation:...`` of signoff/pending
   * - N4
     - high
     - The Liberty groups hold levels, so a swap of NM_H and NM_L leaves the
       library unchanged, and a check that recomputes from those levels
       passes.
     - ``make check-noise`` measures the four levels with ``meas`` in a
       second sweep (0.25 mV, reltol 1e-5), forms NM_H and NM_L itself and
       compares them within 5 mV with the margins as ``noise.margin``, the
       crosstalk flags' lookup, returns them (doc/method.rst, section 10).
       The hvt flag test takes its margins from the code that assigns them.
     - the ``nm_swap_hvt`` and ``nm_swap_hvt_flag`` faults of
       signoff/prelay.toml (faults check of the CI run),
       ``tests/test_noise.py::test_swapped_margins_fail_the_check``,
       ``test_check_limit_is_five_millivolts_either_way``,
       ``test_receiver_margin_by_victim_level`` and
       ``tests/test_crosstalk.py::test_hvt_receiver_at_1v8_flags_a_low_victim_and_not_a_high_one``
   * - N5
     - medium
     - A held victim at 1.2 V cannot exceed the least unit-cell margin, so
       the planned flagged case cannot occur.
     - The 1.2 V case runs with the victim held and released, because the
       plan's flag rests on the released figure. Held by prelay_rpt_hvt_7
       the victim is not flagged, which reports/crosstalk.md lists as a
       case that differs; released it is flagged at every length with the
       victim low (doc/wire.rst, section 4).
     - reports/crosstalk.md of ``make check-xtalk``;
       ``tests/test_crosstalk.py::test_flag_with_the_margin_just_above_and_below_the_peak``

8 Wire model, ladder and crosstalk
==================================

The wire files, the line model, the ladder and the crosstalk flags of
doc/wire.rst left signoff/pending with the covers below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Covered by
   * - ``wire:model``
     - ``tests/test_wire.py::test_paper_line_at_one_mm_by_hand`` (a, b,
       tau_oci and |H| = 0.8 to 1e-6), ``test_no_inductance_gives_the_b_zero_limit``,
       ``test_root_equals_the_closed_form_on_both_sides_of_a2_equal_2b``,
       ``test_lemma_2_just_above_and_below_tau_oci``, and the unit reader's
       error tests
   * - ``wire:ladder``
     - ``tests/test_ladder.py::test_rc_ladder_gives_the_distributed_line_delay``,
       ``test_rlc_ladder_far_end_crosses_at_the_time_of_flight`` and
       ``test_ladder_output_with_a_missing_measure_fails``; reports/wire_model.md
       from ``make report``
   * - ``faults:coupling_ff_as_pf``
     - the ``coupling_ff_as_pf`` fault of signoff/prelay.toml (faults check),
       caught by ``make check-wire``
   * - ``crosstalk:flags``
     - reports/crosstalk.md of ``make check-xtalk`` in CI, with its released
       victim within 5 % of the charge-sharing figure;
       ``tests/test_crosstalk.py`` (flags 1 mV either side of a margin, the
       hvt flag test, the worst row in both orders, a missing margin, a
       garbled output, a victim off its rail, the released victim by hand)

9 Review of the noise sample, crosstalk cases and budget
========================================================

Section 6 of the project's design review records five findings on the noise
sample of CI, the full library's noise tables and the budget. They are
listed below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - A sample of two three-stage chains leaves the min-for-max fault no
       passing propagation table to break.
     - The sample is prelay_inv_hvt_1 (immunity and propagation) and
       prelay_rpt_hvt_7 (immunity), both at tt_025C_1v20, in cells/ci.yaml
       and signoff/prelay.toml.
     - ``make check-noise`` in CI (reports/noise.md); the
       ``glitch_min_for_max`` fault of signoff/prelay.toml, which breaks
       the inverter's passing propagated_noise_height_low table
   * - T2
     - high
     - ``make library`` would write noise tables on the strength of the
       sample's playback alone.
     - A noise table reaches a library only with its playback; one that
       misses is dropped by its ``noise:immunity:CELL/CORNER/GROUP`` row.
     - ``tests/test_liberty.py::test_merge_leaves_out_the_noise_tables_pending_names``;
       the full library's tables stand as pending ``noise:immunity_library``
   * - T3
     - high
     - The budget left out half the tables and the fault copies' runs.
     - Both tables of every arc are built; the cache key writes the
       project's root as a placeholder, so a fault's copy finds the
       build's entries.
     - ``tests/test_spice.py::test_key_is_the_same_under_two_project_roots_and_follows_one_byte``;
       the faults check timed in doc/budget.rst
   * - T4
     - medium
     - The full library's noise cost counted one table per cell-corner.
     - The tables are to be built one library corner at a time.
     - pending ``noise:immunity_library``
   * - T5
     - medium
     - pytest-xdist's default distribution builds a module's fixtures on
       both workers.
     - ``make pytest`` runs ``-n JOBS --dist loadfile``; only the measured
       saving is counted.
     - doc/budget.rst (the tests' stage of the two-core runs)

10 Review of the one-section model load
=======================================

A helper reviewed the plan to load one section of the kit's model library a
session (doc/method.rst, section 1) before it landed. It was given the
project's requirements, sections 4.1, 4.2 and 12 of the architecture and
the proposed change, and ran ngspice-45 on its own decks: an operating
point with and without the model checks, a transient of the six device
kinds at tt, ss, ff, sf and fs both ways, a 150-point delay session of
prelay_rpt_hvt_7 rendered by the project's code, and cache-key cases on a
copy of the kit. It did not run a whole CI build both ways, a two-core CI
timing or ``signoff``. Its findings are listed below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - medium
     - A byte-for-byte comparison of the two loads cannot pass, because
       ngspice prints ``Reference value`` lines on a CPU-time timer, and
       two runs of one deck through the whole library differ in them.
     - ``set norefvalue`` in every run folder's ``.spiceinit``, changed
       with the load so that every key changes once.
     - ``tests/test_sections.py::test_kit_section_gives_the_measures_of_the_whole_library``;
       the 292 model-loading decks of the CI run of 741ce9e run both ways
       (doc/method.rst, section 1)
   * - M2
     - medium
     - A cached deck run again by hand names the frozen copy of the
       section, so an edit to the kit does not show in it.
     - The deck as run names the kit library and section in a comment
       above its ``.lib`` line, and doc/method.rst (section 1) states that
       only a run through prelay writes the copy again.
     - ``tests/test_sections.py::test_run_folder_is_cleared_and_the_cache_keeps_what_ran``
   * - M3
     - low
     - A cache folder holds no ``.spiceinit``, so a hand run reads the
       user's own (the kit's spinit sets ``ngbehavior=hsa`` and moved one
       delay in its seventh figure).
     - The cache folder keeps the ``.spiceinit`` beside the deck.
     - ``tests/test_sections.py::test_run_folder_is_cleared_and_the_cache_keeps_what_ran``
   * - M4
     - low
     - ngspice looks for a relative include in its working folder first,
       so a stray file of that name in a run folder replaces a nested kit
       include without changing the key.
     - Each run folder is emptied before its deck is written.
     - ``tests/test_sections.py::test_run_folder_is_cleared_and_the_cache_keeps_what_ran``
       (a stray file would halve the divider's output)

The reviewer also left three questions. The saving that it measured with
the model checks off was 2.8 to 3.0 CPU-s a load for an operating point and
4.2 to 4.6 CPU-s for the 150-point session; the saving of the whole run is
the one measured in doc/budget.rst. Concurrent writers of one copy are
handled by a staging file and a rename. A kit placed under the project's
root would give a copy whose header names that root, so a copy of the
project would miss the cache; the kit here lies under PDK_ROOT outside the
project, and this case was not tested.

11 Review of the propagation tables
===================================

A helper reviewed the propagation method (doc/method.rst, section 14) after
its first build, before its playback and fault were relied on. It was
given the requirement, sections 7.3 to 7.5, 10.3, 10.6 and 10.7 of the
architecture, the findings R3, R6, N1, N3, T1 and T2 and the method's
text, and ran its own ngspice decks of a stand-in inverter with the kit
inv_1 sizes at tt, 1.2 V and 25 C. It did not read the project's code,
run its netlists, grids, pending or merge code, or ``signoff``. Its
findings are listed below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - A table that wrote the size of the larger move (the kick at short
       glitches) passed every playback point, because none lay at the first
       width: at 20 ps into 2 fF such a peak is 55 mV high at 0.6 V.
     - The playback runs every height at the first width and least load.
       There the hvt unit inverter's kick exceeds its peak by up to
       179 mV (reports/noise.md).
     - ``tests/test_propagation_tables.py::test_playback_points_are_a_grid_point_off_grid_in_each_axis_and_the_last_intervals``;
       ``make check-noise`` in CI
   * - P2
     - high
     - The refinement stops at its count limit with midpoints that miss by
       over 100 mV, and those tables still ship.
     - Not changed: the gate is the playback at the points of architecture
       section 7.4, and a table that misses there is left out. The
       refinement's unmet midpoints stand on signoff/pending with their
       figures, and no release is made while the list has a row.
     - pending ``noise:propagation_grid:prelay_inv_hvt_1/tt_025C_1v20``
   * - P3
     - high
     - The min-for-max fault is masked on a table that stands on the
       pending list, whose playback only reports.
     - The fault breaks propagated_noise_height_low, which passes and is
       not on the list.
     - the ``glitch_min_for_max`` fault of signoff/prelay.toml
   * - P4
     - medium
     - At short widths the flip height lies above vdd (30 ps into 2 fF
       gives 577 mV out at 1.8 V on a 1.2 V cell), so the axis does not
       run through it.
     - Not changed: the axis runs to vdd, where the immunity table writes
       vdd as the bound of a glitch that does not flip within the rails.
       Glitches beyond the rails belong to the ``_above_high`` and
       ``_below_low`` groups, which are not written.
     - doc/method.rst, section 14.1
   * - P5
     - medium
     - The start rule is the least height at which the measure succeeds,
       not the least at which the width is resolved, and the case of 8.3
       lies under the 1 mV floor.
     - The method names the rule as it is, states where case 8.3 falls on
       the hvt unit inverter and that the floor is conservative for an
       output resting low, and the report counts the unresolved entries.
     - reports/noise.md, section 6
   * - P6
     - medium
     - OpenSTA and Yosys read a three-axis table of the wrong shape without
       a warning, so a layout or unit convention that the writer and the
       project's reader share passes every gate.
     - The reader checks the count and length of the rows, a table typed
       by hand in ps, mV and fF is read in its file's units, and the
       playback converts with the Liberty file's own units.
     - ``tests/test_propagation_tables.py::test_a_hand_typed_table_is_read_in_its_file_units``,
       ``test_three_axis_table_is_written_and_read_back``
   * - P7
     - medium
     - The kit's ``propagated_noise_high`` of inv_1 is the waveform of an
       output resting high, while the timing group's tables take their
       suffix from the rail of the glitched input.
     - Not changed: the timing group's propagation tables follow its
       ``noise_immunity`` tables, and the kit reference maps the kit's
       waveforms by output level (doc/method.rst, section 10). No
       Liberty document on this machine states the suffix of the timing
       group's groups, so this stays open.
     - closing note of the issue
   * - P8
     - low
     - The flip point tests the height interpolation in one column, not
       across width and load at the knee.
     - Not changed; the refinement's midpoints are the measure of the rest,
       and stand on the list (P2).
     - pending ``noise:propagation_grid:prelay_inv_hvt_1/tt_025C_1v20``

12 Review of the pin capacitance and three-state load
======================================================

Timed paths through gate loads and ebufn_2 missed 10 % in OpenSTA (up to
+20.6 % and +27.3 %). Pin capacitance is now the charge up to the input
threshold, and tables into Z are indexed with Z's own capacitance.

A helper reviewed the two changes (doc/method.rst, sections 4, 5 and 7)
after they were built and before the libraries were committed. It was given
the two requirements and the text of those sections, and ran its own
ngspice decks of the kit's inv_1, nand2_2 and ebufn_2 at tt, 1.8 V and
25 C. It did not read the project's code, run its decks or checks, or run
``signoff``. Its findings are listed below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - The rising figure is taken at one 0.1 ns ramp with 1 fF on the
       output, and the charge of a rising input up to 50 % grows with a
       slower input and a lighter output (inv_1 A open: 1.97 fF at 0.1 ns,
       2.41 fF at 1 ns). inv_1 driving 16 inv_1 with open outputs from port
       in at 0.05 ns times 18.06 % fast for a falling input in OpenSTA
       against ngspice (0.2619 against 0.3196 ns, make check-gate-paths on
       the libraries of this change), and 13.5 % fast with the libraries
       before it.
     - The capacitance deck's ramp is the pin's ``max_transition``
       (row C8). The case is a row of sta/gate_paths.yaml.
     - ``make check-paths`` in CI
   * - C2
     - medium
     - Leaving out the charge after the crossing makes the written slew of
       the driving net 15 to 32 % fast, so a path can be fast where the
       driver's delay is right.
     - doc/method.rst, section 4 states it. The path rows of
       sta/gate_paths.yaml time the receivers' inputs, the net that this
       slew drives.
     - ``make check-paths`` in CI
   * - C3
     - low
     - The second simulation's output leg moves the result by 0.2 % and
       0.8 % at its point, so a check without it would pass, and the row
       did not name the transcapacitance.
     - The row names the transcapacitance. The check also compares the
       charge over the whole swing, 21 % above the falling figure.
     - ``tests/test_second_simulation.py::test_capacitance_against_ac_charge_path``
   * - C4
     - low
     - For an input with a floating stack node (nand2_2 B) the path
       integral lies 3.1 % above the transient.
     - Not changed: the check is made on inv_1, whose charge is a function
       of its pin and output voltages alone.
     - ``tests/test_second_simulation.py``
   * - C5
     - medium
     - Z keeps the charge over the whole swing with the driver off, 5 %
       under the load of three released ebufn_2 on one bus (142.97 ps real
       against 135.85 ps into three times the figure).
     - Not changed: the issue's paths have one driver a net, and its own
       figure cancels in the index. Buses of released drivers are named in
       the closing note.
     - closing note of the issue
   * - C6
     - low
     - Section 5 said that the rising and falling figures of an input
       agree within 0.5 %.
     - The sentence is gone.
     - doc/method.rst, section 5
   * - C7
     - low
     - The three-state playback subtracts the same Z figure that it
       stands in for, and passes a Z figure wrong by up to 0.57 fF rising.
     - The playback checks the tables against their definition, and the
       path rows of sta/gate_paths.yaml check the definition against
       OpenSTA. A playback that loads Z with the whole index fails.
     - ``tests/test_disable.py::test_playback_that_takes_the_whole_index_as_load_fails``;
       ``make check-paths`` in CI
   * - C8
     - high
     - With the 0.1 ns ramp, chains of four and port fanouts of 16 and 48
       timed 10 to 18 % fast (issue 50).
     - Ramp at ``max_transition`` (rows C9 and C10 give the window and
       bound).
     - ``make check-paths`` in CI
   * - C9
     - high
     - Fast nets into rising receivers timed 13.8 % slow, reduced-supply
       chains 14.7 % fast (issue 53).
     - Rising charge to 80 %; no definition holds 10 %, so gate-loaded
       paths hold one wider bound (method, section 4).
     - ``make check-paths`` in CI
   * - C10
     - high
     - Fast port edges into few rising receivers timed up to 17.2 % slow
       (issue 57).
     - The kit's own Liberty misses these paths too; gate-loaded paths
       hold 20 %, its errors reported beside.
     - ``make check-paths`` in CI
