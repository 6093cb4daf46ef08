Results
=======

Figures of signoff's spec rows in ``.ci/run`` on a clean clone of commit
1e113d4, 2026-12-20 (35 of 35 rows passed, SIGNOFF PASS). The CI run of
9465ac5 and ``signoff run --only spec`` on commit 754d0d5 printed the same
figures to the last digit. signoff plays back the candidate file,
``build/ibis/candidate/sg13g2_io.ibs``, which holds all six models. The build's
own playback of the same file printed the same figures on the judged loads.
sg13g2_IOPadOut4mA and sg13g2_IOPadIn reached ``build/ibis/sg13g2_io.ibs``. The
other four driver cells miss the timing bounds and are left out
(``doc/timing_misses.rst``). The I-V, drive and receiver figures did not change
with the timing work. Every figure of every edge, load and corner is in
``doc/timing_figures.rst``.

I-V playback
------------

iv_err_pct is 100 abs(dI) / max(abs(I_ref), 1 mA), worst over every state the
cell has, with the pad swept from -Vcc to 2 Vcc. The bound is 5.

======================  ======  ======  ======
cell                    typ     min     max
======================  ======  ======  ======
sg13g2_IOPadOut4mA      0.896   0.890   0.992
sg13g2_IOPadOut16mA     0.860   0.978   0.979
sg13g2_IOPadOut30mA     0.847   0.987   0.952
sg13g2_IOPadTriOut16mA  0.860   0.978   0.979
sg13g2_IOPadInOut30mA   0.847   0.987   0.952
sg13g2_IOPadIn          0.725   0.576   0.889
======================  ======  ======  ======

The figures sit near 1% because the tables are reduced to 1% or 10 uA. Each
clamp table now keeps a row at 0 V (``doc/method.rst``), which lowered the
worst figure of the 16 mA cells at min from 1.855 (commit 43a4eef) to 0.978.
The TriOut and InOut pads share their output devices with the Out pads of the same
strength, so their DC tables agree with them to the printed digits.

Drive strength at typ
---------------------

The model's current from the written tables, driving low with the pad at Vcc
(sink) and driving high with the pad at 0 V (source), against the NOM value of
the kit's drive-strength notebook (sg13g2_io documentation, "DriveStrengthSim").
The bound is 5% of the kit's value.

======================  ========  =========  ===========  ===========
cell                    kit (mA)  sink (mA)  source (mA)  worst error
======================  ========  =========  ===========  ===========
sg13g2_IOPadOut4mA      4.0       3.999      3.994        0.15%
sg13g2_IOPadOut16mA     16.0      15.934     15.898       0.64%
sg13g2_IOPadOut30mA     30.0      30.027     29.903       0.32%
sg13g2_IOPadTriOut16mA  16.0      15.934     15.898       0.64%
sg13g2_IOPadInOut30mA   30.0      30.027     29.903       0.32%
======================  ========  =========  ===========  ===========

The transistor pads themselves give 16.01 and 15.98 mA on the 16 mA cells
(``doc/kit_reference.rst``), so most of the 0.6% is the 1% reduction of the
tables.

Receiver
--------

Both receiver models carry Vinl = 0.5068 V and Vinh = 0.6759 V in both files
(``doc/method.rst``). With the transistor pad held there at the three corners,
p2c in percent of vdd (``plivet build`` at b2f3de2):

======================  ================  ================  ================
cell                    typ               min               max
======================  ================  ================  ================
sg13g2_IOPadInOut30mA   0.0000 / 100.00   0.0001 / 100.00   0.0000 / 100.00
sg13g2_IOPadIn          0.0000 / 100.00   0.0001 / 100.00   0.0000 / 100.00
======================  ================  ================  ================

At the 36 crossings of the ``[receiver]`` table, with every threshold of both
candidate files held, the worst p2c is 0.0051 at Vinl (ff, 125 C, vdd 1.08 V,
iovdd 3.6 V) and 99.9964 at Vinh (ff, 125 C, vdd 1.32 V, iovdd 3.0 V), the same
for both cells (rows ``in_crossings_*`` and ``inout30ma_crossings_*``,
``signoff run`` at b2f3de2). The bounds are at most 10 at Vinl and at least 90
at Vinh.

Timing playback
---------------

The worst figure over both edges and the three judged loads (50 ohm to Vcc/2,
1 pF, 10 pF). The bound of each is 5. A figure in bold misses.

======================  ======  ===========  ============  ============  =================
cell                    corner  t50_err_pct  wave_err_pct  edge_err_pct  voltage_err_pct
======================  ======  ===========  ============  ============  =================
sg13g2_IOPadOut4mA      typ     0.86         1.60          3.24          1.24
sg13g2_IOPadOut4mA      min     1.11         1.66          3.41          1.76
sg13g2_IOPadOut4mA      max     0.36         1.63          4.62          1.46
sg13g2_IOPadOut16mA     typ     3.05         **6.82**      **15.94**     9.58
sg13g2_IOPadOut16mA     min     3.21         **6.65**      **19.84**     13.45
sg13g2_IOPadOut16mA     max     3.88         **8.27**      **14.54**     6.38
sg13g2_IOPadOut30mA     typ     **6.05**     **10.78**     **16.55**     8.18
sg13g2_IOPadOut30mA     min     4.45         **9.91**      **18.76**     11.31
sg13g2_IOPadOut30mA     max     **6.56**     **10.19**     **14.23**     7.62
sg13g2_IOPadTriOut16mA  typ     3.01         **6.16**      **15.01**     8.67
sg13g2_IOPadTriOut16mA  min     2.69         **5.73**      **18.88**     12.50
sg13g2_IOPadTriOut16mA  max     3.83         **7.67**      **14.34**     5.79
sg13g2_IOPadInOut30mA   typ     **5.46**     **10.06**     **16.52**     8.25
sg13g2_IOPadInOut30mA   min     4.08         **9.37**      **18.34**     11.24
sg13g2_IOPadInOut30mA   max     **5.93**     **9.59**      **14.44**     7.72
======================  ======  ===========  ============  ============  =================

voltage_err_pct, the largest difference of the pad voltages after the input
edge in percent of the swing, is printed and gates nothing. Into the two loads
shown for information, Out4mA's worst figure is 2.11 (edge, 50 ohm to ground,
min); the plan's study found a fixture pair of Out4mA that passed the judged
loads and missed 50 ohm to ground by 54.7, and the pairs chosen now (100 ohm to
ground with 100 ohm to Vcc/2 rising, 50 ohm to ground with 100 ohm to Vcc/2
falling) include a fixture to ground. The cells that miss show up to 28.49
(TriOut16mA, edge, 50 ohm to ground, min) on the information loads. Into loads to Vcc (50 ohm and 100 ohm) the
Out4mA table model fails its edge figure at every corner (signoff/pending).

Fixtures
--------

Chosen by ``plivet fixtures`` at commit 7f53a0a (``doc/fixtures.txt``), by the
worst of t50, wave and edge error over 75 ohm to Vcc/2, 2 pF and 5 pF at the
three corners:

======================  ======================================  ======  ======================================  ======
cell                    rising fixtures                         worst   falling fixtures                        worst
======================  ======================================  ======  ======================================  ======
sg13g2_IOPadOut4mA      100 ohm to gnd, 100 ohm to vcc/2        1.759   50 ohm to gnd, 100 ohm to vcc/2         2.580
sg13g2_IOPadOut16mA     1000 ohm to gnd, 300 ohm to vcc         3.339   100 ohm to vcc/2, 100 ohm to vcc        11.397
sg13g2_IOPadOut30mA     50 ohm to gnd, 100 ohm to vcc/2         5.084   300 ohm to gnd, 50 ohm to vcc           14.534
sg13g2_IOPadTriOut16mA  1000 ohm to gnd, 300 ohm to vcc         3.312   100 ohm to vcc/2, 100 ohm to vcc        10.574
sg13g2_IOPadInOut30mA   300 ohm to gnd, 300 ohm to vcc          5.224   300 ohm to gnd, 50 ohm to vcc           14.373
======================  ======================================  ======  ======================================  ======

Driver-off playback
-------------------

hiz_t50_err_pct, the worst of both directions behind 2 kohm with a 1 ns edge.
The bound is 5.

======================  ======  ======  ======
cell                    typ     min     max
======================  ======  ======  ======
sg13g2_IOPadOut4mA      1.21    1.04    1.41
sg13g2_IOPadOut16mA     0.87    1.15    0.65
sg13g2_IOPadOut30mA     1.52    1.85    1.29
sg13g2_IOPadTriOut16mA  0.86    1.16    0.63
sg13g2_IOPadInOut30mA   1.58    2.08    1.61
sg13g2_IOPadIn          1.49    1.34    0.54
======================  ======  ======  ======

The transistor pad crosses 185.0 ps to 397.7 ps after the source, so C_comp
sets the crossing.
With C_comp loaded twice (the ``c_comp_loaded_twice`` fault) the In pad's
figure goes far past the bound.

Kit delays
----------

``plivet liberty`` on the candidate file: 60 comparisons (five driver models,
three corners, two edges, 1 pF and 10 pF) against the kit's IO Liberty at its
smallest input transition. The median error is 9.40% against a bound of 25%,
and the worst 15.88% (TriOut16mA, cell_fall into 1 pF, max). Every model delay
is shorter than the kit's table: by 11.0% to 15.9% into 1 pF and by 3.8% to
9.4% into 10 pF. The plan expected the plain netlist to run 3% to 15% faster
than the kit's tables.

Rules and peer parse
--------------------

In the CI run of 1e113d4 the ``peer`` bench compared 531 values of the
delivered file (Out4mA and In) and 2629 of the candidate, 3160 in all, with 0
missing, 0 mismatches and 0 peer warnings.

``plivet check`` finds nothing in either written file: all six models pass
every rule of ``doc/method.rst``. The ``peer`` bench read both files with
pyibis-ami 10.1.0 and compared 2629 values in each, 5258 in all, with 0
missing, 0 mismatches and 0 peer warnings (``plivet build`` and
``tests/peer/parse.py`` of 2026-12-20 on commit 4e7ceca's successor; the names
of the component and the six models are matched but no longer counted, which
took 7 from each file's count of the CI run of ff90c17). pyibis-ami skips the
V-t tables. Since 0b178ef ecdtools 0.7.0 reads them as a second peer: on the
files of that commit's build it compared 2810 values of the delivered table
file and 12448 of the candidate, 2268 and 9776 of them in V-t tables, with 0
missing and 0 mismatches (``doc/method.rst``, Peer parse).
