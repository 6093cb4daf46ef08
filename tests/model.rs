// Tests on the built model of every cell in cells.toml. They run ngspice through
// the project's cache, so a build beforehand makes them quick.

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use plivet::benches::{self, State};
use plivet::build::{self, CornerData};
use plivet::project::Project;
use plivet::ibis::{self, IbisFile};
use plivet::kit::Cell;
use plivet::tables::{self, Kind, Split};

struct Built {
    project: Project,
    cells: Vec<(Cell, Vec<CornerData>)>,
    file: IbisFile,
}

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn built() -> &'static Built {
    static BUILT: OnceLock<Built> = OnceLock::new();
    BUILT.get_or_init(|| {
        let project = Project::open(root()).expect("project");
        let summary = build::build(&project, false).expect("build");
        assert!(!summary.failed, "{}", summary.text);
        let runner = project.runner().expect("runner");
        let (cells, failures) = build::characterise(&project, &runner);
        assert!(failures.is_empty());
        // the candidate file holds every model, delivered or left out
        let text = std::fs::read_to_string(project.candidate_path()).expect("written file");
        let file = ibis::parse(&text).expect("written file parses");
        Built { project, cells, file }
    })
}

fn splits(data: &[CornerData]) -> [Split; 3] {
    let splits: Vec<Split> = data.iter().map(|corner| tables::split(&corner.sweeps).unwrap()).collect();
    splits.try_into().unwrap()
}

fn table(model: &ibis::Model, kind: Kind) -> &ibis::IvTable {
    match kind {
        Kind::Pulldown => model.pulldown.as_ref(),
        Kind::Pullup => model.pullup.as_ref(),
        Kind::GndClamp => model.gnd_clamp.as_ref(),
        Kind::PowerClamp => model.power_clamp.as_ref(),
    }
    .expect("every I-V table is written")
}

// SIMULATED POINTS AND SUMS

#[test]
fn every_row_of_every_column_is_a_simulated_point() {
    let built = built();
    for (cell, data) in &built.cells {
        let model = built.file.model(&cell.name).unwrap();
        let splits = splits(data);
        let kinds: &[Kind] = if cell.has_driver() { &Kind::ALL } else { &[Kind::GndClamp, Kind::PowerClamp] };
        for &kind in kinds {
            let written = table(model, kind);
            for column in 0..3 {
                let vcc = built.project.corners[column].iovdd;
                let swept = kind.values(&splits[column]).unwrap();
                for (row, &voltage) in written.voltage.iter().enumerate() {
                    let pad = kind.pad_voltage(voltage, vcc);
                    let index = tables::swept_index(&splits[column].pad, pad)
                        .unwrap_or_else(|| panic!("{} {kind:?} column {column}: {pad} V was not swept", cell.name));
                    let value = written.current[column][row].unwrap();
                    assert!((value - swept[index]).abs() <= 1e-9 * swept[index].abs() + 1e-18, "{kind:?} {column} {voltage}");
                }
            }
        }
    }
}

/// The driver tables are the pin current less both clamps, so their sums hold
/// by construction. What can fail is that a state returns current through
/// neither io rail (vss, vdd or sub!), and that the clamps miss the pin current
/// with the driver off.
#[test]
fn tables_and_rails_account_for_the_pad_current() {
    let built = built();
    for (cell, data) in &built.cells {
        for (corner, split) in data.iter().zip(splits(data)) {
            let sweeps = [("low", corner.sweeps.low.as_ref()), ("high", corner.sweeps.high.as_ref()), ("off", Some(&corner.sweeps.off))];
            for (state, sweep) in sweeps {
                let Some(sweep) = sweep else { continue };
                for k in 0..sweep.pad.len() {
                    let rails = sweep.iovss[k] + sweep.iovdd[k];
                    let difference = (rails - sweep.pad_current[k]).abs();
                    assert!(difference < 1e-6, "{} {state} at {} V: rails {rails:e} A, pad {:e} A", cell.name, sweep.pad[k], sweep.pad_current[k]);
                }
            }
            for k in 0..split.pad.len() {
                let clamps = split.gnd_clamp[k] + split.power_clamp[k];
                let difference = (clamps - corner.sweeps.off.pad_current[k]).abs();
                assert!(difference < 1e-6, "{} off at {} V: clamps {clamps:e} A, pad {:e} A", cell.name, split.pad[k], corner.sweeps.off.pad_current[k]);
            }
        }
    }
}

// V-T TABLES AND RAMP

#[test]
fn waveforms_start_and_end_at_their_dc_levels() {
    let built = built();
    for (cell, data) in &built.cells {
        let model = built.file.model(&cell.name).unwrap();
        let choice = build::Choice::of(cell);
        for (rising, tables) in [(true, &model.rising), (false, &model.falling)] {
            let Ok(choice) = &choice else {
                assert!(tables.is_empty(), "{} has waveforms but no fixtures", cell.name);
                continue;
            };
            let fixtures = if rising { choice.rising } else { choice.falling };
            assert_eq!(tables.len(), 2, "{}: exactly two waveforms an edge", cell.name);
            for (table, fixture) in tables.iter().zip(fixtures) {
                let bench = benches::EdgeBench { rising, fixture };
                assert_eq!(table.r_fixture, fixture.ohms);
                for column in 0..3 {
                    let (_, edge) = data[column].edges.iter().find(|(found, _)| *found == bench).unwrap();
                    assert_eq!(table.v_fixture[column], fixture.level.volts(built.project.corners[column].iovdd));
                    let wave = table.column(column, "waveform").unwrap();
                    let last = wave.len() - 1;
                    assert!((wave[0] - edge.start()).abs() < 1e-9);
                    assert!((wave[last] - edge.settled).abs() <= 1e-3 * edge.swing(), "{} {}", cell.name, bench.name());
                }
            }
        }
    }
}

/// The hand calculation: the 20% and 80% points of the simulated edge into the
/// [Ramp] load, 50 ohm to ground rising and 50 ohm to Vcc falling, found here by
/// a walk of their own over ngspice's time points. A ramp taken from the other
/// load, or a factor of 2, misses by far more than the 1% allowed.
#[test]
fn ramp_agrees_with_the_simulated_edge_into_its_load() {
    let built = built();
    for (cell, data) in &built.cells {
        let model = built.file.model(&cell.name).unwrap();
        let Some(ramp) = model.ramp.as_ref() else {
            assert_eq!(model.model_type, "Input", "{} has no [Ramp]", model.name);
            continue;
        };
        assert_eq!(ramp.r_load, 50.0);
        for (rising, written) in [(true, &ramp.rising), (false, &ramp.falling)] {
            let fixture = plivet::fixtures::ramp_fixture(rising);
            assert_eq!(fixture.level, if rising { plivet::fixtures::Level::Ground } else { plivet::fixtures::Level::Vcc });
            let bench = benches::EdgeBench { rising, fixture };
            for column in 0..3 {
                let (_, edge) = data[column].edges.iter().find(|(found, _)| *found == bench).unwrap();
                let (start, end) = (edge.start(), edge.settled);
                let at = |share: f64| {
                    let level = start + share * (end - start);
                    let k = (1..edge.pad.len()).find(|&k| (edge.pad[k - 1] - level) * (edge.pad[k] - level) <= 0.0).unwrap();
                    let (t0, t1, v0, v1) = (edge.time[k - 1], edge.time[k], edge.pad[k - 1], edge.pad[k]);
                    t0 + (t1 - t0) * (level - v0) / (v1 - v0)
                };
                let hand = 0.6 * (end - start).abs() / (at(0.8) - at(0.2));
                let rate = written.rate(column).unwrap();
                let error = (rate - hand).abs() / hand;
                assert!(error < 0.01, "{} {} column {column}: ramp {rate:e} V/s, hand {hand:e} V/s", cell.name, bench.name());
            }
        }
    }
}

// C_COMP

/// The second simulation: the admittance of the pad with the driver off at
/// Vcc/2 and 100 MHz. Charge over swing averages the junction capacitance over
/// 0 V to Vcc, so the two agree within 10%, which catches a factor of 2.
#[test]
fn c_comp_agrees_with_the_admittance() {
    let built = built();
    let runner = built.project.runner().unwrap();
    for (cell, _) in &built.cells {
        let model = built.file.model(&cell.name).unwrap();
        for (column, corner) in built.project.corners.iter().enumerate() {
            let context = built.project.context(cell, corner);
            let result = runner.run(&context.ccomp_ac_job().unwrap()).unwrap();
            let admittance = benches::read_ccomp_ac(&result.dir).unwrap();
            let c_comp = model.c_comp.get(column).unwrap();
            let ratio = c_comp / admittance;
            println!("{} {}: C_comp {c_comp:.4e} F, admittance {admittance:.4e} F, ratio {ratio:.3}", cell.name, corner.name);
            assert!((0.9..1.1).contains(&ratio), "{} {}: ratio {ratio}", cell.name, corner.name);
        }
    }
}

// MISSING AND GARBLED INPUTS

fn scratch_root(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    for file in ["corners.toml", "cells.toml"] {
        std::fs::copy(root().join(file), folder.join(file)).unwrap();
    }
    folder
}

fn plivet(root: &Path) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_plivet"));
    command.arg("--root").arg(root);
    command
}

fn fails_and_writes_nothing(root: &Path, mut command: Command, says: &str) {
    let output = command.output().unwrap();
    let error = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{error}");
    assert!(error.contains(says), "{error}");
    assert!(!root.join("build").exists(), "a failed start wrote {}", root.join("build").display());
}

#[test]
fn a_garbled_corner_file_fails() {
    let root = scratch_root("garbled_corners");
    let text = std::fs::read_to_string(root.join("corners.toml")).unwrap();
    std::fs::write(root.join("corners.toml"), text.replacen("vdd = 1.20", "vdd = 1.20.0", 1)).unwrap();
    let mut command = plivet(&root);
    command.arg("build");
    fails_and_writes_nothing(&root, command, "corners.toml");
}

#[test]
fn an_unknown_cell_fails() {
    let root = scratch_root("unknown_cell");
    let text = std::fs::read_to_string(root.join("cells.toml")).unwrap();
    std::fs::write(root.join("cells.toml"), text.replace("sg13g2_IOPadOut4mA", "sg13g2_IOPadNokit")).unwrap();
    let mut command = plivet(&root);
    command.arg("build");
    fails_and_writes_nothing(&root, command, "sg13g2_IOPadNokit");
}

#[test]
fn a_missing_kit_fails() {
    let root = scratch_root("missing_kit");
    let mut command = plivet(&root);
    command.arg("build").env_remove("PDK_ROOT");
    fails_and_writes_nothing(&root, command, "PDK_ROOT");

    let mut command = plivet(&root);
    command.arg("build").env("PDK_ROOT", root.join("nokit"));
    fails_and_writes_nothing(&root, command, "is missing");
}

#[test]
fn a_garbled_ibis_file_fails_playback() {
    let root = scratch_root("garbled_ibis");
    let written = std::fs::read_to_string(built().project.ibis_path()).unwrap();
    let garbled = written.replacen("[Pulldown]\n| Voltage         I(typ)            I(min)            I(max)\n", "[Pulldown]\n-3.6 1.0.5 2.0 3.0\n", 1);
    assert_ne!(garbled, written);
    let path = root.join("garbled.ibs");
    std::fs::write(&path, garbled).unwrap();
    for ibis_path in [path, root.join("absent.ibs")] {
        let mut command = plivet(&root);
        command
            .args(["playback", "--cell", "sg13g2_IOPadOut4mA", "--corner", "typ", "--ibis"])
            .arg(&ibis_path)
            .env("SIGNOFF_VDD", "1.2")
            .env("SIGNOFF_IOVDD", "3.3")
            .env("SIGNOFF_HEADER", root.join("header.spice"))
            .env("SIGNOFF_NETLIST", root.join("cells.spice"));
        fails_and_writes_nothing(&root, command, &ibis_path.display().to_string());
    }
}

#[test]
fn playback_needs_signoff_files() {
    let root = scratch_root("no_signoff");
    let mut command = plivet(&root);
    command
        .args(["playback", "--cell", "sg13g2_IOPadOut4mA", "--corner", "typ", "--ibis"])
        .arg(built().project.ibis_path())
        .env("SIGNOFF_VDD", "1.2")
        .env("SIGNOFF_IOVDD", "3.3")
        .env_remove("SIGNOFF_HEADER")
        .env_remove("SIGNOFF_NETLIST")
        .env("SIGNOFF_DIR", root.join("work"));
    let output = command.output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("SIGNOFF_HEADER"));
}

#[test]
fn driver_states_place_the_right_subcircuits() {
    let built = built();
    let (cell, _) = &built.cells[0];
    let corner = &built.project.corners[0];
    assert_eq!(benches::state_inputs(cell, corner, State::Off).unwrap().1, format!("{}_off", cell.name));
    assert_eq!(benches::state_inputs(cell, corner, State::High).unwrap().0, format!("vc2p c2p 0 {}", corner.vdd));
}

/// The driver-off views of the Out pads, read back from the netlists the build wrote.
#[test]
fn driver_off_views_drop_the_level_shifter_and_hold_both_gates() {
    let built = built();
    for name in ["sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA"] {
        let cell = built.project.cells.iter().find(|cell| cell.name == name).unwrap();
        let netlist = plivet::kit::Netlist::read(&built.project.netlist_path(cell)).unwrap();
        let drives_both_gates = |line: &String| {
            let nodes: Vec<&str> = line.split_whitespace().collect();
            line.starts_with(['x', 'X']) && nodes.contains(&"ngate") && nodes.contains(&"pgate")
        };

        let whole = netlist.get(name).unwrap();
        assert_eq!(whole.body.iter().filter(|line| drives_both_gates(line)).count(), 1, "{name} has its level shifter");
        let view = netlist.get(&format!("{name}_off")).unwrap();
        assert_eq!(view.ports, whole.ports);
        assert!(!view.body.iter().any(drives_both_gates), "{name}_off still has a level shifter");
        assert!(view.body.contains(&"Vngate_off ngate iovss 0".to_string()), "{name}_off");
        assert!(view.body.contains(&"Vpgate_off pgate iovdd 0".to_string()), "{name}_off");
        assert_eq!(view.body.len(), whole.body.len() + 1, "{name}_off: one instance out, two sources in");
    }
}

// DIODE FIX

fn card_parameters(card: &str) -> Vec<String> {
    let inside = &card[card.find('(').unwrap() + 1..card.rfind(')').unwrap()];
    let joined = inside.replace(" = ", "=").replace("= ", "=").replace(" =", "=");
    joined.split_whitespace().map(|token| token.to_ascii_lowercase()).collect()
}

#[test]
fn diode_fix_is_the_kit_cards_less_nbv() {
    let kit = plivet::kit::Kit::locate().unwrap();
    let diodes = std::fs::read_to_string(kit.models.join("diodes.lib")).unwrap();
    let fix = std::fs::read_to_string(root().join("spice/diode_fix.lib")).unwrap();
    for name in ["darea", "dparea"] {
        let find = |text: &str| text.lines().find(|line| line.starts_with(&format!(".MODEL {name} "))).map(card_parameters).unwrap();
        let kit_card: Vec<String> = find(&diodes).into_iter().filter(|token| !token.starts_with("nbv=")).collect();
        let fix_card = find(&fix);
        assert!(find(&diodes).iter().any(|token| token.starts_with("nbv=")), "the kit's {name} has no nbv");
        assert_eq!(fix_card, kit_card, "{name}");
    }
}

// FAILED RUNS

#[test]
fn a_failed_run_names_its_deck_and_first_error_and_writes_no_model() {
    let root = scratch_root("failed_run");
    for folder in ["decks", "spice"] {
        std::fs::create_dir_all(root.join(folder)).unwrap();
        for entry in std::fs::read_dir(self::root().join(folder)).unwrap() {
            let path = entry.unwrap().path();
            let text = std::fs::read_to_string(&path).unwrap();
            let broken = text.replace(".control\n", "xbroken pad nosuchcell\n.control\n");
            std::fs::write(root.join(folder).join(path.file_name().unwrap()), broken).unwrap();
        }
    }
    let output = plivet(&root).arg("build").output().unwrap();
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(!output.status.success(), "{printed}");
    assert!(printed.contains("FAILED sg13g2_IOPadOut4mA: sg13g2_IOPadOut4mA/typ/dc_low: "), "{printed}");
    assert!(printed.to_lowercase().contains("nosuchcell"), "{printed}");
    let saved = std::fs::read_to_string(root.join("build/failed/sg13g2_IOPadOut4mA_typ_dc_low.sp")).unwrap();
    assert!(saved.starts_with("* plivet DC bench dc_low"), "{saved}");
    assert!(!root.join("build/ibis/sg13g2_io.ibs").exists());
    assert!(!root.join("build/ibis/candidate/sg13g2_io.ibs").exists());
    assert!(!root.join("build/cache").read_dir().map(|mut entries| entries.any(|entry| {
        let name = entry.unwrap().file_name();
        !name.to_string_lossy().starts_with(".tmp")
    })).unwrap_or(false), "a failed run was cached");
}

// MISSES

/// A scratch project with Out4mA held to twice its drive strength, so its sink
/// and source miss at typ, and the In pad as it is. The scratch build shares
/// the project's cache, whose keys hold no absolute root.
fn scratch_with_a_miss(name: &str, pending: &str) -> PathBuf {
    let folder = scratch_root(name);
    let cells = std::fs::read_to_string(root().join("cells.toml")).unwrap();
    let kept: Vec<&str> = cells.split("[[cell]]").filter(|block| block.contains("\"sg13g2_IOPadOut4mA\"") || block.contains("\"sg13g2_IOPadIn\"")).collect();
    assert_eq!(kept.len(), 2);
    let doubled = format!("[[cell]]{}", kept.join("[[cell]]")).replacen("drive_ma = 4.0", "drive_ma = 8.0", 1);
    std::fs::write(folder.join("cells.toml"), doubled).unwrap();
    for copied in ["decks", "spice"] {
        std::fs::create_dir_all(folder.join(copied)).unwrap();
        for entry in std::fs::read_dir(root().join(copied)).unwrap() {
            let path = entry.unwrap().path();
            std::fs::copy(&path, folder.join(copied).join(path.file_name().unwrap())).unwrap();
        }
    }
    // the macro-models' own listed misses stand in every case, so only the table model's rows differ
    let project_pending = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    let macro_misses: String = project_pending.lines().filter(|line| line.starts_with("miss:ext:")).map(|line| format!("{line}\n")).collect();
    std::fs::create_dir_all(folder.join("signoff")).unwrap();
    std::fs::write(folder.join("signoff/pending"), format!("{pending}{macro_misses}")).unwrap();
    std::fs::create_dir_all(folder.join("build")).unwrap();
    built();
    std::os::unix::fs::symlink(root().join("build/cache"), folder.join("build/cache")).unwrap();
    folder
}

#[test]
fn a_miss_fails_the_build_unless_the_pending_list_names_it() {
    for (name, pending, succeeds) in [
        ("unlisted_miss", "plan:checker  not built yet\n", false),
        ("listed_miss", "miss:sg13g2_IOPadOut4mA  typ sink_ma 4.0 against 8.0\n", true),
    ] {
        let folder = scratch_with_a_miss(name, pending);
        let output = plivet(&folder).arg("build").output().unwrap();
        let printed = String::from_utf8_lossy(&output.stdout);
        assert_eq!(output.status.success(), succeeds, "{name}: {printed}");
        assert!(printed.contains("MISS sg13g2_IOPadOut4mA: typ sink_ma"), "{name}: {printed}");
        assert!(printed.contains("left out of sg13g2_io.ibs"), "{name}: {printed}");

        // the candidate holds both models, the delivered file the In pad alone
        let read = |path: &str| ibis::parse(&std::fs::read_to_string(folder.join(path)).unwrap()).unwrap();
        assert_eq!(read("build/ibis/candidate/sg13g2_io.ibs").models.len(), 2, "{name}");
        let delivered = read("build/ibis/sg13g2_io.ibs");
        let names: Vec<&str> = delivered.models.iter().map(|model| model.name.as_str()).collect();
        assert_eq!(names, ["sg13g2_IOPadIn"], "{name}");
    }

    // a cell the list names as a miss that passes fails the build
    let folder = scratch_with_a_miss("listed_pass", "miss:sg13g2_IOPadOut4mA  typ sink_ma\nmiss:sg13g2_IOPadIn  none\n");
    let output = plivet(&folder).arg("build").output().unwrap();
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(!output.status.success(), "{printed}");
    assert!(printed.contains("FAILED sg13g2_IOPadIn: passes at every corner but signoff/pending lists it as a miss"), "{printed}");

    // a pending list that can't be read names nothing
    let folder = scratch_with_a_miss("no_pending_list", "");
    std::fs::remove_file(folder.join("signoff/pending")).unwrap();
    let output = plivet(&folder).arg("build").output().unwrap();
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(!output.status.success(), "{printed}");
    assert!(printed.contains("sg13g2_IOPadOut4mA is not listed"), "{printed}");
}

// PLAYBACK FIGURES

/// sink_ma and source_ma come from the behavioural deck of the written tables;
/// the second simulation is the transistor pad's DC sweep at the same bias.
/// p2c_at_vinl_pct and p2c_at_vinh_pct come from the transistor pad held at the
/// file's thresholds; the second simulation is the receiver bench's sweep, read
/// at the same pad voltages. iv_err_pct is checked by hand from the worst point
/// that playback prints.
#[test]
fn playback_figures_agree_with_the_transistor_sweeps() {
    let built = built();
    let runner = built.project.runner().unwrap();
    for (cell, data) in &built.cells {
        let model = built.file.model(&cell.name).unwrap();
        for (column, corner) in built.project.corners.iter().enumerate() {
            // the build's own playback folder, so the cache serves the decks
            let folder = built.project.playback_folder(cell, corner);
            let files = plivet::playback::ReferenceFiles::own(&built.project, corner, &folder.join("reference")).unwrap();
            let figures = plivet::playback::playback(&built.project, &runner, cell, corner, &built.project.candidate_path(), &files, &folder, false, plivet::playback::Parts::ALL).unwrap();
            let iv = figures.iv.as_ref().unwrap();
            let label = format!("{} {}", cell.name, corner.name);

            let sweeps = &data[column].sweeps;
            if let (Some(low), Some(high)) = (&sweeps.low, &sweeps.high) {
                let sink = plivet::playback::at_pad(&low.pad, &low.pad_current, corner.iovdd).unwrap() * 1e3;
                let source = -plivet::playback::at_pad(&high.pad, &high.pad_current, 0.0).unwrap() * 1e3;
                let (model_sink, model_source) = (iv.sink_ma.unwrap(), iv.source_ma.unwrap());
                assert!(sink > 1.0 && source > 1.0, "{label}: sink {sink} mA, source {source} mA");
                assert!((model_sink - sink).abs() < 0.01 * sink + 0.01, "{label}: sink {model_sink} against {sink}");
                assert!((model_source - source).abs() < 0.01 * source + 0.01, "{label}: source {model_source} against {source}");
            } else {
                assert_eq!((iv.sink_ma, iv.source_ma), (None, None), "{label}");
            }

            if cell.receiver {
                let context = built.project.context(cell, corner);
                let result = runner.run(&context.receiver_job().unwrap()).unwrap();
                let (rising, falling) = plivet::receiver::read_receiver(&result.dir, corner.iovdd).unwrap();
                let at = |sweep: &plivet::receiver::ReceiverSweep, pad: f64| p2c_on_sweep(sweep, pad, corner.vdd);
                let receiver = iv.receiver.as_ref().unwrap();
                assert_eq!((receiver.vinl, receiver.vinh), (model.vinl.unwrap(), model.vinh.unwrap()));
                let (sweep_low, sweep_high) = (at(&falling, receiver.vinl), at(&rising, receiver.vinh));
                println!("{label}: p2c at Vinl {:.4}% (sweep {sweep_low:.4}%), at Vinh {:.4}% (sweep {sweep_high:.4}%)", receiver.p2c_at_vinl_pct, receiver.p2c_at_vinh_pct);
                assert!((receiver.p2c_at_vinl_pct - sweep_low).abs() < 1.0, "{label}");
                assert!((receiver.p2c_at_vinh_pct - sweep_high).abs() < 1.0, "{label}");
            } else {
                assert!(iv.receiver.is_none(), "{label}");
            }

            if cell.receiver && corner.column == "max" {
                crossing_agrees_with_its_sweep(&built.project, &runner, cell, model, data);
            }

            let worst = iv.errors.iter().max_by(|a, b| a.percent.total_cmp(&b.percent)).unwrap();
            let hand = 100.0 * (worst.model - worst.reference).abs() / worst.reference.abs().max(1e-3);
            assert!((hand - iv.iv_err_pct).abs() < 1e-9, "{label}: {hand} against {}", iv.iv_err_pct);
        }
    }
}

/// p2c in percent of vdd on a receiver sweep, interpolated at a pad voltage.
fn p2c_on_sweep(sweep: &plivet::receiver::ReceiverSweep, pad: f64, vdd: f64) -> f64 {
    let mut points: Vec<(f64, f64)> = sweep.pad.iter().copied().zip(sweep.p2c.iter().copied()).collect();
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    let (axis, values): (Vec<f64>, Vec<f64>) = points.into_iter().unzip();
    100.0 * tables::interpolate(&axis, &values, pad).unwrap() / vdd
}

/// The receiver bench's figures at the crossing that sets Vinl, against the
/// receiver sweep there read at the same pad voltages; the written thresholds
/// are the lowest 10% falling point less 10 mV and the highest 90% rising point
/// plus 10 mV over the columns and their crossings, taken again by hand.
fn crossing_agrees_with_its_sweep(project: &Project, runner: &plivet::runner::Runner, cell: &Cell, model: &ibis::Model, data: &[CornerData]) {
    let points = build::receiver_points(data).unwrap();
    assert_eq!(points.len(), 3 + project.crossings.len());
    let lowest = points.iter().map(|point| point.falling_low).fold(f64::INFINITY, f64::min);
    let highest = points.iter().map(|point| point.rising_high).fold(f64::NEG_INFINITY, f64::max);
    assert!((model.vinl.unwrap() - (lowest - 0.010)).abs() < 1e-9 && (model.vinh.unwrap() - (highest + 0.010)).abs() < 1e-9, "{}", cell.name);

    let setting = points.iter().find(|point| point.falling_low == lowest).unwrap();
    let crossing = project.crossings.iter().find(|crossing| crossing.name == setting.corner).unwrap();
    let folder = project.build.join("playback").join(&cell.name).join(&crossing.name);
    let files = plivet::playback::ReferenceFiles::own(project, crossing, &folder.join("reference")).unwrap();
    let held = plivet::playback::thresholds::run(project, runner, cell, crossing, &[project.candidate_path()], &files, &folder).unwrap();
    assert_eq!((held.at_low.len(), held.at_high.len()), (1, 1));

    let result = runner.run(&project.context(cell, crossing).receiver_job().unwrap()).unwrap();
    let (rising, falling) = plivet::receiver::read_receiver(&result.dir, crossing.iovdd).unwrap();
    let at = |sweep: &plivet::receiver::ReceiverSweep, pad: f64| p2c_on_sweep(sweep, pad, crossing.vdd);
    let (sweep_low, sweep_high) = (at(&falling, model.vinl.unwrap()), at(&rising, model.vinh.unwrap()));
    println!("{} {}: p2c at Vinl {:.4}% (sweep {sweep_low:.4}%), at Vinh {:.4}% (sweep {sweep_high:.4}%)", cell.name, crossing.name, held.at_low[0].p2c_pct, held.at_high[0].p2c_pct);
    assert!((held.at_low[0].p2c_pct - sweep_low).abs() < 1.0 && (held.at_high[0].p2c_pct - sweep_high).abs() < 1.0, "{}", crossing.name);

    // 10 mV above Vinl the sweep is within the guard of the 10% point, so the figure is no bystander
    let guard_edge = at(&falling, model.vinl.unwrap() + 0.010);
    assert!((guard_edge - 10.0).abs() < 0.5, "{} {}: {guard_edge}", cell.name, crossing.name);
}
