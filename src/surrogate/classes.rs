use super::runs::{voltage_column, RampPoint, Sample};
use crate::receiver::GUARD;
use crate::tables::{Kind, IV_ABSOLUTE_TOLERANCE};

pub const BOUND: f64 = 5.0; // percent, every class
pub const IV_FLOOR: f64 = 1e-3; // amperes, the I-V bound's floor
pub const CLAMP_FLOOR: f64 = 10e-6; // amperes, the first current of the inverse form
pub const CLAMP_LEVELS: usize = 120; // currents spaced logarithmically from the floor to the end current

// CLASSES

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Class {
    Pulldown,
    Pullup,
    GndClamp,
    PowerClamp,
    CComp,
    Vinl,
    Vinh,
    RampRise,
    RampFall,
}

impl Class {
    pub const ALL: [Class; 9] =
        [Class::Pulldown, Class::Pullup, Class::GndClamp, Class::PowerClamp, Class::CComp, Class::Vinl, Class::Vinh, Class::RampRise, Class::RampFall];

    pub fn name(self) -> &'static str {
        match self {
            Class::Pulldown => "pulldown",
            Class::Pullup => "pullup",
            Class::GndClamp => "gnd_clamp",
            Class::PowerClamp => "power_clamp",
            Class::CComp => "c_comp",
            Class::Vinl => "vinl",
            Class::Vinh => "vinh",
            Class::RampRise => "ramp_rise",
            Class::RampFall => "ramp_fall",
        }
    }

    pub fn of_kind(kind: Kind) -> Class {
        match kind {
            Kind::Pulldown => Class::Pulldown,
            Kind::Pullup => Class::Pullup,
            Kind::GndClamp => Class::GndClamp,
            Kind::PowerClamp => Class::PowerClamp,
        }
    }

    pub fn is_table(self) -> bool {
        matches!(self, Class::Pulldown | Class::Pullup | Class::GndClamp | Class::PowerClamp)
    }

    /// What the figure measures, for reports.
    pub fn figure(self) -> &'static str {
        match self {
            Class::Pulldown | Class::Pullup | Class::GndClamp | Class::PowerClamp => "100 |dI| / max(|I_ref|, 1 mA), worst table point",
            Class::CComp => "100 |dC| / C_ref",
            Class::Vinl | Class::Vinh => "100 |dV| / V_ref",
            Class::RampRise | Class::RampFall => "100 |d(dV/dt)| / (dV/dt)_ref",
        }
    }
}

// LAYOUT

/// How a clamp table is fitted. The inverse form fits the pad voltage at
/// currents spaced logarithmically between CLAMP_FLOOR and the table's end
/// current, which is fitted as a surface of its own. On the side where the
/// clamp is off the currents are fitted as they are.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Form {
    Currents,
    Inverse { sign: f64 },
}

#[derive(Clone, Debug, PartialEq)]
pub struct TableLayout {
    pub kind: Kind,
    pub form: Form,
    pub start: usize, // of the currents on the voltage column; the inverse form's levels and end current follow them
}

/// Where each quantity of a point sits in the vector of fitted responses.
#[derive(Clone, Debug, PartialEq)]
pub struct Layout {
    pub tables: Vec<TableLayout>,
    pub c_comp: usize,
    pub switching: Option<usize>, // falling 10% point, then rising 90% point
    pub ramp: Option<usize>,      // rising dv and dV/dt, then falling dv and dV/dt
    pub length: usize,
}

impl Layout {
    /// The layout of a cell's samples. A clamp whose end current reaches past the
    /// floor at every point takes the inverse form; one that stays below it at
    /// every point keeps its currents; points that disagree fail.
    pub fn of(samples: &[Sample]) -> Result<Layout, String> {
        let first = samples.first().ok_or("no samples to fit")?;
        let mut length = 0;
        let mut tables = Vec::new();
        for (kind, _) in &first.tables {
            let kind = *kind;
            let form = match kind {
                Kind::Pulldown | Kind::Pullup => Form::Currents,
                Kind::GndClamp | Kind::PowerClamp => clamp_form(kind, samples)?,
            };
            tables.push(TableLayout { kind, form, start: length });
            length += voltage_column(kind).len();
            if let Form::Inverse { .. } = form {
                length += CLAMP_LEVELS + 1;
            }
        }
        let c_comp = length;
        length += 1;
        let switching = first.switching.map(|_| {
            length += 2;
            length - 2
        });
        let ramp = first.ramp.map(|_| {
            length += 4;
            length - 4
        });
        let layout = Layout { tables, c_comp, switching, ramp, length };
        for sample in samples {
            let kinds: Vec<Kind> = sample.tables.iter().map(|(kind, _)| *kind).collect();
            if kinds != layout.tables.iter().map(|table| table.kind).collect::<Vec<_>>()
                || sample.switching.is_some() != layout.switching.is_some()
                || sample.ramp.is_some() != layout.ramp.is_some()
            {
                return Err(format!("{}: the sample holds other tables than the first", sample.point.name()));
            }
        }
        Ok(layout)
    }

    pub fn classes(&self) -> Vec<Class> {
        let mut found: Vec<Class> = self.tables.iter().map(|table| Class::of_kind(table.kind)).collect();
        found.push(Class::CComp);
        if self.switching.is_some() {
            found.extend([Class::Vinl, Class::Vinh]);
        }
        if self.ramp.is_some() {
            found.extend([Class::RampRise, Class::RampFall]);
        }
        found
    }
}

/// The index of table voltage 0 on a clamp's column; the clamp conducts at the rows below it.
fn zero_row(column: &[f64]) -> Result<usize, String> {
    column.iter().position(|value| value.abs() < 1e-9).ok_or("the clamp's column has no row at 0 V".to_string())
}

fn clamp_form(kind: Kind, samples: &[Sample]) -> Result<Form, String> {
    let mut forms = Vec::new();
    for sample in samples {
        let values = sample.table(kind).ok_or(format!("{}: no [{}]", sample.point.name(), kind.keyword()))?;
        let end = values[0];
        forms.push(if end.abs() > CLAMP_FLOOR { Some(end.signum()) } else { None });
    }
    match forms.first().copied().flatten() {
        Some(sign) if forms.iter().all(|form| *form == Some(sign)) => Ok(Form::Inverse { sign }),
        None if forms.iter().all(Option::is_none) => Ok(Form::Currents),
        _ => Err(format!("[{}]: the end current passes {CLAMP_FLOOR:e} A at some points and not at others, or changes sign", kind.keyword())),
    }
}

/// The currents of the inverse form: CLAMP_FLOOR to the end current, evenly in log.
pub fn levels(end: f64) -> Vec<f64> {
    (0..CLAMP_LEVELS).map(|k| CLAMP_FLOOR * (end / CLAMP_FLOOR).powf(k as f64 / (CLAMP_LEVELS - 1) as f64)).collect()
}

/// The table voltage where the clamp's current first reaches each level, walking
/// from 0 V outwards, interpolated in the logarithm of the current.
pub fn inverse(column: &[f64], values: &[f64], sign: f64) -> Result<(Vec<f64>, f64), String> {
    let zero = zero_row(column)?;
    let magnitude = |row: usize| sign * values[row];
    let end = magnitude(0);
    if !(end > CLAMP_FLOOR) {
        return Err(format!("the end current {end:e} A does not pass {CLAMP_FLOOR:e} A"));
    }
    if magnitude(zero) >= CLAMP_FLOOR {
        return Err(format!("the clamp carries {:e} A at 0 V", magnitude(zero)));
    }

    let mut voltages = Vec::with_capacity(CLAMP_LEVELS);
    let mut row = zero;
    for (k, level) in levels(end).into_iter().enumerate() {
        if k == CLAMP_LEVELS - 1 {
            voltages.push(column[0]);
            break;
        }
        while row > 0 && magnitude(row - 1) < level {
            row -= 1;
        }
        if row == 0 {
            return Err(format!("the clamp never reaches {level:e} A"));
        }
        // rows row (below the level) and row - 1 (at or past it)
        let (inside, outside) = (magnitude(row).max(1e-30), magnitude(row - 1));
        let share = if outside > inside { (level.ln() - inside.ln()) / (outside.ln() - inside.ln()) } else { 1.0 };
        voltages.push(column[row] + (column[row - 1] - column[row]) * share.clamp(0.0, 1.0));
    }
    Ok((voltages, end))
}

// MONOTONIC PIN CURRENT

/// The least-squares nondecreasing sequence nearest to `values` (pool adjacent
/// violators), and the largest change it made.
pub fn nondecreasing(values: &[f64]) -> (Vec<f64>, f64) {
    let mut blocks: Vec<(f64, usize)> = Vec::with_capacity(values.len()); // mean, count
    for &value in values {
        blocks.push((value, 1));
        while blocks.len() > 1 && blocks[blocks.len() - 2].0 > blocks[blocks.len() - 1].0 {
            let (mean, count) = blocks.pop().expect("two blocks");
            let last = blocks.last_mut().expect("two blocks");
            last.0 = (last.0 * last.1 as f64 + mean * count as f64) / (last.1 + count) as f64;
            last.1 += count;
        }
    }
    let fitted: Vec<f64> = blocks.iter().flat_map(|&(mean, count)| std::iter::repeat_n(mean, count)).collect();
    let change = fitted.iter().zip(values).map(|(fit, value)| (fit - value).abs()).fold(0.0, f64::max);
    (fitted, change)
}

/// A clamp's currents made to rise with the pad voltage: a table on Vcc less
/// the pad voltage must fall along its column. A change past the row tolerance
/// of the tables fails.
pub fn monotonic(kind: Kind, currents: &[f64]) -> Result<Vec<f64>, String> {
    let along_pad: Vec<f64> = if kind.rail_relative() { currents.iter().rev().copied().collect() } else { currents.to_vec() };
    let (mut fitted, change) = nondecreasing(&along_pad);
    if change > IV_ABSOLUTE_TOLERANCE {
        return Err(format!("[{}]: making the fitted currents rise with the pad voltage moves one by {change:.3e} A", kind.keyword()));
    }
    if kind.rail_relative() {
        fitted.reverse();
    }
    Ok(fitted)
}

// ENCODING

/// The vector of responses of one sample.
pub fn encode(layout: &Layout, sample: &Sample) -> Result<Vec<f64>, String> {
    let mut values = vec![f64::NAN; layout.length];
    for table in &layout.tables {
        let currents = sample.table(table.kind).ok_or(format!("{}: no [{}]", sample.point.name(), table.kind.keyword()))?;
        let column = voltage_column(table.kind);
        if currents.len() != column.len() {
            return Err(format!("{}: [{}] has {} points, not {}", sample.point.name(), table.kind.keyword(), currents.len(), column.len()));
        }
        values[table.start..table.start + column.len()].copy_from_slice(currents);
        if let Form::Inverse { sign } = table.form {
            let (voltages, end) = inverse(&column, currents, sign).map_err(|error| format!("{}: [{}]: {error}", sample.point.name(), table.kind.keyword()))?;
            let at = table.start + column.len();
            values[at..at + CLAMP_LEVELS].copy_from_slice(&voltages);
            values[at + CLAMP_LEVELS] = end;
        }
    }
    values[layout.c_comp] = sample.c_comp;
    if let (Some(at), Some((low, high))) = (layout.switching, sample.switching) {
        values[at] = low;
        values[at + 1] = high;
    }
    if let (Some(at), Some([rising, falling])) = (layout.ramp, sample.ramp) {
        values[at..at + 4].copy_from_slice(&[rising.dv, rising.slope().ln(), falling.dv, falling.slope().ln()]);
    }
    if let Some(index) = values.iter().position(|value| !value.is_finite()) {
        return Err(format!("{}: response {index} is not a number", sample.point.name()));
    }
    Ok(values)
}

/// The tables and figures of a point from its vector of responses.
pub fn decode(layout: &Layout, values: &[f64], point: super::design::Point) -> Result<Sample, String> {
    if values.len() != layout.length || values.iter().any(|value| !value.is_finite()) {
        return Err("the fitted responses are short or hold a value that is not a number".to_string());
    }
    let mut tables = Vec::new();
    for table in &layout.tables {
        let column = voltage_column(table.kind);
        let mut currents = values[table.start..table.start + column.len()].to_vec();
        if let Form::Inverse { sign } = table.form {
            let at = table.start + column.len();
            let voltages = &values[at..at + CLAMP_LEVELS];
            let end = values[at + CLAMP_LEVELS];
            if !(end > CLAMP_FLOOR) {
                return Err(format!("[{}]: the fitted end current {end:e} A does not pass {CLAMP_FLOOR:e} A", table.kind.keyword()));
            }
            if let Some(k) = (1..CLAMP_LEVELS).find(|&k| voltages[k] >= voltages[k - 1]) {
                return Err(format!("[{}]: the fitted voltages of the inverse form do not fall at level {k}", table.kind.keyword()));
            }
            // Between 0 V and the floor's voltage the current falls from the floor
            // with the first interval's slope in log, on top of the fitted current
            // at 0 V, so it stays below the floor. A surface of the current at a
            // fixed voltage there would follow the hot anchors, whose currents are
            // decades larger.
            let logs: Vec<f64> = levels(end).iter().map(|level| level.ln()).collect();
            let at_zero = currents[zero_row(&column)?];
            let decay = (logs[1] - logs[0]) / (voltages[0] - voltages[1]);
            for (row, &voltage) in column.iter().enumerate() {
                if voltage >= 0.0 {
                    continue;
                }
                if voltage > voltages[0] {
                    let below = CLAMP_FLOOR * (-decay * (voltage - voltages[0])).exp();
                    currents[row] = at_zero * (1.0 - voltage / voltages[0]) + sign * below;
                    continue;
                }
                let k = (1..CLAMP_LEVELS).find(|&k| voltage >= voltages[k]).unwrap_or(CLAMP_LEVELS - 1);
                let share = ((voltage - voltages[k - 1]) / (voltages[k] - voltages[k - 1])).clamp(0.0, 1.0);
                currents[row] = sign * (logs[k - 1] + (logs[k] - logs[k - 1]) * share).exp();
            }
        }
        // Each clamp's fitted currents rise with the pad voltage, as every anchor's
        // do. Its leakage, fitted point by point, can fall by picoamperes.
        if matches!(table.kind, Kind::GndClamp | Kind::PowerClamp) {
            currents = monotonic(table.kind, &currents)?;
        }
        tables.push((table.kind, currents));
    }
    let switching = layout.switching.map(|at| (values[at], values[at + 1]));
    let ramp = layout.ramp.map(|at| {
        let edge = |dv: f64, log_slope: f64| RampPoint { dv, dt: dv / log_slope.exp() };
        [edge(values[at], values[at + 1]), edge(values[at + 2], values[at + 3])]
    });
    if let Some([rising, falling]) = ramp {
        if !(rising.dt > 0.0 && falling.dt > 0.0 && rising.dv > 0.0 && falling.dv > 0.0) {
            return Err("the fitted [Ramp] has a swing or a slope that is not positive".to_string());
        }
    }
    let c_comp = values[layout.c_comp];
    if !(c_comp > 0.0) {
        return Err(format!("the fitted C_comp {c_comp:e} F is not positive"));
    }
    Ok(Sample { point, tables, c_comp, switching, ramp })
}

// ERRORS

/// One class's figure at one point: the error in percent and, for a table,
/// the table voltage where it is worst.
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub class: Class,
    pub error_pct: f64,
    pub at: Option<f64>,
    pub spread: Vec<f64>, // every point's error of a table, for the histogram; the figure alone otherwise
}

fn percent(fitted: f64, reference: f64) -> f64 {
    100.0 * (fitted - reference).abs() / reference.abs()
}

/// The worst table point by the I-V bound's measure. Ties keep the first point.
pub fn table_error(column: &[f64], fitted: &[f64], reference: &[f64]) -> Result<(f64, f64, Vec<f64>), String> {
    if fitted.len() != reference.len() || fitted.len() != column.len() {
        return Err(format!("tables of {} and {} points on a column of {}", fitted.len(), reference.len(), column.len()));
    }
    let mut worst = (0.0, column[0]);
    let mut spread = Vec::with_capacity(column.len());
    for ((voltage, fit), truth) in column.iter().zip(fitted).zip(reference) {
        let error = 100.0 * (fit - truth).abs() / truth.abs().max(IV_FLOOR);
        if !error.is_finite() {
            return Err(format!("the error at {voltage} V is not a number"));
        }
        if error > worst.0 {
            worst = (error, *voltage);
        }
        spread.push(error);
    }
    Ok((worst.0, worst.1, spread))
}

/// Every class's figure of a fitted point against the reference runs at that point.
pub fn compare(layout: &Layout, fitted: &Sample, reference: &Sample) -> Result<Vec<Figure>, String> {
    let mut figures = Vec::new();
    for table in &layout.tables {
        let column = voltage_column(table.kind);
        let missing = || format!("no [{}] to compare", table.kind.keyword());
        let (error_pct, at, spread) =
            table_error(&column, fitted.table(table.kind).ok_or_else(missing)?, reference.table(table.kind).ok_or_else(missing)?)?;
        figures.push(Figure { class: Class::of_kind(table.kind), error_pct, at: Some(at), spread });
    }
    let scalar = |class: Class, fit: f64, truth: f64| {
        let error_pct = percent(fit, truth);
        Figure { class, error_pct, at: None, spread: vec![error_pct] }
    };
    figures.push(scalar(Class::CComp, fitted.c_comp, reference.c_comp));
    if layout.switching.is_some() {
        let (Some((fit_low, fit_high)), Some((low, high))) = (fitted.switching, reference.switching) else {
            return Err("no receiver switching points to compare".to_string());
        };
        figures.push(scalar(Class::Vinl, fit_low - GUARD, low - GUARD));
        figures.push(scalar(Class::Vinh, fit_high + GUARD, high + GUARD));
    }
    if layout.ramp.is_some() {
        let (Some(fit), Some(truth)) = (fitted.ramp, reference.ramp) else {
            return Err("no [Ramp] to compare".to_string());
        };
        figures.push(scalar(Class::RampRise, fit[0].slope(), truth[0].slope()));
        figures.push(scalar(Class::RampFall, fit[1].slope(), truth[1].slope()));
    }
    if let Some(figure) = figures.iter().find(|figure| !figure.error_pct.is_finite()) {
        return Err(format!("the {} error is not a number", figure.class.name()));
    }
    Ok(figures)
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    /// A clamp that is exactly exponential: the inverse form's log interpolation
    /// is exact for it, so the levels' voltages (between column rows) and the
    /// currents rebuilt at every row (between levels, the last interval
    /// included) must come back to rounding, and below the floor within the
    /// current at 0 V.
    #[test]
    fn the_inverse_form_is_exact_on_an_exponential_clamp() {
        let column = voltage_column(Kind::GndClamp);
        let current = |voltage: f64| if voltage < 0.0 { -1e-7 * (-voltage / 0.3).exp() } else { -1e-7 };
        let currents: Vec<f64> = column.iter().map(|&voltage| current(voltage)).collect();
        let point = super::super::design::Point { vdd: 1.2, iovdd: 3.3, temp: 25.0, process: 0.0 };
        let sample = Sample { point, tables: vec![(Kind::GndClamp, currents.clone())], c_comp: 1e-12, switching: None, ramp: None };

        // levels: V = -0.3 ln(I / 1e-7), off the 10 mV rows
        let (voltages, end) = inverse(&column, &currents, -1.0).unwrap();
        assert_eq!(end, -currents[0]);
        for (level, voltage) in levels(end).iter().zip(&voltages) {
            let exact = -0.3 * (level / 1e-7).ln();
            assert!((voltage - exact).abs() < 1e-9, "{level:e} A: {voltage} V against {exact} V");
        }

        // rows: every one, the last interval next to -3.6 V included
        let layout = Layout::of(std::slice::from_ref(&sample)).unwrap();
        let rebuilt = decode(&layout, &encode(&layout, &sample).unwrap(), point).unwrap();
        for ((voltage, found), exact) in column.iter().zip(rebuilt.table(Kind::GndClamp).unwrap()).zip(&currents) {
            assert!((found - exact).abs() <= 1e-9 * exact.abs() + 1e-7, "{voltage} V: {found:e} A against {exact:e} A");
        }
        assert!(column[1] < voltages[CLAMP_LEVELS - 2] && column[0] == voltages[CLAMP_LEVELS - 1], "row 1 lies in the last interval");
    }

    #[test]
    fn a_fall_is_pooled_and_a_large_one_fails() {
        let (fitted, change) = nondecreasing(&[0.0, 2.0, 1.0, 3.0]);
        assert_eq!(fitted, [0.0, 1.5, 1.5, 3.0]);
        assert_eq!(change, 0.5);
        assert_eq!(nondecreasing(&[1.0, 2.0]).1, 0.0);

        // a GND clamp rises along its column; a POWER clamp falls along its own
        let small = [-1e-3, -2e-6, -1e-11, -2e-11, 0.0];
        assert!(monotonic(Kind::GndClamp, &small).is_ok());
        let power: Vec<f64> = small.iter().map(|value| -value).collect();
        let fitted = monotonic(Kind::PowerClamp, &power).unwrap();
        assert!(fitted.windows(2).all(|pair| pair[0] >= pair[1]), "{fitted:?}");

        // just past the row tolerance in either table
        let large = [-1e-3, -5e-5, 0.0, -2.0001e-5, 0.0];
        assert!(monotonic(Kind::GndClamp, &large).unwrap_err().contains("moves one by"));
        let just_inside = [-1e-3, -5e-5, 0.0, -1.9999e-5, 0.0];
        assert!(monotonic(Kind::GndClamp, &just_inside).is_ok());
    }
}
