Surrogate: fitting the tables across the box
============================================

The surrogate gives a PDK maintainer a table model at a corner that nobody
simulated. Every table of the table model except the V-t tables is fitted
across core supply, IO supply, temperature and process from 45 anchor runs a
cell, and ``plivet fit --corner VDD,IOVDD,T,P`` writes a checked IBIS file at
the requested point. The fit is judged against direct runs at fixed corners
that no anchor sits on, with the same bounds as the playback. The figures of
the last full run are in ``doc/surrogate.rst``, which ``plivet fit --all``
writes.

The box
-------

=================  ===================  ====================================================
axis               range                realised as
=================  ===================  ====================================================
core supply        1.08 V to 1.65 V     vdd of every deck
IO supply          3.0 V to 3.6 V       iovdd, the model's Vcc
temperature        -40 C to 125 C       ``.temp``
process p          -1 (ss) to +1 (ff)   each ``.param`` of the kit's MOS corner sections
                                        blended between mos_tt and mos_ss or mos_ff
=================  ===================  ====================================================

The kit's sections ``mos_tt``, ``mos_ss`` and ``mos_ff`` of ``cornerMOSlv.lib``
and ``cornerMOShv.lib`` hold only ``.param`` lines and the same ``.include``
lines. A blended deck writes each parameter as (1 - w) tt + w corner, with w =
|p| towards ss for p < 0 and towards ff for p > 0, and then includes the
section's model files. The reader refuses a section that holds anything else,
parameters that differ between the sections, and p outside -1 to +1. RES and
CAP stay at typ. The kit's DIO corners change only the Schottky diode, so a
blended deck takes ``dio_tt`` and the pads' ESD diodes do not follow the
process. ``tests/process_blend.rs`` holds the ends to the last printed digit.
On Out16mA driving low with the pad at 3.3 V (1.2 V, 3.3 V, 25 C) ngspice
printed the same i(vpad) for each pair:

==========  ==========================  ==========================
p           blended deck                kit's section
==========  ==========================  ==========================
-1          -1.414994663180174e-02 A    mos_ss, the same
0           -1.600870459933018e-02 A    mos_tt, the same
+1          -1.799743369237193e-02 A    mos_ff, the same
-0.5        -1.504422695974999e-02 A    between ss and tt
==========  ==========================  ==========================

Anchors
-------

The box is split at vdd 1.365 V into the kit's two core families. Each half
gets a face-centred central composite design on its own coded axes: the 16
corners of the two-level factorial, the 8 axial points on the faces, and the
centre. Each half adds two runs at the centre of the other axes at 0 C and
85 C, so temperature has five levels (-40, 0, 42.5, 85 and 125 C). That is 27
runs a half. The halves share the 9 runs of the split face (8 factorial corners
and one axial point), so a cell takes 45 anchor runs against the 90 of the
direct grid of 3 processes, 5 temperatures and the kit's 6 supply pairs.

A run at a point is one ngspice run of each of the table model's benches of the
cell: the DC sweep of each driver state, the C_comp ramp, the receiver sweeps,
and the [Ramp] edges into 50 ohm to ground (rising) and to Vcc (falling), each
in its own settling window. They go through the project's pool and cache, so a
point that any command has run is read from the cache.

Surfaces
--------

Each response is fitted in each half by least squares (an SVD of the design
matrix, nalgebra) to 16 terms of the coded axes: the constant, the four linear
terms, the four squares, the six two-factor products and the cube of
temperature. A design with fewer runs than terms, or one whose matrix can't
separate two terms (relative singular value below 1e-10), is refused and the
terms are named. A missing or garbled anchor fails the fit, never drops the
anchor. A point is predicted from the half it lies in, and a point on the split
face from the lower half.

The leverage of the runs is the same in both halves:

=====================================  ========
runs                                   leverage
=====================================  ========
factorial corners                      0.659
axial points on vdd, iovdd and p       0.520
axial points on temperature            0.458
centre                                 0.143
0 C and 85 C runs                      0.636
=====================================  ========

Only the 0 C and 85 C runs tell temp from temp cubed. A half that loses one of
them can't leave the other out (leverage 1), so the fit fails there rather than
report a leave-one-out figure it can't make.

The leave-one-out residual of each anchor is the residual over 1 - h (h the
leverage), which equals the prediction of the fit without that anchor. Each
anchor's responses as left out are rebuilt into tables and judged like an
unseen corner. A class whose worst leave-one-out figure exceeds its bound is
reported as not fitted, and ``plivet fit --corner`` then leaves the cell out of
its file and names the class.

Table classes
-------------

=====================  ===========================================================
class                  responses
=====================  ===========================================================
Pulldown, Pullup       the current at each table voltage of the shared column
                       (-3.6 V to 7.2 V in 10 mV steps, from the box's largest Vcc)
GND Clamp,             inverse form: the table voltage at 120 currents spaced
POWER Clamp            logarithmically from 10 uA to the end current; the end
                       current (at -3.6 V) as a surface of its own; the currents
                       where the clamp is off
C_comp                 the value
Vinl, Vinh             p2c's 10% point on the falling sweep and 90% point on the
                       rising sweep; Vinl and Vinh are 10 mV outward of them
[Ramp]                 each edge's 20% to 80% swing, and the logarithm of its
                       dV/dt
=====================  ===========================================================

Notes on the forms:

- A clamp's current at a fixed voltage changes by decades with temperature,
  while the voltage at a fixed current moves almost linearly. Between table
  voltage 0 and the voltage of 10 uA the clamp current falls from 10 uA with
  the log slope of the first interval, on top of the fitted current at 0 V. A
  surface of the current at a fixed voltage there followed the hot anchors,
  whose currents are decades larger, and missed a synthetic diode by 9.0 at
  -20 C (``the_inverse_clamp_form_holds_an_unseen_temperature`` before the
  change; 0.27 after it).
- The form's own error, with no fit, is 0.19 on the synthetic diode
  (``the_inverse_form_rebuilds_its_own_table``). With 48 levels it was 0.66,
  from the log interpolation on the part where the series resistance rules.
- Each clamp's fitted currents are made to rise with the pad voltage by pool
  adjacent violators, as every anchor's clamp tables do exactly. The change is
  picoamperes of leakage (the Out4mA model at an unseen corner fell by 1.9e-11 A
  and broke the checker's monotonic rule), and a change past 10 uA fails.
- [Ramp] dV/dt is fitted in log. Fitted as it is, Out4mA's leave-one-out figure
  was 21.5 (rising) and 18.1 (falling) at the slowest corner, vdd 1.08 V, 3.0 V,
  125 C and ss; in log it is 1.34 and 2.10, and the unseen figures fell from 2.67
  and 4.02 to 0.63 and 2.13 (``plivet fit --judge`` on this machine, before and
  after the change).

Files at a point
----------------

``plivet fit --corner VDD,IOVDD,T,P [--cell CELL]`` writes
``build/fit/POINT/sg13g2_io_fit.ibs`` and checks it with the project's rules.
Every quantity is in the typ column and min and max are NA, [Ramp] included.
A driver model has no V-t tables until they are fitted, and the [Notes] say so.
A coordinate outside the anchored box, a temperature outside -40 C to 125 C
included, is flagged as extrapolated in the [Notes] and in the command's
output. A cell with a class not fitted is left out of the file, and the command
fails unless ``signoff/pending`` lists the cell as ``miss:fit:CELL``.

Judging
-------

Eight unseen corners are judged. None sits at an anchored level on any axis,
and each lies inside the box. Two more lie outside it and are flagged,
reported and not judged.

=========  =======  =====  =====  ======================
vdd (V)    iovdd    T (C)  p      judged
=========  =======  =====  =====  ======================
1.12       3.15     -20    -0.5   yes
1.30       3.45     20     0.5    yes
1.15       3.55     100    -0.8   yes
1.25       3.05     60     0.7    yes
1.42       3.10     62     -0.7   yes
1.58       3.50     100    0.3    yes
1.62       3.05     -30    0.8    yes
1.45       3.40     -10    -0.4   yes
1.25       3.45     150    0.3    no, temperature outside
1.70       3.15     60     -0.3   no, vdd outside
=========  =======  =====  =====  ======================

Each class's figure is the worst over the judged corners, bounded at 5:

- I-V tables: 100 |dI| / max(|I_ref|, 1 mA) at each point of the shared column;
  ``iv_err_pct`` is the worst over the cell's tables.
- C_comp, Vinl, Vinh and [Ramp] dV/dt: 100 |d| / reference.

CI runs ``plivet fit --judge`` on Out4mA and the In pad (the ``fit_out4ma`` and
``fit_in`` benches of ``signoff/plivet.toml``), and the other four cells run in
``plivet fit --all``, outside CI. The fault ``process_blend_wrong_end`` moves the
parameters towards ss where p > 0 asks for ff, and must fail ``fit_out4ma_iv``.

Tests
-----

- ``src/surrogate/surface.rs``: a cubic surface with two-factor terms is
  recovered to 1e-9 on each half, fewer runs than terms and inseparable terms
  are refused, the leave-one-out residuals equal brute-force refits, and the
  worst figure is picked in either order.
- ``src/surrogate/design.rs``: 45 anchors with 9 shared, the levels of each axis,
  no unseen corner at an anchored level, and the flags just past and just inside
  each edge of the box.
- ``src/surrogate/classes.rs``: on an exactly exponential clamp the inverse
  form gives each level's voltage between the column's rows and each row's
  current between the levels, the last interval included, to rounding; a
  fitted clamp's fall is pooled, and one past 10 uA fails.
- ``tests/surrogate.rs``: the inverse clamp form on a synthetic diode (saturation
  current 1e-15 A at 300 K, ideality 1.05, 5 ohm) holds -20, 20, 62 and 100 C
  within 1 (worst 0.27); a missing, garbled, short or extra anchor fails the fit.
- ``tests/surrogate_runs.rs``: the In pad's fitted C_comp at the first unseen
  corner against the admittance at that corner (ratio 0.938, bound 0.9 to 1.1);
  the In pad's files inside and outside the box pass the checker and carry NA
  min and max and the flag; Out4mA's model at an unseen corner passes the checker.
- ``tests/process_blend.rs``: the ends of the blend, above.
