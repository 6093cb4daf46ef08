Method
======

``plivet build`` characterises each cell of ``cells.toml`` at the three corners
of ``corners.toml`` and writes ``build/ibis/sg13g2_io.ibs``. Only
sg13g2_IOPadOut4mA is built so far; the other pads stand in ``signoff/pending``.

Netlists
--------

The cell's subcircuit and every subcircuit it reaches are taken from the kit's
``sg13g2_io.spi`` and written to ``build/netlists/CELL.spi``. The Out pads have
no enable, so the same file holds a driver-off view, ``CELL_off``: the instance
that drives both ``ngate`` and ``pgate`` (the gate level shifter) is removed,
and two 0 V sources hold ``ngate`` at iovss and ``pgate`` at iovdd.

Benches
-------

============  =============================  ==========================================
bench         deck                           result
============  =============================  ==========================================
dc_low        ``decks/dc.sp``, c2p at 0      I(pad), I(iovss), I(iovdd), pad -4.2 V to 7.2 V
dc_high       ``decks/dc.sp``, c2p at vdd    the same
dc_off        ``decks/dc.sp``, ``CELL_off``  the same
rise_gnd      ``decks/vt.sp``                V(pad), 50 ohm to iovss, c2p rises in 20 ps
rise_vcc      ``decks/vt.sp``                V(pad), 50 ohm to iovdd
fall_gnd      ``decks/vt.sp``                V(pad), 50 ohm to iovss, c2p falls in 20 ps
fall_vcc      ``decks/vt.sp``                V(pad), 50 ohm to iovdd
ccomp         ``decks/ccomp.sp``             V(pad), I(pad), pad ramped 0 V to Vcc in 1 ns
============  =============================  ==========================================

Each V-t bench also runs an operating point with c2p at its final level, which
gives the settled pad. The window starts at 20 ns and doubles at most three
times until the pad at its end is within 0.1% of the swing of that level. The
three corners of an edge then run again at the longest window any of them
needed, so the table's shared time column lies inside every simulation.

Tables
------

=============  ==================================  =================
table          current                             voltage column
=============  ==================================  =================
GND Clamp      I(iovss), driver off                pad, -3.6 V to 3.6 V
POWER Clamp    I(iovdd), driver off                Vcc - pad, -3.6 V to 0 V
Pulldown       I(iovss) low, less the GND Clamp    pad, -3.6 V to 7.2 V
Pullup         I(iovdd) high, less the POWER Clamp Vcc - pad, -3.6 V to 7.2 V
=============  ==================================  =================

The three columns of a table share one voltage column, 10 mV apart before
reduction, and each row of each column is a swept point of its own corner. Rows
are added one at a time where linear interpolation of the three columns together
misses the dense curve most, until every point is within 1% or 10 uA (I-V) or
0.2% of the swing (V-t). The V-t tables are reduced from a 5 ps grid that is
interpolated between ngspice's own time points, which lie at most 5 ps apart.

[Ramp] is the 20% to 80% slope of rise_gnd and fall_gnd. C_comp is the charge
into the pad over the ramp and 3.9 ns after it, less the DC current of the off
sweep at each point, divided by the swing.

Playback
--------

The build writes every model to ``build/ibis/candidate/sg13g2_io.ibs`` and
plays each back at every corner: B-sources driven by the written tables (each
``pwl()`` argument held to its table's range) against the transistor pad from
the kit's netlist, with the pad swept from -Vcc to 2 Vcc in the low, high and
off states. A cell whose worst iv_err_pct exceeds 5 at any corner is left out of
``build/ibis/sg13g2_io.ibs`` and the build exits non-zero. signoff runs the same
playback on the candidate file with its own header and netlist.

Figures of ``signoff run signoff/plivet.toml`` on 2026-12-19:

====================  ======  ======  ======
figure                typ     min     max
====================  ======  ======  ======
iv_err_pct            0.948   1.011   0.992
sink_ma               3.998   2.363   6.063
source_ma             3.995   2.356   6.256
====================  ======  ======  ======

iv_err_pct sits near 1% because the tables are reduced to 1% or 10 uA. By hand,
the worst point at typ is in the off sweep at -0.83 V, where the model gives
-0.24028 mA and the pad -0.23081 mA: 0.00947 mA over the 1 mA floor is 0.947%,
as printed.

C_comp of the build was 0.110, 0.116 and 0.105 pF at typ, min and max. The
admittance of the same pad with the driver off at Vcc/2 and 100 MHz gave 0.105,
0.110 and 0.101 pF (``c_comp_agrees_with_the_admittance``, run of 2026-12-19),
so charge over swing reads 4% to 5% higher.
