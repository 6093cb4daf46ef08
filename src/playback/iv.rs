use std::fmt::Write as _;
use std::path::Path;

use super::{deck_values, Drive, Form, Setting};
use crate::benches::{self, render, template, State};
use crate::ibis::{IvTable, Model};
use crate::kit::{Cell, Corner};
use crate::runner::{Job, Output};

pub const FLOOR_AMPERES: f64 = 1e-3;

// BEHAVIOURAL MODEL

/// A B-source whose current into the pad is the table at the limited voltage.
/// ngspice's pwl() extends its end segments, so the argument is held to the table's range.
pub fn b_source(name: &str, rail: &str, rail_relative: bool, table: &IvTable, column: usize, factor: Option<&str>) -> Result<String, String> {
    let currents = table.column(column, name)?;
    let argument = if rail_relative { format!("v({rail},pad)") } else { format!("v(pad,{rail})") };
    let first = table.voltage[0];
    let last = table.voltage[table.voltage.len() - 1];
    let factor = factor.map(|factor| format!("{factor} * ")).unwrap_or_default();
    let mut text = format!("b{name} pad {rail} i = {factor}pwl(min(max({argument}, {first:e}), {last:e})");
    for (voltage, current) in table.voltage.iter().zip(&currents) {
        let _ = write!(text, "\n+ , {voltage:e}, {current:e}");
    }
    text.push_str(")\n");
    Ok(text)
}

/// The model held in one state; with C_comp for a transient, without it for a DC sweep.
pub fn behavioural_subckt(model: &Model, column: usize, state: State, name: &str, ports: &str, c_comp: Option<f64>) -> Result<String, String> {
    fn table<'a>(model: &Model, found: &'a Option<IvTable>, keyword: &str) -> Result<&'a IvTable, String> {
        found.as_ref().ok_or(format!("model {} has no [{keyword}] table", model.name))
    }
    let mut text = format!(".subckt {name} {ports}\n");
    text.push_str(&b_source("gnd_clamp", "iovss", false, table(model, &model.gnd_clamp, "GND Clamp")?, column, None)?);
    text.push_str(&b_source("power_clamp", "iovdd", true, table(model, &model.power_clamp, "POWER Clamp")?, column, None)?);
    match state {
        State::Low => text.push_str(&b_source("pulldown", "iovss", false, table(model, &model.pulldown, "Pulldown")?, column, None)?),
        State::High => text.push_str(&b_source("pullup", "iovdd", true, table(model, &model.pullup, "Pullup")?, column, None)?),
        State::Off => {}
    }
    if let Some(c_comp) = c_comp {
        let _ = writeln!(text, "ccomp pad iovss {c_comp:e}");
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

/// p2c in percent of vdd from a one-point sweep, checked to be at the pad voltage asked for.
pub fn p2c_percent(path: &Path, pad: f64, vdd: f64) -> Result<f64, String> {
    let columns = benches::read_columns(path, 1)?;
    match (columns[0].as_slice(), columns[1].as_slice()) {
        ([at], [p2c]) if (at - pad).abs() <= 1e-6 && p2c.is_finite() => Ok(100.0 * p2c / vdd),
        _ => Err(format!("{}: expected p2c at {pad} V alone", path.display())),
    }
}

/// The transistor pad held at one threshold with the driver off, writing p2c.
pub fn held_pad_job(root: &Path, cell: &Cell, corner: &Corner, vcc: f64, reference: &str, threshold: &str, pad: f64) -> Result<Job, String> {
    let (inputs, subckt) = benches::state_inputs(cell, corner, State::Off)?;
    let mut values = deck_values(cell, corner, vcc, reference.to_string(), inputs, subckt);
    values.extend([("threshold", threshold.to_string()), ("pad", format!("{pad:e}"))]);
    Ok(Job {
        name: format!("{}/{}/playback_pad_{}", cell.name, corner.name, threshold.to_ascii_lowercase().replace(' ', "_")),
        deck: render(&template(root, "playback_receiver.sp")?, &values)?,
        outputs: vec![Output { file: "p2c.txt".into(), min_rows: 1 }],
    })
}

// RUNS

fn sweep_job(setting: &Setting, state: State, side: &str, setup: String, subckt: String, inputs: String) -> Result<Job, String> {
    let (from, to) = (-setting.vcc, 2.0 * setting.vcc);
    let (title, probes, mut outputs) = setting.deck_side(side);
    let mut values = deck_values(setting.cell, setting.corner, setting.vcc, setup, inputs, subckt);
    values.extend([
        ("side", title.to_string()),
        ("probes", probes),
        ("state", state.name().to_string()),
        ("from", format!("{from}")),
        ("to", format!("{to}")),
    ]);
    Ok(Job {
        name: format!("{}/{}/playback_{side}_{}", setting.cell.name, setting.corner.name, state.name()),
        deck: render(&template(&setting.project.root, "playback_iv.sp")?, &values)?,
        outputs: {
            outputs.insert(0, Output { file: "iv.txt".into(), min_rows: 2 });
            outputs
        },
    })
}

/// The I-V figures, the kit's drive strength and the receiver's p2c at the thresholds.
#[derive(Clone, Debug, PartialEq)]
pub struct IvFigures {
    pub errors: Vec<IvError>,
    pub iv_err_pct: f64,
    pub sink_ma: Option<f64>,
    pub source_ma: Option<f64>,
    pub receiver: Option<ReceiverFigures>,
}

/// p2c of the transistor pad held at the file's thresholds, in percent of vdd.
#[derive(Clone, Debug, PartialEq)]
pub struct ReceiverFigures {
    pub vinl: f64,
    pub vinh: f64,
    pub p2c_at_vinl_pct: f64,
    pub p2c_at_vinh_pct: f64,
}

impl IvFigures {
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
        if let (Some(sink), Some(source)) = (self.sink_ma, self.source_ma) {
            let _ = writeln!(text, "sink_ma = {sink:.4}");
            let _ = writeln!(text, "source_ma = {source:.4}");
        }
        if let Some(receiver) = &self.receiver {
            let _ = writeln!(text, "# the transistor pad held at Vinl {:.4} V and Vinh {:.4} V", receiver.vinl, receiver.vinh);
            let _ = writeln!(text, "p2c_at_vinl_pct = {:.4}", receiver.p2c_at_vinl_pct);
            let _ = writeln!(text, "p2c_at_vinh_pct = {:.4}", receiver.p2c_at_vinh_pct);
        }
        text
    }
}

pub fn run(setting: &Setting) -> Result<IvFigures, String> {
    let (cell, corner) = (setting.cell, setting.corner);
    let reference = setting.reference.as_ref().ok_or("no transistor pad to compare with".to_string())?;

    // SWEEPS
    let states = State::of(cell);
    let mut jobs = Vec::new();
    for &state in states {
        let (inputs, subckt) = benches::state_inputs(cell, corner, state)?;
        let (model_setup, name) = match setting.form {
            Form::Table { model, column } => {
                let name = format!("{}_ibis_{}", cell.name, state.name());
                (behavioural_subckt(model, column, state, &name, &benches::ports(cell), None)?, name)
            }
            Form::Macro(deck) => {
                let name = format!("{}_macro_{}", cell.name, state.name());
                (deck.subckt(cell, &name, Drive::Held { high: state == State::High, enabled: state != State::Off }), name)
            }
        };
        jobs.push(sweep_job(setting, state, setting.form.side(), model_setup, name, inputs.clone())?);
        jobs.push(sweep_job(setting, state, "pad", reference.clone(), subckt, inputs)?);
    }

    // RECEIVER
    // The transistor pad is held at the file's Vinl and Vinh with the driver off:
    // the table model's, or the A_to_D thresholds of the macro-model's corner.
    let thresholds = match (cell.receiver, setting.form) {
        (false, _) => None,
        (true, Form::Table { model, .. }) => match (model.vinl, model.vinh) {
            (Some(vinl), Some(vinh)) => Some((vinl, vinh)),
            _ => return Err(format!("[Model] {} has no Vinl or no Vinh", cell.name)),
        },
        (true, Form::Macro(deck)) => Some(deck.receive.ok_or(format!("the [External Model] of {} has no A_to_D for D_receive", cell.name))?),
    };
    if let Some((vinl, vinh)) = thresholds {
        for (threshold, pad) in [("Vinl", vinl), ("Vinh", vinh)] {
            jobs.push(held_pad_job(&setting.project.root, cell, corner, setting.vcc, reference, threshold, pad)?);
        }
    }
    let results = setting.runner.run_all(&jobs);

    // COMPARISON
    let mut results = results.into_iter();
    let mut sweeps = Vec::new();
    for (position, result) in results.by_ref().take(2 * states.len()).enumerate() {
        let result = result.map_err(|error| error.to_string())?;
        if position % 2 == 0 {
            super::gate_excursion(setting, &result.dir, true)?;
        }
        let columns = benches::read_columns(&result.dir.join("iv.txt"), 1)?;
        let current: Vec<f64> = columns[1].iter().map(|current| -current).collect();
        sweeps.push((columns[0].clone(), current));
    }
    let mut errors = Vec::new();
    for (position, state) in states.iter().enumerate() {
        let (pad, model_current) = &sweeps[2 * position];
        let (reference_pad, reference_current) = &sweeps[2 * position + 1];
        if pad.len() != reference_pad.len() || pad.iter().zip(reference_pad).any(|(a, b)| (a - b).abs() > 1e-9) {
            return Err(format!("the {} sweeps of model and pad differ in their voltages", state.name()));
        }
        errors.push(iv_error(*state, pad, model_current, reference_current)?);
    }
    let iv_err_pct = worst_of(&errors).expect("one state at least").percent;

    // DRIVE STRENGTH
    // The model's current driving low with the pad at Vcc, and driving high with it at 0 V.
    let model_sweep = |state: State| states.iter().position(|&found| found == state).map(|position| &sweeps[2 * position]);
    let (sink_ma, source_ma) = match (model_sweep(State::Low), model_sweep(State::High)) {
        (Some((low_pad, low_current)), Some((high_pad, high_current))) => {
            (Some(1e3 * at_pad(low_pad, low_current, setting.vcc)?), Some(-1e3 * at_pad(high_pad, high_current, 0.0)?))
        }
        _ => (None, None),
    };

    // P2C AT THE THRESHOLDS
    let mut receiver = None;
    if let Some((vinl, vinh)) = thresholds {
        let mut p2c = Vec::new();
        for (pad, result) in [vinl, vinh].into_iter().zip(results) {
            let result = result.map_err(|error| error.to_string())?;
            p2c.push(p2c_percent(&result.dir.join("p2c.txt"), pad, corner.vdd)?);
        }
        receiver = Some(ReceiverFigures { vinl, vinh, p2c_at_vinl_pct: p2c[0], p2c_at_vinh_pct: p2c[1] });
    }
    Ok(IvFigures { errors, iv_err_pct, sink_ma, source_ma, receiver })
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    fn table() -> IvTable {
        IvTable::from_columns(vec![-3.6, 0.0, 7.2], [vec![-1e-2, 0.0, 2e-2], vec![-2e-2, 1e-6, 3e-2], vec![-3e-2, 2e-6, 4e-2]])
    }

    #[test]
    fn b_source_limits_its_argument_to_the_table() {
        let text = b_source("pulldown", "iovss", false, &table(), 1, None).unwrap();
        assert!(text.starts_with("bpulldown pad iovss i = pwl(min(max(v(pad,iovss), -3.6e0), 7.2e0)"), "{text}");
        assert!(text.contains("+ , 0e0, 1e-6"), "{text}");
        let text = b_source("pullup", "iovdd", true, &table(), 2, None).unwrap();
        assert!(text.starts_with("bpullup pad iovdd i = pwl(min(max(v(iovdd,pad), -3.6e0), 7.2e0)"), "{text}");
        assert!(text.contains("+ , 7.2e0, 4e-2)"), "{text}");
        let text = b_source("pullup", "iovdd", true, &table(), 0, Some("v(ku)")).unwrap();
        assert!(text.starts_with("bpullup pad iovdd i = v(ku) * pwl(min(max(v(iovdd,pad), -3.6e0), 7.2e0)"), "{text}");
    }

    #[test]
    fn b_source_reads_na_as_typ_and_refuses_na_in_typ() {
        let mut with_na = table();
        with_na.current[2][1] = None;
        let text = b_source("pulldown", "iovss", false, &with_na, 2, None).unwrap();
        assert!(text.contains("+ , 0e0, 0e0\n"), "{text}");
        with_na.current[0][1] = None;
        assert!(b_source("pulldown", "iovss", false, &with_na, 2, None).unwrap_err().contains("typ is NA in row 2"));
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
    fn p2c_is_read_at_the_pad_voltage_asked_for() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/tmp/p2c_percent");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("p2c.txt");
        std::fs::write(&path, " 5.5e-01  1.2e-01 \n").unwrap();
        assert!((p2c_percent(&path, 0.55, 1.2).unwrap() - 10.0).abs() < 1e-9);
        assert!(p2c_percent(&path, 0.64, 1.2).is_err());
        std::fs::write(&path, " 5.5e-01  1.2e-01 \n 5.6e-01  1.2e-01 \n").unwrap();
        assert!(p2c_percent(&path, 0.55, 1.2).is_err());
        std::fs::write(&path, " 5.5e-01  nan \n").unwrap();
        assert!(p2c_percent(&path, 0.55, 1.2).is_err());
        assert!(p2c_percent(&folder.join("absent.txt"), 0.55, 1.2).is_err());
    }

    #[test]
    fn just_past_the_bound() {
        // 5.01% against a 5% row: the figure is printed as it is, not rounded down
        let error = iv_error(State::High, &[0.0], &[10.501e-3], &[10e-3]).unwrap();
        assert!(error.percent > 5.0);
    }
}
