use rayon::prelude::*;

use super::design::Point;
use crate::benches::{self, Context, EdgeBench, State};
use crate::build::{run, settle, Bench};
use crate::fixtures::ramp_fixture;
use crate::kit::{Cell, Corner};
use crate::project::Project;
use crate::receiver;
use crate::runner::{JobResult, Runner};
use crate::tables::{self, swept_index, Kind, Split, StateSweeps, SWEEP_STEP};

/// The largest iovdd of the box. Every point's tables share the voltage
/// column that this Vcc gives, so a table point is the same row at every point.
pub const BOX_VCC: f64 = 3.6;

// POINTS AS CORNERS

/// A point of the box as a deck corner: the process blended, RES and CAP at typ.
pub fn corner(point: &Point) -> Corner {
    Corner {
        name: point.name(),
        column: "typ".to_string(),
        process: "blend".to_string(),
        vdd: point.vdd,
        iovdd: point.iovdd,
        temp: point.temp,
        res: "typ".to_string(),
        cap: "typ".to_string(),
        blend: Some(point.process),
    }
}

// SAMPLES

/// The 20% to 80% swing and time of one [Ramp] edge.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct RampPoint {
    pub dv: f64,
    pub dt: f64,
}

impl RampPoint {
    pub fn slope(self) -> f64 {
        self.dv / self.dt
    }
}

/// What the benches of one cell gave at one point.
#[derive(Clone, Debug, PartialEq)]
pub struct Sample {
    pub point: Point,
    pub tables: Vec<(Kind, Vec<f64>)>, // currents on each kind's shared voltage column
    pub c_comp: f64,
    pub switching: Option<(f64, f64)>, // p2c at 10% of vdd on the falling sweep, 90% on the rising sweep
    pub ramp: Option<[RampPoint; 2]>,  // rising into 50 ohm to ground, falling into 50 ohm to Vcc
}

impl Sample {
    pub fn table(&self, kind: Kind) -> Option<&[f64]> {
        self.tables.iter().find(|(found, _)| *found == kind).map(|(_, values)| values.as_slice())
    }
}

/// The table voltages of a kind on the 10 mV grid, from the box's Vcc.
pub fn voltage_column(kind: Kind) -> Vec<f64> {
    let (low, high) = kind.range(BOX_VCC);
    let count = ((high - low) / SWEEP_STEP).round() as usize + 1;
    (0..count).map(|k| ((low + k as f64 * SWEEP_STEP) / SWEEP_STEP).round() * SWEEP_STEP).collect()
}

/// The kinds a cell's model holds.
pub fn kinds(cell: &Cell) -> Vec<Kind> {
    Kind::ALL.into_iter().filter(|kind| cell.has_driver() || matches!(kind, Kind::GndClamp | Kind::PowerClamp)).collect()
}

/// A kind's currents on its shared column at one point; a voltage the sweep
/// did not reach is an error.
pub fn dense(kind: Kind, split: &Split, vcc: f64) -> Result<Vec<f64>, String> {
    let values = kind.values(split).ok_or(format!("[{}]: the point has no sweep of its state", kind.keyword()))?;
    voltage_column(kind)
        .into_iter()
        .map(|table_voltage| {
            let pad = kind.pad_voltage(table_voltage, vcc);
            swept_index(&split.pad, pad)
                .map(|index| values[index])
                .ok_or(format!("[{}] needs the pad at {pad:.3} V, which the sweep did not reach", kind.keyword()))
        })
        .collect()
}

// RUNS

fn ramp_edges(cell: &Cell) -> Vec<EdgeBench> {
    if !cell.has_driver() {
        return Vec::new();
    }
    [true, false].into_iter().map(|rising| EdgeBench { rising, fixture: ramp_fixture(rising) }).collect()
}

fn ramp_point(runner: &Runner, context: &Context, edge: EdgeBench) -> Result<RampPoint, String> {
    let window = settle(runner, context, edge)?;
    let result = run(runner, context.vt_job(edge, window))?;
    let wave = benches::read_edge(&result.dir)?;
    let (dv, dt) = tables::ramp(&wave.time, &wave.pad, wave.start(), wave.settled)
        .ok_or(format!("{} has no 20% or 80% crossing", edge.name()))?;
    if !(dv > 0.0 && dt > 0.0) {
        return Err(format!("{}: the 20% to 80% swing is {dv} V in {dt} s", edge.name()));
    }
    Ok(RampPoint { dv, dt })
}

/// The table model's DC, C_comp and receiver benches and its two [Ramp] edges
/// of one cell at every point, through the project's pool and cache. A run
/// that fails or reads wrong fails the whole set, naming the point.
pub fn run_points(project: &Project, runner: &Runner, cell: &Cell, points: &[Point]) -> Result<Vec<Sample>, Vec<String>> {
    let corners: Vec<Corner> = points.iter().map(corner).collect();
    let contexts: Vec<Context> = corners.iter().map(|corner| project.context(cell, corner)).collect();
    let benches = Bench::of(cell);
    let edges = ramp_edges(cell);

    let jobs: Vec<(usize, Bench)> = (0..points.len()).flat_map(|point| benches.iter().map(move |&bench| (point, bench))).collect();
    let edge_jobs: Vec<(usize, EdgeBench)> = (0..points.len()).flat_map(|point| edges.iter().map(move |&edge| (point, edge))).collect();
    let (results, ramps): (Vec<Result<JobResult, String>>, Vec<Result<RampPoint, String>>) = runner.pool().install(|| {
        rayon::join(
            || {
                jobs.par_iter()
                    .map(|&(point, bench)| run(runner, bench.job(&contexts[point])))
                    .collect()
            },
            || edge_jobs.par_iter().map(|&(point, edge)| ramp_point(runner, &contexts[point], edge)).collect(),
        )
    });

    let mut samples = Vec::new();
    let mut errors = Vec::new();
    for (position, point) in points.iter().enumerate() {
        let folder = |bench: Bench| -> Result<&JobResult, String> {
            let index = benches.iter().position(|&found| found == bench).expect("a bench of the cell");
            results[position * benches.len() + index].as_ref().map_err(Clone::clone)
        };
        let read = || -> Result<Sample, String> {
            let sweep = |state: State| -> Result<Option<tables::Sweep>, String> {
                if State::of(cell).contains(&state) { benches::read_sweep(&folder(Bench::Dc(state))?.dir).map(Some) } else { Ok(None) }
            };
            let sweeps = StateSweeps { low: sweep(State::Low)?, high: sweep(State::High)?, off: benches::read_sweep(&folder(Bench::Dc(State::Off))?.dir)? };
            let split = tables::split(&sweeps)?;
            let tables = kinds(cell).into_iter().map(|kind| Ok((kind, dense(kind, &split, point.iovdd)?))).collect::<Result<Vec<_>, String>>()?;

            let (time, pad, current) = benches::read_ccomp(&folder(Bench::Ccomp)?.dir)?;
            let c_comp = tables::c_comp(&time, &pad, &current, &sweeps.off, benches::ccomp_window_end())?;

            let switching = if cell.receiver {
                let (rising, falling) = receiver::read_receiver(&folder(Bench::Receiver)?.dir, point.iovdd)?;
                let found = receiver::corner_switching(&point.name(), point.vdd, &rising, &falling)?;
                Some((found.falling_low, found.rising_high))
            } else {
                None
            };

            let ramp = if edges.is_empty() {
                None
            } else {
                let found: Vec<RampPoint> = (0..edges.len()).map(|edge| ramps[position * edges.len() + edge].clone()).collect::<Result<_, _>>()?;
                Some([found[0], found[1]])
            };
            Ok(Sample { point: *point, tables, c_comp, switching, ramp })
        };
        match read() {
            Ok(sample) => samples.push(sample),
            Err(error) => errors.push(format!("{}/{}: {error}", cell.name, point.name())),
        }
    }
    if errors.is_empty() { Ok(samples) } else { Err(errors) }
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn shared_columns_span_the_box() {
        let pulldown = voltage_column(Kind::Pulldown);
        assert_eq!(pulldown.len(), 1081);
        assert_eq!((pulldown[0], pulldown[1080]), (-3.6, 7.2));
        let power = voltage_column(Kind::PowerClamp);
        assert_eq!((power[0], *power.last().unwrap()), (-3.6, 0.0));
        assert_eq!(voltage_column(Kind::GndClamp).len(), 721);
    }

    #[test]
    fn a_point_the_sweep_did_not_reach_fails() {
        // a sweep from 0 V to 1 V can't give the pulldown's column from -3.6 V
        let pad: Vec<f64> = (0..101).map(|k| k as f64 * 0.01).collect();
        let zeros = vec![0.0; pad.len()];
        let split = Split { pad, gnd_clamp: zeros.clone(), power_clamp: zeros.clone(), pulldown: Some(zeros.clone()), pullup: None };
        assert!(dense(Kind::Pulldown, &split, 3.3).unwrap_err().contains("did not reach"));
        assert!(dense(Kind::Pullup, &split, 3.3).unwrap_err().contains("no sweep of its state"));
    }
}
