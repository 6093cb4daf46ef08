Build time
==========

We timed ``target/release/plivet build`` for the six cells at typ, min and max
on this machine (Intel Xeon at 2.00 GHz, 8 cores), pinned to cores 0 and 1 as
CI's 2 cores would run it. Each figure is a whole-process measurement and the
median of the runs given, on commit 421a76b with the build of 2026-12-19.

===========================  ==========  ==============  =====================
run                          runs        median wall     ngspice CPU (median)
===========================  ==========  ==============  =====================
cold, empty build/cache      3           290.6 s         555.4 s
cached rebuild               5           1.90 s          0.0 s
===========================  ==========  ==============  =====================

A cold build makes 240 fresh ngspice runs and takes 60 from the cache. Per cell
and corner these are the DC sweeps (three, or one for the In pad), the C_comp
ramp, the receiver sweep (In and InOut), the four V-t edges until they settle,
and the build's own playback of the candidate file. The edges run again at their
common window, which the cache serves. The ngspice CPU time is the build's own
count of its child processes' time.

The ideal wall time on 2 cores is the ngspice CPU time over 2, 277.7 s, so the
cold build takes 1.046 times the ideal. The cached rebuild reads 300 cache
entries and hashes each deck's includes, the kit's osdi binaries and ngspice.

The commands were a loop of ``rm -rf build/cache && target/release/plivet build``
and of ``target/release/plivet build`` under ``taskset -c 0,1``, timed as whole
processes. These are measurements, not timed tests.

Whole CI run
------------

``.ci/run`` on a clean clone of commit 43a4eef with an empty HOME, pinned to
cores 0 and 1 with ``taskset -c 0,1``, took 964 s (16 min 4 s) of wall time on
2026-12-19 and ended with SIGNOFF PASS:

============================================  ==========
step                                          wall
============================================  ==========
fetching and compiling the crates             106 s
cold build of the six cells                   281 s
``signoff run``: the 20 spec rows             43 s
``signoff run``: the five ``[[fault]]`` rows  443 s
the tests and the rest                        91 s
============================================  ==========

A run on commit ff90c17 (the rule checker and the peer parse) took 983 s
(16 min 23 s): crates 101 s, cold build 262 s, spec rows 46 s, fault rows
483 s, and SIGNOFF PASS. The peer parse adds about 30 s to it: 23 s to make
``build/peer-venv`` and install pyibis-ami 10.1.0 from PyPI, 3.6 s for its own
tests in ``cargo test``, and about 1 s a run of the ``peer`` bench, which
signoff ran once per corner (0.22 s of each is pyibis-ami's parse of the
delivered file).

The run on commit 8cba250 (the checker after its review) took 1138 s (18 min
58 s): cold build 297 s, spec rows 51 s, fault rows 575 s, SIGNOFF PASS.

The run on commit 1e113d4 (the timing and driver-off playback, fixtures,
kit delays and eight faults) took 1933 s (32 min 13 s) on 2026-12-20 and ended
with SIGNOFF PASS:

==============================================  ==========
step                                            wall
==============================================  ==========
cold build of the six cells                     672 s
peer venv                                       26 s
``signoff run``: the 35 spec rows               682 s
``signoff run``: the eight ``[[fault]]`` rows   336 s
crates, the tests and the rest                  217 s
==============================================  ==========

The cold build made 513 fresh runs and took 1317 s of ngspice CPU, 1.02 times
the ideal on 2 cores. The build's own playback of the judged loads and the two
[Ramp] runs of each driver cell are what it added. The spec rows run every
transistor deck again under signoff's header. Each fault builds the cell its row
judges up to the candidate file and takes every transistor run from the cache,
so each of its benches took 1 s to 2 s (the faults' builds are the rest).
A run on commit b53df9e, with documents alone changed since 1e113d4, took
1623 s (27 min 3 s) and ended with SIGNOFF PASS: cold build 648 s, peer venv
23 s, spec rows 461 s, fault rows 288 s, and 203 s for the crates, the tests
and the rest. The same commands on the same machine gave 1933 s and 1623 s, so
the two runs differ by 16%.

Earlier runs of the same work were stopped before their end once they had shown
what to mend. The spec rows of 9ee5f12 and 9465ac5 passed, 35 of 35. The fault
copies of 9d9d6c8 ran the transistor decks again and rebuilt every cell (review
rows T12 to T14); other runs shared the machine then, and its cold build took
1471 s.

A second run on commit 62f6ea6 took 974 s (cold build 264 s, spec rows 44 s,
fault rows 505 s) and also ended with SIGNOFF PASS. The limit is 60 min. Each fault copy keeps ``build/cache``, so only what its
patch changes runs again. The driver-length fault changes the netlist of every
cell and re-runs every characterisation, which makes it the longest entry.

Playback decks
--------------

We timed the behavioural deck of the timing playback against the transistor
deck on the same load, for sg13g2_IOPadOut4mA at typ on its falling edge with
a 20 ns window. Each pair ran as whole processes, ``ngspice -b deck.sp`` from
the deck's folder with the kit's ``.spiceinit``, on one core, five counted runs
after one warm-up, the two decks in turn and the ratio taken pair by pair. The
decks were copied from the build's cache of commit 754d0d5 on 2026-12-20.

=================  ===============  ===============  ==================  ======
load               model deck (s)   transistor (s)   ratio, median       speed
                                                     (min to max)
=================  ===============  ===============  ==================  ======
1 pF               0.121            2.312            0.0545 (0.0419 to   18x
                                                     0.0646)
50 ohm to Vcc/2    0.082            1.637            0.0501 (0.0401 to   20x
                                                     0.0549)
10 pF              0.126            2.525            0.0483 (0.0274 to   21x
                                                     0.0536)
=================  ===============  ===============  ==================  ======

The times are median wall seconds and include ngspice's start and the loading
of the kit's osdi modules, which is most of the model deck's 0.1 s, so the
transient alone gains more. Other runs shared the machine, so the ratios are
the figures to quote. The model decks into 1 pF and 10 pF print "singular
matrix: check node pad" twice at their operating point and then run to the end
with the same output as in the cache.

``plivet fixtures`` for the five driver cells took 8 min 48 s on 8 cores with
the code of commit 46181c6 and only Out4mA's runs in the cache. The eleven V-t
runs of each edge and corner and 3600 behavioural runs on the tuning loads are
most of it. With the V-t runs in the cache, the first run with the tables at
0.05% of the swing (code of bb9d202, every pair played again) took 1 min 32 s,
and the run of 7f53a0a that recorded the choice found every run in the cache.
A run in a clone of commit 64574ca (each edge tuned on its own runs, and the
model's window doubled on its own) with the same cache made the same choice
with the same worst figures for every cell and edge; only the commit in the
comments of ``cells.toml`` changed, and the clone's file was not kept.

Macro-model
-----------

The macro-model's part of a cold build characterises 13 runs a cell and
corner, writes 18 modules, compiles them with openvaf and plays each back. The
first CI run of the macro-model, on commit f120f83 (``.ci/run`` on a clean
clone with an empty HOME, ``taskset -c 0,1``, 2026-12-20), took 1030 s for the
whole cold build against 648 s to 672 s for the table model alone (CI runs of
1e113d4 and b53df9e), with 925 fresh runs and 1969 s of ngspice and openvaf
CPU. That run stopped in ``cargo test`` on a scratch build that lacked the
project's listed macro-model miss (mended in dac90a4), so it gave no sign-off
time.

The run on commit dac90a4, the same way, took 3381 s (56 min 21 s) and ended
with SIGNOFF PASS:

==============================================  ==========
step                                            wall
==============================================  ==========
fetching and compiling the crates               168 s
cold build of the six cells, both forms         1019 s
peer venv                                       25 s
compiling and running the tests                 227 s
``signoff run``: the 72 spec rows               1366 s
``signoff run``: the ten ``[[fault]]`` rows     576 s
==============================================  ==========

Of the cold build, the macro-model's characterisation, its 18 modules and
their compiles took 303 s of wall time (167 fresh runs, 588 s of ngspice and
openvaf CPU), and its playback 39 s (246 fresh runs, 70 s of CPU). That is
over the 55 minutes the plan allows, and the spec rows were most of it: each
macro-model bench ran the table model's transistor decks again under keys of
its own (review row V8). The faults' two new copies each build their cell's
candidate, recompile its three modules and play one bench at three corners.

With the netlist copy that drops comment lines (29e0ab9), the same run took
2694 s (44 min 54 s) and ended with SIGNOFF PASS:

==============================================  ==========
step                                            wall
==============================================  ==========
fetching and compiling the crates               134 s
cold build of the six cells, both forms         1056 s
peer venv                                       25 s
compiling and running the tests                 239 s
``signoff run``: the 72 spec rows               739 s
``signoff run``: the ten ``[[fault]]`` rows     501 s
==============================================  ==========

That run was pinned to cores 2 and 3 (``taskset -c 2,3``) while another run
held cores 0 and 1. The macro-model's part of its cold build took 345 s for
characterisation, modules and openvaf (168 fresh runs, 681 s of CPU) and 32 s
for its playback (246 fresh runs). Each macro-model bench now takes its
transistor decks from the table model's bench of the same cell (0 fresh
transistor decks in ``out16ma_ext_transient`` at typ, against 16 in
``out16ma_transient``). The tests' 239 s hold 108 s of tests/macro_module.rs
(the module of the brief's full size compiles there) and 76 s of
tests/model.rs. The run stays within the plan's 55 minutes with 10 minutes to
spare.

The run on c40954f (two test refactors and documents since 29e0ab9), pinned
to cores 0 and 1 with nothing else on the machine, took 2453 s (40 min 53 s)
and ended with SIGNOFF PASS: crates 136 s, cold build 998 s (the macro-model's
part 346 s and its playback 37 s), peer venv 22 s, the tests 236 s, spec rows
565 s (72 of 72) and fault rows 496 s (10 of 10).

The run on 38eb089 (the ext file, its checker rules, ecdtools as the second
peer, the receiver rows at the A_to_D thresholds and the fault
``ext_corner_lines_swapped``), pinned to cores 0 and 1, took 2984 s (49 min
44 s) and ended with SIGNOFF PASS: cold build 1023 s (the macro-model's part
357 s and its playback 34 s), peer venv 28 s, spec rows 748 s (80 of 80) and
fault rows 764 s (11 of 11). The run on f2f6d74 (the macro flow parses the
candidate table file once; nothing else changed that a deck sees), pinned the
same way, took 2422 s (40 min 22 s) with SIGNOFF PASS: cold build 875 s, peer
venv 20 s, spec rows 639 s and fault rows 546 s. The two runs of nearly the
same code differ by 562 s, more than the 16% seen before, so the fault rows'
268 s over the run of c40954f in the first is not the new fault's alone. The
slower run left 5 minutes of the plan's 55.

On 8 cores with the characterisation in the cache, ``plivet macro`` for all
six cells (18 modules compiled afresh and played back) took 17 s to 19 s of
wall time and 83 s to 104 s of openvaf and ngspice CPU (builds of 712c132 and
the commits before it on this machine).

openvaf compile time, whole processes on this machine:

===========================================================  ============
module                                                       openvaf
===========================================================  ============
Out30mA at typ, first generator (binary if-trees), default   61 s
the same text at ``-O 0``                                    42 s
TriOut16mA at typ, first generator, 13,000 lines, default    43 s
the brief's full size (35 x 100 x 3 x 2), first generator    about 1200 s
the brief's full size, grouped lookups at ``-O 0``           27 s to 33 s
Out30mA at max of dac90a4 (10,627 lines), grouped, ``-O 0``  4.5 s
the same text at openvaf's default level                     22.8 s
===========================================================  ============

The full-size figures are the helper runs of ``realistic_module_compiles``
(tests/macro_module.rs); a module of the same shape with its if-trees thinned to
a half and a third of their segments took 13.8 s and 6.8 s against 42 s, so
openvaf's time grows about as the square of the segment count, which is why the
lookups branch only down to groups of 16 segments.

Macro-model deck against the transistor deck, TriOut16mA at typ falling into
1 pF with a 20 ns window, decks copied from the cache of f120f83, five counted
runs after one warm-up on one core (``taskset -c 7``), the two decks in turn:

=================  ==============  ===============  ===========================  ======
deck               median (s)      range (s)        ratio, median (min to max)   speed
=================  ==============  ===============  ===========================  ======
transistor         5.546           4.886 to 5.796
macro-model        0.306           0.292 to 0.335   0.0577 (0.0527 to 0.0627)    17x
=================  ==============  ===============  ===========================  ======

The studies gave 15x to 33x for the same form with modules compiled at
openvaf's default level; ours run unoptimised, and ngspice's start and the
kit's osdi loads are most of the macro deck's 0.3 s.

Surrogate
---------

The surrogate's anchors and unseen corners are points of the box with the
process blended (``doc/surrogate_method.rst``). Each point runs the cell's DC
states, C_comp and receiver benches and its two [Ramp] edges. We timed them
with an empty cache in clones of the commits named:

=====================================================  =========  ===========  ==============
run                                                    cores      wall         ngspice CPU
=====================================================  =========  ===========  ==============
``plivet fit --judge --cell sg13g2_IOPadOut4mA``,      2 (2, 3)   180.7 s      346 s
45 anchors and 10 unseen points, 9663bdb
``plivet fit --judge --cell sg13g2_IOPadIn``, 9663bdb  2 (2, 3)   39.0 s       69 s
``plivet fit --all``, six cells, a7ea259               6 (2-7)    663 s        3900 s
=====================================================  =========  ===========  ==============

The two sample cells take 3 min 40 s on 2 cores, where the plan estimated 5 to
6 minutes. The split between anchors and unseen points was not timed on 2
cores; ``doc/surrogate.rst`` gives it for the run on 6 cores, where the cells
shared the pool. The ngspice CPU is the process's user time. In CI, ``tests/surrogate_runs.rs`` runs the two cells' anchors
first, and the ``fit_out4ma`` and ``fit_in`` benches find them in the cache
and run the unseen points. signoff runs each bench at typ, min and max; the
second and third runs read every point from the cache.

``.ci/run`` on a clean clone of 9663bdb with an empty HOME, pinned to cores 0
and 1 with ``taskset -c 0,1``, took 3076 s (51 min 16 s) and ended with SIGNOFF
PASS. Other runs held cores 2 to 7 for parts of it (the timings above and a
sign-off of the faults).

==============================================  ==========
step                                            wall
==============================================  ==========
fetching and compiling the crates               145 s
cold build of the six cells, both forms         969 s
peer venv                                       21 s
compiling and running the tests                 about 400 s
``signoff run``: the 90 spec rows               755 s
``signoff run``: the twelve ``[[fault]]`` rows  754 s
==============================================  ==========

Against the run of f2f6d74 (40 min 22 s) the tests took 185 s more
(``tests/surrogate_runs.rs``, the anchors of Out4mA and the In pad), the spec
rows 116 s more and the fault rows 208 s more; the fault
``process_blend_wrong_end`` runs Out4mA's points on the fast side of the box
again. Two runs of nearly the same code differed by 562 s before (38eb089 and
f2f6d74), so this run leaves 3 min 44 s of the plan's 55 minutes at most.

A run on b980d5f (the review's mend of the surrogate's runs and the runner)
took 3468 s (57 min 48 s) and ended with SIGNOFF PASS: cold build 1010 s, peer
venv 30 s, ``tests/surrogate_runs.rs`` 200 s, spec rows 859 s and fault rows
927 s. Cores 2 to 7 were loaded for most of it: a ``plivet fit --all`` on 6
cores for 12 minutes, timing runs on 2 cores and release builds. The same code
ran 6 min 32 s slower than 9663bdb on a quieter machine, past the plan's 55
minutes, so a CI time taken with other work on the machine is an upper figure
and not the budget's.

The run on c3426dc (Vinl and Vinh over the 36 receiver crossings, the four
crossing rows and the fault ``thresholds_over_the_columns_alone``), on a clean
clone with an empty HOME pinned to cores 0 and 1 with nothing else running,
took 2771 s (46 min 11 s) and ended with SIGNOFF PASS: crates 130 s, cold build
885 s (72 receiver sweeps more, about 1.3 s each), peer venv 23 s, the tests
about 360 s, spec rows 628 s (94 of 94) and fault rows 747 s (13 of 13). The
four crossing rows run their two benches 72 times, each holding the pad at two
points.
