# plivet

Plivet writes IBIS models for the IHP sg13g2 IO pads from its own ngspice runs of the kit's netlists, and plays each written model back against the transistor pad. The kit's netlist holds no wiring or pad-metal capacitance, so C_comp and the waveforms leave out the layout's parasitics. The model file is `build/ibis/sg13g2_io.ibs`, with typ, min and max columns, for sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA, sg13g2_IOPadOut30mA, sg13g2_IOPadTriOut16mA, sg13g2_IOPadInOut30mA and sg13g2_IOPadIn. A model that misses a playback figure at any corner is left out of that file and named by the build; every model is also in `build/ibis/candidate/sg13g2_io.ibs`, which the sign-off plays back. Today the delivered file holds sg13g2_IOPadOut4mA and sg13g2_IOPadIn: the other four driver models miss the timing bounds on their gate-limited falling edges, and `signoff/pending` lists each with its figures (`doc/timing_misses.rst`).

Every cell also gets a macro-model whose gate nodes are simulated: a Verilog-A module per cell and corner in `build/macro/CELL_CORNER.va`, compiled by openvaf for ngspice and judged by the same playback (`doc/macro_model.rst`). The macro-models of the four driver cells that the table file leaves out, and of the In pad, pass every row at every corner; the Out4mA macro-model misses its edge figure at min and is listed. `build/ibis/sg13g2_io_ext.ibs` references the modules through [External Model], one [Model] per cell with the Verilog-A files beside it, and holds the cells whose macro-model passes every row at every corner: today Out16mA, Out30mA, TriOut16mA, InOut30mA and In (`doc/ext_file.rst`). `build/ibis/candidate/sg13g2_io_ext.ibs` holds every cell, and the sign-off plays it back as written.

| simulator | file |
| --- | --- |
| reads [External Model] with Verilog-A(MS), such as ngspice with openvaf | `build/ibis/sg13g2_io_ext.ibs` and the `.va` files beside it |
| reads IBIS without [External Model] | `build/ibis/sg13g2_io.ibs` |

## Commands

On a fresh machine with the kit under `$PDK_ROOT` (`ihp-sg13g2`) and ngspice 45 on the path:

| what | command |
| --- | --- |
| build the models | `cargo run --release -- build` |
| pass the tests | `tests/peer/setup.sh && cargo test --release` |

`plivet build` makes and plays back the macro-models after the table model, and writes both ext files. `plivet macro [--cell CELL] [--modules]` does that part alone from the candidate file's clamps, and `--modules` stops once the modules are compiled and the candidate ext file is written and checked; the macro-model's faults build so.

`plivet build --cell CELL` (repeatable) builds the named cells alone, and `--candidate` stops once the candidate file is written and checked; the planted faults' copies build so for the cell whose row they must fail.

`tests/peer/setup.sh` makes the Python venv `build/peer-venv` with pyibis-ami 10.1.0 and ecdtools 0.7.0 (from PyPI) for the peer parse, and does nothing when both are already there.

`plivet fit` is the surrogate (`doc/surrogate_method.rst`). It fits every table but the V-t tables across core supply (1.08 V to 1.65 V), IO supply (3.0 V to 3.6 V), temperature (-40 C to 125 C) and process (p from -1, ss, to +1, ff, each `.param` of the kit's MOS corner sections blended between tt and ss or ff) from 45 anchor runs a cell. `plivet fit --corner VDD,IOVDD,T,P [--cell CELL]` writes the checked file `build/fit/POINT/sg13g2_io_fit.ibs` for that point, with every value in the typ column, flags a coordinate outside the anchored box in its [Notes], and leaves out a cell whose fit leaves a class past its bound at its anchors. `plivet fit --judge --cell CELL` prints a cell's figures at 8 fixed unseen corners against direct runs there, and `plivet fit --all` judges every cell and writes `doc/surrogate.rst` (8 to 9 minutes on 8 cores from an empty cache). CI judges Out4mA and the In pad.

`plivet check FILE` checks an IBIS file against the project's rules (row limits, the span of each table at each column's Vcc, clamps off at 0 V, a monotonic pin current in each driver state, V-t end points on their fixture's load line, free text without bracketed keywords, and each [External Model]'s language, Typ corner, ports, converter levels and named files beside the file). It names the model, table, column and rule of each finding and exits non-zero on any. The build runs it on every written file, and a model that breaks a rule is left out of the delivered file like a playback miss. `plivet dump FILE` prints the project's parse of a file as JSON.

The peer parse reads every written file with two peers, pyibis-ami's IBIS parser and ecdtools, and compares each value they return with the project's own parse. pyibis-ami stands in for the pybis of the statement of work, because the package named pybis on the index is an unrelated data client. pyibis-ami skips [Rising Waveform] and [Falling Waveform], which ecdtools reads value by value; ecdtools reads [Temperature Range] with min and max the other way round, so the bench compares it by position in the line. Neither reads [External Model], and `signoff/pending` lists that; the checker's rules hold it. It runs by hand after a build as

```
build/peer-venv/bin/python tests/peer/parse.py build/ibis/sg13g2_io.ibs build/ibis/candidate/sg13g2_io.ibs build/ibis/sg13g2_io_ext.ibs build/ibis/candidate/sg13g2_io_ext.ibs
```

and as the `peer` bench of `signoff/plivet.toml`.

The timing playback solves the switching coefficients of each edge from the two waveforms the file holds for it, and plays each driver model into 50 ohm to Vcc/2, 1 pF and 10 pF against the transistor pad. The two fixtures of each edge were chosen per cell by `plivet fixtures` on loads that nothing judges (75 ohm to Vcc/2, 2 pF and 5 pF) and are recorded in `cells.toml`; CI does not rerun it (8 to 9 minutes on 8 cores). `plivet liberty --ibis FILE` compares the c2p-to-pad delays of every driver model into 1 pF and 10 pF with the kit's IO Liberty at each corner and prints the median and worst error.

`plivet playback --cell CELL --corner CORNER [--part iv|transient] [--form table|macro]` runs under `signoff`, which gives it the kit's header and netlist, as two benches of each cell and form: the I-V sweeps with the drive and receiver checks, and the timing and driver-off transients. `--form macro` plays the module that the ext file (`--ibis`, default `build/ibis/sg13g2_io_ext.ibs`) names for the corner, with its converters, through the same decks and loads, adds a driver-off deck behind 50 ohm with a 50 ps edge, and prints each gate's excursion against the tables' gate axis; the table model prints the fast driver-off deck and the 100 ohm to Vcc load for information. `plivet receiver --cell CELL --ibis FILE...` also runs under `signoff`: at the supplies and temperature that signoff gives, it holds the transistor pad at every Vinl, Vinh and D_receive threshold of the files and prints the worst p2c. Its rows run at the 36 crossings of the `[receiver]` table of `corners.toml`, over which the build also takes Vinl and Vinh. Four commands make the measurements of `doc/`: `plivet diode-fix` (the diode workaround, `doc/diode_fix.rst`), `plivet substrate-tie` (the `sub!` tie of the In pad, `doc/substrate_tie.rst`), `plivet drive-strength` (the transistor pads at the kit's drive-strength conditions, `doc/kit_reference.rst`) and `plivet gate-timing --cell CELL --corner CORNER` (when the output gates switch on each playback load, `doc/timing_misses.rst`).

## Tools the project needs

| tool | for |
| --- | --- |
| Rust (cargo) | the `plivet` binary |
| ngspice 45 | every simulation, with `PDK=ihp-sg13g2` and the kit's `.spiceinit` beside each deck |
| openvaf | the macro-models' Verilog-A modules, compiled into OSDI libraries that ngspice loads; `.ci/run` stops with a message where it is missing |
| the ihp-sg13g2 kit | the IO netlist `sg13g2_io.spi` and the ngspice models, used where they lie under `$PDK_ROOT` |
| `signoff` | the project's sign-off: `signoff run signoff/plivet.toml` |
| `patch` | the planted faults that signoff applies to a copy |
| Python 3 with venv, pyibis-ami 10.1.0, ecdtools 0.7.0 | the peer parse (`tests/peer/`), in `build/peer-venv` |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/plivet.toml` is signed off. `SIGNOFF OPEN` means that what failed stands in `signoff/pending`, and that list also holds every part of the plan not built yet.

## Crates

| crate | for |
| --- | --- |
| clap | the command line |
| rayon | the pool that runs one ngspice process per core |
| nom | the IBIS parser that reads every written file back |
| nalgebra | the switching-coefficient solve of the timing playback and of the pre-driver, and the surrogate's least-squares surfaces |
| sha2 | the cache key of each run and of each compiled module |
| serde, toml | `corners.toml` and `cells.toml` |
| serde_json | `plivet dump`, the parse that the peer parse compares with |

## Layout

| path | contents |
| --- | --- |
| `src/main.rs` | commands build, macro, playback, receiver, fit, fixtures, liberty, check, dump, diode-fix, substrate-tie, drive-strength and gate-timing |
| `src/project.rs` | the project: kit, corners, cells, build folders and the runner |
| `src/kit.rs` | kit paths, corners, cells and their kit ports, netlist closure, driver-off view |
| `src/benches.rs`, `decks/` | bench definitions and SPICE deck templates |
| `src/runner.rs` | pool, cache, ngspice process and log checks |
| `src/tables.rs` | clamp and driver split, rail-relative tabulation, point placement, [Ramp] and C_comp |
| `src/receiver.rs` | switching points of p2c, Vinl and Vinh |
| `src/measure.rs` | the measurements of `doc/` |
| `src/ibis/` | model types, writer, nom parser and rule checker |
| `src/surrogate/` | the surrogate: anchor design and unseen corners (`design.rs`), response surfaces (`surface.rs`), runs at a point of the box (`runs.rs`), table classes and their forms (`classes.rs`), the fit and the file at a point (`fit.rs`), judging (`judge.rs`), the report (`report.rs`) and the command (`command.rs`) |
| `src/playback/` | the two model forms behind one deck interface, the reference decks and bounds (`mod.rs`), the I-V and receiver playback (`iv.rs`), the timing playback with the Ku and Kd solve (`timing.rs`), the driver-off playback (`driver_off.rs`), the receiver held at every written threshold (`thresholds.rs`), and the delays against the kit's IO Liberty (`kit_delays.rs`) |
| `src/fixtures.rs`, `src/tuning.rs` | fixture candidates, loads and the choice; `plivet fixtures` |
| `src/liberty.rs` | a reader of the kit's IO Liberty for the delay comparison |
| `src/build.rs` | the flow from kit to written file |
| `src/macro_model/`, `decks/macro_*.sp` | the macro-model: blocks, characterisation decks, current and charge tables, pre-driver coefficients, pad network, the Verilog-A module and its openvaf cache, the ext file and its reading back (`ext_file.rs`), `plivet macro` |
| `spice/diode_fix.lib` | the kit's darea and dparea cards without nbv |
| `cells.toml`, `corners.toml` | the cell and corner tables |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | Rust tests, `cases/` (`cases/checker/` with its generator), `fixtures/`, `faults/`, `peer/` (the peer parse and its tests) |
| `doc/` | method notes, `design_review.rst`, measurements |
