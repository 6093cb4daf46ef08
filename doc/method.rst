Method
======

``plivet build`` characterises each cell of ``cells.toml`` at the three corners
of ``corners.toml`` and writes ``build/ibis/sg13g2_io.ibs``. Six pads are built:

======================  ==========  ================  ========
cell                    Model_type  driver off by     receiver
======================  ==========  ================  ========
sg13g2_IOPadOut4mA      Output      driver-off view   no
sg13g2_IOPadOut16mA     Output      driver-off view   no
sg13g2_IOPadOut30mA     Output      driver-off view   no
sg13g2_IOPadTriOut16mA  3-state     c2p_en low        no
sg13g2_IOPadInOut30mA   I/O         c2p_en low        p2c
sg13g2_IOPadIn          Input       no driver         p2c
======================  ==========  ================  ========

Netlists
--------

The cell's subcircuit and every subcircuit it reaches are taken from the kit's
``sg13g2_io.spi`` and written to ``build/netlists/CELL.spi``. Each cell's ports
are read from the same file, in the kit's order, and the build refuses a row of
``cells.toml`` whose Model_type, driver_off or receiver does not fit them (an
enable needs ``c2p_en``, a receiver ``p2c``). The Out pads have no enable, so
their file also holds a driver-off view, ``CELL_off``: the instance that drives
both ``ngate`` and ``pgate`` (the gate level shifter) is removed, and two 0 V
sources hold ``ngate`` at iovss and ``pgate`` at iovdd.

The In and InOut pads hold the kit's SecondaryProtection, whose rppd resistor
has its substrate terminal on ``sub!``. Every deck declares ``.global sub!``
ahead of the netlist and ties it to ground with a 0 V source (see
``doc/substrate_tie.rst``).

Benches
-------

============  ===============================  ==========================================
bench         deck                             result
============  ===============================  ==========================================
dc_low        ``decks/dc.sp``, c2p at 0        I(pad), I(iovss), I(iovdd), pad -4.2 V to 7.2 V
dc_high       ``decks/dc.sp``, c2p at vdd      the same
dc_off        ``decks/dc.sp``, driver off      the same
rise_R_V      ``decks/vt.sp``                  V(pad) into R ohm to V, c2p rises in 20 ps
fall_R_V      ``decks/vt.sp``                  V(pad) into R ohm to V, c2p falls in 20 ps
ccomp         ``decks/ccomp.sp``               V(pad), I(pad), pad ramped 0 V to Vcc in 1 ns
receiver      ``decks/receiver.sp``            V(p2c), pad swept 0 V to Vcc and back in 1 mV steps
============  ===============================  ==========================================

Each driver cell runs the V-t bench into the two fixtures chosen for each edge
(``rising_fixtures`` and ``falling_fixtures`` in ``cells.toml``, see Timing
playback) and into the two [Ramp] loads, 50 ohm to ground under the rising
edge and 50 ohm to Vcc under the falling one.

The driver is off through the view (Out pads), with c2p and c2p_en at 0 V
(TriOut and InOut), or has no driver at all (In). The enabled states hold
c2p_en at vdd, and so do the V-t benches. The In pad runs dc_off, ccomp and
receiver only.

Each V-t bench also runs an operating point with c2p at its final level, which
gives the settled pad. The window starts at 20 ns and doubles at most three
times until the pad at its end is within 0.1% of the swing of that level. The
three corners of an edge then run again at the longest window any of them
needed, so the table's shared time column lies inside every simulation.

Tables
------

=============  ============================================  =================
table          current                                       voltage column
=============  ============================================  =================
GND Clamp      I(iovss), driver off                          pad, -3.6 V to 3.6 V
POWER Clamp    I(iovdd), driver off                          Vcc - pad, -3.6 V to 0 V
Pulldown       I(pad) driving low, less both clamps          pad, -3.6 V to 7.2 V
Pullup         I(pad) driving high, less both clamps         Vcc - pad, -3.6 V to 7.2 V
=============  ============================================  =================

The clamps take their own rail's current, so neither clamp counts the other's
current where it runs past its rail. The driver tables take the pin current of
their state, because an enabled state also returns a little current through the
other rail: on sg13g2_IOPadOut30mA at typ with the pad at 4.4 V driving low,
I(iovdd) was 1.5 uA larger than with the driver off, and a pulldown from
I(iovss) alone left that current in no table. A test holds the tables of each
state to the pad current within 1 uA at every swept point, and a test holds
I(iovss) plus I(iovdd) to it in every state, so no current leaves through vss,
vdd or ``sub!``.

The three columns of a table share one voltage column, 10 mV apart before
reduction, and each row of each column is a swept point of its own corner. Rows
are added one at a time where linear interpolation of the three columns together
misses the dense curve most, until every point is within 1% or 10 uA (I-V) or
0.05% of the swing (V-t). The V-t tables are reduced from a 5 ps grid that is
interpolated between ngspice's own time points, which lie at most 5 ps apart.
Each clamp table always keeps its row at table voltage 0, where the checker
reads the clamp's off current. Without it a 10 uA tolerance let the GND Clamp
of sg13g2_IOPadOut16mA at min interpolate to -9.23 uA at 0 V between rows at
-0.45 V and 3.6 V.

[Ramp] is the 20% to 80% slope of the rising edge into 50 ohm to ground and of
the falling edge into 50 ohm to Vcc. The IBIS Open Forum's IBIS Quality
Specification (version 3.0, section 5.5.4, "[Ramp] dt is consistent with
20%-80% crossing time") compares the rising ramp with a waveform whose
V_fixture is 0 V and the falling ramp with one whose V_fixture is the pullup
reference, both with R_fixture equal to R_load, so a falling ramp into a load to
ground would measure the pullup turning off rather than the pulldown turning on.
These two V-t runs are made for every driver cell even where neither chosen
fixture is one of them, and a run that is also a chosen fixture is taken from
the cache.

C_comp
------

The kit's schematic netlist, ``sg13g2_io.spi``, holds the devices and no wiring
or pad-metal capacitance, so C_comp and the waveforms leave out the layout's
parasitics.

C_comp is the charge into the pad from the start of the record to the end of
the 1 ns ramp, less the DC current of the off sweep at each point, divided by
the swing. The record ends with the ramp. Each pad diode's junction charge sits
behind several kilohms of series resistance in the kit's cards, so charge keeps
arriving after the ramp, and an edge of the same speed never sees it. The ramp
lasts ``DRIVER_OFF_EDGE`` (``src/benches.rs``, 1 ns), which
``c_comp_window_is_the_driver_off_edge`` holds. The driver-off playback drives
its source's edge from the same constant.

The second simulation is the admittance of the pad with the driver off at Vcc/2
and 100 MHz (``c_comp_agrees_with_the_admittance``, run of 2026-12-19, within
10%):

======================  =========================  =========================
cell                    C_comp typ, min, max (fF)  admittance typ, min, max
======================  =========================  =========================
sg13g2_IOPadOut4mA      98.4, 102.7, 94.2          105.4, 109.8, 100.5
sg13g2_IOPadOut16mA     148.2, 155.5, 141.7        154.1, 161.3, 147.0
sg13g2_IOPadOut30mA     206.3, 217.1, 197.0        210.9, 221.4, 201.2
sg13g2_IOPadTriOut16mA  147.7, 154.8, 141.3        154.0, 161.2, 146.9
sg13g2_IOPadInOut30mA   222.0, 231.6, 213.8        226.8, 236.8, 217.4
sg13g2_IOPadIn          99.2, 101.9, 96.5          105.3, 108.6, 101.4
======================  =========================  =========================

The admittance reads 2% to 7% higher. At 100 MHz the diode charge behind the
series resistance follows in full, while the ramp's window leaves out the part
that arrives after the ramp. The check catches a factor of 2 but can't choose
the window; the driver-off playback will.

Receiver thresholds
-------------------

The kit's receiver (sg13g2_LevelDown) is an inverter on the core supply with no
hysteresis, so its switching point follows vdd. A [Model] holds one Vinl and one
Vinh for every operating point, so both are taken over the three corners and
over the crossings in the ``[receiver]`` table of ``corners.toml``: each corner's
process, res and cap with vdd at 1.08 V and 1.32 V, iovdd at 3.0 V and 3.6 V and
the temperature at -40 C, 25 C and 125 C (36 crossings). The receiver bench
sweeps the pad up from 0 V to Vcc and back down in 1 mV steps with the driver
off, and each switching point is interpolated between the two steps either side
of it. Vinl is the lowest pad voltage over these 39 points at which p2c has
fallen to 10% of vdd on the falling sweep, less 10 mV. Vinh is the highest at
which p2c has risen to 90% of vdd on the rising sweep, plus 10 mV. The
mid-point would leave p2c at half of vdd at the point that sets it, neither low
nor high. Both files, and the A_to_D lines of the ext file, carry the same two
values.

Run of ``plivet build`` at b2f3de2, the same for sg13g2_IOPadIn and
sg13g2_IOPadInOut30mA and, to the digits shown, at iovdd 3.0 V and 3.6 V. Each
cell gives the pad voltage at p2c's 10% point on the falling sweep and at its
90% point on the rising sweep:

=======  ======  ===================  ===================
process  temp    vdd 1.08 V           vdd 1.32 V
=======  ======  ===================  ===================
tt       -40 C   0.5243 / 0.5259 V    0.6311 / 0.6329 V
tt       25 C    0.5351 / 0.5365 V    0.6373 / 0.6393 V
tt       125 C   0.5480 / 0.5498 V    0.6497 / 0.6523 V
ss       -40 C   0.5311 / 0.5319 V    0.6440 / 0.6450 V
ss       25 C    0.5432 / 0.5448 V    0.6520 / 0.6536 V
ss       125 C   0.5600 / 0.5613 V    0.6640 / 0.6659 V
ff       -40 C   0.5168 / 0.5180 V    0.6128 / 0.6148 V
ff       25 C    0.5240 / 0.5255 V    0.6206 / 0.6229 V
ff       125 C   0.5345 / 0.5369 V    0.6350 / 0.6384 V
=======  ======  ===================  ===================

The ss rows are at res and cap wcs and the ff rows at bcs, as the min and max
corners are. The min and max corners are crossings themselves, and typ (tt,
vdd 1.2 V, iovdd 3.3 V, 25 C) gives 0.5880 / 0.5897 V.

So Vinl = 0.5068 V (set by ff at -40 C and vdd 1.08 V) and Vinh = 0.6759 V (set
by ss at 125 C and vdd 1.32 V).

Playback
--------

The build writes every model to ``build/ibis/candidate/sg13g2_io.ibs`` and
plays each back at every corner: B-sources driven by the written tables (each
``pwl()`` argument held to its table's range) against the transistor pad from
the kit's netlist, with the pad swept from -Vcc to 2 Vcc in each state the cell
has (low, high and off for the drivers, off for the In pad). The In and InOut
benches also hold the transistor pad at the file's Vinl and at its Vinh with the
driver off and read p2c. A cell is left out of ``build/ibis/sg13g2_io.ibs`` where
any of these figures misses at any corner (a cell with a table that needs more
rows than the limit is not written at all, not even to the candidate file, so
signoff's bench for it fails rather than measuring it):

=================  ===========================================  ===============
figure             definition                                   bound
=================  ===========================================  ===============
iv_err_pct         100 abs(dI) / max(abs(I_ref), 1 mA), worst   at most 5
sink_ma            model current driving low, pad at Vcc        typ: within 5% of the kit's NOM
source_ma          model current driving high, pad at 0 V       typ: within 5% of the kit's NOM
p2c_at_vinl_pct    p2c of the transistor pad at Vinl, % of vdd  at most 10
p2c_at_vinh_pct    p2c of the transistor pad at Vinh, % of vdd  at least 90
=================  ===========================================  ===============

The build names each cell it leaves out with its figures. It exits non-zero
unless ``signoff/pending`` lists that cell as ``miss:CELL``, and so for a cell
with a table miss. signoff runs the same
playback on the candidate file with its own header and netlist, so the error of
a cell left out is still measured.

signoff runs two benches of each cell, ``CELL`` with the I-V sweeps, the drive
strength and the receiver, and ``CELL_transient`` with the timing and
driver-off decks (``plivet playback --part iv`` and ``--part transient``). A
planted fault runs the bench of its row alone, so a broken model whose transient
crawls can't hold up an I-V row.

The transistor deck includes signoff's header and netlist, and the driver-off
view derived from that netlist, from copies in ``build/reference`` named by a
digest of their content. signoff writes its files in a folder of each run, and
the copies keep the deck, and so its cache key, the same in every run and in
every fault copy of the project.

The benches ``in_receiver`` and ``inout30ma_receiver`` (``plivet receiver``)
hold the transistor pad at every Vinl, Vinh and D_receive vlow and vhigh of both
candidate files and print the worst p2c over them. Their rows run at the 36
crossings, which signoff sets through each row's ``at`` key, and a test holds
those keys equal to the ``[receiver]`` table. The build's own playback runs at
the three corners alone.

The figures of each cell and corner are in ``doc/results.rst``.

Timing playback
---------------

Each edge of a driver model is played from the two waveforms the file holds for
it. At every time point of either table the two pad equations

    Ku Ipu(Vcc - V_k) + Kd Ipd(V_k) = (V_fixture,k - V_k) / R_fixture,k - C_comp dV_k/dt - Igc(V_k) - Ipc(Vcc - V_k)

form a 2 x 2 system, which nalgebra's LU solve gives Ku and Kd. dV/dt is the
central difference over the common time points. The C_comp current is taken out
here, and the deck then holds one C_comp capacitor, so C_comp is loaded once. A
pair whose rows never part by more than a sine of 1e-9 is refused as singular
(two alike fixtures), and where the determinant falls below 1e-6 of its largest
value in the edge the coefficients hold their last values. Ku and Kd enter the
deck as ``pwl`` voltage sources on the same time points, and each driver
B-source is its coefficient times its table.

Both decks of an edge (``decks/playback_edge.sp``) take c2p through the same 20 ps
edge and drive the same load. An operating point with c2p at its final level
gives the transistor pad's settled level, and the swing runs from the pad's
first point to it. Each level (10%, 20% ... 90% of that swing) is timed from
c2p's 50% point (10 ps) to its first crossing after it in either direction, so a
model that switches the wrong way gives a finite figure. The transistor deck's
window starts at 20 ns and doubles at most three times until the pad crosses
every level, and the model's deck starts from that window and doubles on its
own. A level the model never reaches within 160 ns is taken at the window's
end, so its figure is a lower bound and far past the bound, and the bench says
so on a comment line. The driver-off decks do the same at their 10 ns window.

===================  ==================================================  ===========
figure               definition                                          bound
===================  ==================================================  ===========
t50_err_pct          100 abs(dt) / max(t_ref, 40 ps) at 50%              at most 5
wave_err_pct         the same, worst over 10% ... 90%                    at most 5
edge_err_pct         100 abs(d t1090) / max(t1090_ref, 40 ps)            at most 5
voltage_err_pct      largest abs(dV) after the input, % of the swing     printed only
hiz_t50_err_pct      t50 error of the driver-off decks                   at most 5
===================  ==================================================  ===========

The judged loads are 50 ohm to Vcc/2, 1 pF and 10 pF to ground, and each row
takes the worst over both edges and these three loads. The bench also prints
t50, wave and edge errors into 50 ohm to ground and 3 pF as
``information_*`` figures, which nothing judges or tunes on. The build's own
playback, which decides what reaches the delivered file, runs the judged loads
alone.

The driver-off decks (``decks/playback_hiz.sp``) hold the model's clamps and
C_comp, and the transistor pad in its off state, behind 2 kohm from a source
that ramps 0 V to Vcc (and back) in 1 ns from 100 ps. The pad's midpoint
crossing is timed from the source's. Out pads are off through their view,
TriOut and InOut with c2p_en low, and the In pad has no driver.

Fixtures
~~~~~~~~

A model reproduces the loads its waveforms were made into, so the two fixtures
of each edge are chosen per cell and edge by ``plivet fixtures`` and recorded
in ``cells.toml`` with the commit of the run in a comment. The candidates are
R_fixture of 50, 100, 300 and 1000 ohm to ground, Vcc/2 or Vcc, less 50 ohm to
Vcc/2 (a judged load), without C_fixture, and a pair's two fixtures end at
different voltages: 40 pairs. The command runs the V-t bench into all eleven
fixtures at the three corners, writes one file for each pair, plays every pair
back into the tuning loads (75 ohm to Vcc/2, 2 pF and 5 pF), and keeps the pair
whose largest t50, wave or edge error over the three loads and three corners is
least. Each edge is scored on its own runs, and it never plays a judged load.
A run over every driver cell writes its report to ``doc/fixtures.txt``, and
the choice in ``cells.toml`` names the commit it was made at (7f53a0a). The
run times are in ``doc/measurements.rst``. CI does not run it.

Kit delays
~~~~~~~~~~

``plivet liberty`` plays every driver model of the candidate file at typ, min
and max into 1 pF and 10 pF and compares the delay from c2p's 50% point to the
pad's (on the model's own swing) with cell_rise and cell_fall of the kit's IO
Liberty of that corner (``sg13g2_io_typ_1p2V_3p3V_25C``,
``sg13g2_io_slow_1p08V_3p0V_125C``, ``sg13g2_io_fast_1p32V_3p6V_m40C``), read
by ``src/liberty.rs`` at the table's smallest input transition (20 ps,
10%/90% thresholds, against our 20 ps 0% to 100% c2p edge). The kit's load
index of Out30mA starts at 2 pF, so its 1 pF value is extrapolated from the
first interval. The row bounds the median error, 100 abs(t_model - t_kit) /
t_kit, at 25% (plain netlists), and the worst is printed. No Liberty number
enters a model.

Writing the file
----------------

The writer gives every number ten significant digits, so the parser reads each
value back within 1e-9. A min or max value may be NA in C_comp, the ranges,
[Package] and every table column. The typ value is always a number, and the
writer refuses a typ cell of NA. Each line of free text ([Source], [Notes],
[Disclaimer]) stays one line of the file: it is indented to the keyword column
where it fits in 100 characters and starts in column 1 up to the 120 characters
of an IBIS line. The writer refuses a longer line instead of moving its break,
and refuses text that a reader would not give back: a line that begins with
``[``, blanks around a line, a leading or trailing line break, and characters
outside ASCII.
Where the text holds a ``|``, the writer changes the comment character with
[Comment Char] ahead of the keyword and back to ``|`` after the text, so the
character stays text.

Rule checker
------------

``plivet check FILE`` reads the file with the project's parser and names the
model, table, column and rule of each finding. The build checks the candidate
file and leaves out each model that breaks a rule, like a playback miss, and it
checks the delivered file, where any finding fails the build.

==========  ==================================================================
rule        a finding where
==========  ==================================================================
syntax      a line can't be parsed
number      a number cell or [Ramp] value is garbled, or NA where a number is
            needed
required    a keyword or subparameter is missing: one the file needs (a [Pin]
            naming a model with no [Model]), [Pulldown], [Pullup] and [Ramp]
            as the Model_type needs them, Vinl and Vinh of a receiver
free_text   a line of [Source], [Notes] or [Disclaimer] begins with ``[``
            after its indent (which stops pyibis-ami), or holds a bracketed
            word anywhere
order       a table's voltage or time does not rise row by row
unit        C_comp of 1 uF or more, an I-V current of 10 A or more, or a V-t
            time of 1 ms or more
iv_rows     an I-V table holds more than 100 rows
vt_rows     a V-t table holds more than 1000 rows
span        a column does not reach its range at that column's Vcc, within
            1 uV, in pad voltage: Pulldown and Pullup -Vcc to 2 Vcc, GND
            Clamp -Vcc to Vcc, POWER Clamp Vcc to 2 Vcc
clamp_zero  the GND Clamp at a pad of 0 V, or the POWER Clamp at its table
            voltage 0 (pad at Vcc), is 1 uA or more in magnitude
monotonic   the pin current of a state falls anywhere as the pad voltage rises
load_line   a V-t table's first or last row is more than 2% of the swing from
            the DC level of its state into its fixture
==========  ==================================================================

The unit bounds sit decades from any value of an IO pad and decades below what a
number written without its scale suffix reads as (a C_comp in pF read as
farads, a current in mA read as amperes, a time in ns read as seconds). A min
or max cell of NA in a table reads as the typ value of its row, as IBIS reads
it, so every rule judges every column. A model that breaks the order rule is
not judged on the rules that read its tables as curves.

The pin current of a state is the sum of its tables at each pad voltage: the
pulldown with both clamps (low), the pullup with both clamps (high) and the
clamps alone (off). A state whose driver the Model_type does not have (the high
state of Open_drain) is the clamps alone. Each table is read by linear interpolation between its rows
and holds its end values beyond them, as the playback decks read it. The sum is
taken at every row of every table of the state and at -Vcc and 2 Vcc. A single
table may bend back where a clamp takes over, as the ibis-users digest (Vol. 01
No. 002, item 3.14) allows: the Out4mA pulldown at typ runs from -4.31 mA at
-3.6 V to -4.72 mA at -2.16 V while the pin current of the low state rises.

The DC levels of a V-t table come from the same sums: a rising table starts in
the low state and ends in the high state, a falling table the other way round,
and each level is the pad voltage where the pin current equals
(V_fixture - V) / R_fixture. ibischk warns at 2% of the swing and errors at 10%.
Our I-V and V-t tables come from one netlist, so 2% is the bound. A rising
table written under [Falling Waveform] is a full swing off.

The limit cases are in ``tests/cases/checker/``, written by its ``generate.py``
with the manifest ``cases.toml``. Each case just past a limit must break its
own rule and no other, at the table and column it names, and each case just
inside must pass (``every_case_trips_its_own_rule_and_every_inside_case_passes``).
A case the checker is known to get wrong stays in, marked ``known_miss``, and
is reported without failing the test.

==========  ===========================================  ==================================
rule        past the limit (fails)                       inside (passes)
==========  ===========================================  ==================================
iv_rows     pulldown of 101 rows                         100 rows
vt_rows     rising waveform of 1001 rows                 1000 rows
span        pulldown 0.2 V and 2 uV short of 2 Vcc,      pulldown 0.5 uV short; the base
            POWER Clamp 0.2 V short of 2 Vcc
clamp_zero  GND Clamp at -1.01 uA and -5 uA, POWER       -0.99 uA and 0.99 uA, on the row
            Clamp at 1.01 uA, on the 0 V row and         and between rows
            between rows
monotonic   a pulldown fall of 1 mA and of 1 nA; the     a pulldown that bends back below
            1 mA fall with the GND Clamp's max column    -2 V while the sum still rises
            all NA (read as typ)
load_line   a rising end 2.1% off; a rising edge under   1.9% off; an Open_drain model
            [Falling Waveform]; a max column all NA      whose high state is the clamps
order       two pulldown rows swapped                    the base
unit        C_comp 1.01 uF, a current of 10.1 A, a time  0.99 uF, 9.9 A, 0.99 ms
            of 1.01 ms
required    [Pin] names a model with no [Model];         an Input model with Vinl and Vinh
            Output without [Pullup] or [Ramp]; Input
            without Vinl
free_text   an indented [Notes] line that begins with    the base
            [Ramp] or [3]; [Ramp] in mid-line
number      ``1.2.3e-3`` in an I(min) cell,
            ``-3.4.0e0`` in a voltage cell, a garbled
            dV/dt
==========  ===========================================  ==================================

One case is a known miss: ``hidden_step.ibs`` holds two pulldown rows 1e-13 V
apart with a fall between them, and the monotonic rule merges pad voltages
closer than 1e-12 V before it compares neighbours, so it passes. The merge
keeps rail-relative rows that map to one pad voltage within a rounding from
counting as a step. The writer's ten digits can't write such rows.

Peer parse
----------

``tests/peer/parse.py`` reads each written file, the delivered and candidate
table files and ext files, with two peers and compares every value each returns
with ``plivet dump`` of the same file, at 1e-9 relative.

pyibis-ami 10.1.0 gives [IBIS Ver], [File Name], [File Rev], [Manufacturer],
[Package], the [Pin] rows, and for each model Model_type, Polarity, Vinl, Vinh,
C_comp, both ranges, every row of every I-V table, and [Ramp] as dV/dt with
R_load. It gives typ alone for ``typ NA NA`` and typ in place of a single NA,
so our NA agrees with it only where its value is our typ. It skips
[Rising Waveform] and [Falling Waveform]. The script prints ``values_compared``,
``values_missing``, ``mismatches`` and ``peer_warnings`` (what pyibis-ami logs at
warning level while it reads the file) for pyibis-ami, and the ``peer`` bench
of ``signoff/plivet.toml`` bounds the last three at 0. Names are matched but
not counted as values.

ecdtools 0.7.0 (``tests/peer/ecdtools_peer.py``) reads the same keywords and
the V-t tables: each R_fixture, V_fixture, V_fixture_min, V_fixture_max and
every (time, typ, min, max) row, in order. It keeps [Ramp] as (dV, dt) pairs,
which are compared one by one, and keeps the pins on POWER, GND and NC. It
reads [Temperature Range] with its ``minimum`` from the third value of the line
(the max column) and its ``maximum`` from the second (the min column), so the
bench compares by position in the line: our min column against its
``maximum``, our max column against its ``minimum``. Its figures are
``ecdtools_values_compared``, ``ecdtools_vt_values_compared`` (the V-t part),
``ecdtools_values_missing`` and ``ecdtools_mismatches``.

On every run the bench also makes two copies of each file that holds V-t
tables, one with a V-t voltage changed by 1e-6 relative and one with the first
two [Rising Waveform] blocks of a model exchanged, and ecdtools' reading of each
copy must differ from our parse of the unchanged file in a V-t table
(``ecdtools_planted``, ``ecdtools_planted_missed``). The bench fails when no file
given holds a V-t table, so the ext files are read together with the table files.

Neither peer reads [External Model]: pyibis-ami returns ``(Skipped.)`` for it
and ecdtools does not know the keyword. The block is not compared and not
counted as missing (``external_model_blocks_not_compared``), the checker's rules
hold it, and ``signoff/pending`` lists it. The free text is not compared.
