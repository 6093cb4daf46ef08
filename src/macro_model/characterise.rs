use std::path::Path;

use super::blocks::{self, Blocks, OutputStage, PredriverBlock, PredriverKind};
use super::{
    even, gate_columns, Admittance, Characterisation, ChargeGrid, Device, DeviceSweep, FixtureRun, GateLoad, PredriverSweep,
    AC_FREQUENCY, AC_GATE_POINTS, AC_PAD_MARGIN, AC_PAD_POINTS, ADMITTANCE_FIRST, ADMITTANCE_LAST, ADMITTANCE_MIN_POINTS,
    FIXTURE_OHMS, GATE_MARGIN,
};
use crate::benches::{ports, read_columns, render, state_inputs, template, State, OPTIONS, WINDOW_DOUBLINGS};
use crate::kit::{Cell, Corner, Netlist};
use crate::project::Project;
use crate::runner::{Job, JobResult, Output, Runner};

pub const DEVICE_STEP: f64 = 0.02;
pub const PREDRIVER_STEP: f64 = 0.01;
pub const PREDRIVER_MARGIN: f64 = 1.0; // the forced output reaches 1 V past both rails
pub const PREDRIVER_AC_POINTS: usize = 7;
pub const EDGE_TIME: f64 = 20e-12;
pub const FIXTURE_WINDOW_NS: f64 = 10.0;
pub const FIXTURE_STEP: f64 = 5e-12;
pub const SETTLED_FRACTION: f64 = 1e-3; // of Vcc
pub const ADMITTANCE_PER_DECADE: f64 = 4.0;

// Axis values read back may differ from the listed ones by the simulator's rounding
const AXIS_TOLERANCE: f64 = 1e-6;

// BENCHES

/// One run of a cell's characterisation.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bench {
    DeviceDc(Device),
    DeviceAc(Device),
    Predriver { high: bool },
    Fixture { rising: bool, load: GateLoad, window_ns: f64 },
    Admittance,
}

impl Bench {
    pub fn name(self) -> String {
        match self {
            Bench::DeviceDc(device) => format!("macro_dc_{}", device.name()),
            Bench::DeviceAc(device) => format!("macro_ac_{}", device.name()),
            Bench::Predriver { high } => format!("macro_predriver_{}", if high { "high" } else { "low" }),
            Bench::Fixture { rising, load, window_ns } => {
                format!("macro_fixture_{}_{}/{window_ns}ns", if rising { "rise" } else { "fall" }, load.name())
            }
            Bench::Admittance => "macro_admittance".to_string(),
        }
    }
}

/// Volts and seconds as the decks print them, free of binary rounding.
fn number(value: f64) -> String {
    let rounded = (value * 1e9).round() / 1e9;
    format!("{}", if rounded == 0.0 { 0.0 } else { rounded })
}

fn list(values: &[f64]) -> String {
    values.iter().map(|&value| number(value)).collect::<Vec<_>>().join(" ")
}

/// The gate voltage of each current column: the drive for the nmos, Vcc less it for the pmos.
pub fn column_gates(device: Device, vcc: f64) -> Vec<f64> {
    let drives = gate_columns(vcc);
    match device {
        Device::Nmos => drives,
        Device::Pmos => drives.iter().map(|drive| vcc - drive).collect(),
    }
}

/// The pad rows of the bare-device DC sweeps, -Vcc to 2 Vcc.
pub fn device_pads(vcc: f64) -> Vec<f64> {
    steps(-vcc, 2.0 * vcc, DEVICE_STEP)
}

/// The forced pre-driver outputs, -1 V to Vcc + 1 V.
pub fn predriver_voltages(vcc: f64) -> Vec<f64> {
    steps(-PREDRIVER_MARGIN, vcc + PREDRIVER_MARGIN, PREDRIVER_STEP)
}

fn steps(first: f64, last: f64, step: f64) -> Vec<f64> {
    let count = ((last - first) / step).round() as usize + 1;
    (0..count).map(|k| ((first + step * k as f64) * 1e9).round() / 1e9).collect()
}

pub fn ac_gates(vcc: f64) -> Vec<f64> {
    even(-GATE_MARGIN, vcc + GATE_MARGIN, AC_GATE_POINTS)
}

pub fn ac_pads(vcc: f64) -> Vec<f64> {
    even(-AC_PAD_MARGIN, vcc + AC_PAD_MARGIN, AC_PAD_POINTS)
}

/// Log spaced from ADMITTANCE_FIRST to ADMITTANCE_LAST, both ends included.
pub fn admittance_frequencies() -> Vec<f64> {
    let (first, last) = (ADMITTANCE_FIRST.log10(), ADMITTANCE_LAST.log10());
    let count = (((last - first) * ADMITTANCE_PER_DECADE).ceil() as usize + 1).max(ADMITTANCE_MIN_POINTS);
    even(first, last, count).into_iter().map(|exponent| significant(10f64.powf(exponent))).collect()
}

fn significant(value: f64) -> f64 {
    format!("{value:.6e}").parse().expect("a formatted number parses")
}

// DECKS

struct Setup<'a> {
    project: &'a Project,
    cell: &'a Cell,
    corner: &'a Corner,
    blocks: Blocks,
}

impl Setup<'_> {
    fn new<'a>(project: &'a Project, cell: &'a Cell, corner: &'a Corner) -> Result<Setup<'a>, String> {
        let netlist = Netlist::read(&project.kit.io_netlist)?;
        let blocks = blocks::read(&netlist, cell)?;
        Ok(Setup { project, cell, corner, blocks })
    }

    fn vcc(&self) -> f64 {
        self.corner.iovdd
    }

    fn common(&self, netlist: &Path) -> Result<Vec<(&'static str, String)>, String> {
        Ok(vec![
            ("corner", self.corner.name.clone()),
            ("diode_fix", self.project.root.join("spice/diode_fix.lib").display().to_string()),
            ("models", self.project.kit.corner_libraries(self.corner)?),
            ("netlist", netlist.display().to_string()),
            ("temp", format!("{}", self.corner.temp)),
            ("options", OPTIONS.to_string()),
            ("vdd", number(self.corner.vdd)),
            ("iovdd", number(self.vcc())),
        ])
    }

    fn job(&self, bench: Bench, file: &str, values: &[(&str, String)], outputs: Vec<Output>) -> Result<Job, String> {
        Ok(Job {
            name: format!("{}/{}/{}", self.cell.name, self.corner.name, bench.name()),
            deck: render(&template(&self.project.root, file)?, values)?,
            outputs,
        })
    }

    fn output(&self) -> Result<&OutputStage, String> {
        self.blocks.output.as_ref().ok_or(format!("{} has no output stage", self.cell.name))
    }

    fn predriver(&self) -> Result<&PredriverBlock, String> {
        self.blocks.predriver.as_ref().ok_or(format!("{} has no pre-driver", self.cell.name))
    }

    fn device_dc(&self, device: Device) -> Result<Job, String> {
        let block = self.output()?.subckt(device).to_string();
        let pads = device_pads(self.vcc());
        let gates = column_gates(device, self.vcc());
        let mut values = self.common(&self.project.kit.io_netlist)?;
        values.extend([
            ("block", block),
            ("gates", list(&gates)),
            ("first", number(pads[0])),
            ("last", number(pads[pads.len() - 1])),
            ("step", number(DEVICE_STEP)),
        ]);
        let rows = gates.len() * pads.len();
        self.job(Bench::DeviceDc(device), "macro_device_dc.sp", &values, vec![Output { file: "device_dc.txt".into(), min_rows: rows }])
    }

    fn device_ac(&self, device: Device) -> Result<Job, String> {
        let block = self.output()?.subckt(device).to_string();
        let mut values = self.common(&self.project.kit.io_netlist)?;
        values.extend([
            ("block", block),
            ("gates", list(&ac_gates(self.vcc()))),
            ("pads", list(&ac_pads(self.vcc()))),
            ("frequency", format!("{AC_FREQUENCY:e}")),
        ]);
        let rows = AC_GATE_POINTS * AC_PAD_POINTS;
        self.job(Bench::DeviceAc(device), "macro_device_ac.sp", &values, vec![Output { file: "device_ac.txt".into(), min_rows: rows }])
    }

    /// The pre-driver's instance nodes and its held inputs besides core.
    fn predriver_values(&self, block: &PredriverBlock) -> Vec<(&'static str, String)> {
        let nodes: Vec<&str> = block
            .kind
            .ports()
            .iter()
            .map(|port| match *port {
                "ngate" => "ngate_out",
                "pgate" => "pgate_out",
                other => other,
            })
            .collect();
        let enable = match block.kind {
            PredriverKind::Decode => format!("ven en 0 {}", number(self.corner.vdd)),
            PredriverKind::LevelUpInv => String::new(),
        };
        vec![("block", block.subckt.clone()), ("nodes", nodes.join(" ")), ("enable", enable)]
    }

    /// Both pre-driver outputs are the inverse of core, so core low holds them high.
    fn predriver_run(&self, high: bool) -> Result<Job, String> {
        let block = self.predriver()?;
        let voltages = predriver_voltages(self.vcc());
        let mut values = self.common(&self.project.kit.io_netlist)?;
        values.extend(self.predriver_values(block));
        values.extend([
            ("state", if high { "high" } else { "low" }.to_string()),
            ("core", number(if high { 0.0 } else { self.corner.vdd })),
            ("first", number(voltages[0])),
            ("last", number(voltages[voltages.len() - 1])),
            ("step", number(PREDRIVER_STEP)),
            ("biases", list(&even(0.0, self.vcc(), PREDRIVER_AC_POINTS))),
            ("frequency", format!("{AC_FREQUENCY:e}")),
        ]);
        let outputs = vec![
            Output { file: "predriver_dc.txt".into(), min_rows: voltages.len() },
            Output { file: "predriver_ac.txt".into(), min_rows: PREDRIVER_AC_POINTS },
        ];
        self.job(Bench::Predriver { high }, "macro_predriver.sp", &values, outputs)
    }

    fn fixture(&self, rising: bool, load: GateLoad, window_ns: f64) -> Result<Job, String> {
        let block = self.predriver()?;
        let output = self.output()?;
        let (before, after) = if rising { (0.0, self.corner.vdd) } else { (self.corner.vdd, 0.0) };
        let loads = match load {
            GateLoad::Ground => format!("rngate ngate iovss {FIXTURE_OHMS}\nrpgate pgate iovss {FIXTURE_OHMS}"),
            GateLoad::Supply => format!("rngate ngate iovdd {FIXTURE_OHMS}\nrpgate pgate iovdd {FIXTURE_OHMS}"),
            GateLoad::Alone => String::new(),
        };
        let mut values = self.common(&self.project.kit.io_netlist)?;
        values.extend(self.predriver_values(block));
        values.extend([
            ("nmos", output.nmos.clone()),
            ("pmos", output.pmos.clone()),
            ("edge", if rising { "rises" } else { "falls" }.to_string()),
            ("load", load.name().to_string()),
            ("loads", loads),
            ("core_before", number(before)),
            ("core_after", number(after)),
            ("edge_time", format!("{EDGE_TIME:e}")),
            ("pad", number(self.vcc() / 2.0)),
            ("window", format!("{window_ns}n")),
            ("step", format!("{FIXTURE_STEP:e}")),
        ]);
        let outputs = vec![
            Output { file: "fixture.txt".into(), min_rows: (window_ns * 1e-9 / FIXTURE_STEP).round() as usize },
            Output { file: "settled.txt".into(), min_rows: 1 },
        ];
        self.job(Bench::Fixture { rising, load, window_ns }, "macro_fixture.sp", &values, outputs)
    }

    fn admittance(&self) -> Result<Job, String> {
        let (inputs, subckt) = state_inputs(self.cell, self.corner, State::Off)?;
        let frequencies = admittance_frequencies();
        let netlist = self.project.netlist_path(self.cell);
        let mut values = self.common(&netlist)?;
        values.extend([
            ("cell", self.cell.name.clone()),
            ("inputs", inputs),
            ("subckt", subckt),
            ("ports", ports(self.cell)),
            ("bias", number(self.vcc() / 2.0)),
            ("first", format!("{:e}", frequencies[0])),
            ("last", format!("{:e}", frequencies[frequencies.len() - 1])),
            ("frequencies", frequencies.iter().map(|frequency| format!("{frequency:e}")).collect::<Vec<_>>().join(" ")),
        ]);
        let outputs = vec![Output { file: "admittance.txt".into(), min_rows: frequencies.len() }];
        self.job(Bench::Admittance, "macro_admittance.sp", &values, outputs)
    }

    fn job_for(&self, bench: Bench) -> Result<Job, String> {
        match bench {
            Bench::DeviceDc(device) => self.device_dc(device),
            Bench::DeviceAc(device) => self.device_ac(device),
            Bench::Predriver { high } => self.predriver_run(high),
            Bench::Fixture { rising, load, window_ns } => self.fixture(rising, load, window_ns),
            Bench::Admittance => self.admittance(),
        }
    }

    fn benches(&self) -> Vec<Bench> {
        let mut found = Vec::new();
        if self.blocks.output.is_some() {
            for device in [Device::Nmos, Device::Pmos] {
                found.extend([Bench::DeviceDc(device), Bench::DeviceAc(device)]);
            }
            found.extend([Bench::Predriver { high: true }, Bench::Predriver { high: false }]);
            for rising in [true, false] {
                for load in GateLoad::ALL {
                    found.push(Bench::Fixture { rising, load, window_ns: FIXTURE_WINDOW_NS });
                }
            }
        }
        found.push(Bench::Admittance);
        found
    }
}

/// Every run of one cell at one corner, the fixtures at their first window.
pub fn benches(project: &Project, cell: &Cell, corner: &Corner) -> Result<Vec<(Bench, Job)>, String> {
    let setup = Setup::new(project, cell, corner)?;
    setup.benches().into_iter().map(|bench| Ok((bench, setup.job_for(bench)?))).collect()
}

pub fn jobs(project: &Project, cell: &Cell, corner: &Corner) -> Result<Vec<Job>, String> {
    Ok(benches(project, cell, corner)?.into_iter().map(|(_, job)| job).collect())
}

// CHARACTERISATION

fn run_all(runner: &Runner, jobs: &[Job]) -> Result<Vec<JobResult>, String> {
    runner.run_all(jobs).into_iter().map(|result| result.map_err(|error| error.to_string())).collect()
}

/// Runs every bench of one cell at one corner and reads them back. The
/// fixture runs whose gates have not settled are run again with twice the
/// window, at most WINDOW_DOUBLINGS times.
pub fn characterise(project: &Project, runner: &Runner, cell: &Cell, corner: &Corner) -> Result<Characterisation, String> {
    let setup = Setup::new(project, cell, corner)?;
    let netlist = project.netlist_path(cell);
    if !netlist.is_file() {
        return Err(format!("{} is missing; write the cell netlists first", netlist.display()));
    }
    let vcc = setup.vcc();

    // first pass
    let benches = setup.benches();
    let jobs: Vec<Job> = benches.iter().map(|&bench| setup.job_for(bench)).collect::<Result<_, _>>()?;
    let results = run_all(runner, &jobs)?;
    let folder = |wanted: Bench| -> &Path {
        let at = benches.iter().position(|&bench| bench == wanted).expect("every bench was run");
        &results[at].dir
    };

    // output stage
    let mut devices = Vec::new();
    if setup.blocks.output.is_some() {
        for device in [Device::Nmos, Device::Pmos] {
            let sweep = read_device_dc(folder(Bench::DeviceDc(device)), device, vcc)?;
            let grid = read_device_ac(folder(Bench::DeviceAc(device)), device, vcc)?;
            check_charge_signs(&grid)?;
            devices.push((sweep, grid));
        }
    }

    // pre-driver
    let mut predrivers = Vec::new();
    if setup.blocks.predriver.is_some() {
        let high = read_predriver(folder(Bench::Predriver { high: true }), vcc)?;
        let low = read_predriver(folder(Bench::Predriver { high: false }), vcc)?;
        predrivers = combine_predriver(&high, &low)?;
    }

    // fixtures, each window doubled until the gates settle
    let mut fixtures = Vec::new();
    for &bench in &benches {
        let Bench::Fixture { rising, load, .. } = bench else { continue };
        let mut dir = folder(bench).to_path_buf();
        let mut window_ns = FIXTURE_WINDOW_NS;
        let mut doublings = 0;
        loop {
            let (run, settled) = read_fixture(&dir, rising, load, window_ns)?;
            let gap = settling_gap(&run, settled);
            if gap <= SETTLED_FRACTION * vcc {
                fixtures.push(run);
                break;
            }
            if doublings == WINDOW_DOUBLINGS {
                return Err(format!(
                    "{}: a gate is {:.3} mV from its settled value at the end of {window_ns} ns",
                    setup.job_for(Bench::Fixture { rising, load, window_ns })?.name,
                    gap * 1e3
                ));
            }
            doublings += 1;
            window_ns *= 2.0;
            let job = setup.job_for(Bench::Fixture { rising, load, window_ns })?;
            dir = run_all(runner, &[job])?.remove(0).dir;
        }
    }

    let admittance = read_admittance(folder(Bench::Admittance))?;
    Ok(Characterisation {
        cell: cell.name.clone(),
        corner: corner.name.clone(),
        vdd: corner.vdd,
        vcc,
        devices,
        predrivers,
        fixtures,
        admittance,
    })
}

// READING

fn near(found: f64, wanted: f64) -> bool {
    (found - wanted).abs() <= AXIS_TOLERANCE * wanted.abs().max(1.0)
}

fn check_axis(file: &Path, what: &str, found: &[f64], wanted: &[f64]) -> Result<(), String> {
    if found.len() != wanted.len() {
        return Err(format!("{}: {} {what} rows, expected {}", file.display(), found.len(), wanted.len()));
    }
    if let Some(row) = (0..found.len()).find(|&row| !near(found[row], wanted[row])) {
        return Err(format!("{}: {what} row {} is {}, expected {}", file.display(), row + 1, found[row], wanted[row]));
    }
    Ok(())
}

/// The pad sweeps of every gate column, ngspice's source current turned into the current into the pad.
pub fn read_device_dc(dir: &Path, device: Device, vcc: f64) -> Result<DeviceSweep, String> {
    let file = dir.join("device_dc.txt");
    let columns = read_columns(&file, 1)?;
    let gates = column_gates(device, vcc);
    let pads = device_pads(vcc);
    if columns[0].len() != gates.len() * pads.len() {
        return Err(format!(
            "{}: {} rows, expected {} gate columns of {} pad rows",
            file.display(),
            columns[0].len(),
            gates.len(),
            pads.len()
        ));
    }

    let mut current = Vec::new();
    for (column, chunk) in columns[0].chunks(pads.len()).enumerate() {
        check_axis(&file, &format!("pad (gate column {})", column + 1), chunk, &pads)?;
        let start = column * pads.len();
        current.push(columns[1][start..start + pads.len()].iter().map(|value| -value).collect::<Vec<f64>>());
    }

    let off_column = gate_columns(vcc).iter().position(|&drive| drive == 0.0).ok_or("the gate columns have no drive of 0 V")?;
    let off = current[off_column].clone();
    Ok(DeviceSweep { device, gate: gates, pad: pads, current, off })
}

/// Im(Y) / omega of both stimuli at every bias; ngspice's source currents are turned into currents into the device.
pub fn read_device_ac(dir: &Path, device: Device, vcc: f64) -> Result<ChargeGrid, String> {
    let file = dir.join("device_ac.txt");
    let columns = read_columns(&file, 4)?;
    let (gates, pads) = (ac_gates(vcc), ac_pads(vcc));
    let rows = gates.len() * pads.len();
    check_axis(&file, "frequency", &columns[0], &vec![AC_FREQUENCY; rows])?;

    let omega = 2.0 * std::f64::consts::PI * AC_FREQUENCY;
    let width = pads.len();
    let table = |vector: usize| -> Vec<Vec<f64>> {
        columns[vector].chunks(width).map(|row| row.iter().map(|value| -value / omega).collect()).collect()
    };
    Ok(ChargeGrid {
        device,
        gate_by_gate: table(1),
        pad_by_gate: table(2),
        gate_by_pad: table(3),
        pad_by_pad: table(4),
        gate: gates,
        pad: pads,
    })
}

/// C_gg and C_dd are positive and dQg/dVpad negative at every bias of the grid.
pub fn check_charge_signs(grid: &ChargeGrid) -> Result<(), String> {
    let tables: [(&str, &Vec<Vec<f64>>, f64); 3] = [
        ("dQg/dVg", &grid.gate_by_gate, 1.0),
        ("dQd/dVpad", &grid.pad_by_pad, 1.0),
        ("dQg/dVpad", &grid.gate_by_pad, -1.0),
    ];
    for (name, table, sign) in tables {
        if table.len() != grid.gate.len() || table.iter().any(|row| row.len() != grid.pad.len()) {
            return Err(format!("{} charge grid: {name} is not {} by {}", grid.device.name(), grid.gate.len(), grid.pad.len()));
        }
        for (g, row) in table.iter().enumerate() {
            if let Some(p) = row.iter().position(|&value| value.is_nan() || value * sign <= 0.0) {
                return Err(format!(
                    "{} charge grid: {name} is {:.4e} F at gate {:.3} V, pad {:.3} V; it must be {}",
                    grid.device.name(),
                    row[p],
                    grid.gate[g],
                    grid.pad[p],
                    if sign > 0.0 { "positive" } else { "negative" }
                ));
            }
        }
    }
    Ok(())
}

/// One input state of the pre-driver: the forced voltage, the currents out of
/// the ngate and pgate outputs, and their mean AC capacitances.
#[derive(Clone, Debug, PartialEq)]
pub struct PredriverState {
    pub voltage: Vec<f64>,
    pub ngate: Vec<f64>,
    pub pgate: Vec<f64>,
    pub ngate_capacitance: Vec<f64>,
    pub pgate_capacitance: Vec<f64>,
}

pub fn read_predriver(dir: &Path, vcc: f64) -> Result<PredriverState, String> {
    let file = dir.join("predriver_dc.txt");
    let dc = read_columns(&file, 2)?;
    let voltage = predriver_voltages(vcc);
    check_axis(&file, "forced output", &dc[0], &voltage)?;

    let file = dir.join("predriver_ac.txt");
    let ac = read_columns(&file, 2)?;
    check_axis(&file, "frequency", &ac[0], &[AC_FREQUENCY; PREDRIVER_AC_POINTS])?;
    let omega = 2.0 * std::f64::consts::PI * AC_FREQUENCY;
    let capacitance = |vector: &Vec<f64>| vector.iter().map(|value| -value / omega).collect();
    Ok(PredriverState {
        voltage,
        ngate: dc[1].clone(),
        pgate: dc[2].clone(),
        ngate_capacitance: capacitance(&ac[1]),
        pgate_capacitance: capacitance(&ac[2]),
    })
}

/// Each gate's sweep from the two input states; C_pre is the mean over both states' AC points.
pub fn combine_predriver(high: &PredriverState, low: &PredriverState) -> Result<Vec<PredriverSweep>, String> {
    if high.voltage != low.voltage {
        return Err("the pre-driver's high and low sweeps have different forced voltages".to_string());
    }
    let mean = |first: &[f64], second: &[f64]| -> Result<f64, String> {
        let all: Vec<f64> = first.iter().chain(second).copied().collect();
        if all.is_empty() || all.iter().any(|value| !value.is_finite() || *value <= 0.0) {
            return Err(format!("the pre-driver's output capacitances {all:?} are not all positive"));
        }
        Ok(all.iter().sum::<f64>() / all.len() as f64)
    };
    Ok(vec![
        PredriverSweep {
            gate: Device::Nmos,
            voltage: high.voltage.clone(),
            high: high.ngate.clone(),
            low: low.ngate.clone(),
            capacitance: mean(&high.ngate_capacitance, &low.ngate_capacitance)?,
        },
        PredriverSweep {
            gate: Device::Pmos,
            voltage: high.voltage.clone(),
            high: high.pgate.clone(),
            low: low.pgate.clone(),
            capacitance: mean(&high.pgate_capacitance, &low.pgate_capacitance)?,
        },
    ])
}

/// The fixture's waveforms and the two gates' settled voltages after the edge.
pub fn read_fixture(dir: &Path, rising: bool, load: GateLoad, window_ns: f64) -> Result<(FixtureRun, [f64; 2]), String> {
    let file = dir.join("fixture.txt");
    let wave = read_columns(&file, 4)?;
    let time = &wave[0];
    let least = (window_ns * 1e-9 / FIXTURE_STEP).round() as usize;
    if time.len() < least || !near(time[time.len() - 1] * 1e9, window_ns) {
        return Err(format!("{}: {} rows ending at {:e} s, expected at least {least} to {window_ns} ns", file.display(), time.len(), time[time.len() - 1]));
    }
    if let Some(row) = (1..time.len()).find(|&row| time[row] <= time[row - 1]) {
        return Err(format!("{}: time does not rise at row {}", file.display(), row + 1));
    }
    let file = dir.join("settled.txt");
    let settled = read_columns(&file, 2)?;
    if settled[0].len() != 1 {
        return Err(format!("{}: {} rows, expected one", file.display(), settled[0].len()));
    }
    let run = FixtureRun {
        rising,
        load,
        time: wave[0].clone(),
        ngate: wave[1].clone(),
        pgate: wave[2].clone(),
        ngate_current: wave[3].clone(),
        pgate_current: wave[4].clone(),
    };
    Ok((run, [settled[1][0], settled[2][0]]))
}

/// The larger distance of either gate's last value from its settled value.
pub fn settling_gap(run: &FixtureRun, settled: [f64; 2]) -> f64 {
    let last = run.time.len() - 1;
    (run.ngate[last] - settled[0]).abs().max((run.pgate[last] - settled[1]).abs())
}

pub fn read_admittance(dir: &Path) -> Result<Admittance, String> {
    let file = dir.join("admittance.txt");
    let columns = read_columns(&file, 2)?;
    check_axis(&file, "frequency", &columns[0], &admittance_frequencies())?;
    Ok(Admittance { frequency: columns[0].clone(), conductance: columns[1].clone(), susceptance: columns[2].clone() })
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;
    use rayon::prelude::*;
    use std::path::PathBuf;
    use std::time::Instant;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = root().join("target/tmp/macro_characterise").join(name);
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn rows(columns: &[Vec<f64>]) -> String {
        let mut text = String::new();
        for row in 0..columns[0].len() {
            for vector in &columns[1..] {
                text.push_str(&format!("{:e} {:e} ", columns[0][row], vector[row]));
            }
            text.push('\n');
        }
        text
    }

    fn cell<'a>(project: &'a Project, name: &str) -> &'a Cell {
        project.cells.iter().find(|cell| cell.name == name).unwrap()
    }

    #[test]
    fn axes() {
        assert_eq!(column_gates(Device::Pmos, 3.3)[..3], [3.8, 3.3, 2.8]);
        assert_eq!(column_gates(Device::Pmos, 3.3).last(), Some(&-0.5));
        assert_eq!(column_gates(Device::Nmos, 3.3), gate_columns(3.3));
        let pads = device_pads(3.3);
        assert_eq!((pads.len(), pads[0], pads[1], pads[pads.len() - 1]), (496, -3.3, -3.28, 6.6));
        let forced = predriver_voltages(3.0);
        assert_eq!((forced.len(), forced[0], forced[forced.len() - 1]), (501, -1.0, 4.0));
        assert_eq!(list(&[3.3 - 0.6, -0.0, 1e-12]), "2.7 0 0");

        let frequencies = admittance_frequencies();
        assert!(frequencies.len() >= ADMITTANCE_MIN_POINTS);
        assert_eq!((frequencies[0], frequencies[frequencies.len() - 1]), (ADMITTANCE_FIRST, ADMITTANCE_LAST));
        let ratios: Vec<f64> = frequencies.windows(2).map(|pair| pair[1] / pair[0]).collect();
        assert!(ratios.iter().all(|ratio| (ratio / ratios[0] - 1.0).abs() < 1e-5), "{ratios:?}");
    }

    #[test]
    fn shared_blocks_are_one_cache_entry() {
        let project = Project::open(root()).unwrap();
        let runner = project.runner().unwrap();
        let typ = &project.corners[0];
        let setup = |name: &str| Setup::new(&project, cell(&project, name), typ).unwrap();
        let (out16, tri16, out4) = (setup("sg13g2_IOPadOut16mA"), setup("sg13g2_IOPadTriOut16mA"), setup("sg13g2_IOPadOut4mA"));
        let key = |setup: &Setup, bench: Bench| runner.key(&setup.job_for(bench).unwrap()).unwrap();

        // the output stage of Out16mA and TriOut16mA, and the pre-driver of the Out cells
        for bench in [Bench::DeviceDc(Device::Nmos), Bench::DeviceDc(Device::Pmos), Bench::DeviceAc(Device::Nmos), Bench::DeviceAc(Device::Pmos)] {
            assert_eq!(key(&out16, bench), key(&tri16, bench), "{bench:?}");
            assert_ne!(key(&out16, bench), key(&out4, bench), "{bench:?}");
        }
        let title = out16.job_for(Bench::DeviceDc(Device::Nmos)).unwrap().deck.lines().next().unwrap().to_string();
        assert_eq!(title, "* plivet bare-device DC: sg13g2_Clamp_N8N8D at typ, pad swept from -3.3 V to 6.6 V at each gate voltage");
        let high = Bench::Predriver { high: true };
        assert_eq!(key(&out16, high), key(&out4, high));
        assert_ne!(key(&out16, high), key(&tri16, high));
        assert_ne!(key(&out16, high), key(&out16, Bench::Predriver { high: false }));

        // the fixtures name their blocks
        let fixture = Bench::Fixture { rising: true, load: GateLoad::Ground, window_ns: FIXTURE_WINDOW_NS };
        assert_ne!(key(&out16, fixture), key(&tri16, fixture));
        let longer = Bench::Fixture { rising: true, load: GateLoad::Ground, window_ns: 2.0 * FIXTURE_WINDOW_NS };
        assert_ne!(key(&out16, fixture), key(&out16, longer));
    }

    #[test]
    fn decks_for_every_cell_and_corner() {
        let project = Project::open(root()).unwrap();
        for corner in &project.corners {
            for cell in &project.cells {
                let benches = benches(&project, cell, corner).unwrap();
                let expected = if cell.has_driver() { 13 } else { 1 };
                assert_eq!(benches.len(), expected, "{}", cell.name);
                for (bench, job) in &benches {
                    assert!(job.name.starts_with(&format!("{}/{}/", cell.name, corner.name)), "{}", job.name);
                    let deck = &job.deck;
                    match bench {
                        Bench::DeviceDc(device) => {
                            let line = deck.lines().find(|line| line.starts_with("foreach vg ")).unwrap();
                            assert_eq!(line, format!("foreach vg {}", list(&column_gates(*device, corner.iovdd))));
                            assert!(!deck.contains(&cell.name), "{deck}");
                        }
                        Bench::DeviceAc(_) => {
                            assert!(deck.contains(&format!("foreach vp {}\n", list(&ac_pads(corner.iovdd)))));
                            assert!(deck.contains("ac lin 1 1e8 1e8\n"));
                            assert!(!deck.contains(&cell.name), "{deck}");
                        }
                        Bench::Predriver { high } => {
                            let core = if *high { "vcore core 0 0\n".to_string() } else { format!("vcore core 0 {}\n", corner.vdd) };
                            assert!(deck.contains(&core), "{deck}");
                            assert_eq!(deck.contains("\nven en 0 "), cell.driver_off == "enable", "{deck}");
                            assert!(!deck.contains(&cell.name), "{deck}");
                        }
                        Bench::Fixture { rising, load, .. } => {
                            let (before, after) = if *rising { (0.0, corner.vdd) } else { (corner.vdd, 0.0) };
                            assert!(deck.contains(&format!("vcore core 0 dc {before} pwl(0 {before} 2e-11 {after})\n")), "{deck}");
                            assert!(deck.contains(&format!("vpad pad 0 {}\n", corner.iovdd / 2.0)), "{deck}");
                            assert_eq!(deck.matches(&format!(" {FIXTURE_OHMS}\n")).count(), if *load == GateLoad::Alone { 0 } else { 2 });
                            assert!(deck.contains("tran 1p 10n 0 5e-12\n"), "{deck}");
                            assert!(!deck.contains(&cell.name), "{deck}");
                        }
                        Bench::Admittance => {
                            assert!(deck.contains(&format!("vpad pad 0 dc {} ac 1\n", corner.iovdd / 2.0)), "{deck}");
                            assert!(deck.contains(&project.netlist_path(cell).display().to_string()));
                            let off = if cell.driver_off == "enable" { "vc2p_en c2p_en 0 0\n" } else { "" };
                            assert!(deck.contains(off), "{deck}");
                        }
                    }
                }
            }
        }
    }

    #[test]
    fn device_dc_reading() {
        let folder = scratch("device_dc");
        let vcc = 3.0;
        let (gates, pads) = (column_gates(Device::Pmos, vcc), device_pads(vcc));
        let mut scale = Vec::new();
        let mut current = Vec::new();
        for column in 0..gates.len() {
            for (row, pad) in pads.iter().enumerate() {
                scale.push(*pad);
                current.push(column as f64 + row as f64 * 1e-3);
            }
        }
        std::fs::write(folder.join("device_dc.txt"), rows(&[scale.clone(), current.clone()])).unwrap();
        let sweep = read_device_dc(&folder, Device::Pmos, vcc).unwrap();
        assert_eq!((sweep.current.len(), sweep.current[2].len()), (gates.len(), pads.len()));
        assert_eq!((sweep.current[2][5], sweep.off[4]), (-(2.0 + 5e-3), -(1.0 + 4e-3)));
        assert_eq!(sweep.gate[1], vcc);

        // one row short, and a pad step off the grid
        std::fs::write(folder.join("device_dc.txt"), rows(&[scale[1..].to_vec(), current[1..].to_vec()])).unwrap();
        assert!(read_device_dc(&folder, Device::Pmos, vcc).unwrap_err().contains("gate columns of 451 pad rows"));
        let mut moved = scale.clone();
        moved[pads.len() + 7] += 1e-4;
        std::fs::write(folder.join("device_dc.txt"), rows(&[moved, current])).unwrap();
        assert!(read_device_dc(&folder, Device::Pmos, vcc).unwrap_err().contains("pad (gate column 2) row 8"));
        std::fs::write(folder.join("device_dc.txt"), "-3 0.1\n-2.98 x\n").unwrap();
        assert!(read_device_dc(&folder, Device::Pmos, vcc).is_err());
        std::fs::remove_file(folder.join("device_dc.txt")).unwrap();
        assert!(read_device_dc(&folder, Device::Pmos, vcc).is_err());
    }

    fn grid_file(folder: &Path, frequency: f64, count: usize) {
        let omega = 2.0 * std::f64::consts::PI * AC_FREQUENCY;
        let scale = vec![frequency; count];
        let vectors: Vec<Vec<f64>> = [-100e-15, 30e-15, 20e-15, -60e-15]
            .iter()
            .map(|value| (0..count).map(|row| value * omega * (1.0 + row as f64 * 1e-3)).collect())
            .collect();
        std::fs::write(folder.join("device_ac.txt"), rows(&[vec![scale], vectors].concat())).unwrap();
    }

    #[test]
    fn device_ac_reading_and_signs() {
        let folder = scratch("device_ac");
        let count = AC_GATE_POINTS * AC_PAD_POINTS;
        grid_file(&folder, AC_FREQUENCY, count);
        let grid = read_device_ac(&folder, Device::Nmos, 3.3).unwrap();
        let close = |found: f64, wanted: f64| (found - wanted).abs() < 1e-21;
        assert!(close(grid.gate_by_gate[0][0], 100e-15) && close(grid.pad_by_gate[0][0], -30e-15));
        assert!(close(grid.gate_by_pad[0][0], -20e-15) && close(grid.pad_by_pad[0][0], 60e-15));
        assert!(close(grid.gate_by_gate[1][2], 100e-15 * (1.0 + 29e-3)));
        check_charge_signs(&grid).unwrap();

        // one sign just past the rule, at either end of the grid
        for (table, g, p, value, says) in [
            (0, 0, 0, 0.0, "dQg/dVg is 0.0000e0 F at gate -0.500 V, pad -0.300 V"),
            (0, 22, 26, -1e-18, "dQg/dVg"),
            (1, 3, 4, -1e-18, "dQd/dVpad"),
            (2, 22, 0, 1e-18, "dQg/dVpad"),
            (2, 0, 26, f64::NAN, "dQg/dVpad"),
        ] {
            let mut wrong = grid.clone();
            match table {
                0 => wrong.gate_by_gate[g][p] = value,
                1 => wrong.pad_by_pad[g][p] = value,
                _ => wrong.gate_by_pad[g][p] = value,
            }
            let error = check_charge_signs(&wrong).unwrap_err();
            assert!(error.contains(says), "{error}");
        }
        let mut ragged = grid.clone();
        ragged.pad_by_pad[5].pop();
        assert!(check_charge_signs(&ragged).unwrap_err().contains("not 23 by 27"));

        // a short grid and a wrong frequency
        grid_file(&folder, AC_FREQUENCY, count - 1);
        assert!(read_device_ac(&folder, Device::Nmos, 3.3).unwrap_err().contains("620 frequency rows, expected 621"));
        grid_file(&folder, 1e9, count);
        assert!(read_device_ac(&folder, Device::Nmos, 3.3).unwrap_err().contains("frequency row 1"));
    }

    fn predriver_files(folder: &Path, vcc: f64, offset: f64, capacitance: [f64; 2]) {
        let voltage = predriver_voltages(vcc);
        let ngate: Vec<f64> = voltage.iter().map(|v| offset - v * 1e-4).collect();
        let pgate: Vec<f64> = voltage.iter().map(|v| offset - v * 2e-4).collect();
        std::fs::write(folder.join("predriver_dc.txt"), rows(&[voltage, ngate, pgate])).unwrap();
        let omega = 2.0 * std::f64::consts::PI * AC_FREQUENCY;
        let scale = vec![AC_FREQUENCY; PREDRIVER_AC_POINTS];
        let ac = capacitance.map(|value| vec![-value * omega; PREDRIVER_AC_POINTS]);
        std::fs::write(folder.join("predriver_ac.txt"), rows(&[scale, ac[0].clone(), ac[1].clone()])).unwrap();
    }

    #[test]
    fn predriver_reading() {
        let (high_folder, low_folder) = (scratch("predriver_high"), scratch("predriver_low"));
        predriver_files(&high_folder, 3.3, 1e-3, [4e-15, 6e-15]);
        predriver_files(&low_folder, 3.3, -1e-3, [8e-15, 10e-15]);
        let high = read_predriver(&high_folder, 3.3).unwrap();
        let low = read_predriver(&low_folder, 3.3).unwrap();
        let sweeps = combine_predriver(&high, &low).unwrap();
        assert_eq!((sweeps[0].gate, sweeps[1].gate), (Device::Nmos, Device::Pmos));
        assert!((sweeps[0].capacitance - 6e-15).abs() < 1e-24 && (sweeps[1].capacitance - 8e-15).abs() < 1e-24);
        assert_eq!((sweeps[1].high[100], sweeps[1].low[100]), (1e-3, -1e-3));

        // a negative capacitance, another axis, a short sweep
        let mut wrong = low.clone();
        wrong.pgate_capacitance[6] = -1e-18;
        assert!(combine_predriver(&high, &wrong).unwrap_err().contains("not all positive"));
        assert!(combine_predriver(&wrong, &high).unwrap_err().contains("not all positive"));
        predriver_files(&low_folder, 3.0, -1e-3, [8e-15, 10e-15]);
        let other = read_predriver(&low_folder, 3.0).unwrap();
        assert!(combine_predriver(&high, &other).unwrap_err().contains("different forced voltages"));
        assert!(read_predriver(&low_folder, 3.3).unwrap_err().contains("501 forced output rows, expected 531"));
        std::fs::remove_file(low_folder.join("predriver_ac.txt")).unwrap();
        assert!(read_predriver(&low_folder, 3.0).is_err());
    }

    #[test]
    fn fixture_reading_and_settling() {
        let folder = scratch("fixture");
        let count = 2001;
        let time: Vec<f64> = (0..count).map(|k| k as f64 * FIXTURE_STEP).collect();
        let mut ngate = vec![3.0; count];
        let mut pgate = vec![3.0; count];
        (ngate[count - 1], pgate[count - 1]) = (3.3, 3.29);
        let current = vec![1e-3; count];
        let write = |time: &[f64], ngate: &[f64], pgate: &[f64]| {
            let columns = [time.to_vec(), ngate.to_vec(), pgate.to_vec(), current[..time.len()].to_vec(), current[..time.len()].to_vec()];
            std::fs::write(folder.join("fixture.txt"), rows(&columns)).unwrap();
        };
        write(&time, &ngate, &pgate);
        std::fs::write(folder.join("settled.txt"), "0 3.3 0 3.3\n").unwrap();
        let (run, settled) = read_fixture(&folder, false, GateLoad::Supply, 10.0).unwrap();
        assert_eq!((run.rising, run.load, run.time.len(), settled), (false, GateLoad::Supply, count, [3.3, 3.3]));
        assert!((settling_gap(&run, settled) - 0.01).abs() < 1e-12);

        // the larger gap in either order, and a gap just past 0.1% of Vcc
        let swapped = FixtureRun { ngate: run.pgate.clone(), pgate: run.ngate.clone(), ..run.clone() };
        assert_eq!(settling_gap(&run, settled), settling_gap(&swapped, settled));
        let limit = SETTLED_FRACTION * 3.3;
        let mut close = run.clone();
        close.pgate[count - 1] = 3.3 - 0.999 * limit;
        assert!(settling_gap(&close, settled) <= limit);
        close.pgate[count - 1] = 3.3 - 1.001 * limit;
        assert!(settling_gap(&close, settled) > limit);

        // a window other than the one asked for, one row short of 5 ps steps, and time that stalls
        let fails = |window_ns: f64| match read_fixture(&folder, false, GateLoad::Supply, window_ns) {
            Ok(_) => panic!("the fixture output was accepted"),
            Err(error) => error,
        };
        assert!(fails(20.0).contains("to 20 ns"));
        let least = count - 1;
        let short: Vec<f64> = (0..least - 1).map(|k| k as f64 * 10e-9 / (least - 2) as f64).collect();
        write(&short, &ngate[2..], &pgate[2..]);
        assert!(fails(10.0).contains("1999 rows"));
        let mut stalled = time.clone();
        stalled[3] = stalled[2];
        write(&stalled, &ngate, &pgate);
        assert!(fails(10.0).contains("does not rise at row 4"));

        // two settled rows, or none
        write(&time, &ngate, &pgate);
        std::fs::write(folder.join("settled.txt"), "0 3.3 0 3.3\n0 3.3 0 3.3\n").unwrap();
        assert!(fails(10.0).contains("expected one"));
        std::fs::remove_file(folder.join("settled.txt")).unwrap();
        assert!(fails(10.0).contains("settled.txt"));
    }

    #[test]
    fn admittance_reading() {
        let folder = scratch("admittance");
        let frequencies = admittance_frequencies();
        let conductance: Vec<f64> = frequencies.iter().map(|f| f * 1e-12).collect();
        let susceptance: Vec<f64> = frequencies.iter().map(|f| f * 6e-13).collect();
        std::fs::write(folder.join("admittance.txt"), rows(&[frequencies.clone(), conductance.clone(), susceptance])).unwrap();
        let admittance = read_admittance(&folder).unwrap();
        assert_eq!(admittance.conductance, conductance);

        let short = frequencies.len() - 1;
        std::fs::write(folder.join("admittance.txt"), rows(&[frequencies[..short].to_vec(), conductance[..short].to_vec(), conductance[..short].to_vec()])).unwrap();
        assert!(read_admittance(&folder).unwrap_err().contains("frequency rows"));
        std::fs::write(folder.join("admittance.txt"), "").unwrap();
        assert!(read_admittance(&folder).unwrap_err().contains("no rows"));
    }

    // REAL RUNS

    fn run_cell(name: &str, corner: &str) {
        let project = Project::open(root()).unwrap();
        project.write_netlists().unwrap();
        let runner = project.runner().unwrap();
        let cell = cell(&project, name);
        let corner = project.corners.iter().find(|found| found.name == corner).unwrap();

        // each bench timed alone in the pool
        let benches = benches(&project, cell, corner).unwrap();
        let start = Instant::now();
        let timed: Vec<(String, f64, bool)> = runner.pool().install(|| {
            benches
                .par_iter()
                .map(|(bench, job)| {
                    let began = Instant::now();
                    let result = runner.run(job).unwrap();
                    (bench.name(), began.elapsed().as_secs_f64(), result.cached)
                })
                .collect()
        });
        for (bench, seconds, cached) in &timed {
            println!("{name} {bench}: {seconds:.2} s{}", if *cached { " (cached)" } else { "" });
        }
        println!("{name}: all benches {:.2} s", start.elapsed().as_secs_f64());

        let found = characterise(&project, &runner, cell, corner).unwrap();
        summary(&found);
    }

    fn range(values: impl Iterator<Item = f64>) -> (f64, f64) {
        values.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(value), high.max(value)))
    }

    fn summary(found: &Characterisation) {
        let vcc = found.vcc;
        let inside = |value: f64| (-1e-9..=vcc + 1e-9).contains(&value);
        for (sweep, grid) in &found.devices {
            let name = sweep.device.name();
            let cells = |table: &Vec<Vec<f64>>, sign: f64| {
                range((0..grid.gate.len()).filter(|&g| inside(grid.gate[g])).flat_map(|g| {
                    (0..grid.pad.len()).filter(|&p| inside(grid.pad[p])).map(move |p| sign * table[g][p] * 1e15)
                }))
            };
            println!("{name} C_gg {:.1?} fF, C_gd {:.1?} fF, C_dd {:.1?} fF", cells(&grid.gate_by_gate, 1.0), cells(&grid.gate_by_pad, -1.0), cells(&grid.pad_by_pad, 1.0));
            println!("{name} whole grid C_gg {:.1?}, -dQg/dVp {:.1?}, dQd/dVg {:.1?}, C_dd {:.1?} fF",
                range(grid.gate_by_gate.iter().flatten().map(|v| v * 1e15)),
                range(grid.gate_by_pad.iter().flatten().map(|v| -v * 1e15)),
                range(grid.pad_by_gate.iter().flatten().map(|v| v * 1e15)),
                range(grid.pad_by_pad.iter().flatten().map(|v| v * 1e15)));
            let full = gate_columns(vcc).iter().position(|&drive| (drive - vcc).abs() < 1e-9).unwrap();
            let on = crate::tables::interpolate(&sweep.pad, &sweep.current[full], vcc / 2.0).unwrap();
            let off = crate::tables::interpolate(&sweep.pad, &sweep.off, vcc / 2.0).unwrap();
            println!("{name} full-on current at pad {} V: {:.3} mA (gate {} V), off {:.3e} A", vcc / 2.0, on * 1e3, sweep.gate[full], off);
        }
        for sweep in &found.predrivers {
            let at = |voltage: f64| sweep.voltage.iter().position(|&v| (v - voltage).abs() < 1e-6).unwrap();
            println!(
                "pre-driver {}: I_H(0) {:.3} mA, I_H(Vcc/2) {:.3} mA, I_L(Vcc/2) {:.3} mA, I_L(Vcc) {:.3} mA, C_pre {:.2} fF",
                sweep.gate.gate(),
                sweep.high[at(0.0)] * 1e3,
                sweep.high[at(vcc / 2.0)] * 1e3,
                sweep.low[at(vcc / 2.0)] * 1e3,
                sweep.low[at(vcc)] * 1e3,
                sweep.capacitance * 1e15
            );
        }
        for run in &found.fixtures {
            let last = run.time.len() - 1;
            println!(
                "fixture {} {}: {} points to {:.1} ns, ngate {:.3} V, pgate {:.3} V at the end, peak currents {:.3} / {:.3} mA",
                if run.rising { "rise" } else { "fall" },
                run.load.name(),
                run.time.len(),
                run.time[last] * 1e9,
                run.ngate[last],
                run.pgate[last],
                range(run.ngate_current.iter().map(|v| v.abs() * 1e3)).1,
                range(run.pgate_current.iter().map(|v| v.abs() * 1e3)).1
            );
        }
        let admittance = &found.admittance;
        let omega = |k: usize| 2.0 * std::f64::consts::PI * admittance.frequency[k];
        for k in [0, admittance.frequency.len() - 1] {
            println!(
                "admittance at {:.4e} Hz: G {:.4e} S, B {:.4e} S (B/omega {:.2} fF)",
                admittance.frequency[k],
                admittance.conductance[k],
                admittance.susceptance[k],
                admittance.susceptance[k] / omega(k) * 1e15
            );
        }
    }

    #[test]
    #[ignore = "runs ngspice: about a minute"]
    fn triout16_at_typ() {
        run_cell("sg13g2_IOPadTriOut16mA", "typ");
    }

    #[test]
    #[ignore = "runs ngspice"]
    fn triout16_at_min_and_max() {
        run_cell("sg13g2_IOPadTriOut16mA", "min");
        run_cell("sg13g2_IOPadTriOut16mA", "max");
    }

    #[test]
    #[ignore = "runs ngspice"]
    fn out4_at_typ() {
        run_cell("sg13g2_IOPadOut4mA", "typ");
    }

    #[test]
    #[ignore = "runs ngspice"]
    fn in_at_typ() {
        run_cell("sg13g2_IOPadIn", "typ");
    }
}
