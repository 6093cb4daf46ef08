Kit references
==============

Drive strength
--------------

The kit's drive-strength notebook (sg13g2_io documentation, "DriveStrengthSim")
gives the sink current (driving low, pad held at iovdd) and the source current
(driving high, pad at 0 V) of each driver cell. Its NOM corner is our typ corner
exactly (tt, 1.2 V, 3.3 V, 25 C). At typ the model's own currents, from the
behavioural deck of the written tables, must lie within 5% of the notebook's
NOM value. Those are the ``CELL_sink`` and ``CELL_source`` rows of
``signoff/plivet.toml``, and the build leaves out a cell that misses them. The
notebook's values are compared with and never enter a model.

The notebook's FAST and SLOW corners use 1.1 and 0.9 times the nominal supplies.
Its page takes their process and temperature from a corner module that it does
not print, so we take ff at -40 C and ss at 125 C, the extremes of the kit's IO
Liberty corners. ``plivet
drive-strength`` runs the transistor pads' DC benches at these conditions and
reads sink and source from the sweeps. It gates nothing.

Run of 2026-12-19, ``target/release/plivet drive-strength`` (transistor pads),
against the notebook's printed values (mA, sink / source):

======================  =============  ===========  =============  ===========  =============  ===========
cell                    NOM, ours      NOM, kit     FAST, ours     FAST, kit    SLOW, ours     SLOW, kit
======================  =============  ===========  =============  ===========  =============  ===========
sg13g2_IOPadOut4mA      4.00 / 4.00    4.0 / 4.0    6.14 / 6.38    6.1 / 6.4    2.32 / 2.31    2.3 / 2.3
sg13g2_IOPadOut16mA     16.01 / 15.98  16.0 / 16.0  24.55 / 25.50  24.5 / 25.5  9.29 / 9.25    9.3 / 9.2
sg13g2_IOPadOut30mA     30.02 / 29.97  30.0 / 30.0  46.03 / 47.81  46.0 / 47.8  17.42 / 17.34  17.4 / 17.3
sg13g2_IOPadTriOut16mA  16.01 / 15.98  16.0 / 16.0  24.55 / 25.50  24.5 / 25.5  9.29 / 9.25    9.3 / 9.2
sg13g2_IOPadInOut30mA   30.02 / 29.97  30.0 / 30.0  46.03 / 47.81  46.0 / 47.8  17.42 / 17.34  17.4 / 17.3
======================  =============  ===========  =============  ===========  =============  ===========

Every figure agrees with the notebook within its printed 0.1 mA (the largest
difference is 0.05 mA, on the FAST sink and SLOW source of the 16 mA cells),
which supports the process and temperature we took for FAST and SLOW. The
notebook's FAST (1.32 V, 3.63 V) and SLOW (1.08 V, 2.97 V) supplies are not our
max and min corners (3.6 V and 3.0 V IO supply), so these rows are not the
models' max and min columns.

The model's figures at typ, which the sign-off rows judge, are in
``doc/results.rst``.
