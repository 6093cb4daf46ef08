use super::{curve_at, Beyond, Curve, Device, FixtureRun, GateLoad, Predriver, PredriverSweep, COEFFICIENT_STEP, CURRENT_ROW_LIMIT};
use crate::playback::timing::{solve_rows, Row};
use crate::tables::{interpolate, place};

pub const COEFFICIENT_ROW_LIMIT: usize = 200;

/// I_H and I_L are held within 1% or 0.5 uA. A settled gate sits where its curve
/// crosses zero, about 1 mA/V steep there, so the I-V tables' 10 uA would move a
/// held-off gate by 10 mV, and the pmos, 10 mV on with the pad 0.6 V above Vcc,
/// added 50 uA to the driver-off pad current of the 30 mA cells at min.
pub const CURVE_ABSOLUTE_TOLERANCE: f64 = 0.5e-6;

pub fn curve_tolerance(_column: usize, value: f64) -> f64 {
    (0.01 * value.abs()).max(CURVE_ABSOLUTE_TOLERANCE)
}
pub const COEFFICIENT_TOLERANCE: f64 = 0.002;
pub const EDGE_MIDPOINT: f64 = 10e-12; // the fixture's c2p edge runs from 0 to 20 ps

/// How well the coefficients of one edge predict the run with the gates alone.
#[derive(Clone, Debug, PartialEq)]
pub struct EdgeCheck {
    pub rising: bool,
    pub largest_error: f64, // A, predicted against measured gate current
    pub at: f64,            // s since the edge midpoint, where the largest error is
    pub peak: f64,          // A, the largest measured gate current after the midpoint
    pub held: usize,        // time points where the solve held its coefficients
    pub coefficient_ratio: f64, // largest miss of the placed Ku and Kd over their tolerance
}

impl EdgeCheck {
    pub fn relative_error(&self) -> f64 {
        self.largest_error / self.peak
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct PredriverCheck {
    pub fall: EdgeCheck,
    pub rise: EdgeCheck,
    pub curve_ratio: f64, // largest miss of the placed I_H and I_L over the I-V tolerance
}

impl PredriverCheck {
    /// The edge whose error is the larger share of its peak.
    pub fn worst(&self) -> &EdgeCheck {
        if self.rise.relative_error() > self.fall.relative_error() { &self.rise } else { &self.fall }
    }
}

/// The pre-driver of one gate: I_H and I_L from its DC sweep, and Ku and Kd of
/// each c2p edge solved from the runs into 5 kohm to ground and to Vcc and
/// checked against the run with the gates alone.
pub fn build(sweep: &PredriverSweep, fixtures: &[FixtureRun], vcc: f64) -> Result<(Predriver, PredriverCheck), String> {
    check_sweep(sweep)?;
    if !(vcc.is_finite() && vcc > 0.0) {
        return Err(format!("the {} pre-driver needs a positive Vcc, not {vcc}", sweep.gate.gate()));
    }

    // STATE CURRENTS
    let (high, high_ratio) = reduce(&sweep.voltage, &sweep.high, &curve_tolerance, CURRENT_ROW_LIMIT);
    let (low, low_ratio) = reduce(&sweep.voltage, &sweep.low, &curve_tolerance, CURRENT_ROW_LIMIT);

    // EDGES
    let mut edges = Vec::with_capacity(2);
    for rising in [false, true] {
        let run = |load: GateLoad| find_run(fixtures, sweep.gate, rising, load);
        let (ground, supply, alone) = (run(GateLoad::Ground)?, run(GateLoad::Supply)?, run(GateLoad::Alone)?);
        let name = format!("the {} pre-driver's {} edge", sweep.gate.gate(), if rising { "rising" } else { "falling" });

        // The solve reads the placed state curves, as the module does, so Ku and Kd
        // take up their small misses at the fixtures' gate voltages.
        let end = ground.end().min(supply.end());
        let time = grid(end).ok_or(format!("{name}: the runs end at {end:.3e} s, before two steps past the edge midpoint"))?;
        let rows = [ground, supply].map(|run| {
            let (voltage, current, slope) = run.on(&time);
            (0..time.len())
                .map(|k| Row { up: curve_at(&high, voltage[k], Beyond::Hold), down: curve_at(&low, voltage[k], Beyond::Hold), required: current[k] + sweep.capacitance * slope[k] })
                .collect::<Vec<Row>>()
        });
        let solved = solve_rows(time.clone(), &rows).map_err(|error| format!("{name}: {error}"))?;
        let first = time.partition_point(|&t| t < EDGE_MIDPOINT - 1e-3 * COEFFICIENT_STEP);
        let since: Vec<f64> = time[first..].iter().map(|t| (t - EDGE_MIDPOINT).max(0.0)).collect();
        let (up, up_ratio) = reduce(&since, &solved.pullup[first..], &|_, _| COEFFICIENT_TOLERANCE, COEFFICIENT_ROW_LIMIT);
        let (down, down_ratio) = reduce(&since, &solved.pulldown[first..], &|_, _| COEFFICIENT_TOLERANCE, COEFFICIENT_ROW_LIMIT);

        // check against the gates alone
        let time = grid(alone.end()).ok_or(format!("{name}: the run with the gates alone ends at {:.3e} s", alone.end()))?;
        let (voltage, current, slope) = alone.on(&time);
        let mut check = EdgeCheck { rising, largest_error: 0.0, at: 0.0, peak: 0.0, held: solved.held, coefficient_ratio: up_ratio.max(down_ratio) };
        for k in time.partition_point(|&t| t < EDGE_MIDPOINT - 1e-3 * COEFFICIENT_STEP)..time.len() {
            let since = (time[k] - EDGE_MIDPOINT).max(0.0);
            let predicted = curve_at(&up, since, Beyond::Hold) * curve_at(&high, voltage[k], Beyond::Hold)
                + curve_at(&down, since, Beyond::Hold) * curve_at(&low, voltage[k], Beyond::Hold)
                - sweep.capacitance * slope[k];
            let error = (predicted - current[k]).abs();
            if error > check.largest_error {
                check.largest_error = error;
                check.at = since;
            }
            check.peak = check.peak.max(current[k].abs());
        }
        if !(check.peak > 0.0) {
            return Err(format!("{name}: the run with the gates alone carries no current after the edge midpoint, so it checks nothing"));
        }
        edges.push((up, down, check));
    }

    let (rise_up, rise_down, rise) = edges.pop().expect("the rising edge");
    let (fall_up, fall_down, fall) = edges.pop().expect("the falling edge");
    let predriver = Predriver { gate: sweep.gate, high, low, capacitance: sweep.capacitance, rise_up, rise_down, fall_up, fall_down };
    Ok((predriver, PredriverCheck { fall, rise, curve_ratio: high_ratio.max(low_ratio) }))
}

fn check_sweep(sweep: &PredriverSweep) -> Result<(), String> {
    let name = sweep.gate.gate();
    let count = sweep.voltage.len();
    if count < 2 || sweep.high.len() != count || sweep.low.len() != count {
        return Err(format!(
            "the {name} pre-driver sweep has {count} voltages, {} high and {} low currents",
            sweep.high.len(),
            sweep.low.len()
        ));
    }
    if sweep.voltage.iter().chain(&sweep.high).chain(&sweep.low).any(|value| !value.is_finite()) {
        return Err(format!("the {name} pre-driver sweep holds a value that is not a number"));
    }
    if sweep.voltage.windows(2).any(|pair| !(pair[1] > pair[0])) {
        return Err(format!("the {name} pre-driver sweep's voltages do not rise"));
    }
    if !(sweep.capacitance.is_finite() && sweep.capacitance >= 0.0) {
        return Err(format!("the {name} pre-driver has an output capacitance of {} F", sweep.capacitance));
    }
    Ok(())
}

/// A curve on the rows placed where it bends, with its largest miss over the tolerance.
fn reduce(axis: &[f64], values: &[f64], tolerance: &dyn Fn(usize, f64) -> f64, limit: usize) -> (Curve, f64) {
    let placement = place(axis, &[values], tolerance, limit, &[]);
    let curve = Curve { x: placement.rows.iter().map(|&row| axis[row]).collect(), y: placement.rows.iter().map(|&row| values[row]).collect() };
    (curve, placement.worst.ratio)
}

/// The coefficient grid from 0 to `end`, if it reaches two steps past the midpoint.
fn grid(end: f64) -> Option<Vec<f64>> {
    let count = (end / COEFFICIENT_STEP + 1e-6).floor();
    if !(count * COEFFICIENT_STEP >= EDGE_MIDPOINT + 2.0 * COEFFICIENT_STEP - 1e-3 * COEFFICIENT_STEP) {
        return None;
    }
    Some((0..=count as usize).map(|k| k as f64 * COEFFICIENT_STEP).collect())
}

// FIXTURE RUNS

/// One gate's columns of a fixture run.
struct GateRun<'a> {
    time: &'a [f64],
    voltage: &'a [f64],
    current: &'a [f64],
}

impl GateRun<'_> {
    fn end(&self) -> f64 {
        self.time[self.time.len() - 1]
    }

    /// The gate voltage, its current and its slope on the grid; the slope by
    /// central differences on the grid, one-sided at its ends.
    fn on(&self, grid: &[f64]) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        let at = |values: &[f64], t: f64| {
            let t = t.clamp(self.time[0], self.end());
            interpolate(self.time, values, t).expect("held inside the run")
        };
        let voltage: Vec<f64> = grid.iter().map(|&t| at(self.voltage, t)).collect();
        let current: Vec<f64> = grid.iter().map(|&t| at(self.current, t)).collect();
        let last = grid.len() - 1;
        let slope = (0..grid.len())
            .map(|k| {
                let (before, after) = (k.saturating_sub(1), (k + 1).min(last));
                (voltage[after] - voltage[before]) / (grid[after] - grid[before])
            })
            .collect();
        (voltage, current, slope)
    }
}

/// The one run of an edge and load, checked, as the columns of one gate.
fn find_run(fixtures: &[FixtureRun], gate: Device, rising: bool, load: GateLoad) -> Result<GateRun<'_>, String> {
    let edge = if rising { "rising" } else { "falling" };
    let mut found = fixtures.iter().filter(|run| run.rising == rising && run.load == load);
    let run = found.next().ok_or(format!("no pre-driver fixture run into the {} load on the {edge} edge", load.name()))?;
    if found.next().is_some() {
        return Err(format!("two pre-driver fixture runs into the {} load on the {edge} edge", load.name()));
    }

    let name = format!("the pre-driver fixture run into the {} load on the {edge} edge", load.name());
    let count = run.time.len();
    let columns = [&run.ngate, &run.pgate, &run.ngate_current, &run.pgate_current];
    if count < 2 || columns.iter().any(|column| column.len() != count) {
        return Err(format!("{name} has {count} time points and columns of another length"));
    }
    if columns.iter().copied().flatten().chain(&run.time).any(|value| !value.is_finite()) {
        return Err(format!("{name} holds a value that is not a number"));
    }
    if run.time.windows(2).any(|pair| !(pair[1] > pair[0])) {
        return Err(format!("{name} has times that do not rise"));
    }
    if run.time[0] > 1e-15 {
        return Err(format!("{name} starts at {:.3e} s, after the c2p edge", run.time[0]));
    }
    let (voltage, current) = match gate {
        Device::Nmos => (&run.ngate, &run.ngate_current),
        Device::Pmos => (&run.pgate, &run.pgate_current),
    };
    Ok(GateRun { time: &run.time, voltage, current })
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;
    use crate::macro_model::even;

    const VCC: f64 = 3.3;
    const C_PRE: f64 = 40e-15;

    fn smooth(t: f64, start: f64, end: f64) -> f64 {
        let x = ((t - start) / (end - start)).clamp(0.0, 1.0);
        x * x * (3.0 - 2.0 * x)
    }

    // Ku and Kd of each edge in run time, crossing over after the edge midpoint
    fn known(rising: bool, delay: f64, t: f64) -> (f64, f64) {
        let on = smooth(t, 30e-12 + delay, 400e-12 + delay);
        let off = 1.0 - smooth(t, 15e-12 + delay, 250e-12 + delay);
        if rising { (on, off) } else { (off, on) }
    }

    // State currents whose knots lie on swept voltages, so the placed curves are exact
    fn sweep() -> PredriverSweep {
        let voltage = even(-1.0, VCC + 1.0, 531);
        let knots = |points: &[(usize, f64)]| Curve { x: points.iter().map(|&(k, _)| voltage[k]).collect(), y: points.iter().map(|&(_, y)| y).collect() };
        let high = knots(&[(0, 3e-3), (150, 2.5e-3), (330, 0.0), (530, -2e-3)]);
        let low = knots(&[(0, 2e-3), (100, 0.0), (250, -2.2e-3), (530, -2.8e-3)]);
        PredriverSweep {
            gate: Device::Pmos,
            high: voltage.iter().map(|&v| curve_at(&high, v, Beyond::Extend)).collect(),
            low: voltage.iter().map(|&v| curve_at(&low, v, Beyond::Extend)).collect(),
            voltage,
            capacitance: C_PRE,
        }
    }

    fn state(sweep: &PredriverSweep, high: bool, v: f64) -> f64 {
        interpolate(&sweep.voltage, if high { &sweep.high } else { &sweep.low }, v).unwrap()
    }

    /// A run whose gate follows a given path and whose current is the model's own,
    /// at 1 ps from 0 to 2 ns. The other gate carries a copy.
    fn made_run(sweep: &PredriverSweep, rising: bool, load: GateLoad, delay: f64) -> FixtureRun {
        let (from, to) = match (load, rising) {
            (GateLoad::Ground, true) => (0.2, 2.4),
            (GateLoad::Supply, true) => (0.9, 3.1),
            (GateLoad::Alone, true) => (0.0, 3.3),
            (GateLoad::Ground, false) => (2.4, 0.2),
            (GateLoad::Supply, false) => (3.1, 0.9),
            (GateLoad::Alone, false) => (3.3, 0.0),
        };
        let (start, end) = (40e-12, 500e-12);
        let time: Vec<f64> = (0..=2000).map(|k| k as f64 * 1e-12).collect();
        let voltage: Vec<f64> = time.iter().map(|&t| from + (to - from) * smooth(t, start, end)).collect();
        let current = time
            .iter()
            .zip(&voltage)
            .map(|(&t, &v)| {
                let x = ((t - start) / (end - start)).clamp(0.0, 1.0);
                let slope = (to - from) * 6.0 * x * (1.0 - x) / (end - start);
                let (up, down) = known(rising, delay, t);
                up * state(sweep, true, v) + down * state(sweep, false, v) - C_PRE * slope
            })
            .collect::<Vec<f64>>();
        FixtureRun { rising, load, ngate: voltage.clone(), pgate: voltage, ngate_current: current.clone(), pgate_current: current, time }
    }

    fn runs(sweep: &PredriverSweep) -> Vec<FixtureRun> {
        let mut runs = Vec::new();
        for rising in [false, true] {
            for load in GateLoad::ALL {
                runs.push(made_run(sweep, rising, load, 0.0));
            }
        }
        runs
    }

    #[test]
    fn the_solve_returns_the_coefficients_the_runs_were_made_with() {
        let sweep = sweep();
        let (predriver, check) = build(&sweep, &runs(&sweep), VCC).unwrap();
        assert!(check.curve_ratio <= 1.0 && check.rise.coefficient_ratio <= 1.0 && check.fall.coefficient_ratio <= 1.0, "{check:?}");
        assert!(predriver.high.x.len() <= 6 && predriver.low.x.len() <= 6, "{:?} {:?}", predriver.high, predriver.low);
        assert_eq!(predriver.capacitance, C_PRE);

        for (rising, up, down) in [(true, &predriver.rise_up, &predriver.rise_down), (false, &predriver.fall_up, &predriver.fall_down)] {
            assert!(up.x.len() <= COEFFICIENT_ROW_LIMIT && down.x.len() <= COEFFICIENT_ROW_LIMIT);
            assert_eq!(up.x[0], 0.0);
            assert!((up.x[up.x.len() - 1] - (2e-9 - EDGE_MIDPOINT)).abs() < 1e-15);
            let mut largest: f64 = 0.0;
            for k in 0..=1990 {
                let since = k as f64 * 1e-12;
                let (ku, kd) = known(rising, 0.0, since + EDGE_MIDPOINT);
                largest = largest.max((curve_at(up, since, Beyond::Hold) - ku).abs()).max((curve_at(down, since, Beyond::Hold) - kd).abs());
            }
            assert!(largest < 3e-3, "rising {rising}: largest coefficient error {largest}");
        }

        // the run with the gates alone is predicted within the placed coefficients' 0.2 %
        // of both state currents
        for edge in [&check.rise, &check.fall] {
            assert_eq!(edge.held, 0);
            assert!(edge.peak > 1e-3, "{edge:?}");
            assert!(edge.relative_error() < 0.01, "{edge:?}");
        }
    }

    #[test]
    fn a_check_run_made_with_other_coefficients_shows_its_error() {
        let sweep = sweep();
        let mut runs = runs(&sweep);
        let late = runs.iter_mut().find(|run| run.rising && run.load == GateLoad::Alone).unwrap();
        *late = made_run(&sweep, true, GateLoad::Alone, 60e-12);
        let (_, check) = build(&sweep, &runs, VCC).unwrap();
        assert!(check.rise.relative_error() > 0.3, "{:?}", check.rise);
        assert!(check.fall.relative_error() < 0.01, "{:?}", check.fall);
        assert!(check.worst().rising);
    }

    #[test]
    fn the_worst_edge_is_the_larger_share_of_its_peak_in_either_order() {
        let edge = |rising: bool, largest_error: f64, peak: f64| EdgeCheck { rising, largest_error, at: 0.0, peak, held: 0, coefficient_ratio: 0.0 };

        // the rise has the larger error but the smaller share
        let check = PredriverCheck { fall: edge(false, 1e-5, 1e-4), rise: edge(true, 2e-5, 1e-3), curve_ratio: 0.0 };
        assert!(!check.worst().rising);
        let check = PredriverCheck { fall: edge(false, 2e-5, 1e-3), rise: edge(true, 1e-5, 1e-4), curve_ratio: 0.0 };
        assert!(check.worst().rising);
    }

    #[test]
    fn the_nmos_gate_reads_its_own_columns() {
        let sweep = PredriverSweep { gate: Device::Nmos, ..sweep() };
        let mut runs = runs(&sweep);

        // garbage on the pmos columns must not reach the nmos solve
        for run in &mut runs {
            run.pgate.iter_mut().for_each(|value| *value = 7.0);
            run.pgate_current.iter_mut().for_each(|value| *value = 1.0);
        }
        let (predriver, check) = build(&sweep, &runs, VCC).unwrap();
        assert_eq!(predriver.gate, Device::Nmos);
        assert!(check.worst().relative_error() < 0.01, "{check:?}");
    }

    #[test]
    fn a_coefficient_curve_is_placed_within_its_row_limit() {
        let axis: Vec<f64> = (0..1000).map(|k| k as f64 * COEFFICIENT_STEP).collect();

        // a smooth step fits well within the limit and keeps both ends
        let step: Vec<f64> = axis.iter().map(|&t| smooth(t, 0.2e-9, 1.5e-9)).collect();
        let (curve, ratio) = reduce(&axis, &step, &|_, _| COEFFICIENT_TOLERANCE, COEFFICIENT_ROW_LIMIT);
        assert!(ratio <= 1.0 && curve.x.len() < COEFFICIENT_ROW_LIMIT);
        assert_eq!((curve.x[0], curve.x[curve.x.len() - 1]), (axis[0], axis[999]));

        // a ripple just past the tolerance needs every point, so it stops at the limit;
        // one just inside needs none
        let axis: Vec<f64> = (0..1001).map(|k| k as f64 * COEFFICIENT_STEP).collect();
        let ripple = |size: f64| (0..1001).map(|k| if k % 2 == 1 { size } else { 0.0 }).collect::<Vec<f64>>();
        let (curve, ratio) = reduce(&axis, &ripple(0.0021), &|_, _| COEFFICIENT_TOLERANCE, COEFFICIENT_ROW_LIMIT);
        assert_eq!(curve.x.len(), COEFFICIENT_ROW_LIMIT);
        assert!(ratio > 1.0);
        let (curve, ratio) = reduce(&axis, &ripple(0.0019), &|_, _| COEFFICIENT_TOLERANCE, COEFFICIENT_ROW_LIMIT);
        assert_eq!(curve.x.len(), 2, "{ratio}");
    }

    #[test]
    fn missing_or_garbled_runs_are_refused() {
        let sweep = sweep();
        let without = |load: GateLoad, rising: bool| runs(&sweep).into_iter().filter(|run| !(run.load == load && run.rising == rising)).collect::<Vec<_>>();
        assert!(build(&sweep, &without(GateLoad::Ground, true), VCC).unwrap_err().contains("ground"));
        assert!(build(&sweep, &without(GateLoad::Supply, false), VCC).unwrap_err().contains("supply"));
        assert!(build(&sweep, &without(GateLoad::Alone, true), VCC).unwrap_err().contains("alone"));

        let mut twice = runs(&sweep);
        twice.push(twice[0].clone());
        assert!(build(&sweep, &twice, VCC).is_err());

        let mut short = runs(&sweep);
        short[1].pgate_current.pop();
        assert!(build(&sweep, &short, VCC).is_err());

        let mut unknown = runs(&sweep);
        unknown[4].pgate[300] = f64::NAN;
        assert!(build(&sweep, &unknown, VCC).is_err());

        let mut backwards = runs(&sweep);
        backwards[2].time.swap(5, 6);
        assert!(build(&sweep, &backwards, VCC).is_err());

        let mut late = runs(&sweep);
        late[0].time.iter_mut().for_each(|t| *t += 2e-15);
        assert!(build(&sweep, &late, VCC).is_err());

        // fixture runs that end just short of two steps past the midpoint, and at it
        let cut = |points: usize| {
            let mut runs = runs(&sweep);
            for run in runs.iter_mut().filter(|run| run.load != GateLoad::Alone) {
                for column in [&mut run.time, &mut run.ngate, &mut run.pgate, &mut run.ngate_current, &mut run.pgate_current] {
                    column.truncate(points);
                }
            }
            runs
        };
        assert!(build(&sweep, &cut(20), VCC).unwrap_err().contains("before two steps"));
        assert!(build(&sweep, &cut(21), VCC).is_ok());
    }

    #[test]
    fn a_silent_check_run_is_refused() {
        let sweep = sweep();
        let mut runs = runs(&sweep);
        let alone = runs.iter_mut().find(|run| !run.rising && run.load == GateLoad::Alone).unwrap();
        alone.pgate_current.iter_mut().for_each(|value| *value = 0.0);
        assert!(build(&sweep, &runs, VCC).unwrap_err().contains("checks nothing"));
    }

    #[test]
    fn a_garbled_sweep_is_refused() {
        let fixtures = runs(&sweep());
        let mut short = sweep();
        short.low.pop();
        assert!(build(&short, &fixtures, VCC).is_err());

        let mut unknown = sweep();
        unknown.high[7] = f64::NAN;
        assert!(build(&unknown, &fixtures, VCC).is_err());

        let mut falling = sweep();
        falling.voltage.swap(7, 8);
        assert!(build(&falling, &fixtures, VCC).is_err());

        let negative = PredriverSweep { capacitance: -1e-15, ..sweep() };
        assert!(build(&negative, &fixtures, VCC).is_err());
    }
}
