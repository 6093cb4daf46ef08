use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use super::design::{anchors, flags, Point};
use super::fit::{fit, model, write, FIT_FILE};
use super::judge::{judge, Judgement};
use super::report::report;
use super::runs::run_points;
use crate::kit::Cell;
use crate::project::Project;

pub struct Outcome {
    pub text: String,
    pub failed: bool,
}

/// VDD,IOVDD,T,P in volts, volts, degrees C and the process coordinate.
pub fn parse_point(text: &str) -> Result<Point, String> {
    let values: Vec<f64> = text
        .split(',')
        .map(|field| field.trim().parse::<f64>().map_err(|_| format!("--corner {text}: '{field}' is not a number")))
        .collect::<Result<_, _>>()?;
    let [vdd, iovdd, temp, process] = values.as_slice() else {
        return Err(format!("--corner {text}: expected VDD,IOVDD,T,P, four numbers"));
    };
    let point = Point { vdd: *vdd, iovdd: *iovdd, temp: *temp, process: *process };
    if values.iter().any(|value| !value.is_finite()) {
        return Err(format!("--corner {text}: a coordinate is not finite"));
    }
    if !(-1.0..=1.0).contains(&point.process) {
        return Err(format!("--corner {text}: the process coordinate must lie from -1 (ss) to +1 (ff)"));
    }
    Ok(point)
}

pub fn fit_path(project: &Project, point: &Point) -> PathBuf {
    project.build.join("fit").join(point.name()).join(FIT_FILE)
}

/// Writes the checked file of the cells at a point. A cell whose anchors leave
/// a class past its bound is left out and named.
pub fn write_point(project: &Project, point: Point) -> Result<Outcome, String> {
    project.write_netlists()?;
    let runner = project.runner()?;
    let mut text = String::new();
    let mut failed = false;
    for flag in flags(&point) {
        let _ = writeln!(text, "extrapolated: {flag}");
    }

    let fitted: Vec<Result<(&Cell, crate::ibis::Model), String>> = runner.pool().install(|| {
        project
            .cells
            .par_iter()
            .map(|cell| {
                let samples = run_points(project, &runner, cell, &anchors()).map_err(|errors| errors.join("; "))?;
                let cell_fit = fit(&cell.name, &samples)?;
                let over: Vec<String> = super::judge::not_fitted(&cell_fit, &samples);
                if !over.is_empty() {
                    return Err(format!("{}: not fitted: {}", cell.name, over.join("; ")));
                }
                Ok((cell, model(cell, &cell_fit.predict(point)?)?))
            })
            .collect()
    });
    // A cell that pending lists as miss:fit:CELL does not fail the command.
    let pending = project.root.join("signoff/pending");
    let listed = match std::fs::read_to_string(&pending) {
        Ok(list) => crate::build::listed_under(&list, "miss:fit:"),
        Err(error) => {
            let _ = writeln!(text, "{}: {error}; no miss is taken as listed", pending.display());
            Vec::new()
        }
    };
    let mut models = Vec::new();
    for (cell, found) in project.cells.iter().zip(fitted) {
        match found {
            Ok(model) => models.push(model),
            Err(error) => {
                let known = listed.contains(&cell.name);
                let _ = writeln!(text, "MISS {error}; the model is not written{}", if known { " (listed in signoff/pending)" } else { "" });
                failed |= !known;
            }
        }
    }
    if models.is_empty() {
        let _ = writeln!(text, "no model was written");
        return Ok(Outcome { text, failed: true });
    }
    let path = write(&fit_path(project, &point), &models, point, anchors().len())?;
    let _ = writeln!(text, "wrote and checked {} ({} models)", path.display(), models.len());
    Ok(Outcome { text, failed })
}

/// Judges one cell at the unseen corners and prints the figures that signoff reads.
pub fn judge_cell(project: &Project, cell: &Cell) -> Result<Outcome, String> {
    project.write_netlists()?;
    let runner = project.runner()?;
    let judgement = judge(project, &runner, cell).map_err(|errors| errors.join("\n"))?;
    let figures = judgement.figures()?;
    Ok(Outcome { text: figures, failed: false })
}

/// The run that made a report: the commit, and whether the tree held changes.
pub fn run_name(root: &Path) -> String {
    let git = |arguments: &[&str]| -> Option<String> {
        let output = std::process::Command::new("git").arg("-C").arg(root).args(arguments).output().ok()?;
        output.status.success().then(|| String::from_utf8_lossy(&output.stdout).trim().to_string())
    };
    match (git(&["rev-parse", "--short", "HEAD"]), git(&["status", "--porcelain", "--untracked-files=no"])) {
        (Some(commit), Some(changes)) if changes.is_empty() => format!("plivet fit --all at {commit}"),
        (Some(commit), Some(_)) => format!("plivet fit --all at {commit} with uncommitted changes"),
        _ => "plivet fit --all outside a git work tree".to_string(),
    }
}

/// Judges every cell and writes the report.
pub fn judge_all(project: &Project, report_path: &Path, run: &str) -> Result<Outcome, String> {
    project.write_netlists()?;
    let runner = project.runner()?;
    let started = std::time::Instant::now();
    let cpu_before = crate::build::children_cpu_seconds();
    let found: Vec<Result<Judgement, Vec<String>>> = runner.pool().install(|| project.cells.par_iter().map(|cell| judge(project, &runner, cell)).collect());
    let cores = runner.pool().current_num_threads();
    let (fresh, cached) = runner.progress();
    let run = format!(
        "{run}, on {cores} cores: {fresh} fresh runs and {cached} from the cache, {:.0} s wall and {:.0} s of ngspice CPU",
        started.elapsed().as_secs_f64(),
        crate::build::children_cpu_seconds() - cpu_before
    );
    let mut judgements = Vec::new();
    let mut errors = Vec::new();
    for result in found {
        match result {
            Ok(judgement) => judgements.push(judgement),
            Err(messages) => errors.extend(messages),
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }
    let mut text = String::new();
    for judgement in &judgements {
        let _ = writeln!(text, "## {}", judgement.cell);
        text.push_str(&judgement.figures()?);
    }
    let written = report(&judgements, &run)?;
    if let Some(folder) = report_path.parent() {
        std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    }
    std::fs::write(report_path, written).map_err(|error| format!("{}: {error}", report_path.display()))?;
    let _ = writeln!(text, "wrote {}", report_path.display());
    Ok(Outcome { text, failed: false })
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_point_reads_four_numbers_and_refuses_the_rest() {
        let point = parse_point("1.2,3.3,25,-0.5").unwrap();
        assert_eq!((point.vdd, point.iovdd, point.temp, point.process), (1.2, 3.3, 25.0, -0.5));
        for (text, says) in [
            ("1.2,3.3,25", "four numbers"),
            ("1.2,3.3,25,0,1", "four numbers"),
            ("1.2,3.3,hot,0", "'hot' is not a number"),
            ("1.2,3.3,25,1.01", "from -1"),
            ("1.2,3.3,25,-1.01", "from -1"),
            ("1.2,inf,25,0", "not finite"),
            ("", "not a number"),
        ] {
            let error = parse_point(text).unwrap_err();
            assert!(error.contains(says), "{text}: {error}");
        }
    }
}
