Diode workaround
================

The kit's ``darea`` and ``dparea`` cards (``diodes.lib``) combine a transit time
with a soft breakdown (``nbv``). We include ``spice/diode_fix.lib``, which holds
both cards less ``nbv``, ahead of the kit's libraries in every deck. ngspice keeps
the first definition of a model, so the kit's own cards are then not used.

Why
---

With the kit's cards, the falling edge of sg13g2_IOPadOut4mA at typ into
50 ohm to iovdd stalled in ngspice 45 just after the c2p edge: a 300 s time-out
ended the run at 1.445 ns of a 20 ns window, with time steps of about 10 fs. The same deck with the fix ahead of the kit's libraries
finished in 1.7 s. The run was a scratch deck outside the project, so it is
not repeated in CI.

What it costs
-------------

``plivet diode-fix`` renders the DC benches (low, high and off, or off alone for
the In pad) of every cell in ``cells.toml`` at typ and min, once as the build
does and once with the include line of the fix removed, and prints the largest
difference of I(pad), I(iovss) and I(iovdd) over the sweep from -4.2 V to 7.2 V.

Run on 2026-12-19 with ``target/release/plivet diode-fix`` (commit 62f6ea6):

======================  =====  ================  ===============
cell                    state  typ               min
======================  =====  ================  ===============
sg13g2_IOPadOut4mA      low    19.2 nA, 7.20 V   45.1 nA, 7.20 V
sg13g2_IOPadOut4mA      high   20.1 nA, 7.20 V   52.0 nA, 7.20 V
sg13g2_IOPadOut4mA      off    20.1 nA, 7.20 V   52.1 nA, 7.20 V
sg13g2_IOPadOut16mA     low    15.0 nA, 7.18 V   21.2 nA, 2.54 V
sg13g2_IOPadOut16mA     high   20.1 nA, 7.20 V   52.0 nA, 7.20 V
sg13g2_IOPadOut16mA     off    20.1 nA, 7.20 V   52.0 nA, 7.20 V
sg13g2_IOPadOut30mA     low    10.0 nA, 7.20 V   42.9 nA, 2.78 V
sg13g2_IOPadOut30mA     high   35.5 nA, 0.08 V   52.0 nA, 7.20 V
sg13g2_IOPadOut30mA     off    20.1 nA, 7.20 V   52.0 nA, 7.20 V
sg13g2_IOPadTriOut16mA  low    15.0 nA, 7.18 V   21.2 nA, 2.54 V
sg13g2_IOPadTriOut16mA  high   20.1 nA, 7.20 V   52.0 nA, 7.20 V
sg13g2_IOPadTriOut16mA  off    20.1 nA, 7.20 V   52.0 nA, 7.20 V
sg13g2_IOPadInOut30mA   low    19.4 nA, 7.20 V   41.0 nA, 2.61 V
sg13g2_IOPadInOut30mA   high   539.5 nA, 3.70 V  76.9 nA, 7.20 V
sg13g2_IOPadInOut30mA   off    30.0 nA, 7.20 V   76.9 nA, 7.20 V
sg13g2_IOPadIn          off    29.8 nA, 7.20 V   76.9 nA, 7.20 V
======================  =====  ================  ===============

The largest difference, 540 nA on sg13g2_IOPadInOut30mA driving high at typ
with the pad at 3.70 V, is about 1% of the 50 uA floor of the I-V bound (1 mA
times 5%). Elsewhere the differences stay below 80 nA and sit mostly at 7.2 V,
where the breakdown term starts to show. The plan saw 11 nA at typ over -3.3 V
to 6.6 V on sg13g2_IOPadOut4mA.
