use std::path::{Path, PathBuf};

use super::classes::{compare, decode, encode, Figure, Layout};
use super::design::{coded, flags, half_runs, Half, Point};
use super::runs::{voltage_column, Sample};
use super::surface::{terms, Solver};
use crate::build::write_ibis;
use crate::ibis::checker;
use crate::ibis::{IbisFile, IvTable, Model, Pin, Ramp, RampEdge, Typed};
use crate::kit::Cell;
use crate::receiver::GUARD;
use crate::tables::{reduce_iv, IV_ROW_LIMIT};

pub const FIT_FILE: &str = "sg13g2_io_fit.ibs";

// FIT

/// Each half's surfaces of every response of one cell.
pub struct HalfFit {
    pub half: Half,
    pub runs: Vec<usize>, // indices into the samples
    solver: Solver,
    coefficients: Vec<Vec<f64>>,  // per response
    leave_one_out: Vec<Vec<f64>>, // per run: each response as the fit without that run predicts it
}

pub struct CellFit {
    pub cell: String,
    pub layout: Layout,
    pub halves: Vec<HalfFit>,
    pub anchors: usize,
}

fn same(first: &Point, second: &Point) -> bool {
    (first.vdd - second.vdd).abs() < 1e-9
        && (first.iovdd - second.iovdd).abs() < 1e-9
        && (first.temp - second.temp).abs() < 1e-9
        && (first.process - second.process).abs() < 1e-9
}

/// Fits every response of a cell in each half from the anchors' samples. Every
/// anchor of a half must have its sample; none is dropped.
pub fn fit(cell: &str, samples: &[Sample]) -> Result<CellFit, String> {
    let layout = Layout::of(samples).map_err(|error| format!("{cell}: {error}"))?;
    let encoded: Vec<Vec<f64>> = samples.iter().map(|sample| encode(&layout, sample)).collect::<Result<_, _>>().map_err(|error| format!("{cell}: {error}"))?;

    let mut halves = Vec::new();
    let mut used = vec![false; samples.len()];
    for half in [Half::Lower, Half::Upper] {
        let runs: Vec<usize> = half_runs(half)
            .iter()
            .map(|anchor| {
                samples.iter().position(|sample| same(&sample.point, anchor)).ok_or(format!("{cell}: the anchor {} has no sample", anchor.name()))
            })
            .collect::<Result<_, _>>()?;
        let points: Vec<[f64; 4]> = runs.iter().map(|&run| coded(&samples[run].point, half)).collect();
        let solver = Solver::new(&terms(), &points).map_err(|error| format!("{cell}, {half:?} half: {error}"))?;

        let mut coefficients = Vec::with_capacity(layout.length);
        let mut leave_one_out = vec![vec![0.0; layout.length]; runs.len()];
        for response in 0..layout.length {
            let values: Vec<f64> = runs.iter().map(|&run| encoded[run][response]).collect();
            let fitted = solver.fit(&values).map_err(|error| format!("{cell}, {half:?} half, response {response}: {error}"))?;
            for (position, residual) in fitted.leave_one_out.iter().enumerate() {
                leave_one_out[position][response] = values[position] + residual;
            }
            coefficients.push(fitted.coefficients);
        }
        for &run in &runs {
            used[run] = true;
        }
        halves.push(HalfFit { half, runs, solver, coefficients, leave_one_out });
    }
    if let Some(extra) = used.iter().position(|used| !used) {
        return Err(format!("{cell}: the sample at {} is not an anchor", samples[extra].point.name()));
    }
    Ok(CellFit { cell: cell.to_string(), layout, halves, anchors: samples.len() })
}

impl CellFit {
    fn half(&self, half: Half) -> &HalfFit {
        self.halves.iter().find(|found| found.half == half).expect("both halves are fitted")
    }

    /// The tables and figures at a point, from the half it lies in.
    pub fn predict(&self, point: Point) -> Result<Sample, String> {
        let half = self.half(Half::of(&point));
        let at = coded(&point, half.half);
        let values: Vec<f64> = half.coefficients.iter().map(|coefficients| half.solver.predict(coefficients, &at)).collect();
        decode(&self.layout, &values, point).map_err(|error| format!("{} at {}: {error}", self.cell, point.name()))
    }

    /// Each anchor's figures from the fit of its half without it; an anchor on
    /// the split face is left out of each half in turn.
    pub fn leave_one_out(&self, samples: &[Sample]) -> Vec<(Point, Half, Result<Vec<Figure>, String>)> {
        let mut found = Vec::new();
        for half in &self.halves {
            for (position, &run) in half.runs.iter().enumerate() {
                let point = samples[run].point;
                let figures = decode(&self.layout, &half.leave_one_out[position], point).and_then(|fitted| compare(&self.layout, &fitted, &samples[run]));
                found.push((point, half.half, figures));
            }
        }
        found
    }
}

// MODEL AT A POINT

fn typ_only(voltage: Vec<f64>, current: Vec<f64>) -> IvTable {
    let rows = voltage.len();
    IvTable { voltage, current: [current.into_iter().map(Some).collect(), vec![None; rows], vec![None; rows]] }
}

/// The [Model] of a cell at a point, every quantity in the typ column and min
/// and max NA. Until the V-t tables are fitted a driver model has none.
pub fn model(cell: &Cell, fitted: &Sample) -> Result<Model, String> {
    let mut model = Model::bare(&cell.name, &cell.model_type, Typed::typ_only(fitted.c_comp));
    model.polarity = cell.has_driver().then(|| "Non-Inverting".to_string());
    model.temperature_range = Typed::typ_only(fitted.point.temp);
    model.voltage_range = Typed::typ_only(fitted.point.iovdd);

    for (kind, currents) in &fitted.tables {
        let voltage = voltage_column(*kind);
        let columns = [currents.clone(), currents.clone(), currents.clone()];
        let reduced = reduce_iv(*kind, &voltage, &columns, IV_ROW_LIMIT).map_err(|miss| format!("{}: {miss}", cell.name))?;
        let typ: Vec<f64> = reduced.current[0].iter().map(|cell| cell.expect("typ is written")).collect();
        let table = Some(typ_only(reduced.voltage, typ));
        match kind {
            crate::tables::Kind::Pulldown => model.pulldown = table,
            crate::tables::Kind::Pullup => model.pullup = table,
            crate::tables::Kind::GndClamp => model.gnd_clamp = table,
            crate::tables::Kind::PowerClamp => model.power_clamp = table,
        }
    }

    if let Some([rising, falling]) = fitted.ramp {
        model.ramp = Some(Ramp {
            rising: RampEdge::typ_only(rising.dv, rising.dt),
            falling: RampEdge::typ_only(falling.dv, falling.dt),
            r_load: crate::fixtures::ramp_fixture(true).ohms,
        });
    }
    if let Some((low, high)) = fitted.switching {
        let (vinl, vinh) = (low - GUARD, high + GUARD);
        if vinl >= vinh {
            return Err(format!("{}: the fitted Vinl {vinl:.4} V is not below Vinh {vinh:.4} V", cell.name));
        }
        model.vinl = Some(vinl);
        model.vinh = Some(vinh);
    }
    Ok(model)
}

/// The notes of a fitted file: the point, its half, the anchors, and every
/// coordinate outside the anchored box.
pub fn notes(point: Point, anchors: usize, has_driver: bool) -> String {
    let half = match Half::of(&point) {
        Half::Lower => "lower",
        Half::Upper => "upper",
    };
    let mut lines = vec![
        format!("Fitted by plivet fit at vdd {} V, iovdd {} V, {} C and process {}", point.vdd, point.iovdd, point.temp, point.process),
        format!("(-1 ss, 0 tt, +1 ff), in the {half} half of the box split at vdd 1.365 V. Each table is a response"),
        format!("surface through {anchors} anchor runs a cell; no run was made at this point."),
        "Die models: the package is not modelled, so R_pkg, L_pkg and C_pkg are zero.".to_string(),
    ];
    if has_driver {
        lines.push("The V-t tables are not fitted yet, so each driver model has its ramp rates and no waveforms.".to_string());
    }
    for flag in flags(&point) {
        lines.push(format!("Extrapolated: {flag}."));
    }
    lines.join("\n")
}

/// Writes the fitted file of the given cells at a point and checks it; a file
/// that breaks a rule is removed.
pub fn write(path: &Path, cells: &[(&Cell, Model)], point: Point, anchors: usize) -> Result<PathBuf, String> {
    let has_driver = cells.iter().any(|(cell, _)| cell.has_driver());
    let file = IbisFile {
        ibis_ver: "4.2".to_string(),
        file_name: FIT_FILE.to_string(),
        file_rev: "0.1".to_string(),
        source: "plivet fit: response surfaces through ngspice 45 runs of the IHP ihp-sg13g2 IO cells (sg13g2_io.spi)".to_string(),
        notes: notes(point, anchors, has_driver),
        disclaimer: "Generated by plivet from simulation only; no table was measured on silicon.".to_string(),
        component: "sg13g2_io".to_string(),
        manufacturer: "IHP open PDK ihp-sg13g2".to_string(),
        package: [Typed::typ_only(0.0); 3],
        pins: cells.iter().map(|(cell, _)| Pin { name: cell.pin.clone(), signal: cell.signal.clone(), model: cell.name.clone() }).collect(),
        models: cells.iter().map(|(_, model)| model.clone()).collect(),
    };
    write_ibis(path, &file)?;
    if let Err(findings) = checker::check_path(path) {
        let _ = std::fs::remove_file(path);
        let listed: Vec<String> = findings.iter().map(ToString::to_string).collect();
        return Err(format!("{} breaks the project's rules and was removed: {}", path.display(), listed.join("; ")));
    }
    Ok(path.to_path_buf())
}
