Design review
=============

R1 to R7 are the faults found in the plan before it was built. C1 to C5 are the
cases of the second review of the plan, each checked against what is built now.
A row whose part is not built yet names its row in ``signoff/pending``, where the
rule it must keep is written.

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
     - ``tables_of_each_state_sum_to_the_pad_current`` (within 1 uA at every
       swept point); ``b_source_limits_its_argument_to_the_table``; the In pad
       at min is not built yet (``plan:cell:sg13g2_IOPadIn``)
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
     - not built yet: ``plan:surrogate``
   * - R5
     - One supply axis can't reach the kit's 1.5 V core at 3.3 V IO.
     - medium
     - Core and IO supply are separate axes.
     - not built yet: ``plan:surrogate``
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
     - ``[[fault]]`` ``miss_left_out_of_the_delivered_file`` (the build with the
       clamp left inside the pulldown prints the miss and exits non-zero);
       ``worst_corner_in_either_order`` and
       ``the_bound_is_inclusive_and_a_missing_figure_fails`` (src/build.rs)
   * - C3
     - One Vinl and Vinh per [Model] has no rule across corners and no check, so a
       threshold that holds at typ fails at max unseen.
     - medium
     - Vinl is the lowest threshold over the corners and Vinh the highest, and
       p2c must read low at Vinl less a margin and high at Vinh plus it at each
       corner. The InOut model carries them too.
     - not built yet: ``plan:cell:sg13g2_IOPadIn``, ``plan:cell:sg13g2_IOPadInOut30mA``
   * - C4
     - A predicted corner has no C_comp and no way into an IBIS file.
     - medium
     - The fit covers C_comp and the receiver thresholds from the same anchors,
       and ``plivet fit`` writes a checked file for a requested corner, which is
       judged at the unseen corners.
     - not built yet: ``plan:surrogate``
   * - C5
     - The inverse clamp fit needs voltages at currents an ss anchor never reaches
       at 7.2 V.
     - medium
     - Each clamp table's end current is its own surface, and the voltages are
       fitted at fixed log fractions between 10 uA and that end current.
     - not built yet: ``plan:surrogate``

Two hazards of the plan are handled in every deck and have no row of their own:
the diode cards (``spice/diode_fix.lib``, measured in ``doc/diode_fix.rst`` and
compared with the kit's cards by ``diode_fix_is_the_kit_cards_less_nbv``) and the
floating ``sub!`` node (declared global and tied to ground; sg13g2_IOPadOut4mA has
no rppd resistor, so the cells that need it are not built yet).
