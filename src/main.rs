use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use plivet::build;
use plivet::project::Project;
use plivet::ibis::checker;
use plivet::macro_model::ext_file;
use plivet::playback;

#[derive(Parser)]
#[command(name = "plivet", about = "IBIS models of the IHP sg13g2 IO pads from ngspice runs")]
struct Arguments {
    /// Project root (holds corners.toml, cells.toml and decks/)
    #[arg(long, default_value = ".")]
    root: PathBuf,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Simulate every cell at every corner and write build/ibis/sg13g2_io.ibs
    Build {
        /// Build these cells alone (a planted fault's copy needs only the cell its row judges)
        #[arg(long)]
        cell: Vec<String>,
        /// Stop once the candidate file is written and checked, before playback
        #[arg(long)]
        candidate: bool,
    },
    /// Play a written model back against the transistor pad and print its figures
    Playback {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        corner: String,
        /// The IBIS file to read back (default: build/ibis/sg13g2_io.ibs, or build/ibis/sg13g2_io_ext.ibs for --form macro)
        #[arg(long)]
        ibis: Option<PathBuf>,
        /// all, iv (the I-V sweeps, drive and receiver) or transient (timing and driver off)
        #[arg(long, default_value = "all")]
        part: String,
        /// table (the IBIS file's model) or macro (the module that the file's [External Model] names)
        #[arg(long, default_value = "table")]
        form: String,
    },
    /// Hold the transistor pad at every Vinl, Vinh and D_receive threshold the files give the cell, at signoff's operating point, and print p2c
    Receiver {
        #[arg(long)]
        cell: String,
        /// The IBIS files whose thresholds are held (repeatable)
        #[arg(long, required = true)]
        ibis: Vec<PathBuf>,
    },
    /// Characterise the blocks of each cell, write and compile its Verilog-A macro-model per corner, and play each back
    Macro {
        /// These cells alone (a planted fault's copy needs only the cell its row judges)
        #[arg(long)]
        cell: Vec<String>,
        /// Stop once the modules are written and compiled, before playback
        #[arg(long)]
        modules: bool,
    },
    /// Compare the c2p to pad delays of every driver model with the kit's IO Liberty
    Liberty {
        /// The IBIS file to read back (default: build/ibis/sg13g2_io.ibs)
        #[arg(long)]
        ibis: Option<PathBuf>,
    },
    /// Choose the two waveform fixtures of each edge on the tuning loads and record them in cells.toml
    Fixtures {
        /// One cell only
        #[arg(long)]
        cell: Option<String>,
    },
    /// Sweep the pad with the kit's diode cards and with the fix, and print the largest difference
    DiodeFix,
    /// Sweep the In pad at min with sub! tied to ground and floating, and print the difference
    SubstrateTie,
    /// Print when the output devices' gates of a driver cell switch on each edge into each playback load
    GateTiming {
        #[arg(long)]
        cell: String,
        #[arg(long)]
        corner: String,
    },
    /// Print the transistor pads' sink and source current at the drive-strength notebook's conditions
    DriveStrength,
    /// Fit every table across supply, temperature and process from 45 anchor runs a cell
    Fit {
        /// These cells (with --corner), or the one cell to judge (with --judge)
        #[arg(long)]
        cell: Vec<String>,
        /// VDD,IOVDD,T,P: write and check build/fit/POINT/sg13g2_io_fit.ibs for this point
        #[arg(long, allow_hyphen_values = true)]
        corner: Option<String>,
        /// Judge the fit of one cell at the unseen corners and print its figures
        #[arg(long)]
        judge: bool,
        /// Judge every cell and write the report
        #[arg(long)]
        all: bool,
        /// The report that --all writes
        #[arg(long, default_value = "doc/surrogate.rst")]
        report: PathBuf,
    },
    /// Check an IBIS file, and the files its [External Model]s name, against the project's rules; exits non-zero on any finding
    Check { file: PathBuf },
    /// Print the project's parse of an IBIS file as JSON
    Dump { file: PathBuf },
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();

    // Commands on a file alone
    match &arguments.command {
        Command::Check { file } => return check(file),
        Command::Dump { file } => return dump(file),
        _ => {}
    }

    let root = match arguments.root.canonicalize() {
        Ok(root) => root,
        Err(error) => return fail(&format!("{}: {error}", arguments.root.display())),
    };
    let project = match Project::open(&root) {
        Ok(project) => project,
        Err(error) => return fail(&error),
    };

    match arguments.command {
        Command::Build { cell, candidate } => match project.only(&cell).and_then(|project| build::build(&project, candidate)) {
            Ok(summary) => {
                print!("{}", summary.text);
                if summary.failed { ExitCode::FAILURE } else { ExitCode::SUCCESS }
            }
            Err(error) => fail(&error),
        },
        Command::Playback { cell, corner, ibis, part, form } => {
            let run = || -> Result<String, String> {
                let (cell, corner) = playback::find(&project, &cell, &corner)?;
                let files = playback::ReferenceFiles::from_signoff(corner)?;
                let work = work_folder(&project, cell, corner);
                let parts = playback::Parts::parse(&part)?;
                let runner = project.runner()?;
                match form.as_str() {
                    "table" => {
                        let ibis = ibis.unwrap_or_else(|| project.ibis_path());
                        Ok(playback::playback(&project, &runner, cell, corner, &ibis, &files, &work, true, parts)?.text())
                    }
                    "macro" => {
                        let ibis = ibis.unwrap_or_else(|| ext_file::delivered_path(&project));
                        let deck = ext_file::load(&project.build, &ibis, cell, corner)?;
                        Ok(playback::playback_macro(&project, &runner, cell, corner, &deck, &files, &work, true, parts)?.text())
                    }
                    other => Err(format!("--form {other} is not table or macro")),
                }
            };
            match run() {
                Ok(figures) => {
                    print!("{figures}");
                    ExitCode::SUCCESS
                }
                Err(error) => fail(&error),
            }
        }
        Command::Receiver { cell, ibis } => {
            let run = || -> Result<String, String> {
                let cell = project.cells.iter().find(|found| found.name == cell).ok_or(format!("cell {cell} is not in cells.toml"))?;
                let point = playback::thresholds::operating_point(&project.corners, |name| std::env::var(name).ok())?;
                let files = playback::ReferenceFiles::from_signoff(&point)?;
                let work = work_folder(&project, cell, &point);
                let runner = project.runner()?;
                playback::thresholds::run(&project, &runner, cell, &point, &ibis, &files, &work)?.text()
            };
            report(run())
        }
        Command::Macro { cell, modules } => match project.only(&cell).and_then(|project| build::macro_models(&project, modules)) {
            Ok(summary) => {
                print!("{}", summary.text);
                if summary.failed { ExitCode::FAILURE } else { ExitCode::SUCCESS }
            }
            Err(error) => fail(&error),
        },
        Command::Liberty { ibis } => {
            let ibis = ibis.unwrap_or_else(|| project.ibis_path());
            report(playback::kit_delays::compare(&project, &ibis).and_then(|comparisons| playback::kit_delays::text(&comparisons)))
        }
        Command::Fixtures { cell } => report(plivet::tuning::run(&project, cell.as_deref())),
        Command::DiodeFix => report(plivet::measure::diode_fix_difference(&project)),
        Command::SubstrateTie => report(plivet::measure::substrate_tie_difference(&project)),
        Command::GateTiming { cell, corner } => report(plivet::measure::gate_timing(&project, &cell, &corner)),
        Command::DriveStrength => report(plivet::measure::drive_strength(&project)),
        Command::Fit { cell, corner, judge, all, report: report_path } => {
            let run = || -> Result<plivet::surrogate::command::Outcome, String> {
                use plivet::surrogate::command;
                match (corner, judge, all) {
                    (Some(corner), false, false) => command::write_point(&project.only(&cell)?, command::parse_point(&corner)?),
                    (None, true, false) => {
                        let [name] = cell.as_slice() else {
                            return Err("--judge takes exactly one --cell".to_string());
                        };
                        let project = project.only(&cell)?;
                        let found = project.cells.iter().find(|found| &found.name == name).expect("only keeps the named cell");
                        command::judge_cell(&project, found)
                    }
                    (None, false, true) if cell.is_empty() => command::judge_all(&project, &root.join(&report_path), &plivet::surrogate::command::run_name(&root)),
                    _ => Err("plivet fit takes one of --corner VDD,IOVDD,T,P, --judge with one --cell, or --all".to_string()),
                }
            };
            match run() {
                Ok(outcome) => {
                    print!("{}", outcome.text);
                    if outcome.failed { ExitCode::FAILURE } else { ExitCode::SUCCESS }
                }
                Err(error) => fail(&error),
            }
        }
        Command::Check { .. } | Command::Dump { .. } => unreachable!("handled before the project is opened"),
    }
}

/// signoff's run folder, or the cell's playback folder outside signoff.
fn work_folder(project: &Project, cell: &plivet::kit::Cell, corner: &plivet::kit::Corner) -> PathBuf {
    match std::env::var_os("SIGNOFF_DIR") {
        Some(dir) if !dir.is_empty() => PathBuf::from(dir),
        _ => project.playback_folder(cell, corner),
    }
}

fn check(path: &Path) -> ExitCode {
    if let Err(error) = std::fs::metadata(path) {
        return fail(&format!("{}: {error}", path.display()));
    }
    match checker::check_path(path) {
        Ok(file) => {
            println!("{}: {} models pass every rule", path.display(), file.models.len());
            ExitCode::SUCCESS
        }
        Err(findings) => {
            for finding in &findings {
                println!("{}: {finding}", path.display());
            }
            println!("{}: {} findings", path.display(), findings.len());
            ExitCode::FAILURE
        }
    }
}

fn dump(path: &Path) -> ExitCode {
    let read = std::fs::read_to_string(path)
        .map_err(|error| format!("{}: {error}", path.display()))
        .and_then(|text| plivet::ibis::parse(&text).map_err(|error| format!("{}: {error}", path.display())))
        .and_then(|file| serde_json::to_string_pretty(&file).map_err(|error| error.to_string()));
    match read {
        Ok(json) => {
            println!("{json}");
            ExitCode::SUCCESS
        }
        Err(error) => fail(&error),
    }
}

fn report(result: Result<String, String>) -> ExitCode {
    match result {
        Ok(text) => {
            print!("{text}");
            ExitCode::SUCCESS
        }
        Err(error) => fail(&error),
    }
}

fn fail(message: &str) -> ExitCode {
    eprintln!("plivet: {message}");
    ExitCode::FAILURE
}
