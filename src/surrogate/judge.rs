use std::fmt::Write as _;
use std::time::Instant;

use super::classes::{Class, Figure, BOUND};
use super::design::{anchors, flags, outside, unseen, Half, Point};
use super::fit::{fit, CellFit};
use super::runs::{run_points, Sample};
use super::surface::worst;
use crate::kit::Cell;
use crate::project::Project;
use crate::runner::Runner;

/// The direct grid the surrogate saves runs against: 3 processes, 5
/// temperatures and the kit's 6 supply pairs.
pub const DIRECT_GRID: usize = 90;

// JUDGEMENT

/// One point's figures, or why none could be made.
pub struct PointFigures {
    pub point: Point,
    pub flags: Vec<String>,
    pub figures: Result<Vec<Figure>, String>,
}

pub struct Judgement {
    pub cell: String,
    pub fit: CellFit,
    pub leave_one_out: Vec<(Point, Half, Result<Vec<Figure>, String>)>,
    pub unseen: Vec<PointFigures>,  // judged
    pub outside: Vec<PointFigures>, // flagged, reported, not judged
    pub anchor_seconds: f64,
    pub unseen_seconds: f64,
}

/// The worst figure of a class over a set of points, with its point and table
/// voltage. A point without figures fails the whole class.
pub type Worst = (f64, Point, Option<f64>);

fn worst_of<'a>(class: Class, points: impl Iterator<Item = (Point, &'a Result<Vec<Figure>, String>)>) -> Result<Option<Worst>, String> {
    let mut entries = Vec::new();
    for (point, figures) in points {
        let figures = figures.as_ref().map_err(|error| format!("{}: {error}", point.name()))?;
        if let Some(figure) = figures.iter().find(|figure| figure.class == class) {
            entries.push(((point, figure.at), figure.error_pct));
        }
    }
    Ok(worst(entries)?.map(|((point, at), error)| (error, point, at)))
}

impl Judgement {
    pub fn classes(&self) -> Vec<Class> {
        self.fit.layout.classes()
    }

    /// The worst error of a class over the judged unseen corners.
    pub fn worst(&self, class: Class) -> Result<Option<Worst>, String> {
        worst_of(class, self.unseen.iter().map(|found| (found.point, &found.figures)))
    }

    /// The worst leave-one-out error of a class over the anchors of both halves.
    pub fn worst_leave_one_out(&self, class: Class) -> Result<Option<Worst>, String> {
        worst_of(class, self.leave_one_out.iter().map(|(point, _, figures)| (*point, figures)))
    }

    /// The classes whose leave-one-out residual exceeds the bound, with it.
    pub fn not_fitted(&self) -> Vec<(Class, String)> {
        over_bound(&self.classes(), &self.leave_one_out)
    }

    /// The figures that signoff reads, as `name = number` lines, after a line
    /// per miss. An unseen corner without figures is an error.
    pub fn figures(&self) -> Result<String, String> {
        let mut text = String::new();
        let _ = writeln!(text, "anchor_runs = {}", self.fit.anchors);
        let _ = writeln!(text, "unseen_judged = {}", self.unseen.iter().filter(|found| found.figures.is_ok()).count());
        let mut tables = Vec::new();
        for class in self.classes() {
            let (error, point, at) = self.worst(class)?.ok_or(format!("{}: no unseen corner judged {}", self.cell, class.name()))?;
            if class.is_table() {
                tables.push((class, error));
            }
            let place = at.map(|voltage| format!(" at {voltage:.2} V")).unwrap_or_default();
            let _ = writeln!(text, "# {} worst at {}{place}", class.name(), point.name());
            let _ = writeln!(text, "{}_err_pct = {error:.4}", class.name());
            if let Some((loo, point, at)) = self.worst_leave_one_out(class)? {
                let place = at.map(|voltage| format!(" at {voltage:.2} V")).unwrap_or_default();
                let _ = writeln!(text, "information_loo_{}_err_pct = {loo:.4}", class.name());
                let _ = writeln!(text, "# {} leave-one-out worst at {}{place}", class.name(), point.name());
            }
        }
        let (_, iv) = worst(tables)?.ok_or(format!("{}: no I-V table was judged", self.cell))?;
        let _ = writeln!(text, "iv_err_pct = {iv:.4}");
        for (class, reason) in self.not_fitted() {
            let _ = writeln!(text, "# not fitted: {} ({reason})", class.name());
        }
        for found in &self.outside {
            let summary = match &found.figures {
                Ok(figures) => figures.iter().map(|figure| format!("{} {:.2}", figure.class.name(), figure.error_pct)).collect::<Vec<_>>().join(", "),
                Err(error) => error.clone(),
            };
            let _ = writeln!(text, "# outside the box, not judged: {} ({}): {summary}", found.point.name(), found.flags.join("; "));
        }
        Ok(text)
    }
}

fn over_bound(classes: &[Class], leave_one_out: &[(Point, Half, Result<Vec<Figure>, String>)]) -> Vec<(Class, String)> {
    classes
        .iter()
        .filter_map(|&class| match worst_of(class, leave_one_out.iter().map(|(point, _, figures)| (*point, figures))) {
            Ok(Some((error, point, _))) if error > BOUND => Some((class, format!("leave-one-out {error:.2} at {}", point.name()))),
            Ok(_) => None,
            Err(error) => Some((class, error)),
        })
        .collect()
}

/// The classes of a fit whose leave-one-out residual at the anchors exceeds the bound.
pub fn not_fitted(fit: &CellFit, samples: &[Sample]) -> Vec<String> {
    over_bound(&fit.layout.classes(), &fit.leave_one_out(samples)).into_iter().map(|(class, reason)| format!("{} ({reason})", class.name())).collect()
}

/// Runs a cell's anchors and its unseen and outside corners, fits, and makes
/// every figure.
pub fn judge(project: &Project, runner: &Runner, cell: &Cell) -> Result<Judgement, Vec<String>> {
    let started = Instant::now();
    let anchor_samples = run_points(project, runner, cell, &anchors())?;
    let anchor_seconds = started.elapsed().as_secs_f64();
    let cell_fit = fit(&cell.name, &anchor_samples).map_err(|error| vec![error])?;

    let started = Instant::now();
    let (judged, flagged) = (unseen(), outside());
    let points: Vec<Point> = judged.iter().chain(&flagged).copied().collect();
    let references = run_points(project, runner, cell, &points)?;
    let unseen_seconds = started.elapsed().as_secs_f64();

    let figures_at = |reference: &Sample| PointFigures {
        point: reference.point,
        flags: flags(&reference.point),
        figures: cell_fit.predict(reference.point).and_then(|fitted| super::classes::compare(&cell_fit.layout, &fitted, reference)),
    };
    let (unseen_figures, outside_figures) = references.split_at(judged.len());
    let unseen_figures = unseen_figures.iter().map(figures_at).collect();
    let outside_figures = outside_figures.iter().map(figures_at).collect();
    let leave_one_out = cell_fit.leave_one_out(&anchor_samples);
    Ok(Judgement {
        cell: cell.name.clone(),
        fit: cell_fit,
        leave_one_out,
        unseen: unseen_figures,
        outside: outside_figures,
        anchor_seconds,
        unseen_seconds,
    })
}
