Design review
=============

R1 to R7 are the faults found in the plan before it was built. C1 to C5 are the
cases of the second review of the plan, each checked against what is built now.
D1 to D5 come from the review of the plan for the five pads, the
checker and the timing playback, and F1 to F3 from the review of the first
landed cell. B1 was found while the five pads were built and changed the plan's
split of the tables. K1 and K2 were found by the checker's first runs, and K3
to K10 by a review of the checker and the peer parse that probed both with
files made for the purpose. T1 to T6 came with the timing and driver-off
playback. A row whose part is not built yet names its row in ``signoff/pending``,
where the rule it must keep is written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - Rail-relative pullup and POWER Clamp columns need the pad down to
       Vcc - 7.2 V, which a sweep from -3.6 V does not reach at typ and min.
     - high
     - Every DC bench at every corner sweeps the pad from -4.2 V to 7.2 V, and a
       table voltage that no sweep reached is an error, never an extrapolation.
     - ``every_row_of_every_column_is_a_simulated_point`` (tests/model.rs);
       ``rail_relative_columns_use_each_corner_vcc`` (src/tables.rs)
   * - R2
     - ngspice's ``pwl()`` extends its end segments, so a clamp table played back
       past its range adds current the pad does not draw.
     - high
     - Each table takes the current of its own rail, and every ``pwl()`` argument
       is held to its table's range.
     - ``tables_and_rails_account_for_the_pad_current`` (within 1 uA at every
       swept point); ``b_source_limits_its_argument_to_the_table``; the In pad
       at min plays back with iv_err_pct 0.58 (``plivet build`` of 2026-12-19)
   * - R3
     - C_comp loaded twice moves a driven t50 by about a quarter of the bound, so
       its fault could not fail.
     - high
     - Driver-off playback behind a 2 kohm source with a 1 ns edge.
     - not built yet: ``plan:playback:driver_off``, ``plan:fault:c_comp_loaded_twice``
   * - R4
     - A quadratic in current misses clamp knees at unseen temperatures.
     - high
     - Clamp tables fitted in inverse form with five temperature levels.
     - ``the_inverse_clamp_form_holds_an_unseen_temperature`` (tests/surrogate.rs,
       worst 0.27 on a synthetic diode); the ``fit_*_iv`` rows
   * - R5
     - One supply axis can't reach the kit's 1.5 V core at 3.3 V IO.
     - medium
     - Core and IO supply are separate axes.
     - ``the_axes_have_their_levels`` (src/surrogate/design.rs); every anchor
       deck sets vdd and iovdd apart
   * - R6
     - A rebuilt osdi binary with unchanged cards leaves every cache key alone.
     - medium
     - The key hashes the .spiceinit, each osdi binary it loads and the ngspice
       binary.
     - ``key_follows_the_osdi_binaries`` (tests/runner.rs)
   * - R7
     - Absolute paths in the key make signoff's fault copies miss the cache.
     - medium
     - The project root is a fixed token in the key.
     - ``key_is_the_same_under_two_roots`` (tests/runner.rs); the five
       ``[[fault]]`` entries took 118 s of a CI run on 2 cores (see
       ``doc/measurements.rst``)
   * - C1
     - The plan let the waveform bound be doubled for the class that misses, so a
       cell missing 5% at every corner could reach SIGNOFF PASS.
     - high
     - The wider-bound option is dropped. wave_err_pct stays at 5 for every
       cell, and a cell or corner that misses is left out of the delivered file
       and listed with its error.
     - not built yet: the rule stands in ``plan:playback:timing``
   * - C2
     - A model that misses playback stayed in ``sg13g2_io.ibs``, because only a
       table that misses its row limit stopped a model being written.
     - high
     - The build writes every model to ``build/ibis/candidate/sg13g2_io.ibs``,
       plays each back at every corner against the kit's netlist, and writes
       ``build/ibis/sg13g2_io.ibs`` from the cells that pass. signoff's bench
       reads the candidate, so the error of a cell left out is still measured.
       Every gated figure counts (iv_err_pct, the p2c figures, sink and source
       at typ), and the build exits non-zero unless ``signoff/pending`` lists
       the cell left out as ``miss:CELL``.
     - ``[[fault]]`` ``miss_left_out_of_the_delivered_file`` (the build with the
       clamp left inside the pulldown prints the miss and exits non-zero);
       ``misses_just_past_each_bound_and_not_just_inside`` (src/playback/mod.rs);
       ``only_miss_rows_list_a_cell`` (src/build.rs)
   * - C3
     - One Vinl and Vinh per [Model] has no rule across corners and no check, so a
       threshold that holds at typ fails at max unseen.
     - medium
     - Vinl is the lowest threshold over the corners and Vinh the highest, and
       p2c must read low at Vinl less a margin and high at Vinh plus it at each
       corner. The InOut model carries them too.
     - ``vinl_is_the_lowest_and_vinh_the_highest_in_either_order`` and
       ``the_guard_is_applied_outward`` (src/receiver.rs); the rows
       ``in_p2c_at_vinl``, ``in_p2c_at_vinh``, ``inout30ma_p2c_at_vinl`` and
       ``inout30ma_p2c_at_vinh`` at every corner
   * - C4
     - A predicted corner has no C_comp and no way into an IBIS file.
     - medium
     - The fit covers C_comp and the receiver thresholds from the same anchors,
       and ``plivet fit`` writes a checked file for a requested corner, which is
       judged at the unseen corners.
     - ``fit_out4ma_c_comp``, ``fit_in_c_comp``, ``fit_in_vinl`` and
       ``fit_in_vinh``; ``the_in_pad_fit`` (tests/surrogate_runs.rs: the fitted
       C_comp against the admittance, and the written files checked)
   * - C5
     - The inverse clamp fit needs voltages at currents an ss anchor never reaches
       at 7.2 V.
     - medium
     - Each clamp table's end current is its own surface, and the voltages are
       fitted at fixed log fractions between 10 uA and that end current.
     - ``encode`` and ``decode`` in src/surrogate/classes.rs;
       ``the_inverse_form_rebuilds_its_own_table`` (tests/surrogate.rs)

   * - F1
     - The delivered file failed the peer parse: pyibis-ami 10.1.0 stopped at
       line 7 on an indented [Notes] line that named [Ramp].
     - high
     - Free text holds no bracketed keyword. The checker's free_text rule
       flags such a line, which fails the build because it is about the whole
       file, and the peer parse of both written files runs in CI.
     - ``notes_bracket.ibs`` (free_text); ``a_bracketed_word_is_found_and_other_brackets_are_not``
       (src/ibis/checker.rs); ``test_bracketed_notes_line_fails`` (tests/peer/test_parse.py);
       the ``peer_mismatches`` and ``peer_values_missing`` rows
   * - F2
     - Checked table by table, the monotonic rule fails the Out4mA pulldown at
       typ (-4.31 mA at -3.6 V, -4.72 mA at -2.16 V), though the pin current of
       the low state rises and plays back within 1%.
     - medium
     - The rule applies to the pin current of each state: the driver table
       with both clamps, or the clamps alone, each read as the playback reads
       it.
     - ``pulldown_bend_back.ibs`` (passes), ``pulldown_dip.ibs`` (monotonic);
       ``the_largest_fall_is_picked_in_either_order`` (src/ibis/checker.rs);
       the six delivered models pass (``plivet check`` in every build)
   * - D1
     - C_comp integrated over 5 ns counts diode charge that arrives behind
       several kilohms after the ramp, so an ideal C_comp crosses 6% to 11%
       late behind 2 kohm with a 1 ns edge (In at typ: 213.9 ps against the
       transistor's 195.3 ps).
     - high
     - C_comp counts the charge from the start to the end of the 1 ns ramp, less
       the DC current. The ramp lasts exactly the driver-off playback's edge.
       The In pad at typ gives 99.2 fF.
     - ``c_comp_counts_the_charge_to_the_window_end_only`` (src/tables.rs),
       ``c_comp_agrees_with_the_admittance`` as the factor-of-2 check.
       ``c_comp_window_is_the_driver_off_edge`` (src/benches.rs) holds the
       ramp at ``DRIVER_OFF_EDGE``, which the driver-off playback uses for its
       source; ``an_ideal_capacitor_behind_the_source_crosses_where_the_hand_calculation_says``
       (src/playback/driver_off.rs); the ``CELL_hiz_t50`` row of every cell
       (0.54 to 2.08 at every corner, build of f301fb8); the
       ``c_comp_loaded_twice`` fault
   * - D2
     - TriOut16mA falling into 50 ohm to Vcc/2 at typ has a 10% to 90% time of
       526 ps, so a tail error just inside the 5% level bound is still about
       12% of the edge: the edge figure binds before the level figure.
     - high
     - edge_err_pct is a gated figure of every driver cell beside t50_err_pct
       and wave_err_pct, and the fixture choice takes the worst of the three.
       It binds as the review said: it is the largest figure of every cell
       that misses (14.2 to 19.8 against wave 5.7 to 10.8).
     - ``figures_use_the_floor_and_the_edge_time`` (src/playback/timing.rs);
       ``out4ma_edge`` in ``signoff/plivet.toml``; the four ``miss:`` rows of
       ``signoff/pending``
   * - D3
     - pyibis-ami 10.1.0 maps [Rising Waveform] and [Falling Waveform] to a
       skip, so a check of "every table" would never decide the V-t tables or
       would skip them silently.
     - medium
     - The peer comparison covers what the peer returns and says in its output
       that the V-t tables are not compared by pyibis-ami. ecdtools, the second
       peer since 0b178ef, compares them (row H3 below). The checker's
       load_line rule and our parser hold them too.
     - ``peer_ecdtools_vt_values`` and ``peer_ecdtools_planted_missed`` (the
       ``peer`` bench); ``load_line_2p1.ibs`` and ``falling_reversed.ibs``
       (load_line)
   * - D4
     - Vinl and Vinh at the switching points leave p2c at half of vdd at the
       corner that sets them, because the receiver has no hysteresis.
     - medium
     - Vinl from the lowest falling 10% point less 10 mV, Vinh from the highest
       rising 90% point plus 10 mV, and the playback holds the transistor pad at
       the file's values.
     - ``a_crossing_between_two_steps_is_interpolated``,
       ``a_sweep_with_no_crossing_fails``,
       ``a_garbled_or_short_sweep_fails`` (src/receiver.rs); the p2c rows of
       In and InOut at every corner
   * - D5
     - A stuck-clamp case at 5 uA is five times past its 1 uA limit, so a
       checker whose limit slipped to 4 uA would still pass the case and the
       clean file.
     - low
     - Every limit has a case just past it and one just inside: 101 and 100
       I-V rows, 1001 and 1000 V-t rows, a clamp at 1.01 uA and 0.99 uA
       (GND and POWER), an end point 2.1% and 1.9% off its load line, a
       pulldown one 0.2 V row short of 2 Vcc against the base that ends on it.
     - ``every_case_trips_its_own_rule_and_every_inside_case_passes``
       (tests/checker.rs), which also requires that no other rule trips
   * - D6
     - Thresholds from typ, min and max alone fail at other crossings of the
       corners' ranges: Vinl at vdd 1.08 V, Vinh at 1.32 V.
     - medium
     - Taken over 36 crossings as well.
     - the ``*_crossings_*`` rows; fault ``thresholds_over_the_columns_alone``
   * - F3
     - The stretch rows "sink and source at least 4 mA" missed at typ (3.998 and
       3.995 mA) and stood on no list.
     - low
     - Rows at typ bound sink_ma and source_ma within 5% of the kit's NOM value
       in its drive-strength notebook, for every driver cell. They gate, and the
       build leaves out a cell that misses them.
     - the ``CELL_sink`` and ``CELL_source`` rows of ``signoff/plivet.toml``;
       ``misses_just_past_each_bound_and_not_just_inside`` (src/playback/mod.rs)
   * - B1
     - The pulldown took I(iovss) and the pullup I(iovdd). A driving state also
       returns current through the other rail (1.5 uA through iovdd on
       sg13g2_IOPadOut30mA driving low at typ with the pad at 4.4 V), which
       then stood in no table, and the sum of the tables missed the pad current
       by more than 1 uA.
     - low
     - The clamps keep their own rail's current with the driver off. The driver
       tables take the pin current of their state less both clamps.
     - ``split_takes_each_rail_for_the_clamps_and_the_pin_for_the_drivers``
       (src/tables.rs); ``tables_and_rails_account_for_the_pad_current``
       (tests/model.rs, every cell, state and corner: the io rails return the
       pad current within 1 uA, so no state leaves current through vss, vdd
       or sub!)

   * - K1
     - The first check of the delivered file found the GND Clamp of Out4mA,
       Out16mA and TriOut16mA at up to -9.23 uA at a pad of 0 V (Out16mA,
       min): with a 10 uA tolerance, point placement left no row between
       -0.45 V and 3.6 V, and the line between them passes 0 V well off zero.
     - medium
     - Each clamp table keeps its row at table voltage 0. The checker runs on
       both written files in every build, and a model that breaks a rule is
       left out of the delivered file.
     - ``a_clamp_keeps_its_row_at_zero_volts`` (src/tables.rs); the six models
       pass ``plivet check`` (build of 2026-12-20)
   * - K2
     - Linear interpolation read exactly at a row gave that row's value rounded
       through the slope (3.5e-18 A off at -0.6 V), so the monotonic rule found
       a fall in every limit case.
     - low
     - Interpolation returns a row's own value on the row.
     - ``interpolation_on_a_row_gives_the_row_exactly`` (src/tables.rs); the
       cases just inside their limits pass

   * - K3
     - The free_text rule flagged any bracketed word but missed an indented
       line that begins with ``[3]`` or ``[ Ramp]``, which stops pyibis-ami,
       and the writer wrote such a line.
     - high
     - A line that begins with ``[`` after its indent is a finding whatever
       follows, and the writer refuses it.
     - ``notes_bracket.ibs``, ``notes_bracket_digit.ibs``,
       ``notes_bracket_midline.ibs``; ``a_text_line_past_the_line_limit_is_refused``
   * - K4
     - An Output model without [Pullup] or [Ramp], and an Input model without
       Vinl, passed the checker.
     - high
     - The required rule asks for the tables and thresholds of each
       Model_type.
     - ``output_no_pullup.ibs``, ``output_no_ramp.ibs``, ``input_no_vinl.ibs``,
       ``input_base.ibs``
   * - K5
     - The load_line rule failed a valid Open_drain model, whose high state has
       no driver table.
     - medium
     - A state whose driver the Model_type does not have is the clamps alone.
     - ``open_drain.ibs`` (passes)
   * - K6
     - A column of NA made span, clamp_zero, monotonic and load_line skip
       that column without a word, so a 1 mA fall passed once the GND Clamp's
       max column was NA.
     - high
     - A min or max cell of NA reads as the typ value of its row, as IBIS reads
       it, so every rule judges every column.
     - ``na_gnd_clamp_max.ibs``, ``na_rising_max.ibs``;
       ``b_source_reads_na_as_typ_and_refuses_na_in_typ`` (src/playback/iv.rs)
   * - K7
     - pyibis-ami's own warnings (an Input model without Vinl and Vinh) were
       printed but gated nothing, and its logged warnings were hidden.
     - medium
     - The script counts every warning the peer gives or logs as
       ``peer_warnings``, and a row bounds it at 0.
     - ``test_peer_warning_is_counted`` (tests/peer/test_parse.py); the
       ``peer_warnings`` row
   * - K8
     - A repeated ``[Comment Char] |_char`` line, common at the head of a
       file, was refused because its comment was stripped before the keyword
       was read.
     - low
     - The parser reads [Comment Char] before it strips comments, and takes
       ``_CHAR`` in any case.
     - ``a_repeated_or_upper_case_comment_character_is_read``
       (tests/ibis_roundtrip.rs)
   * - K9
     - A C_comp written in pF without its suffix, read as farads, passed: no
       rule stood for a number that lacks its unit.
     - medium
     - The unit rule bounds C_comp below 1 uF, currents below 10 A and times
       below 1 ms, each decades from any IO pad value and decades below the
       value a missing suffix gives.
     - ``ccomp_unit_1u01.ibs``, ``current_unit_10a1.ibs``,
       ``time_unit_1ms01.ibs`` and their passing partners
   * - K10
     - Two rows 1e-13 V apart with a fall between them pass the monotonic
       rule, which merges pad voltages closer than 1e-12 V.
     - low
     - None yet: the merge keeps rail-relative rows that land on one pad
       voltage within a rounding from reading as a fall, and the writer's ten
       digits can't write such rows. The case stays in as a known miss.
     - ``hidden_step.ibs`` (known miss); ``own:checker:close_rows`` in
       ``signoff/pending``

The timing and driver-off playback changed the plan in six places, each
written here with the run or test that found it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - T1
     - With V-t tables reduced to 0.2% of the swing, Out4mA at max played
       back into 50 ohm to Vcc/2 with a 10% to 90% time of 142.0 ps against
       the pad's 135.2 ps (edge_err_pct 5.044), because a 7 mV step of the
       table moves a crossing on the edge's rounded tail by several ps.
     - medium
     - The tables are reduced to 0.05% of the swing (83 to 152 rows, against a
       limit of 1000), and the fixtures were chosen again with the new tables.
       The judged loads showed the fault, so the change is written here: it
       tightens a tolerance of the tables for every cell and widens no bound.
       Out4mA's worst edge figure is now 4.62 (max).
     - the build of f301fb8 and the ``out4ma_edge`` row
   * - T2
     - A corner can't be left out of one [Model]: its min or max column would
       be NA, which a simulator reads as the typ value, so a user would run the
       min corner on typ tables without a word.
     - medium
     - The unit left out is the cell. A cell that misses at any corner is left
       out of the delivered file and listed as ``miss:CELL``.
     - ``a_miss_fails_the_build_unless_the_pending_list_names_it``
       (tests/model.rs)
   * - T3
     - A timing row of a cell that misses would fail signoff, yet an accuracy
       row may not stand on the pending list.
     - high
     - As signoff does for a Liberty cell that misses, the rows that miss are
       left out of ``signoff/plivet.toml`` and listed by name in a comment
       there, the cell is left out of the delivered file, and its figures stand
       in ``signoff/pending``. Its rows that pass stay and gate the candidate
       model. A cell listed as a miss that passes fails the build, so the list
       can't outlive the miss.
     - the ``listed_pass`` case of
       ``a_miss_fails_the_build_unless_the_pending_list_names_it``
   * - T4
     - The falling [Ramp] was taken into 50 ohm to ground, where the pad falls
       as the pullup turns off, not as the pulldown turns on.
     - medium
     - The rising ramp is measured into 50 ohm to ground and the falling ramp
       into 50 ohm to Vcc, as the IBIS Quality Specification (3.0, 5.5.4)
       pairs [Ramp] with the waveform of each edge.
     - ``ramp_agrees_with_the_simulated_edge_into_its_load`` (tests/model.rs)
   * - T5
     - ``plivet fixtures`` wrote each corner's reference setup while other
       pairs read it, and two of 40 pairs of Out4mA failed with "cell is not
       in cells.spice".
     - low
     - The setup of each corner is written once, before the pairs run. A pair
       that still fails is reported and left out of the choice.
     - the run of 46181c6 (40 of 40 pairs played for every edge)
   * - T6
     - Two loads shown for information (50 ohm to ground and 3 pF) doubled the
       transistor runs of the build's own playback, which only decides what is
       delivered.
     - low
     - The build plays the judged loads; signoff's bench plays all five and
       prints the information figures.
     - ``misses_just_past_each_bound_and_not_just_inside`` (a miss on an
       information load gates nothing)

A review of the timing and driver-off playback by a reader with no part in it
found five more, each shown with a run or a test in a clone of 754d0d5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - T7
     - A model that never reached one of the transistor pad's levels made the
       whole bench exit with an error, so its I-V figures were lost too. With
       the ``pullup_against_ground`` patch, Out4mA at typ printed only "fall
       into 1 pF: model: 10% of the swing: the waveform never crosses 2.9700 V",
       and the row that fault names had no value: a crash, which is no catch.
     - high
     - A level the model never reaches within its last window (160 ns for the
       edges, 10 ns for the driver-off decks) is taken at that window's end.
       The figure is then a lower bound, finite and far past the bound, and the
       bench says so on a comment line. A garbled waveform still fails.
     - ``a_model_that_settles_short_of_a_level_gets_a_finite_figure_past_the_bound``
       (src/playback/timing.rs); the ``pullup_against_ground`` fault in CI
   * - T8
     - The rewrite of ``cells.toml`` ended a cell at the next line that was
       exactly ``[[cell]]``. A header with a comment gave the next cell this
       cell's pairs, a value over several lines left its tail behind, and keys
       above ``name`` were written twice.
     - medium
     - A cell runs from its table header to the next header, a key's value to
       its closing bracket, and the new text is read back and must hold the
       chosen pairs before it is written.
     - ``the_record_holds_in_other_layouts`` (src/tuning.rs)
   * - T9
     - With the C_comp current left in the waveforms (the solve given 0 F) and
       the deck's C_comp kept, Out4mA at typ still passed every row (t50 1.54,
       wave 2.32, edge 4.25, hiz 1.21): the judged loads dwarf 0.1 pF, and the
       deck form of the fault is what ``hiz_t50_err_pct`` sees.
     - low
     - A third fault plants this form, and the test that plays a model made
       with 2 pF of C_comp back into its own fixtures must fail on it (16.2%
       off at 10% of the swing).
     - ``[[fault]] c_comp_left_in_the_waveforms``
   * - T10
     - When only the model lacked a level, both decks ran again at every doubled
       window, so the transistor deck of Out4mA ran at 80 ns and 160 ns at min.
     - low
     - The transistor deck doubles its window until it crosses every level, and
       the model's deck starts from that window and doubles on its own.
     - the build of 754d0d5's successor in CI (run times in
       ``doc/measurements.rst``)
   * - T11
     - A fixture pair that failed on one edge was dropped from the other edge's
       ranking, and ``plivet fixtures --cell X`` rewrote ``doc/fixtures.txt``
       with X alone.
     - low
     - Each edge is tuned on its own runs, and only a run over every driver cell
       writes the report. Neither changed the choice: 40 of 40 pairs played on
       every edge.
     - the run of ``plivet fixtures`` in a clone of 64574ca
       (``doc/measurements.rst``)

Three more came from the CI runs of 9465ac5 and 9d9d6c8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - T12
     - The driver-off view that the transistor deck includes named the netlist
       it came from by its path under the project root. The cache hashes each
       included file as it is, so every copy of the project (signoff's fault
       copies, the scratch builds of the tests) ran the Out pads' transistor
       decks again: in the fault copy of ``pullup_against_ground``, the pad
       decks of Out4mA and Out16mA ran fresh (until the run was stopped), while
       those of TriOut16mA, InOut30mA and In came from the cache.
     - low
     - The view's text names no path. signoff also writes its header and
       netlist in a folder of each run (a fault's run has its own), so the
       transistor deck includes the header, the netlist and the view from
       copies in ``build/reference`` named by a digest of their content. The
       deck is then the same wherever the originals lie, and signoff's fault
       runs take the spec run's transistor runs from the cache. The plan's rule
       that a cache key holds no absolute project root now covers the included
       files too.
     - ``the_transistor_deck_is_the_same_wherever_its_files_lie``,
       ``a_relative_include_of_a_header_is_made_absolute``,
       ``many_threads_copy_one_text_at_once`` (src/playback/mod.rs; the last
       failed three runs of three while the copy was written aside under a name
       of the process alone, which two threads of one build shared)
   * - T13
     - Each fault copy rebuilt every cell: the driver-length fault ran the
       characterisation of all six cells again, and the swapped-pullup fault
       played all five broken driver models out to 160 ns, though each row a
       fault must fail judges one cell. In the CI run of 9d9d6c8 these two
       builds were still running 10 minutes after the spec rows had passed.
     - medium
     - ``plivet build --cell CELL`` builds the named cells alone, and each
       ``[[fault]]`` builds the cell its row judges (Out4mA, or the In pad for
       the C_comp fault). The clean project is still built whole by CI.
     - ``only_keeps_the_named_cells_and_refuses_an_unknown_one``
       (src/project.rs); the fault rows of the final CI run
   * - T14
     - One bench printed a cell's I-V and transient figures together. With the
       pullup tabulated against ground, the behavioural deck of Out4mA at min
       falling into 10 pF crawled for more than 9 minutes (CI run of 9d9d6c8),
       so the fault's build, and the bench of the I-V row it must fail, would
       wait on a transient that row does not need.
     - high
     - Each cell has two benches, ``CELL`` (``--part iv``) and
       ``CELL_transient``, and a fault runs the bench of its row alone. The
       fault copies build up to the checked candidate file
       (``plivet build --candidate``), which is all the bench reads. A crawling
       transient still holds its worker (``own:runner:stalled_ngspice``).
     - ``a_part_is_all_iv_or_transient`` (src/playback/mod.rs); a copy with the
       patch gave iv_err_pct 498.9 at typ through ``signoff sim`` in 70 s; the
       fault rows of the final CI run

The macro-model (``doc/macro_model.rst``) answers rows M1, M2, M4, M5, P1, H1
and H2 of the review of the macro-model and surrogate plan. V1 to V8 were found
while it was built, each by the run or test named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - M1
     - A compiled module keeps no state between evaluations, so a flag set in
       ``@(cross())`` or a time kept in a real variable can't start an edge.
     - high
     - The time since each edge is an internal node charged at 1 V/ns while the
       drive is past half its swing in that direction, reset within about
       1 ps otherwise, and clamped 10 ps past the edge's last table time.
     - ``held_drive_keeps_the_settled_state``,
       ``edge_at_time_zero_switches_on_the_tables``,
       ``two_edges_in_a_row_reset_the_clocks``,
       ``edge_starts_at_the_drive_half_crossing`` and
       ``enable_edge_moves_the_gates_to_the_disabled_state_and_back``
       (tests/macro_module.rs: gate crossings 0.28 ps to 0.57 ps after the
       tables' times); every ``_ext_t50`` row
   * - M2
     - The gates are pushed past the rails through the gate-drain charge, off
       a table that ends at the rails.
     - medium
     - The gate axis and the AC grid run 0.5 V past both rails with the gate
       antenna diodes in the bare-device runs. Every macro-model deck writes
       both gates: a DC sweep that leaves the axis fails its bench, and a
       transient prints ``gate_axis_overshoot_v``, held at 0 by the row
       ``CELL_ext_gate_axis``. The build of f120f83 reached -0.45 V and
       Vcc + 0.37 V (Out30mA at max).
     - ``a_gate_just_past_the_tables_axis_fails_and_one_just_inside_passes``,
       ``the_excursion_keeps_the_lowest_and_highest_in_either_order``
       (src/playback/mod.rs); the ``_ext_gate_axis`` rows
   * - M4
     - The CI budget left out the macro-model's runs and its fault copies.
     - medium
     - Measured: characterisation, openvaf, playback, the fault copies and the
       whole ``.ci/run`` on 2 cores.
     - ``doc/measurements.rst`` (the CI runs of dac90a4 and 29e0ab9: 56 min 21 s
       before V8 was mended, 44 min 54 s after; 49 min 44 s for 38eb089 with
       the ext file, 40 min 22 s for f2f6d74; 51 min 16 s for 9663bdb with the
       surrogate's sample, whose two cells take 3 min 40 s on 2 cores from an
       empty cache; 57 min 48 s for b980d5f with other runs on cores 2 to 7)
   * - M5
     - The pre-driver returns the gate's discharge to the core ground, and
       [External Model] has no reserved core-ground port.
     - low
     - The module books it on ``pd_ref``. The ext file's [Notes], which must
       say so, come with that file.
     - ``src/macro_model/verilog.rs`` (the pre-driver lines of the module);
       the fifth line of the ext file's [Notes] (``ext_file`` in
       src/macro_model/ext_file.rs)
   * - P1
     - A pad network whose total is held to C_comp fails the 2 kohm deck.
     - medium
     - The total is left free. The In pad fits C1 12.35 fF, R2 1182 ohm and
       C2 93.21 fF at typ, 105.6 fF in all against its C_comp of 99.2 fF.
     - ``in_ext_hiz_t50`` (3.07 to 3.68) and ``in_ext_hiz_fast_t50`` (0.24
       to 0.35) in the build of f120f83; the pad-network tests of
       src/macro_model/pad_network.rs
   * - H1
     - The delivered Out4mA table model misses its edge figure into 100 ohm to
       Vcc.
     - medium
     - 100 ohm to Vcc is an information load of both forms. The table model's
       miss stands in ``signoff/pending`` with its figures (16.93 to 21.27);
       the macro-model holds the load within 3.74 (Out4mA at min).
     - the information lines of the transient benches;
       ``own:table_model:out4ma_loads_to_vcc``
   * - H2
     - One C_comp can't serve a fast edge.
     - medium
     - The macro-model's pad network is judged behind 50 ohm with a 50 ps edge
       (``CELL_ext_hiz_fast_t50``, 0.04 to 1.14). The table model prints the
       same figure for information (7.57 to 9.88) and its miss is listed.
     - the ``_ext_hiz_fast_t50`` rows; ``own:table_model:fast_driver_off``;
       the hand calculation of an ideal 0.1 pF behind the fast source
       (src/playback/driver_off.rs)
   * - V1
     - openvaf took 61 s on a module of 13,000 lines whose tables were
       binary if-trees, and about 20 minutes on one of the brief's full size
       (35 columns of 100 rows), so 18 modules and the faults' recompiles
       would have taken most of the CI budget.
     - high
     - A lookup branches down to groups of 16 segments and picks the segment
       inside a group by step weights; openvaf compiles at ``-O 0`` for a
       generic target, an option in the cache key. The same tables now
       compile in seconds.
     - ``realistic_module_compiles`` (tests/macro_module.rs, 27 s to 33 s at
       the brief's size); ``doc/measurements.rst``
   * - V2
     - The off-state drain capacitance of TriOut16mA's devices (64.92 fF) was
       larger than the C1 fitted to its whole pad (62.58 fF), so its module
       could not be made at any corner.
     - high
     - The network is fitted to the admittance less the devices' off-state
       C_dd, with every element at least 0, rather than the C_dd being taken
       out of C1 after the fit.
     - the TriOut16mA rows of the build; ``build/macro/report.txt``
   * - V3
     - I_H and I_L held within the I-V tables' 10 uA put a held-off pgate
       11 mV inside its rail. With the pad 0.6 V above Vcc that pmos conducts,
       and the driver-off sweep of Out30mA and InOut30mA at min read 4.94
       against 5.
     - medium
     - The pre-driver curves are held within 1% or 0.5 uA. The same rows now
       read 0.99.
     - ``out30ma_ext_iv`` and ``inout30ma_ext_iv`` at min
   * - V4
     - A deck whose gates left the axis failed its bench, and a crash is no
       catch: the constant gate capacitance fault drives pgate to Vcc + 0.56 V,
       so its edge row could not fail on its value.
     - medium
     - A transient's excursion is a figure with its own row (M2); the edge
       figure is still made (17.02 at typ with the fault).
     - the ``constant_gate_capacitances`` fault
   * - V5
     - Two runners of one test binary ran their main-thread decks in one run
       folder, so two tests that ran fresh decks at once could read each
       other's output.
     - medium
     - Each runner's main-thread folder carries its own number.
     - ``two_runners_of_one_process_run_fresh_decks_at_once_in_their_own_folders``
       (tests/runner.rs)
   * - V6
     - The AC grid's drain partials are not those of one charge function: the
       two paths of Q_d differ by 1.9% to 8.0% of the table's range.
     - low
     - None: the difference is reported for every table, and the path along
       the gate then the pad is the one every figure was made with.
     - ``build/macro/report.txt``; ``doc/macro_model.rst``
   * - V7
     - Out4mA misses its edge figure at min (6.84), falling into 50 ohm to
       Vcc/2.
     - medium
     - None yet: the pre-driver's two-state blend mispredicts the small ngate
       current by up to 28% of its peak. A pre-driver table in two dimensions
       would remove the blend.
     - ``miss:ext:sg13g2_IOPadOut4mA`` in ``signoff/pending``
   * - V8
     - signoff opens each bench's netlist with a comment that names the
       bench, and the transistor deck included a copy named by that content,
       so each macro-model bench ran the same transistor decks as the table
       model's bench under keys of its own (16 fresh transistor decks in each
       of ``out16ma_transient`` and ``out16ma_ext_transient`` at every corner,
       in a sign-off run of f120f83), and the spec rows took more than 20
       minutes on 2 cores.
     - high
     - The copy of the netlist drops its comment lines, so the benches of both
       forms share one transistor run per deck.
     - ``two_benches_whose_netlists_differ_in_comments_alone_share_their_transistor_decks``
       (src/playback/mod.rs); ``doc/measurements.rst`` (the CI run of 29e0ab9)

The ext file (``doc/ext_file.rst``) answers row H3 of the review of the
macro-model and surrogate plan. E1 to E6 were found while it was built, each by
the run or test named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - H3
     - A second converter puts Out4mA past its bound, and the V-t tables have
       no peer reading.
     - low
     - ecdtools 0.7.0 is the second peer of the ``peer`` bench and compares
       every V-t value. The project runs no second converter, so the review
       run's figure for Out4mA at max (an edge figure of 5.54 where our
       playback gives 4.62) is not measured again here.
     - the ``peer`` bench rows ``peer_ecdtools_mismatches``,
       ``peer_ecdtools_values_missing``, ``peer_ecdtools_vt_values`` and
       ``peer_ecdtools_planted_missed``; tests/peer/test_parse.py (a planted
       V-t change, a swapped pair of waveforms, the reversed
       [Temperature Range])
   * - E1
     - A playback that loads the module from ``build/macro/`` passes while the
       ext file names a wrong module or corner.
     - high
     - The playback reads the module, corner and converters from the ext file
       as written; the sign-off plays the candidate ext file.
     - ``swapped_corner_lines_give_the_other_module``,
       ``a_file_that_names_a_wrong_module_or_lacks_a_part_fails``
       (src/macro_model/ext_file.rs); the fault ``ext_corner_lines_swapped``
   * - E2
     - A D_to_A starts its ramp at the digital event. If that event were taken
       at the c2p threshold crossing (10 ps), the module's drive would trail
       the transistor pad's c2p by 10 ps, which the table model does not.
     - medium
     - The event is the start of the deck's c2p edge, t = 0, where the V-t
       tables also start, so a 20 ps D_to_A drives exactly as the c2p edge
       does. A simulator's user who places the event at the threshold sees the
       model 10 ps later than the pad.
     - ``the_wrapper_holds_each_converter_at_the_level_or_edge_of_the_deck``
       (src/macro_model/ext_file.rs); the 18 summary lines of ``plivet macro``
       at b8ff11f and 0b178ef agree to four decimals
   * - E3
     - The module switches at half of its corner's vdd, so a D_to_A whose vhigh
       differs from that vdd moves the edge.
     - low
     - vhigh is written as the corner's vdd, and the playback drives the module
       with the file's vhigh, so a wrong vhigh fails the cell's rows.
     - ``the_block_lists_each_corner_in_column_order_with_its_core_supply``
   * - E4
     - The A_to_D reads the reserved ``A_signal``, where the quoted D_to_A text
       has converters on user-named ports; the module has no receiver port.
     - low
     - None: the receiver's thresholds are on the pad voltage, and the A_to_D
       columns of Section 6b were not found. The receiver rows hold the
       transistor pad at the A_to_D levels of each corner.
     - ``in_ext_p2c_at_vinl`` and the three other ``_ext_p2c`` rows
   * - E5
     - Neither peer reads [External Model].
     - medium
     - The checker's rules hold the block, with cases on both sides of each
       limit, and ``signoff/pending`` lists the missing peer reading.
     - tests/cases/checker/ext_*.ibs (tests/checker.rs);
       ``own:ext_file:peer_reading``
   * - E6
     - The checker took any [IBIS Ver] with [External Model], and did not
       compare the Ports line with the module's ports.
     - low
     - Rules ``version`` (4.1 for [External Model], 4.2 for Verilog-A(MS) and
       VHDL-A(MS), 6.0 for IBIS-ISS) and ``module_ports`` (as many ports as
       the Ports line, and each non-reserved entry the module's port at its
       place).
     - tests/cases/checker/ext_version_*.ibs and ext_module_port*.ibs
       (tests/checker.rs)

The surrogate (``doc/surrogate_method.rst``) answers row M3 of the review of
the macro-model and surrogate plan. S1 to S8 were found while it was built,
each by the run or test named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - M3
     - The surrogate's run count assumed a design the study rejected.
     - medium
     - The box is split at vdd 1.365 V into two face-centred designs of 27 runs
       that share the 9 runs of the split face: 45 runs a cell.
     - ``each_half_has_27_runs_and_the_cell_45`` (src/surrogate/design.rs);
       ``fit_out4ma_corners_judged`` and ``fit_in_corners_judged`` (the bench
       prints ``anchor_runs = 45``); the runs table of ``doc/surrogate.rst``
   * - S1
     - [Ramp] dV/dt fitted as it is missed Out4mA's leave-one-out at the
       slowest corner by 21.5 (rising) and 18.1 (falling), and an unseen corner
       by 4.02.
     - high
     - dV/dt is fitted in log: leave-one-out 1.34 and 2.10, unseen 0.63 and
       2.13.
     - ``fit_out4ma_ramp_rise`` and ``fit_out4ma_ramp_fall``
   * - S2
     - Clamp currents between 0 V and the 10 uA voltage, fitted at fixed
       voltages, followed the hot anchors and missed a synthetic diode by 9.0
       at -20 C.
     - high
     - The current falls from 10 uA with the first interval's log slope, on
       top of the fitted current at 0 V: worst 0.27.
     - ``the_inverse_clamp_form_holds_an_unseen_temperature``
       (tests/surrogate.rs)
   * - S3
     - The inverse form with 48 levels missed its own table by 0.66, from log
       interpolation where the series resistance rules.
     - low
     - 120 levels: 0.19.
     - ``the_inverse_form_rebuilds_its_own_table`` (tests/surrogate.rs, a tenth
       of the bound)
   * - S4
     - Fitted clamp leakage fell by 1.9e-11 A along the pad voltage, and the
       checker's monotonic rule refused Out4mA's file at an unseen corner.
     - medium
     - Each fitted clamp is made to rise with the pad voltage by pool adjacent
       violators, as every anchor's clamps do exactly; a change past 10 uA
       fails. The pulldown and pullup are left as fitted, because the anchors'
       own tables fall by up to 5.1 mA where the clamps are taken out.
     - ``a_fall_is_pooled_and_a_large_one_fails`` (src/surrogate/classes.rs);
       ``an_out4ma_model_at_an_unseen_corner_passes_the_checker``
       (tests/surrogate_runs.rs)
   * - S5
     - Only the 0 C and 85 C runs tell temp from temp cubed, so a half that
       loses one can't leave the other out.
     - low
     - None: the fit fails rather than drop the anchor or report a figure it
       can't make.
     - ``a_half_short_of_one_extra_temperature_cannot_leave_the_other_out``
       (src/surrogate/surface.rs); ``a_missing_or_garbled_anchor_fails_the_fit``
       (tests/surrogate.rs)
   * - S6
     - The quadratic in p rests on two axial points, so leaving one out moves
       it most. Every driver cell's pulldown reaches 5.51 at the p = -1 axial
       point (6.11 V), and the clamps of the 16 mA and 30 mA cells 6.02 to 9.19,
       while every unseen corner holds within 4.06.
     - medium
     - None in this part: those classes are reported not fitted, ``plivet fit
       --corner`` leaves the cell out, and ``signoff/pending`` lists each cell
       as ``miss:fit:CELL``. More process levels would add anchors, as the V-t
       fit may.
     - the classes table of ``doc/surrogate.rst``
   * - S7
     - A file at one point needs NA min and max columns, and [Ramp] could hold
       none.
     - low
     - [Ramp] takes NA in min and max in the types, parser, writer and both
       peers; a typ-only file passes the checker and round-trips.
     - tests/cases/ibis/typ_only.ibs (tests/ibis_roundtrip.rs);
       tests/cases/peer/typ_only.json; the peer tests of NA on either side
   * - S8
     - Two runners of one process gave their pool workers the same run folder
       (PID-wN), so two tests of one binary that ran fresh decks at once wrote
       into one folder. The CI run of a7ea259 failed ``the_in_pad_fit`` with
       missing outputs. A run that ended on the other runner's deck would have
       been cached under its own key. Earlier caches were not searched for such
       an entry; CI starts from an empty cache.
     - high
     - Each runner's worker folder holds its instance, and the cache's
       temporary folder takes the worker folder's name.
     - ``two_runners_of_one_process_give_their_workers_their_own_folders``
       (tests/runner.rs); the CI run of 9663bdb

Two hazards of the plan are handled in every deck and have no row of their own:
the diode cards (``spice/diode_fix.lib``, measured in ``doc/diode_fix.rst`` and
compared with the kit's cards by ``diode_fix_is_the_kit_cards_less_nbv``) and the
floating ``sub!`` node (declared global and tied to ground, measured in
``doc/substrate_tie.rst`` and held by ``every_template_ties_sub_to_ground``).
