use std::fmt::Write as _;
use std::path::Path;

use rayon::prelude::*;

use crate::benches::EdgeBench;
use crate::build::{self, Choice};
use crate::fixtures::{choose, pairs, Fixture, Score, TUNING_LOADS};
use crate::kit::{Cell, Corner};
use crate::playback::{self, timing, ReferenceFiles, Setting};
use crate::project::Project;
use crate::runner::Runner;

/// The choice for one edge of one cell, with every pair's worst tuning figure.
pub struct EdgeChoice {
    pub rising: bool,
    pub chosen: [Fixture; 2],
    pub worst: f64,
    pub ranking: Vec<([Fixture; 2], f64)>, // least first
    pub failed: Vec<([Fixture; 2], String)>,
}

pub struct CellChoice {
    pub cell: String,
    pub edges: [EdgeChoice; 2],
}

/// The worst of t50_err_pct, wave_err_pct and edge_err_pct of one edge into one load.
fn figure(edge: &timing::EdgeFigures) -> f64 {
    timing::worst([edge.t50_err_pct, edge.wave_err_pct, edge.edge_err_pct].into_iter())
}

/// Chooses the two fixtures of each edge of every driver cell on the tuning
/// loads, at every corner, and rewrites their lines in cells.toml.
pub fn run(project: &Project, only: Option<&str>) -> Result<String, String> {
    project.write_netlists()?;
    let runner = project.runner()?;
    let mut report = String::new();
    let mut choices = Vec::new();
    for cell in project.cells.iter().filter(|cell| cell.has_driver() && only.is_none_or(|name| name == cell.name)) {
        let choice = choose_cell(project, &runner, cell)?;
        report.push_str(&describe(&choice));
        choices.push(choice);
    }
    if choices.is_empty() {
        return Err("no driver cell to choose fixtures for".to_string());
    }

    // RECORD
    let run = run_name(&project.root);
    let path = project.root.join("cells.toml");
    let mut text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
    for choice in &choices {
        text = record(&text, choice, &run)?;
    }
    std::fs::write(&path, text).map_err(|error| format!("{}: {error}", path.display()))?;
    let _ = writeln!(report, "recorded in {} ({run})", path.display());
    Ok(report)
}

fn choose_cell(project: &Project, runner: &Runner, cell: &Cell) -> Result<CellChoice, String> {
    // EVERY CANDIDATE
    let data = build::characterise_cell(project, runner, cell, &EdgeBench::candidates()).map_err(|errors| errors.join("\n"))?;
    let all = pairs();

    // ONE FILE A PAIR
    // Pair k is written under both edges, and each edge is played on its own.
    let folder = project.build.join("fixtures").join(&cell.name);
    let mut files = Vec::new();
    for (index, pair) in all.iter().enumerate() {
        let model = build::model(cell, &project.corners, &data, Some(Choice { rising: *pair, falling: *pair })).map_err(|misses| misses.join("\n"))?;
        let path = folder.join(format!("pair_{index:02}.ibs"));
        build::write_ibis(&path, &build::ibis_file(project, vec![model]))?;
        files.push(path);
    }

    // PLAYBACK ON THE TUNING LOADS
    let cases: Vec<(usize, &Corner)> = (0..all.len()).flat_map(|index| project.corners.iter().map(move |corner| (index, corner))).collect();
    let played: Vec<Result<timing::TimingFigures, String>> = runner.pool().install(|| {
        cases.par_iter().map(|&(index, corner)| tune(project, runner, cell, corner, &files[index], &folder)).collect()
    });

    // SCORES
    let mut edges = Vec::new();
    for rising in [true, false] {
        let mut scores = Vec::new();
        let mut failed = Vec::new();
        let mut kept = Vec::new();
        for (index, pair) in all.iter().enumerate() {
            let mut pair_scores = Vec::new();
            let mut error = None;
            for ((_, corner), figures) in cases.iter().zip(&played).filter(|((found, _), _)| *found == index) {
                match figures {
                    Ok(figures) => {
                        for edge in figures.edges.iter().filter(|edge| edge.rising == rising) {
                            pair_scores.push(Score { pair: kept.len(), load: edge.load, corner: corner.name.clone(), figure: figure(edge) });
                        }
                    }
                    Err(message) => error = Some(format!("{}: {message}", corner.name)),
                }
            }
            match error {
                Some(message) => failed.push((*pair, message)),
                None => {
                    kept.push(*pair);
                    scores.extend(pair_scores);
                }
            }
        }
        let (best, worst) = choose(kept.len(), &scores)?;
        let mut ranking: Vec<([Fixture; 2], f64)> = kept
            .iter()
            .enumerate()
            .map(|(index, pair)| (*pair, scores.iter().filter(|score| score.pair == index).map(|score| score.figure).fold(f64::NEG_INFINITY, f64::max)))
            .collect();
        ranking.sort_by(|a, b| a.1.total_cmp(&b.1));
        edges.push(EdgeChoice { rising, chosen: kept[best], worst, ranking, failed });
    }
    let [rising, falling]: [EdgeChoice; 2] = edges.try_into().map_err(|_| "two edges".to_string())?;
    Ok(CellChoice { cell: cell.name.clone(), edges: [rising, falling] })
}

fn tune(project: &Project, runner: &Runner, cell: &Cell, corner: &Corner, file: &Path, folder: &Path) -> Result<timing::TimingFigures, String> {
    let (model, column, vcc) = playback::read_model(cell, corner, file)?;
    let work = folder.join("reference").join(&corner.name);
    let files = ReferenceFiles::own(project, corner, &work)?;
    let reference = playback::reference_setup(project, cell, &files, &work)?;
    let setting = Setting { project, runner, cell, corner, model: &model, column, vcc, reference: Some(reference) };
    timing::run_loads(&setting, &TUNING_LOADS)
}

// REPORT AND RECORD

fn pair_text(pair: &[Fixture; 2]) -> String {
    format!("\"{}\", \"{}\"", pair[0], pair[1])
}

fn describe(choice: &CellChoice) -> String {
    let mut text = String::new();
    for edge in &choice.edges {
        let name = if edge.rising { "rising" } else { "falling" };
        let _ = writeln!(text, "{} {name}: [{}], worst tuning figure {:.3}", choice.cell, pair_text(&edge.chosen), edge.worst);
        for (pair, worst) in edge.ranking.iter().take(5) {
            let _ = writeln!(text, "    {worst:8.3}  [{}]", pair_text(pair));
        }
        let _ = writeln!(text, "    {} pairs played, {} failed", edge.ranking.len(), edge.failed.len());
        for (pair, message) in &edge.failed {
            let _ = writeln!(text, "    failed [{}]: {message}", pair_text(pair));
        }
    }
    text
}

/// The commit the choice was made at, as the comment names it.
fn run_name(root: &Path) -> String {
    let git = |arguments: &[&str]| {
        std::process::Command::new("git").arg("-C").arg(root).args(arguments).output().ok().filter(|output| output.status.success()).map(|output| String::from_utf8_lossy(&output.stdout).trim().to_string())
    };
    match (git(&["rev-parse", "--short", "HEAD"]), git(&["status", "--porcelain", "--untracked-files=no"])) {
        (Some(commit), Some(status)) if status.is_empty() => format!("plivet fixtures at commit {commit}"),
        (Some(commit), Some(_)) => format!("plivet fixtures at commit {commit} with uncommitted changes"),
        _ => "plivet fixtures outside a git checkout".to_string(),
    }
}

/// cells.toml with the fixture lines of one cell replaced, and every other line kept.
pub fn record(text: &str, choice: &CellChoice, run: &str) -> Result<String, String> {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines
        .iter()
        .position(|line| line.trim() == format!("name = \"{}\"", choice.cell))
        .ok_or(format!("cells.toml has no cell {}", choice.cell))?;
    let end = lines[start..].iter().position(|line| line.trim() == "[[cell]]").map(|offset| start + offset).unwrap_or(lines.len());
    let is_ours = |line: &&str| {
        let line = line.trim_start();
        line.starts_with("rising_fixtures") || line.starts_with("falling_fixtures") || line.starts_with("# fixtures chosen by")
    };
    let mut kept: Vec<String> = lines[start..end].iter().filter(|line| !is_ours(line)).map(|line| line.to_string()).collect();
    while kept.last().is_some_and(|line| line.trim().is_empty()) {
        kept.pop();
    }
    let [rising, falling] = &choice.edges;
    kept.push(format!("# fixtures chosen by {run}: worst tuning figure {:.3} rising, {:.3} falling", rising.worst, falling.worst));
    kept.push(format!("rising_fixtures = [{}]", pair_text(&rising.chosen)));
    kept.push(format!("falling_fixtures = [{}]", pair_text(&falling.chosen)));
    if end < lines.len() {
        kept.push(String::new());
    }
    let mut whole: Vec<String> = lines[..start].iter().map(|line| line.to_string()).collect();
    whole.extend(kept);
    whole.extend(lines[end..].iter().map(|line| line.to_string()));
    Ok(whole.join("\n") + "\n")
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fixtures::Level;

    fn edge(rising: bool, pair: [Fixture; 2], worst: f64) -> EdgeChoice {
        EdgeChoice { rising, chosen: pair, worst, ranking: Vec::new(), failed: Vec::new() }
    }

    #[test]
    fn the_record_replaces_one_cells_lines_and_keeps_the_rest() {
        let text = "# cells\n\n[[cell]]\nname = \"a\"\ndrive_ma = 4.0\nrising_fixtures = [\"50 ohm to gnd\", \"50 ohm to vcc\"]\n\n[[cell]]\nname = \"b\"\ndrive_ma = 16.0\n";
        let pair = [Fixture::new(300.0, Level::Ground), Fixture::new(100.0, Level::Half)];
        let choice = CellChoice { cell: "a".into(), edges: [edge(true, pair, 1.5), edge(false, pair, 2.5)] };
        let written = record(text, &choice, "plivet fixtures at commit 0000000").unwrap();
        assert_eq!(
            written,
            "# cells\n\n[[cell]]\nname = \"a\"\ndrive_ma = 4.0\n# fixtures chosen by plivet fixtures at commit 0000000: worst tuning figure 1.500 rising, 2.500 falling\nrising_fixtures = [\"300 ohm to gnd\", \"100 ohm to vcc/2\"]\nfalling_fixtures = [\"300 ohm to gnd\", \"100 ohm to vcc/2\"]\n\n[[cell]]\nname = \"b\"\ndrive_ma = 16.0\n"
        );
        // a second record of the same cell gives the same text
        assert_eq!(record(&written, &choice, "plivet fixtures at commit 0000000").unwrap(), written);
        let absent = CellChoice { cell: "nokit".into(), ..choice };
        assert!(record(text, &absent, "run").is_err());
    }
}
