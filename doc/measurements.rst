Build time
==========

We timed ``target/release/plivet build`` for sg13g2_IOPadOut4mA at typ, min
and max on this machine (AMD EPYC, 8 cores, pinned to cores 0 and 1 with
``farm-bench --pin 0,1``), as CI's 2 cores would run it.

========================  =============  ===============
run                       median wall    ratio to cold
========================  =============  ===============
cold, empty build/cache   15.30 s        1
cached rebuild            0.168 s        0.011
========================  =============  ===============

A cold build makes 24 fresh ngspice runs (3 DC sweeps, 1 C_comp ramp and 4
V-t edges a corner, and the V-t edges again at their common window, which the
cache serves). Their CPU time was 28.8 s (median of 3), so the ngspice CPU time
is 1.88 times the cold wall time, and the two cores are kept busy. On all 8
cores the cold build took 4.3 s of wall time for 28.1 s of ngspice CPU time
(one run, ``plivet build`` summary line).

Commands::

    farm-bench -n 3 --warmup 0 --pin 0,1 --timeout 200 -- sh -c 'rm -rf build/cache && exec target/release/plivet build >>/tmp/cold.txt 2>/dev/null'
    farm-bench -n 5 --pin 0,1 -- target/release/plivet build

These are measurements, not timed tests.

Whole CI run
------------

``.ci/run`` on a clean clone with an empty HOME, pinned to cores 0 and 1 with
``taskset -c 0,1``, took 3 min 59 s of wall time on 2026-12-19: fetching and
compiling the crates, a cold build of 20 s, the tests, and ``signoff run``
whole, of which the five ``[[fault]]`` entries took 118 s. The limit is 60 min.
