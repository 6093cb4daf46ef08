use crate::ibis::{IvTable, RampEdge, VtTable};

pub const IV_ROW_LIMIT: usize = 100;
pub const VT_ROW_LIMIT: usize = 1000;
pub const IV_RELATIVE_TOLERANCE: f64 = 0.01;
pub const IV_ABSOLUTE_TOLERANCE: f64 = 10e-6;
pub const VT_SWING_TOLERANCE: f64 = 0.0005;
pub const SWEEP_STEP: f64 = 0.01;
pub const VT_STEP: f64 = 5e-12;

// SWEEPS

/// One DC sweep of the pad. `pad_current` flows into the pad pin, and `iovss`
/// and `iovdd` are the currents each rail returns (out of its pin), in amperes.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Sweep {
    pub pad: Vec<f64>,
    pub pad_current: Vec<f64>,
    pub iovss: Vec<f64>,
    pub iovdd: Vec<f64>,
}

/// The DC sweeps of one corner. A cell without a driver has only the off sweep.
#[derive(Clone, Debug, PartialEq)]
pub struct StateSweeps {
    pub low: Option<Sweep>,
    pub high: Option<Sweep>,
    pub off: Sweep,
}

/// The IBIS tables of one corner, on the swept pad voltages.
#[derive(Clone, Debug, PartialEq)]
pub struct Split {
    pub pad: Vec<f64>,
    pub gnd_clamp: Vec<f64>,
    pub power_clamp: Vec<f64>,
    pub pulldown: Option<Vec<f64>>,
    pub pullup: Option<Vec<f64>>,
}

/// Each clamp takes the current of its own rail with the driver off, so no
/// current is counted twice. Each driver table takes the pin current of its
/// state less both clamps, so a current the state returns through the other
/// rail (the gate path of the driver, a microampere or two) is in no clamp and
/// not lost.
pub fn split(sweeps: &StateSweeps) -> Result<Split, String> {
    for (state, sweep) in [("low", &sweeps.low), ("high", &sweeps.high)] {
        let Some(sweep) = sweep else { continue };
        if sweep.pad.len() != sweeps.off.pad.len()
            || sweep.pad.iter().zip(&sweeps.off.pad).any(|(a, b)| (a - b).abs() > 1e-9)
        {
            return Err(format!("the {state} sweep and the off sweep have different pad voltages"));
        }
    }
    let gnd_clamp = sweeps.off.iovss.clone();
    let power_clamp = sweeps.off.iovdd.clone();
    let clamps: Vec<f64> = gnd_clamp.iter().zip(&power_clamp).map(|(gnd, power)| gnd + power).collect();
    let pulldown = sweeps.low.as_ref().map(|low| low.pad_current.iter().zip(&clamps).map(|(pin, clamp)| pin - clamp).collect());
    let pullup = sweeps.high.as_ref().map(|high| high.pad_current.iter().zip(&clamps).map(|(pin, clamp)| pin - clamp).collect());
    Ok(Split { pad: sweeps.off.pad.clone(), gnd_clamp, power_clamp, pulldown, pullup })
}

// TABLE KINDS

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Pulldown,
    Pullup,
    GndClamp,
    PowerClamp,
}

impl Kind {
    pub const ALL: [Kind; 4] = [Kind::Pulldown, Kind::Pullup, Kind::GndClamp, Kind::PowerClamp];

    pub fn keyword(self) -> &'static str {
        match self {
            Kind::Pulldown => "Pulldown",
            Kind::Pullup => "Pullup",
            Kind::GndClamp => "GND Clamp",
            Kind::PowerClamp => "POWER Clamp",
        }
    }

    /// Pullup and POWER Clamp voltages are Vcc less the pad voltage.
    pub fn rail_relative(self) -> bool {
        matches!(self, Kind::Pullup | Kind::PowerClamp)
    }

    /// The table's voltage range, from the largest Vcc of the three columns.
    pub fn range(self, vcc_max: f64) -> (f64, f64) {
        match self {
            Kind::Pulldown | Kind::Pullup => (-vcc_max, 2.0 * vcc_max),
            Kind::GndClamp => (-vcc_max, vcc_max),
            Kind::PowerClamp => (-vcc_max, 0.0),
        }
    }

    /// The table's currents, if the corner has the state it needs.
    pub fn values(self, split: &Split) -> Option<&[f64]> {
        match self {
            Kind::Pulldown => split.pulldown.as_deref(),
            Kind::Pullup => split.pullup.as_deref(),
            Kind::GndClamp => Some(&split.gnd_clamp),
            Kind::PowerClamp => Some(&split.power_clamp),
        }
    }

    pub fn pad_voltage(self, table_voltage: f64, vcc: f64) -> f64 {
        if self.rail_relative() { vcc - table_voltage } else { table_voltage }
    }
}

/// A dense table on the shared voltage column, 10 mV apart. Every value of
/// every column is a swept point of its own corner; a voltage the sweep did not
/// reach is an error, never an extrapolation.
pub fn dense_iv(kind: Kind, splits: &[Split; 3], vcc: [f64; 3]) -> Result<(Vec<f64>, [Vec<f64>; 3]), String> {
    let vcc_max = vcc.iter().copied().fold(f64::MIN, f64::max);
    let (low, high) = kind.range(vcc_max);
    let count = ((high - low) / SWEEP_STEP).round() as usize + 1;
    let voltage: Vec<f64> = (0..count).map(|k| round_to_grid(low + k as f64 * SWEEP_STEP)).collect();

    let mut columns: [Vec<f64>; 3] = Default::default();
    for column in 0..3 {
        let split = &splits[column];
        let values = kind.values(split).ok_or(format!("[{}]: column {} has no sweep of its state", kind.keyword(), crate::ibis::COLUMNS[column]))?;
        for &table_voltage in &voltage {
            let pad = kind.pad_voltage(table_voltage, vcc[column]);
            let index = swept_index(&split.pad, pad).ok_or(format!(
                "{}: column {} needs the pad at {pad:.3} V, which the sweep did not reach",
                kind.keyword(),
                crate::ibis::COLUMNS[column]
            ))?;
            columns[column].push(values[index]);
        }
    }
    Ok((voltage, columns))
}

fn round_to_grid(value: f64) -> f64 {
    (value / SWEEP_STEP).round() * SWEEP_STEP
}

/// The index of a swept point within 1 uV of `pad`, if there is one.
pub fn swept_index(sweep: &[f64], pad: f64) -> Option<usize> {
    let first = *sweep.first()?;
    let step = if sweep.len() > 1 { sweep[1] - first } else { return None };
    let guess = ((pad - first) / step).round();
    if guess < 0.0 || guess as usize >= sweep.len() {
        return None;
    }
    let index = guess as usize;
    ((sweep[index] - pad).abs() < 1e-6).then_some(index)
}

// INTERPOLATION

/// Linear interpolation on an increasing axis. Outside the axis it returns None.
pub fn interpolate(axis: &[f64], values: &[f64], at: f64) -> Option<f64> {
    if axis.len() < 2 || axis.len() != values.len() || at < axis[0] || at > axis[axis.len() - 1] {
        return None;
    }
    let upper = axis.partition_point(|&x| x < at).max(1);
    let (x0, x1) = (axis[upper - 1], axis[upper]);
    let (y0, y1) = (values[upper - 1], values[upper]);

    // On a row the row's own value, not one rounded through the slope
    if x1 == at || x1 == x0 {
        return Some(y1);
    }
    if x0 == at {
        return Some(y0);
    }
    Some(y0 + (y1 - y0) * (at - x0) / (x1 - x0))
}

/// The first axis value at which `values` crosses `level`, by linear interpolation.
pub fn crossing(axis: &[f64], values: &[f64], level: f64) -> Option<f64> {
    for k in 1..axis.len().min(values.len()) {
        let (y0, y1) = (values[k - 1] - level, values[k] - level);
        if y0 == 0.0 {
            return Some(axis[k - 1]);
        }
        if y0.signum() != y1.signum() {
            return Some(axis[k - 1] + (axis[k] - axis[k - 1]) * y0 / (y0 - y1));
        }
    }
    None
}

// POINT PLACEMENT

#[derive(Clone, Debug, PartialEq)]
pub struct Worst {
    pub ratio: f64, // error over tolerance; at most 1 where the table holds
    pub index: usize,
    pub column: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Placement {
    pub rows: Vec<usize>,
    pub worst: Worst,
    pub miss: bool,
}

/// The dense point where linear interpolation through `rows` misses most, in
/// units of its tolerance, over every column. Ties keep the first point found.
pub fn worst_point(axis: &[f64], columns: &[&[f64]], rows: &[usize], tolerance: &dyn Fn(usize, f64) -> f64) -> Worst {
    let mut worst = Worst { ratio: 0.0, index: rows[0], column: 0 };
    for pair in rows.windows(2) {
        let (left, right) = (pair[0], pair[1]);
        for index in left + 1..right {
            let share = (axis[index] - axis[left]) / (axis[right] - axis[left]);
            for (column, values) in columns.iter().enumerate() {
                let line = values[left] + (values[right] - values[left]) * share;
                let ratio = (line - values[index]).abs() / tolerance(column, values[index]);
                if ratio > worst.ratio {
                    worst = Worst { ratio, index, column };
                }
            }
        }
    }
    worst
}

/// Adds points one at a time where the columns together miss most, until every
/// dense point is within tolerance or the row limit is reached. The ends and the
/// pinned rows are always placed.
pub fn place(axis: &[f64], columns: &[&[f64]], tolerance: &dyn Fn(usize, f64) -> f64, limit: usize, pinned: &[usize]) -> Placement {
    let mut rows = vec![0, axis.len() - 1];
    rows.extend(pinned.iter().filter(|&&row| row < axis.len()));
    rows.sort_unstable();
    rows.dedup();
    loop {
        let worst = worst_point(axis, columns, &rows, tolerance);
        if worst.ratio <= 1.0 {
            return Placement { rows, worst, miss: false };
        }
        if rows.len() >= limit {
            return Placement { rows, worst, miss: true };
        }
        let position = rows.partition_point(|&row| row < worst.index);
        rows.insert(position, worst.index);
    }
}

pub fn iv_tolerance(_column: usize, value: f64) -> f64 {
    (IV_RELATIVE_TOLERANCE * value.abs()).max(IV_ABSOLUTE_TOLERANCE)
}

/// A table that still misses at its row limit.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub table: String,
    pub column: String,
    pub at: f64,
    pub ratio: f64,
    pub rows: usize,
}

impl std::fmt::Display for Miss {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(
            formatter,
            "{} misses its tolerance by {:.2}x in column {} at {:.4e} with {} rows",
            self.table, self.ratio, self.column, self.at, self.rows
        )
    }
}

/// Places the rows of three columns on one axis and returns the axis and the
/// columns at those rows, or the miss of a table that needs more than `limit`.
fn reduce(
    table: &str,
    axis: &[f64],
    columns: &[Vec<f64>],
    tolerance: &dyn Fn(usize, f64) -> f64,
    limit: usize,
    pinned: &[usize],
) -> Result<(Vec<f64>, [Vec<f64>; 3]), Miss> {
    let views: Vec<&[f64]> = columns.iter().map(Vec::as_slice).collect();
    let placement = place(axis, &views, tolerance, limit, pinned);
    if placement.miss {
        return Err(Miss {
            table: table.to_string(),
            column: crate::ibis::COLUMNS[placement.worst.column].to_string(),
            at: axis[placement.worst.index],
            ratio: placement.worst.ratio,
            rows: placement.rows.len(),
        });
    }
    let pick = |values: &[f64]| placement.rows.iter().map(|&row| values[row]).collect::<Vec<f64>>();
    Ok((pick(axis), [pick(&columns[0]), pick(&columns[1]), pick(&columns[2])]))
}

/// A clamp is read at its table voltage 0 for the current where it must be off,
/// which a 10 uA tolerance alone would let interpolation miss by microamperes.
pub fn reduce_iv(kind: Kind, voltage: &[f64], columns: &[Vec<f64>; 3], limit: usize) -> Result<IvTable, Miss> {
    let pinned: Vec<usize> = match kind {
        Kind::GndClamp | Kind::PowerClamp => voltage.iter().position(|&value| value.abs() < 1e-9).into_iter().collect(),
        Kind::Pulldown | Kind::Pullup => Vec::new(),
    };
    let (voltage, current) = reduce(kind.keyword(), voltage, columns, &iv_tolerance, limit, &pinned)?;
    Ok(IvTable::from_columns(voltage, current))
}

// V-T TABLES

/// One simulated edge: ngspice's own time points and the pad voltage, with the
/// DC levels before and after the edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Edge {
    pub time: Vec<f64>,
    pub pad: Vec<f64>,
    pub settled: f64,
}

impl Edge {
    pub fn start(&self) -> f64 {
        self.pad[0]
    }

    pub fn swing(&self) -> f64 {
        (self.settled - self.start()).abs()
    }

    pub fn end_time(&self) -> f64 {
        *self.time.last().unwrap_or(&0.0)
    }

    /// The pad at the end of the window is within 0.1% of the swing of its DC level.
    pub fn is_settled(&self) -> bool {
        let last = *self.pad.last().unwrap_or(&f64::NAN);
        (last - self.settled).abs() <= 1e-3 * self.swing()
    }
}

/// A V-t table on a 5 ps grid over the common window. The three edges must
/// share their window, so every row lies inside each corner's simulation.
pub fn reduce_vt(edges: &[Edge; 3], r_fixture: f64, v_fixture: [f64; 3], limit: usize) -> Result<VtTable, Miss> {
    let window = edges[0].end_time();
    assert!(
        edges.iter().all(|edge| (edge.end_time() - window).abs() < 1e-15),
        "the three edges of one V-t table must share their window"
    );
    let count = (window / VT_STEP).round() as usize + 1;
    let time: Vec<f64> = (0..count).map(|k| (k as f64 * VT_STEP).min(window)).collect();
    let columns: Vec<Vec<f64>> = edges
        .iter()
        .map(|edge| time.iter().map(|&t| interpolate(&edge.time, &edge.pad, t).expect("grid inside the window")).collect())
        .collect();
    let swings: Vec<f64> = edges.iter().map(Edge::swing).collect();
    let tolerance = |column: usize, _value: f64| VT_SWING_TOLERANCE * swings[column];
    let (time, voltage) = reduce("waveform", &time, &columns, &tolerance, limit, &[])?;
    Ok(VtTable::from_columns(r_fixture, v_fixture, time, voltage))
}

// RAMP

/// The 20% to 80% slope of one edge, as the explicit fraction dV over dt.
pub fn ramp(time: &[f64], pad: &[f64], start: f64, end: f64) -> Option<(f64, f64)> {
    let at20 = crossing(time, pad, start + 0.2 * (end - start))?;
    let at80 = crossing(time, pad, start + 0.8 * (end - start))?;
    Some((0.6 * (end - start).abs(), at80 - at20))
}

pub fn ramp_edge(edges: &[Edge; 3]) -> Option<RampEdge> {
    let mut dv = [0.0; 3];
    let mut dt = [0.0; 3];
    for column in 0..3 {
        let edge = &edges[column];
        (dv[column], dt[column]) = ramp(&edge.time, &edge.pad, edge.start(), edge.settled)?;
    }
    Some(RampEdge::all(dv, dt))
}

// C_COMP

/// Charge into the pad from the start of the record to `window_end`, less the
/// DC current the clamps draw at each point, divided by the swing over that window.
pub fn c_comp(time: &[f64], pad: &[f64], current: &[f64], off: &Sweep, window_end: f64) -> Result<f64, String> {
    if time.len() < 2 || time.len() != pad.len() || time.len() != current.len() {
        return Err("the C_comp record is short or its columns differ in length".to_string());
    }
    let last = time[time.len() - 1];
    if last < window_end * (1.0 - 1e-9) {
        return Err(format!("the C_comp record ends at {last:e} s, before the window's end at {window_end:e} s"));
    }
    let excess = |j: usize| -> Result<f64, String> {
        let dc = interpolate(&off.pad, &off.pad_current, pad[j]).ok_or(format!("pad at {} V is outside the off sweep", pad[j]))?;
        Ok(current[j] - dc)
    };

    let mut charge = 0.0;
    let mut end_pad = pad[0];
    for k in 1..time.len() {
        if time[k - 1] >= window_end {
            break;
        }
        let (before, after) = (excess(k - 1)?, excess(k)?);
        let share = ((window_end - time[k - 1]) / (time[k] - time[k - 1])).min(1.0);
        let at_end = before + (after - before) * share;
        charge += 0.5 * (before + at_end) * (time[k] - time[k - 1]) * share;
        end_pad = pad[k - 1] + (pad[k] - pad[k - 1]) * share;
    }
    let swing = end_pad - pad[0];
    if swing.abs() < 1e-3 {
        return Err("the C_comp ramp did not move the pad".to_string());
    }
    Ok(charge / swing)
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    fn tolerance(_: usize, _: f64) -> f64 {
        1.0
    }

    #[test]
    fn interpolation_on_a_row_gives_the_row_exactly() {
        let axis = [-0.8, -0.6, -0.4];
        let values = [-0.02, 0.0, 0.0];
        assert_eq!(interpolate(&axis, &values, -0.6), Some(0.0));
        assert_eq!(interpolate(&axis, &values, -0.8), Some(-0.02));
        assert_eq!(interpolate(&axis, &values, -0.4), Some(0.0));
    }

    #[test]
    fn interpolation_off_grid_and_in_the_last_interval() {
        let axis = [0.0, 1.0, 3.0, 7.0];
        let values = [2.0, 5.0, 11.0, 13.0];
        assert_eq!(interpolate(&axis, &values, 0.5), Some(3.5));
        assert_eq!(interpolate(&axis, &values, 2.0), Some(8.0));
        assert_eq!(interpolate(&axis, &values, 6.0), Some(12.5));
        assert_eq!(interpolate(&axis, &values, 7.0), Some(13.0));
        assert_eq!(interpolate(&axis, &values, 7.5), None);
        assert_eq!(interpolate(&axis, &values, -0.1), None);

        // the other axis: the time at a level
        assert_eq!(crossing(&axis, &values, 3.5), Some(0.5));
        assert_eq!(crossing(&axis, &values, 8.0), Some(2.0));
        assert_eq!(crossing(&axis, &values, 12.5), Some(6.0));
        assert_eq!(crossing(&axis, &values, 14.0), None);
        let falling: Vec<f64> = values.iter().map(|v| -v).collect();
        assert_eq!(crossing(&axis, &falling, -12.5), Some(6.0));
    }

    #[test]
    fn worst_point_picks_the_larger_error_in_either_order() {
        let axis = [0.0, 1.0, 2.0, 3.0, 4.0];
        let first_larger = [0.0, 3.0, 0.0, 2.0, 0.0];
        let second_larger = [0.0, 2.0, 0.0, 3.0, 0.0];
        let rows = [0, 4];
        assert_eq!(worst_point(&axis, &[&first_larger], &rows, &tolerance).index, 1);
        assert_eq!(worst_point(&axis, &[&second_larger], &rows, &tolerance).index, 3);

        // across columns, in both orders
        let flat = [0.0; 5];
        let low = [0.0, 2.0, 0.0, 0.0, 0.0];
        let high = [0.0, 0.0, 0.0, 5.0, 0.0];
        let worst = worst_point(&axis, &[&low, &high, &flat], &rows, &tolerance);
        assert_eq!((worst.index, worst.column), (3, 1));
        let worst = worst_point(&axis, &[&high, &low, &flat], &rows, &tolerance);
        assert_eq!((worst.index, worst.column), (3, 0));
    }

    #[test]
    fn a_table_that_needs_101_rows_is_a_miss() {
        // alternating points: every one of them is needed
        let axis: Vec<f64> = (0..101).map(|k| k as f64).collect();
        let values: Vec<f64> = (0..101).map(|k| if k % 2 == 0 { 0.0 } else { 1.0 }).collect();
        let tight = |_: usize, _: f64| 0.1;
        let placement = place(&axis, &[&values], &tight, 100, &[]);
        assert!(placement.miss);
        assert_eq!(placement.rows.len(), 100);
        let placement = place(&axis, &[&values], &tight, 101, &[]);
        assert!(!placement.miss);
        assert_eq!(placement.rows.len(), 101);
    }

    #[test]
    fn a_clamp_keeps_its_row_at_zero_volts() {
        // A 4 uA leak at -0.5 V and none above: within the 10 uA tolerance a
        // straight line from -1 V to 1 V would do, but the rule reads 0 V
        let voltage: Vec<f64> = (0..201).map(|k| -1.0 + k as f64 * 0.01).collect();
        let leak: Vec<f64> = voltage.iter().map(|&v| if v < 0.0 { -4e-6 * (-2.0 * v).min(1.0) } else { 0.0 }).collect();
        let columns = [leak.clone(), leak.clone(), leak];
        for kind in [Kind::GndClamp, Kind::PowerClamp] {
            let table = reduce_iv(kind, &voltage, &columns, IV_ROW_LIMIT).unwrap();
            let zero = table.voltage.iter().position(|v| v.abs() < 1e-9).unwrap_or_else(|| panic!("{kind:?} has no row at 0 V"));
            assert_eq!(table.current[1][zero], Some(0.0));
        }
        let table = reduce_iv(Kind::Pulldown, &voltage, &columns, IV_ROW_LIMIT).unwrap();
        assert!(!table.voltage.iter().any(|v| v.abs() < 1e-9), "the driver tables are not pinned");
    }

    #[test]
    fn reduce_iv_reports_a_miss_rather_than_truncating() {
        let voltage: Vec<f64> = (0..201).map(|k| k as f64 * 0.01).collect();
        let wavy: Vec<f64> = (0..201).map(|k| if k % 2 == 0 { 0.0 } else { 1e-3 }).collect();
        let columns = [wavy.clone(), wavy.clone(), wavy];
        let miss = reduce_iv(Kind::Pulldown, &voltage, &columns, IV_ROW_LIMIT).unwrap_err();
        assert_eq!(miss.rows, IV_ROW_LIMIT);
        assert!(miss.ratio > 1.0);
    }

    #[test]
    fn placement_holds_every_point_within_tolerance() {
        let voltage: Vec<f64> = (0..1081).map(|k| -3.6 + k as f64 * 0.01).collect();
        let exponential = |scale: f64| voltage.iter().map(|v| scale * 1e-3 * (v.exp() - 1.0)).collect::<Vec<f64>>();
        let columns = [exponential(1.0), exponential(0.7), exponential(1.3)];
        let table = reduce_iv(Kind::Pulldown, &voltage, &columns, IV_ROW_LIMIT).unwrap();
        for column in 0..3 {
            for (k, &v) in voltage.iter().enumerate() {
                let line = interpolate(&table.voltage, &table.column(column, "Pulldown").unwrap(), v).unwrap();
                assert!((line - columns[column][k]).abs() <= iv_tolerance(column, columns[column][k]) * (1.0 + 1e-9));
            }
        }
    }

    fn sweep(offset: f64) -> Sweep {
        let pad: Vec<f64> = (0..=1140).map(|k| -4.2 + k as f64 * 0.01).collect();
        let iovss: Vec<f64> = pad.iter().map(|v| offset + v * 1e-3).collect();
        let iovdd: Vec<f64> = pad.iter().map(|v| offset - v * 2e-3).collect();
        let pad_current = iovss.iter().zip(&iovdd).map(|(a, b)| a + b).collect();
        Sweep { pad, pad_current, iovss, iovdd }
    }

    #[test]
    fn split_takes_each_rail_for_the_clamps_and_the_pin_for_the_drivers() {
        let sweeps = StateSweeps { low: Some(sweep(5e-3)), high: Some(sweep(7e-3)), off: sweep(1e-3) };
        let split = split(&sweeps).unwrap();
        assert!((split.pulldown.as_ref().unwrap()[0] - 8e-3).abs() < 1e-15);
        assert!((split.pullup.as_ref().unwrap()[0] - 12e-3).abs() < 1e-15);
        assert_eq!(split.gnd_clamp, sweeps.off.iovss);
    }

    #[test]
    fn rail_relative_columns_use_each_corner_vcc() {
        let sweeps = StateSweeps { low: Some(sweep(5e-3)), high: Some(sweep(7e-3)), off: sweep(1e-3) };
        let one = split(&sweeps).unwrap();
        let splits = [one.clone(), one.clone(), one];
        let vcc = [3.3, 3.0, 3.6];
        let (voltage, columns) = dense_iv(Kind::Pullup, &splits, vcc).unwrap();
        assert!((voltage[0] + 3.6).abs() < 1e-12 && (voltage[voltage.len() - 1] - 7.2).abs() < 1e-12);

        // pullup at table voltage 7.2 V is the pad at Vcc - 7.2 V
        for column in 0..3 {
            let pad = vcc[column] - 7.2;
            let index = swept_index(&splits[column].pad, pad).unwrap();
            assert_eq!(columns[column][voltage.len() - 1], splits[column].pullup.as_ref().unwrap()[index]);
        }

        // a corner whose Vcc needs a pad beyond the sweep fails
        assert!(dense_iv(Kind::Pullup, &splits, [3.3, 2.9, 3.6]).is_err());
    }

    #[test]
    fn settling_is_judged_at_a_thousandth_of_the_swing() {
        let edge = |last: f64| Edge { time: vec![0.0, 1e-9], pad: vec![0.0, last], settled: 3.0 };
        assert!(edge(3.0 - 0.999e-3 * 3.0).is_settled());
        assert!(!edge(3.0 - 1.001e-3 * 3.0).is_settled());
        assert!(!edge(3.0 + 1.001e-3 * 3.0).is_settled());
        assert!(!edge(f64::NAN).is_settled());
    }

    #[test]
    fn iv_tolerance_is_one_percent_or_ten_microamperes() {
        assert!((iv_tolerance(0, 2e-3) - 20e-6).abs() < 1e-18);
        assert!((iv_tolerance(0, -2e-3) - 20e-6).abs() < 1e-18);
        assert!((iv_tolerance(0, 0.5e-3) - 10e-6).abs() < 1e-18);
    }

    #[test]
    fn ramp_takes_the_20_and_80_percent_points() {
        let time = [0.0, 1e-9, 2e-9];
        let pad = [0.0, 1.0, 1.0];
        let (dv, dt) = ramp(&time, &pad, 0.0, 1.0).unwrap();
        assert!((dv - 0.6).abs() < 1e-12 && (dt - 0.6e-9).abs() < 1e-21);
        let falling = [1.0, 0.0, 0.0];
        let (dv, dt) = ramp(&time, &falling, 1.0, 0.0).unwrap();
        assert!((dv - 0.6).abs() < 1e-12 && (dt - 0.6e-9).abs() < 1e-21);
    }

    #[test]
    fn c_comp_of_an_ideal_capacitor() {
        let off = Sweep { pad: vec![-1.0, 5.0], pad_current: vec![0.0, 0.0], ..Default::default() };
        let time: Vec<f64> = (0..=100).map(|k| k as f64 * 1e-11).collect();
        let pad: Vec<f64> = time.iter().map(|t| 3.3 * t / 1e-9).collect();
        let current = vec![2e-12 * 3.3 / 1e-9; time.len()];
        let value = c_comp(&time, &pad, &current, &off, 1e-9).unwrap();
        assert!((value - 2e-12).abs() < 1e-15);
    }

    #[test]
    fn c_comp_counts_the_charge_to_the_window_end_only() {
        // a ramp to 1 V in 1 ns into 1 pF, then 0.5 pC that arrives later
        let off = Sweep { pad: vec![-1.0, 5.0], pad_current: vec![0.0, 0.0], ..Default::default() };
        let time: Vec<f64> = (0..=300).map(|k| k as f64 * 1e-11).collect();
        let pad: Vec<f64> = time.iter().map(|&t| (t / 1e-9).min(1.0)).collect();
        let current: Vec<f64> = time.iter().map(|&t| if t <= 1e-9 { 1e-12 / 1e-9 } else { 0.5e-12 / 2e-9 }).collect();
        let value = c_comp(&time, &pad, &current, &off, 1e-9).unwrap();
        assert!((value - 1e-12).abs() < 1e-16, "{value:e}");

        // a window end between two points takes the share up to it: with no
        // current from 0.51 ns on, a window to 0.505 ns counts 0.5 pC over 0.505 V
        let stopping: Vec<f64> = time.iter().map(|&t| if t < 0.51e-9 - 1e-15 { 1e-3 } else { 0.0 }).collect();
        let value = c_comp(&time, &pad, &stopping, &off, 0.505e-9).unwrap();
        let (charge, swing) = (1e-3 * 0.5e-9 + 0.5 * (1e-3 + 0.5e-3) * 0.005e-9, 0.505);
        assert!((value - charge / swing).abs() < 1e-17, "{value:e} against {:e}", charge / swing);

        // a record that stops before the window's end fails
        assert!(c_comp(&time[..50], &pad[..50], &current[..50], &off, 1e-9).unwrap_err().contains("before the window"));
        assert!(c_comp(&time, &pad[..10], &current, &off, 1e-9).is_err());
    }
}
