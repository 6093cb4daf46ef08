use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::benches::{self, render, template, State, OPTIONS};
use crate::build::Project;
use crate::ibis::{self, IvTable, Model};
use crate::kit::{self, Cell, Corner, Netlist};
use crate::runner::{Job, Output, Runner};

pub const FLOOR_AMPERES: f64 = 1e-3;

/// The specification's bound on iv_err_pct, as the out4ma_iv row of signoff/plivet.toml.
pub const IV_BOUND_PCT: f64 = 5.0;

// BEHAVIOURAL MODEL

/// A B-source whose current into the pad is the table at the limited voltage.
/// ngspice's pwl() extends its end segments, so the argument is held to the table's range.
pub fn b_source(name: &str, rail: &str, rail_relative: bool, table: &IvTable, column: usize) -> String {
    let argument = if rail_relative { format!("v({rail},pad)") } else { format!("v(pad,{rail})") };
    let first = table.voltage[0];
    let last = table.voltage[table.voltage.len() - 1];
    let mut text = format!("b{name} pad {rail} i = pwl(min(max({argument}, {first:e}), {last:e})");
    for (voltage, current) in table.voltage.iter().zip(&table.current[column]) {
        let _ = write!(text, "\n+ , {voltage:e}, {current:e}");
    }
    text.push_str(")\n");
    text
}

pub fn behavioural_subckt(model: &Model, column: usize, state: State, name: &str, ports: &str) -> Result<String, String> {
    fn table<'a>(model: &Model, found: &'a Option<IvTable>, keyword: &str) -> Result<&'a IvTable, String> {
        found.as_ref().ok_or(format!("model {} has no [{keyword}] table", model.name))
    }
    let mut text = format!(".subckt {name} {ports}\n");
    text.push_str(&b_source("gnd_clamp", "iovss", false, table(model, &model.gnd_clamp, "GND Clamp")?, column));
    text.push_str(&b_source("power_clamp", "iovdd", true, table(model, &model.power_clamp, "POWER Clamp")?, column));
    match state {
        State::Low => text.push_str(&b_source("pulldown", "iovss", false, table(model, &model.pulldown, "Pulldown")?, column)),
        State::High => text.push_str(&b_source("pullup", "iovdd", true, table(model, &model.pullup, "Pullup")?, column)),
        State::Off => {}
    }
    text.push_str(&format!(".ends {name}\n"));
    Ok(text)
}

// FIGURES

#[derive(Clone, Debug, PartialEq)]
pub struct IvError {
    pub percent: f64,
    pub state: State,
    pub pad: f64,
    pub model: f64,
    pub reference: f64,
}

/// The worst of 100 |dI| / max(|I_ref|, 1 mA) over the sweep; ties keep the first.
pub fn iv_error(state: State, pad: &[f64], model: &[f64], reference: &[f64]) -> Result<IvError, String> {
    if pad.len() != model.len() || pad.len() != reference.len() || pad.is_empty() {
        return Err(format!("the {} sweeps of model and pad differ in length", state.name()));
    }
    let mut worst = IvError { percent: -1.0, state, pad: 0.0, model: 0.0, reference: 0.0 };
    for k in 0..pad.len() {
        let percent = 100.0 * (model[k] - reference[k]).abs() / reference[k].abs().max(FLOOR_AMPERES);
        if !percent.is_finite() {
            return Err(format!("the {} sweep has no finite current at {} V", state.name(), pad[k]));
        }
        if percent > worst.percent {
            worst = IvError { percent, state, pad: pad[k], model: model[k], reference: reference[k] };
        }
    }
    Ok(worst)
}

pub fn worst_of(errors: &[IvError]) -> Option<&IvError> {
    errors.iter().fold(None, |worst: Option<&IvError>, error| match worst {
        Some(found) if found.percent >= error.percent => Some(found),
        _ => Some(error),
    })
}

/// The current at one swept pad voltage.
pub fn at_pad(pad: &[f64], current: &[f64], voltage: f64) -> Result<f64, String> {
    crate::tables::swept_index(pad, voltage)
        .map(|index| current[index])
        .ok_or(format!("the sweep did not reach {voltage} V"))
}

// REFERENCE

/// The kit's models and netlist that the transistor pad is simulated with.
#[derive(Clone, Debug)]
pub struct ReferenceFiles {
    pub header: PathBuf,
    pub netlist: PathBuf,
}

impl ReferenceFiles {
    /// The files signoff hands a command bench, with its supplies checked against corners.toml.
    pub fn from_signoff(corner: &Corner) -> Result<ReferenceFiles, String> {
        check_supply("SIGNOFF_VDD", corner.vdd)?;
        check_supply("SIGNOFF_IOVDD", corner.iovdd)?;
        Ok(ReferenceFiles { header: signoff_file("SIGNOFF_HEADER")?, netlist: signoff_file("SIGNOFF_NETLIST")? })
    }

    /// A header and netlist of the same form, for the build's own playback of the candidate file.
    pub fn own(project: &Project, corner: &Corner, folder: &Path) -> Result<ReferenceFiles, String> {
        std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
        let header = folder.join("header.spice");
        let netlist = folder.join("cells.spice");
        let header_text = format!(
            "* {} corner of corners.toml\n{}.temp {}\n.param vdd={}\n.param iovdd={}\n",
            corner.name,
            project.kit.corner_libraries(corner),
            corner.temp,
            corner.vdd,
            corner.iovdd
        );
        let netlist_text = format!("* the kit's IO cells\n.include \"{}\"\n", project.kit.io_netlist.display());
        for (path, text) in [(&header, header_text), (&netlist, netlist_text)] {
            std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))?;
        }
        Ok(ReferenceFiles { header, netlist })
    }
}

fn signoff_file(variable: &str) -> Result<PathBuf, String> {
    std::env::var_os(variable)
        .filter(|value| !value.is_empty())
        .map(PathBuf::from)
        .ok_or(format!("{variable} is not set; playback runs under signoff, which gives the kit's header and netlist"))
}

fn check_supply(variable: &str, expected: f64) -> Result<(), String> {
    let value = std::env::var(variable).map_err(|_| format!("{variable} is not set"))?;
    let given: f64 = value.trim().parse().map_err(|_| format!("{variable} = {value} is not a number"))?;
    if (given - expected).abs() > 1e-6 {
        return Err(format!("{variable} = {given} differs from corners.toml ({expected})"));
    }
    Ok(())
}

/// Subcircuits of a netlist file, following its .include lines.
fn read_netlist(path: &Path, depth: usize) -> Result<String, String> {
    if depth > 8 {
        return Err(format!("{}: includes nest too deep", path.display()));
    }
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let mut whole = String::new();
    for line in text.lines() {
        let lower = line.trim_start().to_ascii_lowercase();
        if lower.starts_with(".include") || lower.starts_with(".inc ") {
            let target = line.split_whitespace().nth(1).ok_or(format!("{}: .include without a file", path.display()))?;
            let target = PathBuf::from(target.trim_matches(['"', '\'']));
            let target = if target.is_absolute() { target } else { path.parent().unwrap_or(Path::new(".")).join(target) };
            whole.push_str(&read_netlist(&target, depth + 1)?);
        } else {
            whole.push_str(line);
            whole.push('\n');
        }
    }
    Ok(whole)
}

/// The setup lines of the transistor deck: the diode fix ahead of the header,
/// the netlist, and the driver-off view derived from that netlist.
fn reference_setup(project: &Project, cell: &Cell, files: &ReferenceFiles, work: &Path) -> Result<String, String> {
    let netlist = Netlist::parse(&read_netlist(&files.netlist, 0)?)?;
    let subckt = netlist.get(&cell.name).ok_or(format!("cell {} is not in {}", cell.name, files.netlist.display()))?;

    let mut setup = format!(
        ".include \"{}\"\n.include \"{}\"\n.global sub!\n.include \"{}\"\n",
        project.root.join("spice/diode_fix.lib").display(),
        files.header.display(),
        files.netlist.display()
    );
    if cell.driver_off == "view" {
        let view = kit::driver_off_view(subckt)?;
        let path = work.join("driver_off_view.spi");
        let text = format!("* {} driver-off view, derived by plivet from {}\n{}", cell.name, files.netlist.display(), view.text());
        std::fs::write(&path, text).map_err(|error| format!("{}: {error}", path.display()))?;
        let _ = writeln!(setup, ".include \"{}\"", path.display());
    }
    Ok(setup)
}

// PLAYBACK

#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub errors: Vec<IvError>,
    pub iv_err_pct: f64,
    pub sink_ma: f64,
    pub source_ma: f64,
}

impl Figures {
    pub fn text(&self) -> String {
        let mut text = String::new();
        for error in &self.errors {
            let _ = writeln!(
                text,
                "# {} worst at pad {:.2} V: model {:.4e} A, pad {:.4e} A ({:.3}%)",
                error.state.name(),
                error.pad,
                error.model,
                error.reference,
                error.percent
            );
        }
        let _ = writeln!(text, "iv_err_pct = {:.4}", self.iv_err_pct);
        let _ = writeln!(text, "sink_ma = {:.4}", self.sink_ma);
        let _ = writeln!(text, "source_ma = {:.4}", self.source_ma);
        text
    }
}

fn sweep_job(root: &Path, values: &[(&str, String)], name: String) -> Result<Job, String> {
    Ok(Job {
        name,
        deck: render(&template(root, "playback_iv.sp")?, values)?,
        outputs: vec![Output { file: "iv.txt".into(), min_rows: 2 }],
    })
}

pub fn find<'a>(project: &'a Project, cell_name: &str, corner_name: &str) -> Result<(&'a Cell, &'a Corner), String> {
    let cell = project.cells.iter().find(|cell| cell.name == cell_name).ok_or(format!("cell {cell_name} is not in cells.toml"))?;
    let corner = project
        .corners
        .iter()
        .find(|corner| corner.name == corner_name)
        .ok_or(format!("corner {corner_name} is not in corners.toml"))?;
    Ok((cell, corner))
}

/// Plays the model of `cell` in `ibis_path` back against the transistor pad at one corner.
pub fn playback(
    project: &Project,
    runner: &Runner,
    cell: &Cell,
    corner: &Corner,
    ibis_path: &Path,
    files: &ReferenceFiles,
    work: &Path,
) -> Result<Figures, String> {
    let cell_name = cell.name.as_str();
    let corner_name = corner.name.as_str();
    let column = ibis::column_index(&corner.column).ok_or(format!("corner {corner_name} has no IBIS column"))?;

    // READ THE WRITTEN FILE BACK
    let text = std::fs::read_to_string(ibis_path).map_err(|error| format!("{}: {error}", ibis_path.display()))?;
    let file = ibis::parse(&text).map_err(|error| format!("{}:{}: {}", ibis_path.display(), error.line, error.message))?;
    let model = file.model(cell_name).ok_or(format!("{} has no [Model] {cell_name}", ibis_path.display()))?;
    let vcc = model.voltage_range[column];
    if (vcc - corner.iovdd).abs() > 1e-3 {
        return Err(format!("[Voltage Range] {} of {cell_name} is {vcc} V, not the corner's {} V", corner.column, corner.iovdd));
    }

    // DECKS
    std::fs::create_dir_all(work).map_err(|error| format!("{}: {error}", work.display()))?;
    let reference = reference_setup(project, cell, files, work)?;
    let (from, to) = (-vcc, 2.0 * vcc);
    let mut jobs = Vec::new();
    for state in State::ALL {
        let (inputs, subckt) = benches::state_inputs(cell, corner, state)?;
        let behavioural = format!("{cell_name}_ibis_{}", state.name());
        let common = |side: &str, setup: String, subckt: String| -> Vec<(&'static str, String)> {
            vec![
                ("side", side.to_string()),
                ("cell", cell_name.to_string()),
                ("state", state.name().to_string()),
                ("corner", corner_name.to_string()),
                ("from", format!("{from}")),
                ("to", format!("{to}")),
                ("setup", setup),
                ("options", OPTIONS.to_string()),
                ("vdd", format!("{}", corner.vdd)),
                ("iovdd", format!("{vcc}")),
                ("inputs", inputs.clone()),
                ("ports", benches::ports(cell).to_string()),
                ("subckt", subckt),
            ]
        };
        let model_setup = behavioural_subckt(model, column, state, &behavioural, benches::ports(cell))?;
        jobs.push(sweep_job(
            &project.root,
            &common("of the IBIS model", model_setup, behavioural),
            format!("{cell_name}/{corner_name}/playback_model_{}", state.name()),
        )?);
        jobs.push(sweep_job(
            &project.root,
            &common("of the transistor pad", reference.clone(), subckt),
            format!("{cell_name}/{corner_name}/playback_pad_{}", state.name()),
        )?);
    }
    let results = runner.run_all(&jobs);

    // COMPARISON
    let mut sweeps = Vec::new();
    for result in results {
        let result = result.map_err(|error| error.to_string())?;
        let columns = benches::read_columns(&result.dir.join("iv.txt"), 1)?;
        let current: Vec<f64> = columns[1].iter().map(|current| -current).collect();
        sweeps.push((columns[0].clone(), current));
    }
    let mut errors = Vec::new();
    for (position, state) in State::ALL.iter().enumerate() {
        let (pad, model_current) = &sweeps[2 * position];
        let (reference_pad, reference_current) = &sweeps[2 * position + 1];
        if pad.len() != reference_pad.len() || pad.iter().zip(reference_pad).any(|(a, b)| (a - b).abs() > 1e-9) {
            return Err(format!("the {} sweeps of model and pad differ in their voltages", state.name()));
        }
        errors.push(iv_error(*state, pad, model_current, reference_current)?);
    }
    let iv_err_pct = worst_of(&errors).expect("three states").percent;
    let (low_pad, low_current) = &sweeps[0];
    let (high_pad, high_current) = &sweeps[2];
    let sink_ma = 1e3 * at_pad(low_pad, low_current, vcc)?;
    let source_ma = -1e3 * at_pad(high_pad, high_current, 0.0)?;
    Ok(Figures { errors, iv_err_pct, sink_ma, source_ma })
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    fn table() -> IvTable {
        IvTable { voltage: vec![-3.6, 0.0, 7.2], current: [vec![-1e-2, 0.0, 2e-2], vec![-2e-2, 1e-6, 3e-2], vec![-3e-2, 2e-6, 4e-2]] }
    }

    #[test]
    fn b_source_limits_its_argument_to_the_table() {
        let text = b_source("pulldown", "iovss", false, &table(), 1);
        assert!(text.starts_with("bpulldown pad iovss i = pwl(min(max(v(pad,iovss), -3.6e0), 7.2e0)"), "{text}");
        assert!(text.contains("+ , 0e0, 1e-6"), "{text}");
        let text = b_source("pullup", "iovdd", true, &table(), 2);
        assert!(text.starts_with("bpullup pad iovdd i = pwl(min(max(v(iovdd,pad), -3.6e0), 7.2e0)"), "{text}");
        assert!(text.contains("+ , 7.2e0, 4e-2)"), "{text}");
    }

    #[test]
    fn iv_error_uses_the_floor_and_picks_the_worst_in_either_order() {
        let pad = [0.0, 1.0];
        // 0.1 mA off on a 0.5 mA reference is 10% of the 1 mA floor
        let error = iv_error(State::Low, &pad, &[0.6e-3, 0.0], &[0.5e-3, 0.0]).unwrap();
        assert!((error.percent - 10.0).abs() < 1e-9);
        // larger error second, then first
        let error = iv_error(State::Low, &pad, &[10.1e-3, 10.5e-3], &[10e-3, 10e-3]).unwrap();
        assert_eq!(error.pad, 1.0);
        let error = iv_error(State::Low, &pad, &[10.5e-3, 10.1e-3], &[10e-3, 10e-3]).unwrap();
        assert_eq!(error.pad, 0.0);
        let (a, b) = (error.clone(), IvError { percent: 7.0, ..error.clone() });
        assert_eq!(worst_of(&[a.clone(), b.clone()]).unwrap().percent, 7.0);
        assert_eq!(worst_of(&[b, a]).unwrap().percent, 7.0);
    }

    #[test]
    fn iv_error_refuses_garbled_sweeps() {
        assert!(iv_error(State::Off, &[0.0], &[], &[0.0]).is_err());
        assert!(iv_error(State::Off, &[0.0], &[f64::NAN], &[0.0]).is_err());
    }

    #[test]
    fn just_past_the_bound() {
        // 5.01% against a 5% row: the figure is printed as it is, not rounded down
        let error = iv_error(State::High, &[0.0], &[10.501e-3], &[10e-3]).unwrap();
        assert!(error.percent > 5.0);
    }
}
