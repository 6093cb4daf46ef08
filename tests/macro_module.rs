use std::fs;
use std::path::{Path, PathBuf};
use std::time::{Duration, Instant};

use plivet::macro_model::compile::{compile, compile_with, find_openvaf};
use plivet::macro_model::verilog::module_text;
use plivet::macro_model::{curve_at, Beyond, Curve, Device, MacroModel, OutputDevice, PadNetwork, Predriver, Surface};
use plivet::runner::{Job, Output, Runner, Settings};

const VDD: f64 = 1.2;
const VCC: f64 = 3.3;
const GATE_CONDUCTANCE: f64 = 0.1; // S, so a gate follows its coefficients within a picosecond
const PS: f64 = 1e-12;

// TABLES
// Gate drive columns and pad rows of the current and charge surfaces.
const GATE: [f64; 5] = [-0.5, 0.0, 1.0, 2.0, 3.8];
const PAD: [f64; 5] = [-0.3, 0.5, 1.5, 2.5, 3.6];

// A into the pad, [column][row]
const NMOS_CURRENT: [[f64; 5]; 5] = [
    [-2.0e-9, 1.0e-9, 3.0e-9, 5.0e-9, 7.5e-9],
    [-3.0e-9, 1.5e-9, 4.0e-9, 6.5e-9, 9.0e-9],
    [-1.2e-3, 1.1e-3, 1.6e-3, 1.7e-3, 1.8e-3],
    [-9.0e-3, 8.0e-3, 1.35e-2, 1.45e-2, 1.55e-2],
    [-2.4e-2, 2.1e-2, 3.6e-2, 4.2e-2, 4.4e-2],
];
const PMOS_CURRENT: [[f64; 5]; 5] = [
    [1.0e-9, -1.5e-9, -3.5e-9, -5.5e-9, -8.0e-9],
    [2.0e-9, -2.5e-9, -4.5e-9, -6.0e-9, -9.5e-9],
    [0.8e-3, -0.9e-3, -1.3e-3, -1.4e-3, -1.5e-3],
    [6.0e-3, -6.5e-3, -1.1e-2, -1.2e-2, -1.3e-2],
    [1.9e-2, -1.8e-2, -3.0e-2, -3.5e-2, -3.7e-2],
];

// Times of the coefficient steps after the drive's half crossing: the gate
// crosses Vcc/2 at the middle of each step.
const NGATE_RISE: (f64, f64) = (40e-12, 60e-12);
const PGATE_RISE: (f64, f64) = (80e-12, 100e-12);
const NGATE_FALL: (f64, f64) = (120e-12, 140e-12);
const PGATE_FALL: (f64, f64) = (30e-12, 50e-12);

fn curve(x: &[f64], y: &[f64]) -> Curve {
    Curve { x: x.to_vec(), y: y.to_vec() }
}

fn surface(values: impl Fn(f64, f64) -> f64) -> Surface {
    Surface {
        gate: GATE.to_vec(),
        columns: GATE.iter().map(|&gate| curve(&PAD, &PAD.map(|pad| values(gate, pad)))).collect(),
    }
}

fn table(values: &[[f64; 5]; 5]) -> Surface {
    Surface {
        gate: GATE.to_vec(),
        columns: values.iter().map(|column| curve(&PAD, column)).collect(),
    }
}

/// Ku from `from` to `to` over `step`, held past it; Kd is 1 - Ku.
fn switching(step: (f64, f64), from: f64, to: f64, end: f64) -> (Curve, Curve) {
    let times = [0.0, step.0, step.1, end];
    let up = curve(&times, &[from, from, to, to]);
    let down = curve(&times, &[1.0 - from, 1.0 - from, 1.0 - to, 1.0 - to]);
    (up, down)
}

/// A gate whose DC level is Ku Vcc: I_H and I_L are conductances to Vcc and to pd_ref.
fn predriver(gate: Device, rise: (Curve, Curve), fall: (Curve, Curve), capacitance: f64) -> Predriver {
    let voltage = [-1.0, 1.0, VCC + 1.0];
    Predriver {
        gate,
        high: curve(&voltage, &voltage.map(|v| GATE_CONDUCTANCE * (VCC - v))),
        low: curve(&voltage, &voltage.map(|v| -GATE_CONDUCTANCE * v)),
        capacitance,
        rise_up: rise.0,
        rise_down: rise.1,
        fall_up: fall.0,
        fall_down: fall.1,
    }
}

/// A driver whose rising edge settles Ku at `ngate_up` and `pgate_up`.
fn driver(module: &str, enable: bool, ngate_up: f64, pgate_up: f64) -> MacroModel {
    let nmos = OutputDevice {
        device: Device::Nmos,
        current: table(&NMOS_CURRENT),
        gate_charge: surface(|g, p| 20e-15 * g - 4e-15 * p + 1e-15 * g * p / VCC),
        drain_charge: surface(|g, p| 12e-15 * p - 4e-15 * g + 0.5e-15 * g * p / VCC),
        off_drain_capacitance: 12e-15,
    };
    let pmos = OutputDevice {
        device: Device::Pmos,
        current: table(&PMOS_CURRENT),
        gate_charge: surface(|u, w| -22e-15 * u + 5e-15 * w - 1e-15 * u * w / VCC),
        drain_charge: surface(|u, w| -14e-15 * w + 5e-15 * u - 0.5e-15 * u * w / VCC),
        off_drain_capacitance: 14e-15,
    };
    let ngate = predriver(
        Device::Nmos,
        switching(NGATE_RISE, 1.0, ngate_up, 1.0e-9),
        switching(NGATE_FALL, ngate_up, 1.0, 1.2e-9),
        8e-15,
    );
    let pgate = predriver(
        Device::Pmos,
        switching(PGATE_RISE, 1.0, pgate_up, 1.1e-9),
        switching(PGATE_FALL, pgate_up, 1.0, 0.9e-9),
        9e-15,
    );
    MacroModel {
        nmos: Some(nmos),
        pmos: Some(pmos),
        ngate: Some(ngate),
        pgate: Some(pgate),
        enable,
        ..pad_only(module)
    }
}

fn pad_only(module: &str) -> MacroModel {
    MacroModel {
        cell: "synthetic".to_string(),
        corner: "typ".to_string(),
        module: module.to_string(),
        vdd: VDD,
        vcc: VCC,
        enable: false,
        nmos: None,
        pmos: None,
        ngate: None,
        pgate: None,
        pad: PadNetwork { c1: 40e-15, r2: 1.2e3, c2: 90e-15 },
        gnd_clamp: curve(&[-1.0, -0.6, 0.0], &[-0.04, -1e-6, 0.0]),
        power_clamp: curve(&[-1.0, -0.6, 0.0], &[0.05, 2e-6, 0.0]),
        gate_axis: (-0.5, VCC + 0.5),
    }
}

// RUNS

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("macro_module").join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn runner(folder: &Path) -> Runner {
    let pdk_root = std::env::var_os("PDK_ROOT").map_or(PathBuf::from("/opt/pdk"), PathBuf::from);
    Runner::new(Settings {
        root: folder.to_path_buf(),
        build: folder.join("build"),
        pdk_root,
        pdk: "ihp-sg13g2".to_string(),
        ngspice: None,
        threads: Some(1),
        spiceinit: None,
    })
    .unwrap()
}

/// Compiles the module and runs a deck around it; `body` holds the elements and
/// the analysis, and writes `out.txt`. Returns the columns of `out.txt` without
/// the repeated scale columns.
fn simulate(folder: &Path, model: &MacroModel, body: &str) -> Vec<Vec<f64>> {
    let text = module_text(model).unwrap();
    fs::write(folder.join(format!("{}.va", model.module)), &text).unwrap();
    let library = compile(&folder.join("build"), &model.module, &text).unwrap();
    let deck = format!(
        "* {}\n.control\npre_osdi {}\n.endc\n.model drv {}\nvpu pu 0 {VCC}\n{body}\n.end\n",
        model.module,
        library.display(),
        model.module
    );
    let job = Job {
        name: model.module.clone(),
        deck,
        outputs: vec![Output { file: "out.txt".to_string(), min_rows: 1 }],
    };
    let result = runner(folder).run(&job).unwrap();
    let rows: Vec<Vec<f64>> = fs::read_to_string(result.dir.join("out.txt"))
        .unwrap()
        .lines()
        .filter(|line| !line.trim().is_empty())
        .map(|line| line.split_whitespace().map(|field| field.parse().unwrap()).collect())
        .collect();
    let width = rows[0].len() / 2;
    let mut columns = vec![rows.iter().map(|row| row[0]).collect::<Vec<f64>>()];
    for index in 0..width {
        columns.push(rows.iter().map(|row| row[2 * index + 1]).collect());
    }
    columns
}

/// The first time after `after` that `values` crosses `level` in the given direction.
fn crossing(time: &[f64], values: &[f64], level: f64, rising: bool, after: f64) -> f64 {
    for index in 1..time.len() {
        if time[index] <= after {
            continue;
        }
        let (a, b) = (values[index - 1] - level, values[index] - level);
        let crosses = if rising { a < 0.0 && b >= 0.0 } else { a > 0.0 && b <= 0.0 };
        if crosses {
            return time[index - 1] + (time[index] - time[index - 1]) * a / (a - b);
        }
    }
    panic!("no {} crossing of {level} after {after:e}", if rising { "rising" } else { "falling" });
}

fn value_at(time: &[f64], values: &[f64], at: f64) -> f64 {
    let index = time.partition_point(|&point| point < at).clamp(1, time.len() - 1);
    let share = (at - time[index - 1]) / (time[index] - time[index - 1]);
    values[index - 1] + (values[index] - values[index - 1]) * share
}

fn spread(time: &[f64], values: &[f64], from: f64) -> f64 {
    let kept = time.iter().zip(values).filter(|(t, _)| **t >= from).map(|(_, v)| *v);
    let (low, high) = kept.fold((f64::MAX, f64::MIN), |(low, high), v| (low.min(v), high.max(v)));
    high - low
}

fn close(measured: f64, expected: f64, relative: f64) -> bool {
    (measured - expected).abs() <= relative * expected.abs()
}

/// a + (b - a) * share, as a hand reads one interval.
fn between(a: f64, b: f64, share: f64) -> f64 {
    a + (b - a) * share
}

// DC READING OF THE SURFACES

/// With the drive high and settled, each gate sits at its Ku times Vcc, and the
/// pad source carries the two devices' currents.
fn dc_case(name: &str, ngate_up: f64, pgate_up: f64, pad: f64) -> (f64, f64, f64) {
    let folder = scratch(name);
    let model = driver(name, false, ngate_up, pgate_up);
    let body = format!(
        "vdrive drive 0 {VDD}\nvpad pad 0 {pad}\nn1 pad pu 0 drive drv\n\
         .control\nop\nwrdata out.txt i(vpad) v(n1#ngate) v(n1#pgate)\n.endc"
    );
    let columns = simulate(&folder, &model, &body);
    (columns[1][0], columns[2][0], columns[3][0])
}

#[test]
fn surfaces_read_off_the_grid_as_a_hand_does() {
    let (current, ngate, pgate) = dc_case("dc_inner", 0.4, 0.7, 1.1);
    assert!(close(ngate, 1.32, 1e-9), "ngate {ngate}");
    assert!(close(pgate, 2.31, 1e-9), "pgate {pgate}");

    // nmos at gate 1.32 (columns 1.0 and 2.0), pad 1.1 (rows 0.5 and 1.5)
    let low_column = between(1.1e-3, 1.6e-3, (1.1 - 0.5) / 1.0);
    let high_column = between(8.0e-3, 1.35e-2, (1.1 - 0.5) / 1.0);
    let nmos = between(low_column, high_column, (1.32 - 1.0) / 1.0);

    // pmos at drive 3.3 - 2.31 = 0.99 (columns 0 and 1.0), 3.3 - 1.1 = 2.2 (rows 1.5 and 2.5)
    let low_column = between(-4.5e-9, -6.0e-9, (2.2 - 1.5) / 1.0);
    let high_column = between(-1.3e-3, -1.4e-3, (2.2 - 1.5) / 1.0);
    let pmos = between(low_column, high_column, 0.99 / 1.0);

    // The source delivers what the devices draw from the pad.
    assert!(close(-current, nmos + pmos, 1e-6), "{} against {}", -current, nmos + pmos);
}

#[test]
fn surfaces_read_in_their_last_interval() {
    let (current, ngate, pgate) = dc_case("dc_last", 0.9, 0.05, 3.0);
    assert!(close(ngate, 2.97, 1e-9), "ngate {ngate}");
    assert!(close(pgate, 0.165, 1e-9), "pgate {pgate}");

    // nmos at gate 2.97 (columns 2.0 and 3.8), pad 3.0 (rows 2.5 and 3.6)
    let low_column = between(1.45e-2, 1.55e-2, (3.0 - 2.5) / 1.1);
    let high_column = between(4.2e-2, 4.4e-2, (3.0 - 2.5) / 1.1);
    let nmos = between(low_column, high_column, (2.97 - 2.0) / 1.8);

    // pmos at drive 3.135 (columns 2.0 and 3.8), 0.3 (rows -0.3 and 0.5)
    let low_column = between(6.0e-3, -6.5e-3, (0.3 + 0.3) / 0.8);
    let high_column = between(1.9e-2, -1.8e-2, (0.3 + 0.3) / 0.8);
    let pmos = between(low_column, high_column, (3.135 - 2.0) / 1.8);

    assert!(close(-current, nmos + pmos, 1e-6), "{} against {}", -current, nmos + pmos);
}

#[test]
fn pad_module_reads_its_clamps() {
    let folder = scratch("pad_only");
    let model = pad_only("pad_only");
    let text = module_text(&model).unwrap();
    assert!(text.contains("module pad_only(pad, pu_ref, pd_ref);"), "{text}");
    assert!(!text.contains("drive"), "{text}");

    let body = "vlow low 0 -0.8\nvhigh high 0 4.05\nn1 low pu 0 drv\nn2 high pu 0 drv\n\
                .control\nop\nwrdata out.txt i(vlow) i(vhigh)\n.endc";
    let columns = simulate(&folder, &model, body);

    // ground clamp at -0.8 between -1.0 and -0.6; power clamp at 3.3 - 4.05 = -0.75
    let ground = between(-0.04, -1e-6, (-0.8 + 1.0) / 0.4);
    let power = between(0.05, 2e-6, (-0.75 + 1.0) / 0.4);
    assert!(close(-columns[1][0], ground, 1e-6), "{} against {ground}", -columns[1][0]);
    assert!(close(-columns[2][0], power, 1e-6), "{} against {power}", -columns[2][0]);
}

#[test]
fn long_clamp_curves_read_as_curve_at_along_a_sweep() {
    let folder = scratch("clamp_sweep");
    let mut model = pad_only("clamp_sweep");
    let ground: Vec<f64> = (0..45).map(|k| -1.5 + 0.035 * k as f64 + 0.002 * (k % 4) as f64).collect();
    model.gnd_clamp = curve(&ground, &ground.iter().map(|v| -0.02 * (-v * 3.0).exp() + 0.001 * v).collect::<Vec<f64>>());
    let power: Vec<f64> = (0..38).map(|k| -1.4 + 0.04 * k as f64 + 0.003 * (k % 3) as f64).collect();
    model.power_clamp = curve(&power, &power.iter().map(|v| 0.03 * (-v * 2.5).exp() - 0.002 * v).collect::<Vec<f64>>());

    // A sweep point converges on the step's prediction within reltol, so reltol is tightened.
    let body = ".option reltol=1e-9\nvpad pad 0 0\nn1 pad pu 0 drv\n.control\ndc vpad -1.7 5.0 0.0125\nwrdata out.txt i(vpad)\n.endc";
    let columns = simulate(&folder, &model, body);
    assert_eq!(columns[0].len(), 537);
    for (&pad, &current) in columns[0].iter().zip(&columns[1]) {
        let expected = curve_at(&model.gnd_clamp, pad, Beyond::Hold) + curve_at(&model.power_clamp, VCC - pad, Beyond::Hold);
        assert!((-current - expected).abs() <= 1e-7 * expected.abs() + 1e-15, "at {pad}: {} against {expected}", -current);
    }
}

// EDGES IN TIME

struct Waves {
    time: Vec<f64>,
    drive: Vec<f64>,
    ngate: Vec<f64>,
    pgate: Vec<f64>,
    pad: Vec<f64>,
    rise_clock: Vec<f64>,
    fall_clock: Vec<f64>,
}

/// A transient of the full-swing driver into 1 kohm to Vcc/2, drive from a pwl.
fn transient(name: &str, drive: &str, stop: f64) -> Waves {
    let folder = scratch(name);
    let model = driver(name, false, 0.0, 0.0);
    let body = format!(
        "vdrive drive 0 pwl({drive})\nvmid mid 0 {}\nrload pad mid 1k\nn1 pad pu 0 drive drv\n\
         .control\ntran 0.1p {stop:e} 0 0.5p\n\
         wrdata out.txt v(drive) v(n1#ngate) v(n1#pgate) v(pad) v(n1#rise_clock) v(n1#fall_clock)\n.endc",
        VCC / 2.0
    );
    let mut columns = simulate(&folder, &model, &body).into_iter();
    let mut next = || columns.next().unwrap();
    Waves {
        time: next(),
        drive: next(),
        ngate: next(),
        pgate: next(),
        pad: next(),
        rise_clock: next(),
        fall_clock: next(),
    }
}

fn middle(step: (f64, f64)) -> f64 {
    (step.0 + step.1) / 2.0
}

/// The gates' half-Vcc crossings after the drive's half crossing on one edge.
fn gate_delays(waves: &Waves, rising: bool, after: f64) -> (f64, f64) {
    let drive = crossing(&waves.time, &waves.drive, VDD / 2.0, rising, after);
    let ngate = crossing(&waves.time, &waves.ngate, VCC / 2.0, !rising, drive);
    let pgate = crossing(&waves.time, &waves.pgate, VCC / 2.0, !rising, drive);
    (ngate - drive, pgate - drive)
}

fn assert_delay(measured: f64, expected: f64, what: &str) {
    eprintln!("{what}: {:.2} ps, table {:.2} ps", measured / PS, expected / PS);
    assert!((measured - expected).abs() < 2.0 * PS, "{what}: {:.2} ps against {:.2} ps", measured / PS, expected / PS);
}

#[test]
fn held_drive_keeps_the_settled_state() {
    for (name, level, gate) in [("held_low", 0.0, VCC), ("held_high", VDD, 0.0)] {
        let waves = transient(name, &format!("0 {level} 1n {level}"), 1e-9);
        for (label, values) in [("ngate", &waves.ngate), ("pgate", &waves.pgate)] {
            assert!((values[0] - gate).abs() < 1e-6, "{name} {label} starts at {}", values[0]);
            assert!(spread(&waves.time, values, 0.0) < 1e-6, "{name} {label} moves");
        }
        assert!(spread(&waves.time, &waves.pad, 0.0) < 1e-6, "{name} pad moves");
        assert!(spread(&waves.time, &waves.rise_clock, 0.0) < 1e-6, "{name} rise clock moves");
        assert!(spread(&waves.time, &waves.fall_clock, 0.0) < 1e-6, "{name} fall clock moves");
    }
}

#[test]
fn edge_at_time_zero_switches_on_the_tables() {
    let waves = transient("edge_at_zero", &format!("0 0 20p {VDD}"), 0.6e-9);
    assert!(waves.rise_clock[0].abs() < 1e-6, "rise clock starts at {}", waves.rise_clock[0]);
    assert!(waves.fall_clock[0] > 1.2, "fall clock starts at {}", waves.fall_clock[0]);

    let (ngate, pgate) = gate_delays(&waves, true, 0.0);
    assert_delay(ngate, middle(NGATE_RISE), "ngate");
    assert_delay(pgate, middle(PGATE_RISE), "pgate");
    assert!(waves.pad[waves.pad.len() - 1] > 0.9 * VCC, "pad ends at {}", waves.pad[waves.pad.len() - 1]);
}

#[test]
fn two_edges_in_a_row_reset_the_clocks() {
    let drive = format!("0 0 0.2n 0 0.22n {VDD} 1.7n {VDD} 1.72n 0 3.2n 0 3.22n {VDD}");
    let waves = transient("two_edges", &drive, 4.5e-9);

    for (after, label) in [(0.0, "first"), (3.0e-9, "second")] {
        let (ngate, pgate) = gate_delays(&waves, true, after);
        assert_delay(ngate, middle(NGATE_RISE), &format!("{label} rise ngate"));
        assert_delay(pgate, middle(PGATE_RISE), &format!("{label} rise pgate"));
    }
    let (ngate, pgate) = gate_delays(&waves, false, 1.0e-9);
    assert_delay(ngate, middle(NGATE_FALL), "fall ngate");
    assert_delay(pgate, middle(PGATE_FALL), "fall pgate");

    // each clock is back at zero 20 ps after the opposite edge
    let time = &waves.time;
    assert!(value_at(time, &waves.rise_clock, 1.73e-9).abs() < 1e-3);
    assert!(value_at(time, &waves.fall_clock, 3.23e-9).abs() < 1e-3);
    assert!(value_at(time, &waves.rise_clock, 1.69e-9) > 1.1);

    // the settled levels between the edges
    for (at, gate) in [(1.6e-9, 0.0), (3.1e-9, VCC), (4.4e-9, 0.0)] {
        assert!((value_at(time, &waves.ngate, at) - gate).abs() < 1e-3, "ngate at {at:e}");
        assert!((value_at(time, &waves.pgate, at) - gate).abs() < 1e-3, "pgate at {at:e}");
    }
}

#[test]
fn edge_starts_at_the_drive_half_crossing() {
    let fast = transient("ramp_fast", &format!("0 0 0.1n 0 0.12n {VDD}"), 0.5e-9);
    let slow = transient("ramp_slow", &format!("0 0 0.1n 0 0.3n {VDD}"), 0.7e-9);
    let (fast_ngate, fast_pgate) = gate_delays(&fast, true, 0.0);
    let (slow_ngate, slow_pgate) = gate_delays(&slow, true, 0.0);
    assert_delay(fast_ngate, middle(NGATE_RISE), "fast ngate");
    assert_delay(slow_ngate, middle(NGATE_RISE), "slow ngate");
    assert_delay(fast_pgate, middle(PGATE_RISE), "fast pgate");
    assert_delay(slow_pgate, middle(PGATE_RISE), "slow pgate");
}

#[test]
fn enable_edge_moves_the_gates_to_the_disabled_state_and_back() {
    let folder = scratch("enable_edge");
    let model = driver("enable_edge", true, 0.0, 0.0);
    let text = module_text(&model).unwrap();
    assert!(text.contains("module enable_edge(pad, pu_ref, pd_ref, drive, enable);"), "{text}");

    // n1 drives high, n2 low; n3 is held off by its parameter
    let body = format!(
        "vhigh high 0 {VDD}\nvlow low 0 0\nvenable enable 0 pwl(0 {VDD} 0.5n {VDD} 0.52n 0 1.5n 0 1.52n {VDD})\n\
         rone one 0 1k\nrtwo two 0 1k\nrthree three 0 1k\n\
         n1 one pu 0 high enable drv\nn2 two pu 0 low enable drv\nn3 three pu 0 high high drv off=1\n\
         .control\ntran 0.1p 2.5n 0 1p\n\
         wrdata out.txt v(n1#ngate) v(n1#pgate) v(n2#ngate) v(n2#pgate) v(n3#ngate) v(n3#pgate)\n.endc"
    );
    let columns = simulate(&folder, &model, &body);
    let time = &columns[0];
    let states = [
        (0.4e-9, [0.0, 0.0, VCC, VCC]),
        (1.4e-9, [0.0, VCC, 0.0, VCC]),
        (2.4e-9, [0.0, 0.0, VCC, VCC]),
    ];
    for (at, gates) in states {
        for (index, gate) in gates.iter().enumerate() {
            let measured = value_at(time, &columns[index + 1], at);
            assert!((measured - gate).abs() < 1e-3, "gate {index} at {at:e}: {measured}");
        }
    }
    for at in [0.0, 1.0e-9, 2.4e-9] {
        assert!(value_at(time, &columns[5], at).abs() < 1e-6, "held-off ngate at {at:e}");
        assert!((value_at(time, &columns[6], at) - VCC).abs() < 1e-6, "held-off pgate at {at:e}");
    }
}

// REFUSALS

#[test]
fn garbled_models_are_refused() {
    let good = driver("garbled", true, 0.0, 0.0);
    assert!(module_text(&good).is_ok());

    let mut model = good.clone();
    model.ngate.as_mut().unwrap().rise_up.x = vec![0.0, 50e-12, 40e-12, 1e-9];
    let error = module_text(&model).unwrap_err();
    assert!(error.contains("ngate rise_up does not rise"), "{error}");

    let mut model = good.clone();
    model.pmos.as_mut().unwrap().gate_charge.columns[3].y[2] = f64::NAN;
    let error = module_text(&model).unwrap_err();
    assert!(error.contains("pmos gate charge column 3"), "{error}");

    let mut model = good.clone();
    model.nmos.as_mut().unwrap().current.gate.swap(1, 2);
    assert!(module_text(&model).unwrap_err().contains("nmos current gate axis"));

    let mut model = good.clone();
    model.gnd_clamp = curve(&[], &[]);
    assert!(module_text(&model).unwrap_err().contains("gnd_clamp is empty"));

    let mut model = good.clone();
    model.pad.r2 = 0.0;
    assert!(module_text(&model).unwrap_err().contains("pad network"));

    let mut model = good.clone();
    model.pgate = None;
    assert!(module_text(&model).is_err());

    let mut model = good;
    model.module = "2nd".to_string();
    assert!(module_text(&model).is_err());
}

#[test]
fn missing_openvaf_is_named() {
    let message = "openvaf is not on the PATH; the macro-model needs it";
    assert_eq!(find_openvaf(Some(std::ffi::OsStr::new(""))).unwrap_err(), message);
    let folder = scratch("no_openvaf");
    let error = compile_with(&folder.join("bin/openvaf"), &folder, "x", "module x; endmodule").unwrap_err();
    assert!(error.contains("openvaf"), "{error}");
}

// CACHE

#[test]
fn compile_is_cached_by_text() {
    let folder = scratch("cache");
    let text = module_text(&pad_only("cached")).unwrap();
    let first = compile(&folder, "cached", &text).unwrap();
    assert_eq!(first.parent().unwrap(), folder.join("osdi"));
    assert_eq!(first.extension().unwrap(), "osdi");
    let written = fs::metadata(&first).unwrap().modified().unwrap();

    std::thread::sleep(Duration::from_millis(20));
    let second = compile(&folder, "cached", &text).unwrap();
    assert_eq!(second, first);
    assert_eq!(fs::metadata(&second).unwrap().modified().unwrap(), written);

    let changed = text.replace("4e-14", "4.1e-14");
    assert_ne!(changed, text);
    let third = compile(&folder, "cached", &changed).unwrap();
    assert_ne!(third, first);
    assert!(third.is_file() && first.is_file());

    // nothing is left beside the libraries
    let names: Vec<String> = fs::read_dir(folder.join("osdi")).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    assert_eq!(names.len(), 2, "{names:?}");
}

#[test]
fn compile_error_carries_openvaf_lines() {
    let folder = scratch("broken");
    let text = module_text(&pad_only("broken")).unwrap().replace("electrical pad_branch;", "electrical above;");
    let error = compile(&folder, "broken", &text).unwrap_err();
    assert!(error.contains("error"), "{error}");
    assert!(error.contains("above"), "{error}");
    assert!(!error.contains('\u{1b}'), "{error}");
    assert!(!folder.join("osdi").read_dir().unwrap().any(|entry| entry.unwrap().path().extension().is_some_and(|ext| ext == "osdi")));
}

// SIZE

/// A module of a real cell's size: 35 columns of 100 rows in three surfaces of
/// two devices, and coefficient curves of 150 points.
#[test]
fn realistic_module_compiles() {
    let columns: Vec<f64> = (0..35).map(|index| -0.5 + 4.3 * index as f64 / 34.0).collect();
    let rows: Vec<f64> = (0..100).map(|index| -0.3 + 3.9 * index as f64 / 99.0).collect();
    let big = |scale: f64| Surface {
        gate: columns.clone(),
        columns: columns
            .iter()
            .map(|&g| curve(&rows, &rows.iter().map(|&p| scale * (g + 0.6) * (p + 0.4).sqrt()).collect::<Vec<f64>>()))
            .collect(),
    };
    let times: Vec<f64> = (0..150).map(|index| index as f64 * 5e-12).collect();
    let ramp = |from: f64| curve(&times, &times.iter().map(|&t| from + (1.0 - 2.0 * from) * (t / 745e-12)).collect::<Vec<f64>>());

    let mut model = driver("realistic", true, 0.0, 0.0);
    for device in [model.nmos.as_mut().unwrap(), model.pmos.as_mut().unwrap()] {
        device.current = big(1e-3);
        device.gate_charge = big(1e-14);
        device.drain_charge = big(2e-14);
    }
    for gate in [model.ngate.as_mut().unwrap(), model.pgate.as_mut().unwrap()] {
        (gate.rise_up, gate.rise_down, gate.fall_up, gate.fall_down) = (ramp(1.0), ramp(0.0), ramp(0.0), ramp(1.0));
    }

    let folder = scratch("realistic");
    let text = module_text(&model).unwrap();
    fs::write(folder.join("realistic.va"), &text).unwrap();
    let start = Instant::now();
    compile(&folder, "realistic", &text).unwrap();
    eprintln!("realistic module: {} lines, {} bytes, openvaf {:.1} s", text.lines().count(), text.len(), start.elapsed().as_secs_f64());
}

/// The built TriOut16mA module at typ: its enable takes the driven pad into the
/// driver-off state and back, in both drive states.
#[test]
fn the_built_triout16ma_module_lets_go_of_the_pad_on_its_enable_and_takes_it_again() {
    let source = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/macro/sg13g2_IOPadTriOut16mA_typ.va");
    let text = fs::read_to_string(&source).unwrap_or_else(|error| panic!("{}: {error}; plivet build writes it", source.display()));
    let folder = scratch("triout16ma_enable");
    let library = compile(&folder.join("build"), "sg13g2_IOPadTriOut16mA_typ", &text).unwrap();

    // n1 drives high and n2 low, each into 1 kohm to Vcc/2
    let deck = format!(
        "* the built TriOut16mA module on its enable\n.control\npre_osdi {}\n.endc\n.model tri sg13g2_IOPadTriOut16mA_typ\n\
         vpu pu 0 {VCC}\nvhalf half 0 {}\nvhigh high 0 {VDD}\nvlow low 0 0\n\
         venable enable 0 pwl(0 {VDD} 2n {VDD} 2.02n 0 6n 0 6.02n {VDD})\n\
         rone one half 1k\nrtwo two half 1k\n\
         n1 one pu 0 high enable tri\nn2 two pu 0 low enable tri\n\
         .control\ntran 1p 10n 0 5p\n\
         wrdata out.txt v(one) v(two) v(n1#ngate) v(n1#pgate) v(n2#ngate) v(n2#pgate)\n.endc\n.end\n",
        library.display(),
        VCC / 2.0
    );
    let job = Job { name: "triout16ma_enable".to_string(), deck, outputs: vec![Output { file: "out.txt".to_string(), min_rows: 100 }] };
    let result = runner(&folder).run(&job).unwrap();
    let rows: Vec<Vec<f64>> = fs::read_to_string(result.dir.join("out.txt"))
        .unwrap()
        .lines()
        .filter(|line| !line.trim().is_empty())
        .map(|line| line.split_whitespace().map(|field| field.parse().unwrap()).collect())
        .collect();
    let column = |index: usize| -> Vec<f64> { rows.iter().map(|row| row[2 * index + 1]).collect() };
    let time: Vec<f64> = rows.iter().map(|row| row[0]).collect();
    let (high_pad, low_pad) = (column(0), column(1));
    let gates = [column(2), column(3), column(4), column(5)];

    // driven: the pads sit near their rails, well away from Vcc/2
    for at in [1.9e-9, 9.9e-9] {
        assert!(value_at(&time, &high_pad, at) > 0.9 * VCC, "high pad at {at:e}: {}", value_at(&time, &high_pad, at));
        assert!(value_at(&time, &low_pad, at) < 0.1 * VCC, "low pad at {at:e}: {}", value_at(&time, &low_pad, at));
    }

    // disabled: both pads at the resistor's Vcc/2, ngate at iovss and pgate at iovdd
    for pad in [&high_pad, &low_pad] {
        assert!((value_at(&time, pad, 5.9e-9) - VCC / 2.0).abs() < 0.01, "disabled pad {}", value_at(&time, pad, 5.9e-9));
    }
    for (index, rail) in [(0, 0.0), (1, VCC), (2, 0.0), (3, VCC)] {
        let found = value_at(&time, &gates[index], 5.9e-9);
        assert!((found - rail).abs() < 0.01, "gate {index} at {found} against {rail}");
    }
}
