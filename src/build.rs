use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::benches::{self, Context, EdgeBench, State, FIRST_WINDOW_NS, WINDOW_DOUBLINGS};
use crate::fixtures::{ramp_fixture, Fixture};
use crate::ibis::checker::{self, Finding};
use crate::ibis::{self, IbisFile, Model, Pin, Ramp, RampEdge, Typed};
use crate::kit::{Cell, Corner};
use crate::project::{Project, IBIS_FILE};
use crate::playback;
use crate::runner::{Job, JobResult, Runner};
use crate::receiver::{self, CornerSwitching};
use crate::tables::{self, Edge, Kind, Split, StateSweeps, Sweep, IV_ROW_LIMIT, VT_ROW_LIMIT};

// CHARACTERISATION

/// Everything the benches gave for one cell at one corner.
pub struct CornerData {
    pub sweeps: StateSweeps,
    pub edges: Vec<(EdgeBench, Edge)>, // on the cell's common windows; none without a driver
    pub c_comp: f64,
    pub receiver: Option<CornerSwitching>,
    pub crossings: Vec<CornerSwitching>, // at this corner's process, res and cap with the receiver's crossings
}

/// The switching points that the thresholds are taken over: each corner's own
/// and those of its crossings.
pub fn receiver_points(data: &[CornerData]) -> Result<Vec<CornerSwitching>, String> {
    let mut points = Vec::new();
    for corner in data {
        points.push(corner.receiver.clone().ok_or("a corner has no receiver sweep")?);
        points.extend(corner.crossings.iter().cloned());
    }
    Ok(points)
}

pub struct Failure {
    pub cell: String,
    pub message: String,
}

pub fn run(runner: &Runner, job: Result<Job, String>) -> Result<JobResult, String> {
    let job = job?;
    runner.run(&job).map_err(|error| error.to_string())
}

/// Runs a V-t bench, doubling its window until the pad settles.
pub fn settle(runner: &Runner, context: &Context, edge: EdgeBench) -> Result<f64, String> {
    let settled = |window: f64| -> Result<bool, String> {
        let result = run(runner, context.vt_job(edge, window))?;
        Ok(benches::read_edge(&result.dir)?.is_settled())
    };
    settling_window(FIRST_WINDOW_NS, WINDOW_DOUBLINGS, settled).map_err(|error| {
        format!("{}/{}/{}: {error}", context.cell.name, context.corner.name, edge.name())
    })
}

/// The first window, doubled at most `doublings` times, at which `settled` holds.
pub fn settling_window(first: f64, doublings: u32, mut settled: impl FnMut(f64) -> Result<bool, String>) -> Result<f64, String> {
    let mut window = first;
    for doubling in 0..=doublings {
        if settled(window)? {
            return Ok(window);
        }
        if doubling < doublings {
            window *= 2.0;
        }
    }
    Err(format!("the pad has not settled within 0.1% of its swing after {window} ns"))
}

pub fn characterise(project: &Project, runner: &Runner) -> (Vec<(Cell, Vec<CornerData>)>, Vec<Failure>) {
    // Every cell at once, so a cell's last runs don't leave the pool idle.
    let found: Vec<Result<Vec<CornerData>, Vec<String>>> = runner.pool().install(|| {
        project
            .cells
            .par_iter()
            .map(|cell| EdgeBench::of(cell).map_err(|error| vec![error]).and_then(|edges| characterise_cell(project, runner, cell, &edges)))
            .collect()
    });
    let mut done = Vec::new();
    let mut failures = Vec::new();
    for (cell, found) in project.cells.iter().zip(found) {
        match found {
            Ok(data) => done.push((cell.clone(), data)),
            Err(messages) => failures.extend(messages.into_iter().map(|message| Failure { cell: cell.name.clone(), message })),
        }
    }
    (done, failures)
}

/// The benches of one cell at one corner that need no settling window.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bench {
    Dc(State),
    Ccomp,
    Receiver,
}

impl Bench {
    pub fn of(cell: &Cell) -> Vec<Bench> {
        let mut benches: Vec<Bench> = State::of(cell).iter().map(|&state| Bench::Dc(state)).collect();
        benches.push(Bench::Ccomp);
        if cell.receiver {
            benches.push(Bench::Receiver);
        }
        benches
    }

    pub fn job(self, context: &Context) -> Result<Job, String> {
        match self {
            Bench::Dc(state) => context.dc_job(state),
            Bench::Ccomp => context.ccomp_job(),
            Bench::Receiver => context.receiver_job(),
        }
    }
}

/// Every bench of one cell at every corner, with the V-t benches given.
pub fn characterise_cell(project: &Project, runner: &Runner, cell: &Cell, edge_benches: &[EdgeBench]) -> Result<Vec<CornerData>, Vec<String>> {
    let contexts: Vec<Context> = project.corners.iter().map(|corner| project.context(cell, corner)).collect();
    let benches = Bench::of(cell);
    let edge_count = edge_benches.len();
    let crossings: Vec<(usize, Context)> = if cell.receiver {
        project
            .crossings
            .iter()
            .filter_map(|crossing| project.corners.iter().position(|corner| corner.column == crossing.column).map(|corner| (corner, project.context(cell, crossing))))
            .collect()
    } else {
        Vec::new()
    };

    // DC, C_COMP, RECEIVER AND SETTLING WINDOWS
    // Jobs are laid out corner by corner, in the order of `benches` and of the edges.
    let jobs: Vec<(usize, Bench)> = (0..contexts.len()).flat_map(|corner| benches.iter().map(move |&bench| (corner, bench))).collect();
    let edges_of: Vec<(usize, usize)> = (0..contexts.len()).flat_map(|corner| (0..edge_count).map(move |edge| (corner, edge))).collect();
    let (results, (windows, crossing_results)): (Vec<Result<JobResult, String>>, (Vec<Result<f64, String>>, Vec<Result<JobResult, String>>)) = runner.pool().install(|| {
        rayon::join(
            || jobs.par_iter().map(|&(corner, bench)| run(runner, bench.job(&contexts[corner]))).collect(),
            || {
                rayon::join(
                    || edges_of.par_iter().map(|&(corner, edge)| settle(runner, &contexts[corner], edge_benches[edge])).collect(),
                    || crossings.par_iter().map(|(_, context)| run(runner, context.receiver_job())).collect(),
                )
            },
        )
    });
    let errors: Vec<String> = results
        .iter()
        .chain(&crossing_results)
        .filter_map(|result| result.as_ref().err().cloned())
        .chain(windows.iter().filter_map(|window| window.as_ref().err().cloned()))
        .collect();
    if !errors.is_empty() {
        return Err(errors);
    }
    let folders: Vec<PathBuf> = results.into_iter().map(|result| result.expect("checked").dir).collect();
    let crossing_folders: Vec<PathBuf> = crossing_results.into_iter().map(|result| result.expect("checked").dir).collect();
    let windows: Vec<f64> = windows.into_iter().map(|window| window.expect("checked")).collect();

    // COMMON WINDOWS
    // Each V-t table shares one time column, so every corner runs at the longest window any needs.
    let common: Vec<f64> = (0..edge_count)
        .map(|edge| (0..contexts.len()).map(|corner| windows[corner * edge_count + edge]).fold(0.0, f64::max))
        .collect();
    let edges: Vec<Result<Edge, String>> = runner.pool().install(|| {
        edges_of
            .par_iter()
            .map(|&(corner, edge)| {
                let result = run(runner, contexts[corner].vt_job(edge_benches[edge], common[edge]))?;
                benches::read_edge(&result.dir)
            })
            .collect()
    });

    // READING
    let mut data = Vec::new();
    let mut errors = Vec::new();
    for (corner, context) in contexts.iter().enumerate() {
        let folder = |bench: Bench| -> &PathBuf {
            let position = benches.iter().position(|&found| found == bench).expect("a bench of the cell");
            &folders[corner * benches.len() + position]
        };
        let sweep = |state: State| -> Result<Option<Sweep>, String> {
            if State::of(cell).contains(&state) { benches::read_sweep(folder(Bench::Dc(state))).map(Some) } else { Ok(None) }
        };
        let read = || -> Result<CornerData, String> {
            let sweeps = StateSweeps { low: sweep(State::Low)?, high: sweep(State::High)?, off: benches::read_sweep(folder(Bench::Dc(State::Off)))? };
            let (time, pad, current) = benches::read_ccomp(folder(Bench::Ccomp))?;
            let c_comp = tables::c_comp(&time, &pad, &current, &sweeps.off, benches::ccomp_window_end())?;
            let receiver = if cell.receiver {
                let (rising, falling) = receiver::read_receiver(folder(Bench::Receiver), context.corner.iovdd)?;
                Some(receiver::corner_switching(&context.corner.name, context.corner.vdd, &rising, &falling)?)
            } else {
                None
            };
            let mut switching = Vec::new();
            for ((_, crossing), folder) in crossings.iter().zip(&crossing_folders).filter(|((of, _), _)| *of == corner) {
                let (rising, falling) = receiver::read_receiver(folder, crossing.corner.iovdd)?;
                switching.push(receiver::corner_switching(&crossing.corner.name, crossing.corner.vdd, &rising, &falling)?);
            }
            let corner_edges: Vec<Edge> = edges[corner * edge_count..(corner + 1) * edge_count].iter().cloned().collect::<Result<_, _>>()?;
            let corner_edges = edge_benches.iter().copied().zip(corner_edges).collect();
            Ok(CornerData { sweeps, edges: corner_edges, c_comp, receiver, crossings: switching })
        };
        match read() {
            Ok(corner_data) => data.push(corner_data),
            Err(error) => errors.push(format!("{}/{}: {error}", cell.name, context.corner.name)),
        }
    }
    if errors.is_empty() { Ok(data) } else { Err(errors) }
}

// MODEL

/// One edge bench at the three corners, in column order.
fn edge_columns(data: &[CornerData], bench: EdgeBench) -> Result<[Edge; 3], String> {
    let find = |corner: &CornerData| {
        corner.edges.iter().find(|(found, _)| *found == bench).map(|(_, edge)| edge.clone()).ok_or(format!("no {} bench was run", bench.name()))
    };
    Ok([find(&data[0])?, find(&data[1])?, find(&data[2])?])
}

/// The two fixtures of each edge that the model's waveforms are written into.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Choice {
    pub rising: [Fixture; 2],
    pub falling: [Fixture; 2],
}

impl Choice {
    pub fn of(cell: &Cell) -> Result<Choice, String> {
        Ok(Choice { rising: cell.fixtures(true)?, falling: cell.fixtures(false)? })
    }
}

pub fn model(cell: &Cell, corners: &[Corner], data: &[CornerData], choice: Option<Choice>) -> Result<Model, Vec<String>> {
    let column = |value: &dyn Fn(&Corner) -> f64| [value(&corners[0]), value(&corners[1]), value(&corners[2])];
    let vcc = column(&|corner| corner.iovdd);
    let mut misses = Vec::new();

    // I-V TABLES
    let splits: Result<Vec<Split>, String> = data.iter().map(|corner| tables::split(&corner.sweeps)).collect();
    let splits: [Split; 3] = splits.map_err(|error| vec![error])?.try_into().map_err(|_| vec!["three corners".to_string()])?;
    let mut iv = Vec::new();
    for kind in Kind::ALL {
        if !cell.has_driver() && matches!(kind, Kind::Pulldown | Kind::Pullup) {
            iv.push(None);
            continue;
        }
        let (voltage, columns) = tables::dense_iv(kind, &splits, vcc).map_err(|error| vec![error])?;
        match tables::reduce_iv(kind, &voltage, &columns, IV_ROW_LIMIT) {
            Ok(table) => iv.push(Some(table)),
            Err(miss) => {
                misses.push(format!("{}: {miss}", cell.name));
                iv.push(None);
            }
        }
    }

    // V-T TABLES
    let mut rising = Vec::new();
    let mut falling = Vec::new();
    let choice = match (cell.has_driver(), choice) {
        (false, _) => None,
        (true, Some(choice)) => Some(choice),
        (true, None) => return Err(vec![format!("{}: no fixtures were chosen for its waveforms", cell.name)]),
    };
    if let Some(choice) = choice {
        for (edge_rising, pair) in [(true, choice.rising), (false, choice.falling)] {
            for fixture in pair {
                let bench = EdgeBench { rising: edge_rising, fixture };
                let v_fixture = vcc.map(|vcc| fixture.level.volts(vcc));
                let table = edge_columns(data, bench)
                    .and_then(|edges| tables::reduce_vt(&edges, fixture.ohms, v_fixture, VT_ROW_LIMIT).map_err(|miss| miss.to_string()));
                match table {
                    Ok(table) if edge_rising => rising.push(table),
                    Ok(table) => falling.push(table),
                    Err(miss) => misses.push(format!("{}: {} {miss}", cell.name, bench.name())),
                }
            }
        }
    }

    // RAMP
    // The rising edge into 50 ohm to ground and the falling edge into 50 ohm to
    // Vcc, as the IBIS Quality Specification asks of [Ramp] (3.0, 5.5.4).
    let mut ramp = None;
    if cell.has_driver() {
        let ramp_of = |edge_rising: bool| -> Result<RampEdge, String> {
            let bench = EdgeBench { rising: edge_rising, fixture: ramp_fixture(edge_rising) };
            tables::ramp_edge(&edge_columns(data, bench)?).ok_or(format!("{}: {} has no 20% or 80% crossing", cell.name, bench.name()))
        };
        match (ramp_of(true), ramp_of(false)) {
            (Ok(rising), Ok(falling)) => ramp = Some(Ramp { rising, falling, r_load: ramp_fixture(true).ohms }),
            (rising, falling) => {
                misses.extend(rising.err());
                misses.extend(falling.err());
            }
        }
    }

    // RECEIVER
    let mut thresholds = None;
    if cell.receiver {
        match receiver_points(data).and_then(|points| receiver::thresholds(&points)) {
            Ok(found) => thresholds = Some(found),
            Err(error) => misses.push(format!("{}: {error}", cell.name)),
        }
    }

    if !misses.is_empty() {
        return Err(misses);
    }
    let mut iv = iv.into_iter();
    Ok(Model {
        name: cell.name.clone(),
        model_type: cell.model_type.clone(),
        polarity: cell.has_driver().then(|| "Non-Inverting".to_string()),
        c_comp: Typed::all([data[0].c_comp, data[1].c_comp, data[2].c_comp]),
        temperature_range: Typed::all(column(&|corner| corner.temp)),
        voltage_range: Typed::all(vcc),
        pulldown: iv.next().flatten(),
        pullup: iv.next().flatten(),
        gnd_clamp: iv.next().flatten(),
        power_clamp: iv.next().flatten(),
        ramp,
        rising,
        falling,
        vinl: thresholds.as_ref().map(|found| found.vinl),
        vinh: thresholds.as_ref().map(|found| found.vinh),
        external_model: None,
    })
}

pub fn ibis_file(project: &Project, models: Vec<Model>) -> IbisFile {
    let pins = project
        .cells
        .iter()
        .filter(|cell| models.iter().any(|model| model.name == cell.name))
        .map(|cell| Pin { name: cell.pin.clone(), signal: cell.signal.clone(), model: cell.name.clone() })
        .collect();
    IbisFile {
        ibis_ver: "4.2".to_string(),
        file_name: IBIS_FILE.to_string(),
        file_rev: "0.1".to_string(),
        source: "plivet: ngspice 45 runs of the IHP ihp-sg13g2 IO cells (sg13g2_io.spi) and the kit's models".to_string(),
        notes: "Die models: the package is not modelled, so R_pkg, L_pkg and C_pkg are zero.\n\
                The kit's forward diode models are reverse-direction fits, and the clamp tables carry that limit.\n\
                The rising ramp rate is into 50 ohm to ground and the falling one into 50 ohm to Vcc.\n\
                The two waveforms of each edge are into fixtures chosen per model on loads that no playback figure judges."
            .to_string(),
        disclaimer: "Generated by plivet from simulation only; no table was measured on silicon.".to_string(),
        component: "sg13g2_io".to_string(),
        manufacturer: "IHP open PDK ihp-sg13g2".to_string(),
        package: [Typed::typ_only(0.0); 3],
        pins,
        models,
    }
}

// BUILD

pub struct Summary {
    pub text: String,
    pub failed: bool,
}

/// Characterises every cell, writes and checks the candidate file, and, unless
/// `candidate_only`, plays it back and writes the delivered file.
pub fn build(project: &Project, candidate_only: bool) -> Result<Summary, String> {
    project.write_netlists()?;
    for stale in [project.ibis_path(), project.candidate_path()] {
        let _ = std::fs::remove_file(stale);
    }
    let runner = project.runner()?;
    let started = std::time::Instant::now();
    let cpu_before = children_cpu_seconds();

    let (characterised, failures) = characterise(project, &runner);
    let mut text = String::new();
    let mut failed = false;
    for failure in &failures {
        let _ = writeln!(text, "FAILED {}: {}", failure.cell, failure.message);
        failed = true;
    }

    // A miss that the pending list names does not fail the build. A list that
    // can't be read names nothing, and the build says so where it matters.
    let listed = listed_misses(&project.root.join("signoff/pending"));
    let is_listed = |cell: &str, text: &mut String| match &listed {
        Ok(names) => names.iter().any(|name| name == cell),
        Err(error) => {
            let _ = writeln!(text, "{cell} is not listed: {error}");
            false
        }
    };
    let mut models = Vec::new();
    for (cell, data) in &characterised {
        let choice = if cell.has_driver() { Choice::of(cell).ok() } else { None };
        match model(cell, &project.corners, data, choice) {
            Ok(model) => {
                let _ = writeln!(text, "{}", describe(&model));
                if let Ok(found) = receiver_points(data).and_then(|points| receiver::thresholds(&points).map(|found| (points, found))) {
                    let (points, thresholds) = found;
                    let listed: Vec<String> = points.iter().map(|point| format!("{} {:.4}/{:.4}", point.corner, point.falling_low, point.rising_high)).collect();
                    let _ = writeln!(
                        text,
                        "{}: p2c at 10% falling/90% rising, V: {}; Vinl {:.4} V (set at {}), Vinh {:.4} V (set at {})",
                        cell.name,
                        listed.join(", "),
                        thresholds.vinl,
                        thresholds.vinl_corner,
                        thresholds.vinh,
                        thresholds.vinh_corner
                    );
                }
                models.push(model);
            }
            Err(misses) => {
                let known = is_listed(&cell.name, &mut text);
                for miss in misses {
                    let _ = writeln!(text, "MISS {miss}; the model is not written{}", if known { " (listed in signoff/pending)" } else { "" });
                }
                failed |= !known;
            }
        }
    }

    // CANDIDATE FILE
    // Every model goes into the candidate file, which playback reads back. Only
    // the cells that pass at every corner reach the delivered file.
    let delivered = project.ibis_path();
    if models.is_empty() {
        let _ = writeln!(text, "no model was written");
        return Ok(Summary { text, failed: true });
    }
    let candidate = project.candidate_path();
    write_ibis(&candidate, &ibis_file(project, models.clone()))?;
    let _ = writeln!(text, "wrote {}", candidate.display());

    // RULES OF THE CANDIDATE
    // A model that breaks a rule is left out like a playback miss; a finding
    // about the whole file fails the build.
    let findings = check_file(&candidate)?;
    for finding in findings.iter().filter(|finding| finding.model.is_none()) {
        let _ = writeln!(text, "FAILED check of {}: {finding}", candidate.display());
        failed = true;
    }
    let _ = writeln!(text, "check of {}: {} findings", candidate.display(), findings.len());
    if candidate_only {
        return Ok(Summary { text, failed });
    }

    // PLAYBACK OF THE CANDIDATE
    // Every model at every corner at once, so the pool stays full.
    let cases: Vec<(&Cell, &Corner)> = models
        .iter()
        .map(|model| project.cells.iter().find(|cell| cell.name == model.name).expect("a model is a cell's"))
        .flat_map(|cell| project.corners.iter().map(move |corner| (cell, corner)))
        .collect();
    let figures: Vec<Result<playback::Figures, String>> = runner.pool().install(|| {
        cases
            .par_iter()
            .map(|&(cell, corner)| {
                let folder = project.playback_folder(cell, corner);
                playback::ReferenceFiles::own(project, corner, &folder.join("reference"))
                    .and_then(|files| playback::playback(project, &runner, cell, corner, &candidate, &files, &folder, false, playback::Parts::ALL))
            })
            .collect()
    });
    let mut played = figures.chunks(project.corners.len());
    let mut passing = Vec::new();
    for model in models {
        let cell = project.cells.iter().find(|cell| cell.name == model.name).expect("a model is a cell's");
        let mut missed = Vec::new();
        for (finding, miss) in rule_misses(&findings, &cell.name) {
            let _ = writeln!(text, "check {}: {finding}", cell.name);
            missed.push(miss);
        }
        for (corner, figures) in project.corners.iter().zip(played.next().expect("a playback of each model")) {
            match figures {
                Ok(figures) => {
                    let _ = writeln!(text, "playback {} {}: {}", cell.name, corner.name, one_line(&figures));
                    missed.extend(playback::misses(cell, corner, &figures).into_iter().map(|miss| format!("{} {miss}", corner.name)));
                }
                Err(error) => {
                    let _ = writeln!(text, "FAILED playback {} {}: {error}", cell.name, corner.name);
                    missed.push(format!("{} playback failed", corner.name));
                }
            }
        }
        if missed.is_empty() {
            if is_listed(&cell.name, &mut text) {
                let _ = writeln!(text, "FAILED {}: passes at every corner but signoff/pending lists it as a miss; remove its row", cell.name);
                failed = true;
            }
            passing.push(model);
            continue;
        }
        let known = is_listed(&cell.name, &mut text);
        let _ = writeln!(
            text,
            "MISS {}: {}; left out of {IBIS_FILE}{}",
            cell.name,
            missed.join(", "),
            if known { " (listed in signoff/pending)" } else { "" }
        );
        failed |= !known;
    }

    // DELIVERED FILE
    if passing.is_empty() {
        let _ = writeln!(text, "no model passed playback; {} is not written", delivered.display());
        failed = true;
    } else {
        write_ibis(&delivered, &ibis_file(project, passing))?;
        let _ = writeln!(text, "wrote {}", delivered.display());
        let findings = check_file(&delivered)?;
        for finding in &findings {
            let _ = writeln!(text, "FAILED check of {}: {finding}", delivered.display());
            failed = true;
        }
        let _ = writeln!(text, "check of {}: {} findings", delivered.display(), findings.len());
    }

    // MACRO-MODEL
    // Every cell's module, with the candidate file's clamps, judged by the same playback.
    let (report, macro_failed) = crate::macro_model::flow::run(project, &runner, &candidate)?;
    text.push_str(&report);
    failed |= macro_failed;

    let (fresh, cached) = runner.progress();
    let _ = writeln!(
        text,
        "runs: {fresh} fresh, {cached} cached; wall {:.1} s; ngspice CPU {:.1} s",
        started.elapsed().as_secs_f64(),
        children_cpu_seconds() - cpu_before
    );
    Ok(Summary { text, failed })
}

/// The macro-models of the project's cells from the candidate file's clamps:
/// written and compiled, and unless `modules_only` played back and judged.
pub fn macro_models(project: &Project, modules_only: bool) -> Result<Summary, String> {
    project.write_netlists()?;
    let runner = project.runner()?;
    let started = std::time::Instant::now();
    let cpu_before = children_cpu_seconds();
    let candidate = project.candidate_path();
    let mut text = String::new();
    let failed = if modules_only {
        let table = crate::macro_model::flow::read_table(&candidate)?;
        let made = crate::macro_model::flow::make(project, &runner, &table)?;
        let mut failed = false;
        for one in &made {
            match &one.result {
                Ok(report) => text.push_str(report),
                Err(error) => {
                    let _ = writeln!(text, "FAILED macro-model {} {}: {error}", one.cell, one.corner);
                    failed = true;
                }
            }
        }
        let (_, checked) = crate::macro_model::flow::write_candidate(project, &table, &made)?;
        text.push_str(&checked.text);
        failed || !checked.findings.is_empty()
    } else {
        let (report, failed) = crate::macro_model::flow::run(project, &runner, &candidate)?;
        text.push_str(&report);
        failed
    };
    let (fresh, cached) = runner.progress();
    let _ = writeln!(
        text,
        "macro-model runs: {fresh} fresh, {cached} cached; wall {:.1} s; ngspice and openvaf CPU {:.1} s",
        started.elapsed().as_secs_f64(),
        children_cpu_seconds() - cpu_before
    );
    Ok(Summary { text, failed })
}

/// The cells that signoff/pending lists as left out, by rows keyed miss:CELL.
pub fn listed_misses(path: &Path) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    Ok(parse_listed_misses(&text))
}

pub fn parse_listed_misses(text: &str) -> Vec<String> {
    listed_under(text, "miss:")
}

/// The rest of each pending key that starts with `prefix`.
pub fn listed_under(text: &str, prefix: &str) -> Vec<String> {
    text.lines()
        .filter_map(|line| line.split_whitespace().next())
        .filter_map(|key| key.strip_prefix(prefix))
        .map(str::to_string)
        .collect()
}

fn one_line(figures: &playback::Figures) -> String {
    let mut line = String::from("no I-V figures");
    if let Some(iv) = &figures.iv {
        line = format!("iv_err_pct {:.4}", iv.iv_err_pct);
        if let (Some(sink), Some(source)) = (iv.sink_ma, iv.source_ma) {
            let _ = write!(line, ", sink_ma {sink:.4}, source_ma {source:.4}");
        }
        if let Some(receiver) = &iv.receiver {
            let _ = write!(line, ", p2c_at_vinl_pct {:.4}, p2c_at_vinh_pct {:.4}", receiver.p2c_at_vinl_pct, receiver.p2c_at_vinh_pct);
        }
    }
    if let Some(timing) = &figures.timing {
        let _ = write!(
            line,
            ", t50_err_pct {:.4}, wave_err_pct {:.4}, edge_err_pct {:.4}",
            timing.worst(|edge| edge.t50_err_pct),
            timing.worst(|edge| edge.wave_err_pct),
            timing.worst(|edge| edge.edge_err_pct)
        );
    }
    if let Some(driver_off) = &figures.driver_off {
        let _ = write!(line, ", hiz_t50_err_pct {:.4}", driver_off.hiz_t50_err_pct);
    }
    line
}

/// The findings about one model, each with the miss it counts as.
fn rule_misses<'a>(findings: &'a [Finding], model: &str) -> Vec<(&'a Finding, String)> {
    findings
        .iter()
        .filter(|finding| finding.model.as_deref() == Some(model))
        .map(|finding| (finding, format!("rule {}", finding.rule.name())))
        .collect()
}

/// Every rule a written file breaks.
fn check_file(path: &Path) -> Result<Vec<Finding>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    Ok(checker::check_text(&text).err().unwrap_or_default())
}

/// Writes a file and reads it back with the parser before it is kept.
pub fn write_ibis(path: &Path, file: &IbisFile) -> Result<(), String> {
    let written = ibis::write(file).map_err(|error| format!("{}: {error}", path.display()))?;
    let read = ibis::parse(&written).map_err(|error| format!("{} does not parse back: line {}: {}", path.display(), error.line, error.message))?;
    if read.models.len() != file.models.len() {
        return Err(format!("{} reads back with a different set of models", path.display()));
    }
    std::fs::create_dir_all(path.parent().expect("a folder")).map_err(|error| error.to_string())?;
    std::fs::write(path, written).map_err(|error| format!("{}: {error}", path.display()))
}

fn describe(model: &Model) -> String {
    let rows = |table: &Option<ibis::IvTable>| table.as_ref().map(|table| table.voltage.len()).unwrap_or(0);
    let mut waves: Vec<String> = model.rising.iter().chain(&model.falling).map(|table| table.time.len().to_string()).collect();
    if waves.is_empty() {
        waves.push("none".to_string());
    }
    format!(
        "{}: C_comp {:.3} {:.3} {:.3} pF; I-V rows pulldown {} pullup {} gnd_clamp {} power_clamp {}; V-t rows {}",
        model.name,
        model.c_comp.typ * 1e12,
        model.c_comp.min.unwrap_or(f64::NAN) * 1e12,
        model.c_comp.max.unwrap_or(f64::NAN) * 1e12,
        rows(&model.pulldown),
        rows(&model.pullup),
        rows(&model.gnd_clamp),
        rows(&model.power_clamp),
        waves.join(" ")
    )
}

/// CPU time of the waited-for child processes (ngspice), from /proc/self/stat.
pub fn children_cpu_seconds() -> f64 {
    let Ok(stat) = std::fs::read_to_string("/proc/self/stat") else {
        return f64::NAN;
    };
    let Some(after_name) = stat.rfind(')').map(|position| &stat[position + 2..]) else {
        return f64::NAN;
    };
    let fields: Vec<&str> = after_name.split_whitespace().collect();
    // cutime and cstime are fields 16 and 17 of the whole line, in clock ticks of 1/100 s
    let ticks = |index: usize| fields.get(index).and_then(|field| field.parse::<f64>().ok()).unwrap_or(f64::NAN);
    (ticks(13) + ticks(14)) / 100.0
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_finding_about_a_model_is_a_miss_of_that_model_alone() {
        let finding = |rule, model: Option<&str>| Finding {
            rule,
            model: model.map(str::to_string),
            table: Some("[GND Clamp]".into()),
            column: Some("min"),
            message: String::new(),
        };
        let findings = [
            finding(checker::Rule::ClampZero, Some("sg13g2_IOPadOut16mA")),
            finding(checker::Rule::FreeText, None),
            finding(checker::Rule::Span, Some("sg13g2_IOPadOut16mA")),
            finding(checker::Rule::Span, Some("sg13g2_IOPadOut4mA")),
        ];
        let misses: Vec<String> = rule_misses(&findings, "sg13g2_IOPadOut16mA").into_iter().map(|(_, miss)| miss).collect();
        assert_eq!(misses, ["rule clamp_zero", "rule span"]);
        assert!(rule_misses(&findings, "sg13g2_IOPadIn").is_empty());
    }

    #[test]
    fn a_missing_written_file_fails_its_check() {
        assert!(check_file(Path::new("nokit/sg13g2_io.ibs")).unwrap_err().contains("nokit"));
    }

    #[test]
    fn only_miss_rows_list_a_cell() {
        let text = "# miss:sg13g2_IOPadOut4mA in a comment\nmiss:sg13g2_IOPadTriOut16mA  min: iv_err_pct 6.2\nplan:cell:sg13g2_IOPadIn  not built\n\n";
        assert_eq!(parse_listed_misses(text), ["sg13g2_IOPadTriOut16mA"]);
        assert!(parse_listed_misses("").is_empty());
        assert!(listed_misses(Path::new("nokit/pending")).is_err());
    }

    #[test]
    fn the_window_doubles_at_most_three_times() {
        let mut tried = Vec::new();
        let window = settling_window(20.0, 3, |window| {
            tried.push(window);
            Ok(window >= 160.0)
        });
        assert_eq!(window, Ok(160.0));
        assert_eq!(tried, [20.0, 40.0, 80.0, 160.0]);

        let mut count = 0;
        let never = settling_window(20.0, 3, |_| {
            count += 1;
            Ok(false)
        });
        assert!(never.unwrap_err().contains("160 ns"));
        assert_eq!(count, 4);

        assert!(settling_window(20.0, 3, |_| Err("run failed".to_string())).is_err());
    }
}
