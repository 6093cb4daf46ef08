use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::benches::{self, OPTIONS};
use crate::fixtures::{Load, INFORMATION_LOADS, JUDGED_LOADS};
use crate::ibis::{self, Model};
use crate::kit::{self, Cell, Corner, Netlist};
use crate::project::Project;
use crate::runner::{Output, Runner};

pub mod driver_off;
pub mod iv;
pub mod kit_delays;
pub mod thresholds;
pub mod timing;

pub use iv::{at_pad, IvFigures, ReceiverFigures};

// BOUNDS
// The specification's, as the rows of signoff/plivet.toml and its locked limits.
pub const IV_BOUND_PCT: f64 = 5.0;
pub const TIMING_BOUND_PCT: f64 = 5.0;
pub const P2C_AT_VINL_MAX_PCT: f64 = 10.0;
pub const P2C_AT_VINH_MIN_PCT: f64 = 90.0;
pub const DRIVE_TOLERANCE: f64 = 0.05; // of the kit's NOM current, at typ

// TIMES
// The specification's 2 ps over its 5%; every edge deck's c2p edge runs from 0 to
// 20 ps; the windows double at most three times.
pub const FLOOR_SECONDS: f64 = 40e-12;
pub const INPUT_MIDPOINT: f64 = 10e-12;
pub const WINDOWS_NS: [f64; 4] = [20.0, 40.0, 80.0, 160.0];

/// 100 |dt| / max(t_ref, 40 ps).
pub fn time_error_pct(model: f64, reference: f64) -> f64 {
    100.0 * (model - reference).abs() / reference.max(FLOOR_SECONDS)
}

/// The first time after `after` at which the waveform crosses `level`, in either direction.
pub fn first_crossing(time: &[f64], value: &[f64], level: f64, after: f64) -> Result<f64, String> {
    crossing_if_any(time, value, level, after)?.ok_or(format!("the waveform never crosses {level:.4} V after {after:e} s"))
}

/// The same, with None for a level the waveform never crosses; a garbled waveform fails.
pub fn crossing_if_any(time: &[f64], value: &[f64], level: f64, after: f64) -> Result<Option<f64>, String> {
    if time.len() != value.len() || time.len() < 2 {
        return Err("the waveform has fewer than two points or columns of unequal length".to_string());
    }
    if value.iter().chain(time).any(|number| !number.is_finite()) {
        return Err("the waveform holds a value that is not a number".to_string());
    }
    let start = time.partition_point(|&t| t < after);
    if start == time.len() {
        return Err(format!("the waveform ends before {after:e} s"));
    }
    let mut previous = if start == 0 {
        (time[0], value[0])
    } else {
        let share = (after - time[start - 1]) / (time[start] - time[start - 1]);
        (after, value[start - 1] + (value[start] - value[start - 1]) * share)
    };
    if previous.1 == level {
        return Ok(Some(previous.0));
    }
    for k in start..time.len() {
        let (t, v) = (time[k], value[k]);
        if (previous.1 - level) * (v - level) <= 0.0 && t > previous.0 {
            return Ok(Some(previous.0 + (t - previous.0) * (level - previous.1) / (v - previous.1)));
        }
        previous = (t, v);
    }
    Ok(None)
}

/// What every kind of playback of one model at one corner needs.
pub struct Setting<'a> {
    pub project: &'a Project,
    pub runner: &'a Runner,
    pub cell: &'a Cell,
    pub corner: &'a Corner,
    pub form: Form<'a>,
    pub vcc: f64,
    pub reference: Option<String>, // the transistor deck's setup lines
    pub excursion: std::sync::Mutex<Option<Excursion>>, // of a macro-model's gates over its decks
}

impl<'a> Setting<'a> {
    pub fn new(project: &'a Project, runner: &'a Runner, cell: &'a Cell, corner: &'a Corner, form: Form<'a>, vcc: f64, reference: Option<String>) -> Setting<'a> {
        Setting { project, runner, cell, corner, form, vcc, reference, excursion: std::sync::Mutex::new(None) }
    }

    /// The title words, control lines and extra outputs of one side of a deck:
    /// the transistor pad ("pad") or the model of this setting's form.
    pub fn deck_side(&self, side: &str) -> (&'static str, String, Vec<Output>) {
        if side == "pad" {
            return ("of the transistor pad", String::new(), Vec::new());
        }
        let (probes, outputs) = self.form.probes();
        (self.form.title(), probes, outputs)
    }

    /// The gates' excursion over every macro-model deck run so far.
    pub fn excursion(&self) -> Option<Excursion> {
        *self.excursion.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
    }
}

// MODEL FORMS
// Each deck of the playback places either form in the pad's stead through the
// same subcircuit ports, so the transistor decks are the same for both.

/// The model a playback judges: a column of an IBIS model, or a macro-model's module.
#[derive(Clone, Copy)]
pub enum Form<'a> {
    Table { model: &'a Model, column: usize },
    Macro(&'a MacroDeck),
}

impl<'a> Form<'a> {
    /// The IBIS model and column, for the parts that only the table model has.
    pub fn table(&self) -> Result<(&'a Model, usize), String> {
        match *self {
            Form::Table { model, column } => Ok((model, column)),
            Form::Macro(deck) => Err(format!("{} is a macro-model, which has no IBIS tables", deck.module)),
        }
    }

    /// A short word for the model side of a deck's title and job name.
    pub fn side(&self) -> &'static str {
        match self {
            Form::Table { .. } => "model",
            Form::Macro(_) => "macro",
        }
    }

    pub fn title(&self) -> &'static str {
        match self {
            Form::Table { .. } => "of the IBIS model",
            Form::Macro(_) => "of the macro-model",
        }
    }

    /// The control lines that write each gate of a macro-model deck, and the file they write.
    pub fn probes(&self) -> (String, Vec<Output>) {
        match self {
            Form::Macro(deck) if deck.has_driver() => (
                format!("wrdata {GATES_FILE} v(n.xdut.{MACRO_INSTANCE}#ngate) v(n.xdut.{MACRO_INSTANCE}#pgate)"),
                vec![Output { file: GATES_FILE.into(), min_rows: 1 }],
            ),
            _ => (String::new(), Vec::new()),
        }
    }
}

pub const MACRO_INSTANCE: &str = "nmacro";
pub const GATES_FILE: &str = "gates.txt";

/// A D_to_A converter of an [External Model] at one corner.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Converter {
    pub vlow: f64,
    pub vhigh: f64,
    pub trise: f64,
    pub tfall: f64,
}

/// What a deck holds the macro-model's digital ports at: a level held
/// throughout, or an edge at the deck's input event.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Drive {
    Held { high: bool, enabled: bool },
    Edge { rising: bool },
}

/// A compiled macro-model module of one cell at one corner, with the converters
/// and receiver thresholds its IBIS file gives for that corner.
#[derive(Clone, Debug, PartialEq)]
pub struct MacroDeck {
    pub module: String,
    pub osdi: PathBuf,
    pub drive: Option<Converter>,  // D_drive
    pub enable: Option<Converter>, // D_enable
    pub receive: Option<(f64, f64)>, // D_receive's vlow and vhigh
    pub gate_axis: (f64, f64),     // gate to iovss, the tables' whole gate axis
}

impl MacroDeck {
    pub fn has_driver(&self) -> bool {
        self.drive.is_some()
    }

    /// The deck's setup and the wrapper subcircuit with the cell's ports. Each
    /// D_to_A becomes a source on its module port, referred to iovss (A_pdref):
    /// its output starts its ramp at the deck's input event, t = 0, where the
    /// transistor pad's c2p edge starts. A driver held off on a cell without an
    /// enable sets the module's `off` parameter, as the kit's off view does.
    pub fn subckt(&self, cell: &Cell, name: &str, drive: Drive) -> String {
        let mut text = format!(".control\npre_osdi {}\n.endc\n.subckt {name} {}\n", self.osdi.display(), benches::ports(cell));
        let mut ports = vec!["pad", "iovdd", "iovss"];
        let mut off = false;
        if let Some(converter) = &self.drive {
            ports.push("drive_port");
            let (high, enabled) = match drive {
                Drive::Held { high, enabled } => (high, enabled),
                Drive::Edge { rising } => (rising, true),
            };
            let level = |high: bool| if high { converter.vhigh } else { converter.vlow };
            match drive {
                Drive::Held { .. } => {
                    let _ = writeln!(text, "vdrive_port drive_port iovss {:e}", level(high));
                }
                Drive::Edge { rising } => {
                    let time = if rising { converter.trise } else { converter.tfall };
                    let _ = writeln!(text, "vdrive_port drive_port iovss dc {:e} pwl(0 {:e} {time:e} {:e})", level(rising), level(!rising), level(rising));
                }
            }
            match &self.enable {
                Some(enable) => {
                    ports.push("enable_port");
                    let _ = writeln!(text, "venable_port enable_port iovss {:e}", if enabled { enable.vhigh } else { enable.vlow });
                }
                None => off = !enabled,
            }
        }
        let parameter = if self.has_driver() { format!(" off={}", if off { 1 } else { 0 }) } else { String::new() };
        let _ = writeln!(text, "{MACRO_INSTANCE} {} {}_model{parameter}", ports.join(" "), self.module);
        let _ = writeln!(text, ".model {}_model {}", self.module, self.module);
        let _ = writeln!(text, ".ends {name}");
        text
    }
}

// GATE EXCURSION

/// The lowest and highest voltage of each gate over a set of decks.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Excursion {
    pub ngate: (f64, f64),
    pub pgate: (f64, f64),
}

impl Excursion {
    pub fn of(columns: &[Vec<f64>]) -> Result<Excursion, String> {
        let range = |values: &[f64]| -> Result<(f64, f64), String> {
            if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
                return Err("a gate waveform is empty or holds a value that is not a number".to_string());
            }
            Ok((values.iter().copied().fold(f64::INFINITY, f64::min), values.iter().copied().fold(f64::NEG_INFINITY, f64::max)))
        };
        match columns {
            [_, ngate, pgate] => Ok(Excursion { ngate: range(ngate)?, pgate: range(pgate)? }),
            _ => Err(format!("expected the time and two gate columns, found {} columns", columns.len())),
        }
    }

    pub fn merge(self, other: Excursion) -> Excursion {
        let both = |a: (f64, f64), b: (f64, f64)| (a.0.min(b.0), a.1.max(b.1));
        Excursion { ngate: both(self.ngate, other.ngate), pgate: both(self.pgate, other.pgate) }
    }

    /// Fails where a gate leaves the tables' gate axis.
    pub fn check(&self, axis: (f64, f64)) -> Result<(), String> {
        for (gate, (low, high)) in [("ngate", self.ngate), ("pgate", self.pgate)] {
            if !(low >= axis.0 && high <= axis.1) {
                return Err(format!(
                    "{gate} runs from {low:.4} V to {high:.4} V, outside the tables' gate axis {:.4} V to {:.4} V",
                    axis.0, axis.1
                ));
            }
        }
        Ok(())
    }

    /// How far either gate went past the tables' gate axis, 0 where both stayed on it; NaN wins.
    pub fn overshoot(&self, axis: (f64, f64)) -> f64 {
        let mut worst: f64 = 0.0;
        for (low, high) in [self.ngate, self.pgate] {
            for past in [axis.0 - low, high - axis.1] {
                if past.is_nan() {
                    return f64::NAN;
                }
                worst = worst.max(past);
            }
        }
        worst
    }

    pub fn text(&self, axis: (f64, f64)) -> String {
        let mut text = format!(
            "# gate excursion over the decks: ngate {:.4} V to {:.4} V, pgate {:.4} V to {:.4} V, on a gate axis of {:.4} V to {:.4} V\nngate_low_v = {:.4}\nngate_high_v = {:.4}\npgate_low_v = {:.4}\npgate_high_v = {:.4}\n",
            self.ngate.0, self.ngate.1, self.pgate.0, self.pgate.1, axis.0, axis.1, self.ngate.0, self.ngate.1, self.pgate.0, self.pgate.1
        );
        if let Err(error) = self.check(axis) {
            text.push_str(&format!("# FAILED: {error}, where the tables are held or extended\n"));
        }
        text.push_str(&format!("gate_axis_overshoot_v = {:.4}\n", self.overshoot(axis)));
        text
    }
}

/// Reads the gates a macro-model deck wrote and adds them to the setting's
/// excursion. A transient deck whose gates leave the tables' axis is judged by
/// the overshoot figure; a DC sweep, whose gates sit where the pre-driver holds
/// them, fails outright.
pub fn gate_excursion(setting: &Setting, dir: &Path, sweep: bool) -> Result<(), String> {
    let Form::Macro(deck) = setting.form else { return Ok(()) };
    if !deck.has_driver() {
        return Ok(());
    }
    let found = Excursion::of(&benches::read_columns(&dir.join(GATES_FILE), 2)?)?;
    if sweep {
        found.check(deck.gate_axis).map_err(|error| format!("{}: {error}", dir.display()))?;
    }
    let mut seen = setting.excursion.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    *seen = Some(match *seen {
        Some(before) => before.merge(found),
        None => found,
    });
    Ok(())
}

// REFERENCE

/// The kit's models and netlist that the transistor pad is simulated with.
#[derive(Clone, Debug)]
pub struct ReferenceFiles {
    pub header: PathBuf,
    pub netlist: PathBuf,
}

impl ReferenceFiles {
    /// The files signoff hands a command bench, with its supplies checked against corners.toml.
    pub fn from_signoff(corner: &Corner) -> Result<ReferenceFiles, String> {
        check_supply("SIGNOFF_VDD", corner.vdd)?;
        check_supply("SIGNOFF_IOVDD", corner.iovdd)?;
        Ok(ReferenceFiles { header: signoff_file("SIGNOFF_HEADER")?, netlist: signoff_file("SIGNOFF_NETLIST")? })
    }

    /// A header and netlist of the same form, for the build's own playback of the candidate file.
    pub fn own(project: &Project, corner: &Corner, folder: &Path) -> Result<ReferenceFiles, String> {
        std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
        let header = folder.join("header.spice");
        let netlist = folder.join("cells.spice");
        let header_text = format!(
            "* {} corner of corners.toml\n{}.temp {}\n.param vdd={}\n.param iovdd={}\n",
            corner.name,
            project.kit.corner_libraries(corner)?,
            corner.temp,
            corner.vdd,
            corner.iovdd
        );
        let netlist_text = format!("* the kit's IO cells\n.include \"{}\"\n", project.kit.io_netlist.display());
        for (path, text) in [(&header, header_text), (&netlist, netlist_text)] {
            std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))?;
        }
        Ok(ReferenceFiles { header, netlist })
    }
}

fn signoff_file(variable: &str) -> Result<PathBuf, String> {
    std::env::var_os(variable)
        .filter(|value| !value.is_empty())
        .map(PathBuf::from)
        .ok_or(format!("{variable} is not set; playback runs under signoff, which gives the kit's header and netlist"))
}

fn check_supply(variable: &str, expected: f64) -> Result<(), String> {
    let value = std::env::var(variable).map_err(|_| format!("{variable} is not set"))?;
    let given: f64 = value.trim().parse().map_err(|_| format!("{variable} = {value} is not a number"))?;
    if (given - expected).abs() > 1e-6 {
        return Err(format!("{variable} = {given} differs from corners.toml ({expected})"));
    }
    Ok(())
}

/// Subcircuits of a netlist file, following its .include lines.
fn read_netlist(path: &Path, depth: usize) -> Result<String, String> {
    if depth > 8 {
        return Err(format!("{}: includes nest too deep", path.display()));
    }
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let mut whole = String::new();
    for line in text.lines() {
        let lower = line.trim_start().to_ascii_lowercase();
        if lower.starts_with(".include") || lower.starts_with(".inc ") {
            let target = line.split_whitespace().nth(1).ok_or(format!("{}: .include without a file", path.display()))?;
            let target = PathBuf::from(target.trim_matches(['"', '\'']));
            let target = if target.is_absolute() { target } else { path.parent().unwrap_or(Path::new(".")).join(target) };
            whole.push_str(&read_netlist(&target, depth + 1)?);
        } else {
            whole.push_str(line);
            whole.push('\n');
        }
    }
    Ok(whole)
}

/// The setup lines of the transistor deck: the diode fix ahead of the header,
/// the netlist, and the driver-off view derived from that netlist. Each is
/// included from a copy named by its content, so the deck, and so its cache
/// key, is the same wherever signoff or the build put the originals.
pub fn reference_setup(project: &Project, cell: &Cell, files: &ReferenceFiles) -> Result<String, String> {
    let whole = without_comments(&read_netlist(&files.netlist, 0)?);
    let netlist = Netlist::parse(&whole)?;
    let subckt = netlist.get(&cell.name).ok_or(format!("cell {} is not in {}", cell.name, files.netlist.display()))?;
    let header = std::fs::read_to_string(&files.header).map_err(|error| format!("{}: {error}", files.header.display()))?;
    let header = absolute_includes(&header, files.header.parent().unwrap_or(Path::new(".")));

    let mut setup = format!(
        ".include \"{}\"\n.include \"{}\"\n.global sub!\n.include \"{}\"\n",
        project.root.join("spice/diode_fix.lib").display(),
        content_copy(project, &header, "header.spice")?.display(),
        content_copy(project, &whole, "netlist.spi")?.display()
    );
    if cell.driver_off == "view" {
        let view = kit::driver_off_view(subckt)?;
        let text = format!("* {} driver-off view, derived by plivet from the netlist of this deck\n{}", cell.name, view.text());
        let _ = writeln!(setup, ".include \"{}\"", content_copy(project, &text, "view.spi")?.display());
    }
    Ok(setup)
}

/// The netlist without its comment lines. signoff opens each bench's netlist
/// with a comment that names the bench, so without this every bench, the
/// macro-model's too, would run the same transistor decks under a key of its own.
fn without_comments(text: &str) -> String {
    let mut kept = String::new();
    for line in text.lines().filter(|line| !line.trim_start().starts_with('*')) {
        kept.push_str(line);
        kept.push('\n');
    }
    kept
}

/// The lines of a header with each relative .lib or .include path made absolute.
fn absolute_includes(text: &str, folder: &Path) -> String {
    let mut whole = String::new();
    for line in text.lines() {
        let lower = line.trim_start().to_ascii_lowercase();
        let mut words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
        let is_include = lower.starts_with(".include") || lower.starts_with(".inc ") || lower.starts_with(".lib ");
        if is_include && words.len() >= 2 {
            let target = words[1].trim_matches(['"', '\'']).to_string();
            if !Path::new(&target).is_absolute() {
                words[1] = format!("\"{}\"", folder.join(&target).display());
                whole.push_str(&words.join(" "));
                whole.push('\n');
                continue;
            }
        }
        whole.push_str(line);
        whole.push('\n');
    }
    whole
}

/// A copy of `text` in build/reference, named by a digest of its content.
fn content_copy(project: &Project, text: &str, suffix: &str) -> Result<PathBuf, String> {
    use sha2::{Digest, Sha256};
    let digest = Sha256::digest(text.as_bytes());
    let name: String = digest.iter().take(12).map(|byte| format!("{byte:02x}")).collect();
    let folder = project.build.join("reference");
    std::fs::create_dir_all(&folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let path = folder.join(format!("{name}.{suffix}"));
    if !path.exists() {
        // written aside under a name of this process and call, and renamed, so a
        // reader never sees half a file and two writers never share one
        static WRITES: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let write = WRITES.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let temporary = folder.join(format!(".{name}.{suffix}.{}.{write}", std::process::id()));
        std::fs::write(&temporary, text).map_err(|error| format!("{}: {error}", temporary.display()))?;
        std::fs::rename(&temporary, &path).map_err(|error| format!("{}: {error}", path.display()))?;
    }
    Ok(path)
}

/// The template values every playback deck shares.
fn deck_values(cell: &Cell, corner: &Corner, vcc: f64, setup: String, inputs: String, subckt: String) -> Vec<(&'static str, String)> {
    vec![
        ("cell", cell.name.clone()),
        ("corner", corner.name.clone()),
        ("setup", setup),
        ("options", OPTIONS.to_string()),
        ("vdd", format!("{}", corner.vdd)),
        ("iovdd", format!("{vcc}")),
        ("inputs", inputs),
        ("ports", benches::ports(cell)),
        ("subckt", subckt),
    ]
}

pub fn find<'a>(project: &'a Project, cell_name: &str, corner_name: &str) -> Result<(&'a Cell, &'a Corner), String> {
    let cell = project.cells.iter().find(|cell| cell.name == cell_name).ok_or(format!("cell {cell_name} is not in cells.toml"))?;
    let corner = project
        .corners
        .iter()
        .find(|corner| corner.name == corner_name)
        .ok_or(format!("corner {corner_name} is not in corners.toml"))?;
    Ok((cell, corner))
}

// PLAYBACK

#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub iv: Option<IvFigures>,
    pub timing: Option<timing::TimingFigures>,
    pub driver_off: Option<driver_off::HizFigures>,
    pub fast_driver_off: Option<driver_off::HizFigures>,
    pub fast_is_information: bool, // the table model's single C_comp can't hold the fast source, so its figure informs
    pub excursion: Option<(Excursion, (f64, f64))>, // of a macro-model's gates, with the tables' gate axis
}

/// The kinds of playback a run makes: the I-V sweeps with the drive and receiver
/// checks, and the transients (timing and driver off).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Parts {
    pub iv: bool,
    pub transient: bool,
}

impl Parts {
    pub const ALL: Parts = Parts { iv: true, transient: true };

    pub fn parse(text: &str) -> Result<Parts, String> {
        match text {
            "all" => Ok(Parts::ALL),
            "iv" => Ok(Parts { iv: true, transient: false }),
            "transient" => Ok(Parts { iv: false, transient: true }),
            other => Err(format!("--part {other} is not all, iv or transient")),
        }
    }
}

impl Figures {
    pub fn text(&self) -> String {
        let mut text = self.iv.as_ref().map(IvFigures::text).unwrap_or_default();
        if let Some(timing) = &self.timing {
            text.push_str(&timing.text());
        }
        if let Some(driver_off) = &self.driver_off {
            text.push_str(&driver_off.text());
        }
        if let Some(fast) = &self.fast_driver_off {
            text.push_str(&fast.text_as(if self.fast_is_information { "information_" } else { "" }));
        }
        if let Some((excursion, axis)) = &self.excursion {
            text.push_str(&excursion.text(*axis));
        }
        text
    }
}

/// The model of `cell`, read back from the written file, and its column and Vcc at `corner`.
pub fn read_model(cell: &Cell, corner: &Corner, ibis_path: &Path) -> Result<(Model, usize, f64), String> {
    let column = ibis::column_index(&corner.column).ok_or(format!("corner {} has no IBIS column", corner.name))?;
    let text = std::fs::read_to_string(ibis_path).map_err(|error| format!("{}: {error}", ibis_path.display()))?;
    let file = ibis::parse(&text).map_err(|error| format!("{}:{}: {}", ibis_path.display(), error.line, error.message))?;
    let model = file.model(&cell.name).ok_or(format!("{} has no [Model] {}", ibis_path.display(), cell.name))?.clone();
    let vcc = model.voltage_range.need(column, &format!("[Voltage Range] of {}", cell.name))?;
    if (vcc - corner.iovdd).abs() > 1e-3 {
        return Err(format!("[Voltage Range] {} of {} is {vcc} V, not the corner's {} V", corner.column, cell.name, corner.iovdd));
    }
    Ok((model, column, vcc))
}

/// Plays the model of `cell` in `ibis_path` back against the transistor pad at one
/// corner; the loads shown for information are played only when asked for.
pub fn playback(
    project: &Project,
    runner: &Runner,
    cell: &Cell,
    corner: &Corner,
    ibis_path: &Path,
    files: &ReferenceFiles,
    work: &Path,
    information: bool,
    parts: Parts,
) -> Result<Figures, String> {
    let (model, column, vcc) = read_model(cell, corner, ibis_path)?;
    std::fs::create_dir_all(work).map_err(|error| format!("{}: {error}", work.display()))?;
    let reference = reference_setup(project, cell, files)?;
    let setting = Setting::new(project, runner, cell, corner, Form::Table { model: &model, column }, vcc, Some(reference));
    play(&setting, information, parts)
}

/// Plays a cell's macro-model back at one corner with the table model's decks, loads and figures.
pub fn playback_macro(
    project: &Project,
    runner: &Runner,
    cell: &Cell,
    corner: &Corner,
    deck: &MacroDeck,
    files: &ReferenceFiles,
    work: &Path,
    information: bool,
    parts: Parts,
) -> Result<Figures, String> {
    std::fs::create_dir_all(work).map_err(|error| format!("{}: {error}", work.display()))?;
    let reference = reference_setup(project, cell, files)?;
    let setting = Setting::new(project, runner, cell, corner, Form::Macro(deck), corner.iovdd, Some(reference));
    play(&setting, information, parts)
}

/// The decks of one form; the fast driver-off source judges the macro-model and informs on the table model.
fn play(setting: &Setting, information: bool, parts: Parts) -> Result<Figures, String> {
    let is_macro = matches!(setting.form, Form::Macro(_));
    let iv = if parts.iv { Some(iv::run(setting)?) } else { None };
    let loads: Vec<Load> = if information { JUDGED_LOADS.into_iter().chain(INFORMATION_LOADS).collect() } else { JUDGED_LOADS.to_vec() };
    let timing = if parts.transient && setting.cell.has_driver() { Some(timing::run_loads(setting, &loads)?) } else { None };
    let driver_off = if parts.transient { Some(driver_off::run(setting)?) } else { None };
    let fast_driver_off = if parts.transient && (is_macro || information) { Some(driver_off::run_behind(setting, driver_off::FAST)?) } else { None };
    let axis = match setting.form {
        Form::Macro(deck) => Some(deck.gate_axis),
        Form::Table { .. } => None,
    };
    let excursion = setting.excursion().zip(axis);
    Ok(Figures { iv, timing, driver_off, fast_driver_off, fast_is_information: !is_macro, excursion })
}

/// A figure above its bound, or not a number, misses.
fn at_most(found: &mut Vec<String>, name: &str, value: f64, bound: f64) {
    if !(value <= bound) {
        found.push(format!("{name} {value:.4} against at most {bound}"));
    }
}

/// The timing figures a driver cell's model of either form is judged by.
fn timing_misses(cell: &Cell, figures: &Figures, found: &mut Vec<String>) {
    if !cell.has_driver() {
        return;
    }
    match &figures.timing {
        Some(timing) => {
            at_most(found, "t50_err_pct", timing.worst(|edge| edge.t50_err_pct), TIMING_BOUND_PCT);
            at_most(found, "wave_err_pct", timing.worst(|edge| edge.wave_err_pct), TIMING_BOUND_PCT);
            at_most(found, "edge_err_pct", timing.worst(|edge| edge.edge_err_pct), TIMING_BOUND_PCT);
        }
        None => found.push("no timing figures".to_string()),
    }
}

/// Each gated figure that misses its bound at this corner, with its value. A
/// figure that could not be made misses.
pub fn misses(cell: &Cell, corner: &Corner, figures: &Figures) -> Vec<String> {
    let mut found = Vec::new();
    let Some(iv) = &figures.iv else {
        found.push("no I-V figures".to_string());
        return found;
    };
    at_most(&mut found, "iv_err_pct", iv.iv_err_pct, IV_BOUND_PCT);
    timing_misses(cell, figures, &mut found);
    match &figures.driver_off {
        Some(driver_off) => at_most(&mut found, "hiz_t50_err_pct", driver_off.hiz_t50_err_pct, TIMING_BOUND_PCT),
        None => found.push("no driver-off figures".to_string()),
    }
    receiver_misses(cell, iv, &mut found);
    if let (Some(kit), "typ") = (cell.drive_ma, corner.column.as_str()) {
        for (name, value) in [("sink_ma", iv.sink_ma), ("source_ma", iv.source_ma)] {
            match value {
                Some(value) if (value - kit).abs() <= DRIVE_TOLERANCE * kit => {}
                Some(value) => found.push(format!("{name} {value:.4} against the kit's {kit} within {}%", 100.0 * DRIVE_TOLERANCE)),
                None => found.push(format!("no {name}")),
            }
        }
    }
    found
}

/// The receiver's p2c at the file's thresholds, on a cell that has a receiver.
fn receiver_misses(cell: &Cell, iv: &IvFigures, found: &mut Vec<String>) {
    if !cell.receiver {
        return;
    }
    match &iv.receiver {
        Some(receiver) => {
            if !(receiver.p2c_at_vinl_pct <= P2C_AT_VINL_MAX_PCT) {
                found.push(format!("p2c_at_vinl_pct {:.4} against at most {P2C_AT_VINL_MAX_PCT}", receiver.p2c_at_vinl_pct));
            }
            if !(receiver.p2c_at_vinh_pct >= P2C_AT_VINH_MIN_PCT) {
                found.push(format!("p2c_at_vinh_pct {:.4} against at least {P2C_AT_VINH_MIN_PCT}", receiver.p2c_at_vinh_pct));
            }
        }
        None => found.push("no receiver figures".to_string()),
    }
}

/// Each gated figure of a macro-model that misses its bound at this corner: the
/// I-V sweeps, the receiver at its A_to_D thresholds, the timing and both
/// driver-off sources.
pub fn macro_misses(cell: &Cell, figures: &Figures) -> Vec<String> {
    let mut found = Vec::new();
    match &figures.iv {
        Some(iv) => {
            at_most(&mut found, "iv_err_pct", iv.iv_err_pct, IV_BOUND_PCT);
            receiver_misses(cell, iv, &mut found);
        }
        None => found.push("no I-V figures".to_string()),
    }
    timing_misses(cell, figures, &mut found);
    for (name, figure) in [("hiz_t50_err_pct", &figures.driver_off), ("hiz_fast_t50_err_pct", &figures.fast_driver_off)] {
        match figure {
            Some(driver_off) => at_most(&mut found, name, driver_off.hiz_t50_err_pct, TIMING_BOUND_PCT),
            None => found.push(format!("no {name}")),
        }
    }
    if cell.has_driver() {
        match &figures.excursion {
            Some((excursion, axis)) => at_most(&mut found, "gate_axis_overshoot_v", excursion.overshoot(*axis), 0.0),
            None => found.push("no gate excursion".to_string()),
        }
    }
    found
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    fn timing(t50: f64, wave: f64, edge: f64) -> timing::TimingFigures {
        let one = |rising, load| timing::EdgeFigures {
            rising,
            load,
            reference: [100e-12; 9],
            model: [100e-12; 9],
            t50_err_pct: t50,
            wave_err_pct: wave,
            wave_level: 0.9,
            edge_err_pct: edge,
            voltage_err_pct: 1.0,
            unreached: Vec::new(),
        };
        let mut edges = vec![one(true, crate::fixtures::JUDGED_LOADS[2])];
        // a miss on a load for information alone gates nothing
        edges.push(timing::EdgeFigures { t50_err_pct: 50.0, ..one(false, crate::fixtures::INFORMATION_LOADS[0]) });
        timing::TimingFigures { edges }
    }

    fn hiz(err_pct: f64) -> driver_off::HizFigures {
        driver_off::HizFigures::new(vec![driver_off::HizEdge { rising: true, reference: 200e-12, model: 200e-12, err_pct, unreached: false }])
    }

    fn figures(iv_err_pct: f64, sink_ma: f64, source_ma: f64, p2c: (f64, f64)) -> Figures {
        Figures {
            iv: Some(IvFigures {
                errors: Vec::new(),
                iv_err_pct,
                sink_ma: Some(sink_ma),
                source_ma: Some(source_ma),
                receiver: Some(ReceiverFigures { vinl: 0.55, vinh: 0.64, p2c_at_vinl_pct: p2c.0, p2c_at_vinh_pct: p2c.1 }),
            }),
            timing: Some(timing(5.0, 5.0, 5.0)),
            driver_off: Some(hiz(5.0)),
            fast_driver_off: Some(fast_hiz(5.0)),
            fast_is_information: true,
            excursion: None,
        }
    }

    fn fast_hiz(err_pct: f64) -> driver_off::HizFigures {
        driver_off::HizFigures::behind(driver_off::FAST, vec![driver_off::HizEdge { rising: false, reference: 30e-12, model: 30e-12, err_pct, unreached: false }])
    }

    #[test]
    fn a_macro_model_misses_just_past_each_bound_and_not_just_inside() {
        let cell = receiver_cell(true, Some(30.0));
        let clean = Figures { fast_is_information: false, excursion: Some((Excursion { ngate: (-0.5, 3.3), pgate: (0.0, 3.8) }, (-0.5, 3.8))), ..figures(5.0, 30.0, 30.0, (10.0, 90.0)) };
        assert!(macro_misses(&cell, &clean).is_empty());

        // the kit's drive currents judge the table model alone
        assert!(macro_misses(&cell, &Figures { fast_is_information: false, excursion: clean.excursion, ..figures(1.0, 40.0, 10.0, (10.0, 90.0)) }).is_empty());
        let without_receiver = |mut figures: Figures| {
            figures.iv.as_mut().unwrap().receiver = None;
            figures
        };
        for (case, says) in [
            (Figures { fast_driver_off: Some(fast_hiz(5.0001)), ..clean.clone() }, "hiz_fast_t50_err_pct"),
            (Figures { fast_driver_off: Some(fast_hiz(f64::NAN)), ..clean.clone() }, "hiz_fast_t50_err_pct"),
            (Figures { fast_driver_off: None, ..clean.clone() }, "no hiz_fast_t50_err_pct"),
            (Figures { driver_off: Some(hiz(5.0001)), ..clean.clone() }, "hiz_t50_err_pct"),
            (Figures { driver_off: None, ..clean.clone() }, "no hiz_t50_err_pct"),
            (Figures { timing: Some(timing(5.0001, 1.0, 1.0)), ..clean.clone() }, "t50_err_pct"),
            (Figures { timing: Some(timing(1.0, 5.0001, 1.0)), ..clean.clone() }, "wave_err_pct"),
            (Figures { timing: Some(timing(1.0, 1.0, 5.0001)), ..clean.clone() }, "edge_err_pct"),
            (Figures { timing: None, ..clean.clone() }, "no timing figures"),
            (figures_with_iv(5.0001), "iv_err_pct"),
            (Figures { fast_is_information: false, excursion: clean.excursion, ..figures(5.0, 30.0, 30.0, (10.0001, 90.0)) }, "p2c_at_vinl_pct"),
            (Figures { fast_is_information: false, excursion: clean.excursion, ..figures(5.0, 30.0, 30.0, (10.0, 89.9999)) }, "p2c_at_vinh_pct"),
            (without_receiver(clean.clone()), "no receiver figures"),
            (Figures { excursion: Some((Excursion { ngate: (-0.5001, 3.3), pgate: (0.0, 3.3) }, (-0.5, 3.8))), ..clean.clone() }, "gate_axis_overshoot_v"),
            (Figures { excursion: None, ..clean.clone() }, "no gate excursion"),
        ] {
            let found = macro_misses(&cell, &case);
            assert_eq!(found.len(), 1, "{found:?}");
            assert!(found[0].starts_with(says), "{found:?}");
        }
    }

    fn figures_with_iv(iv_err_pct: f64) -> Figures {
        Figures { fast_is_information: false, excursion: Some((Excursion { ngate: (0.0, 3.3), pgate: (0.0, 3.3) }, (-0.5, 3.8))), ..figures(iv_err_pct, 30.0, 30.0, (10.0, 90.0)) }
    }

    #[test]
    fn a_gate_just_past_the_tables_axis_fails_and_one_just_inside_passes() {
        let axis = (-0.5, 3.8);
        let excursion = |ngate: (f64, f64), pgate: (f64, f64)| Excursion { ngate, pgate };
        assert!(excursion((-0.4999, 3.7999), (-0.5, 3.8)).check(axis).is_ok());
        assert_eq!(excursion((-0.4999, 3.7999), (-0.5, 3.8)).overshoot(axis), 0.0);
        for case in [
            excursion((-0.5001, 3.3), (0.0, 3.3)),
            excursion((0.0, 3.8001), (0.0, 3.3)),
            excursion((0.0, 3.3), (-0.5001, 3.3)),
            excursion((0.0, 3.3), (0.0, 3.8001)),
        ] {
            assert!(case.check(axis).is_err(), "{case:?}");
            assert!((case.overshoot(axis) - 0.0001).abs() < 1e-9, "{case:?}");
            assert!(case.text(axis).contains("# FAILED"), "{case:?}");
        }
        let garbled = excursion((f64::NAN, 3.3), (0.0, 3.3));
        assert!(garbled.check(axis).is_err());
        assert!(garbled.overshoot(axis).is_nan());

        // the worst gate and side wins in either order
        assert!((excursion((-0.6, 3.3), (0.0, 3.9)).overshoot(axis) - 0.1).abs() < 1e-9);
        assert!((excursion((-0.55, 3.3), (0.0, 4.0)).overshoot(axis) - 0.2).abs() < 1e-9);
        assert!((excursion((0.0, 4.1), (-0.55, 3.3)).overshoot(axis) - 0.3).abs() < 1e-9);
    }

    #[test]
    fn the_excursion_keeps_the_lowest_and_highest_in_either_order() {
        let first = Excursion::of(&[vec![0.0, 1.0, 2.0], vec![0.1, -0.2, 3.0], vec![3.3, 0.5, 3.4]]).unwrap();
        assert_eq!(first, Excursion { ngate: (-0.2, 3.0), pgate: (0.5, 3.4) });
        let second = Excursion { ngate: (-0.3, 2.0), pgate: (0.6, 3.5) };
        let merged = Excursion { ngate: (-0.3, 3.0), pgate: (0.5, 3.5) };
        assert_eq!(first.merge(second), merged);
        assert_eq!(second.merge(first), merged);

        // a missing gate column or a garbled value fails
        assert!(Excursion::of(&[vec![0.0], vec![0.1]]).is_err());
        assert!(Excursion::of(&[vec![0.0], vec![f64::NAN], vec![0.0]]).is_err());
        assert!(Excursion::of(&[vec![], vec![], vec![]]).is_err());
    }

    fn receiver_cell(receiver: bool, drive_ma: Option<f64>) -> Cell {
        Cell {
            name: "sg13g2_IOPadInOut30mA".into(),
            model_type: "I/O".into(),
            pin: "5".into(),
            signal: "pad".into(),
            driver_off: "enable".into(),
            receiver,
            drive_ma,
            rising_fixtures: None,
            falling_fixtures: None,
            ports: Vec::new(),
        }
    }

    fn corner(column: &str) -> Corner {
        let corners = crate::kit::parse_corners(&std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/corners.toml")).unwrap()).unwrap();
        corners.into_iter().find(|corner| corner.column == column).unwrap()
    }

    #[test]
    fn misses_just_past_each_bound_and_not_just_inside() {
        let (cell, typ) = (receiver_cell(true, Some(30.0)), corner("typ"));
        assert!(misses(&cell, &typ, &figures(5.0, 30.0, 30.0, (10.0, 90.0))).is_empty());
        for (case, says) in [
            (figures(5.0001, 30.0, 30.0, (0.0, 100.0)), "iv_err_pct"),
            (figures(f64::NAN, 30.0, 30.0, (0.0, 100.0)), "iv_err_pct"),
            (figures(1.0, 30.0, 30.0, (10.0001, 100.0)), "p2c_at_vinl_pct"),
            (figures(1.0, 30.0, 30.0, (0.0, 89.9999)), "p2c_at_vinh_pct"),
            (figures(1.0, 31.51, 30.0, (0.0, 100.0)), "sink_ma"),
            (figures(1.0, 30.0, 28.49, (0.0, 100.0)), "source_ma"),
            (Figures { timing: Some(timing(5.0001, 1.0, 1.0)), ..figures(1.0, 30.0, 30.0, (0.0, 100.0)) }, "t50_err_pct"),
            (Figures { timing: Some(timing(1.0, 5.0001, 1.0)), ..figures(1.0, 30.0, 30.0, (0.0, 100.0)) }, "wave_err_pct"),
            (Figures { timing: Some(timing(1.0, 1.0, 5.0001)), ..figures(1.0, 30.0, 30.0, (0.0, 100.0)) }, "edge_err_pct"),
            (Figures { timing: Some(timing(1.0, f64::NAN, 1.0)), ..figures(1.0, 30.0, 30.0, (0.0, 100.0)) }, "wave_err_pct"),
            (Figures { timing: None, ..figures(1.0, 30.0, 30.0, (0.0, 100.0)) }, "no timing figures"),
            (Figures { driver_off: Some(hiz(5.0001)), ..figures(1.0, 30.0, 30.0, (0.0, 100.0)) }, "hiz_t50_err_pct"),
            (Figures { driver_off: None, ..figures(1.0, 30.0, 30.0, (0.0, 100.0)) }, "no driver-off figures"),
            (Figures { iv: None, ..figures(1.0, 30.0, 30.0, (0.0, 100.0)) }, "no I-V figures"),
        ] {
            let found = misses(&cell, &typ, &case);
            assert_eq!(found.len(), 1, "{found:?}");
            assert!(found[0].starts_with(says), "{found:?}");
        }
        assert!(misses(&cell, &typ, &figures(1.0, 31.49, 28.51, (9.99, 90.01))).is_empty());

        // the kit's current is a typ figure; a receiver cell without its figures misses
        assert!(misses(&cell, &corner("min"), &figures(1.0, 18.0, 18.0, (0.0, 100.0))).is_empty());
        let mut without = figures(1.0, 30.0, 30.0, (0.0, 100.0));
        without.iv.as_mut().unwrap().receiver = None;
        assert_eq!(misses(&cell, &typ, &without), ["no receiver figures"]);
        without.iv.as_mut().unwrap().sink_ma = None;
        assert_eq!(misses(&receiver_cell(false, Some(30.0)), &typ, &without), ["no sink_ma"]);
    }

    #[test]
    fn the_transistor_deck_is_the_same_wherever_its_files_lie() {
        // the cache key hashes the deck and each included file as they are, so
        // a path in either would give every copy of the project its own runs
        let project = Project::open(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        for cell in &project.cells {
            let mut setups = Vec::new();
            for copy in ["first_copy", "second_copy"] {
                let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/tmp/reference_copies").join(copy);
                let files = ReferenceFiles::own(&project, &project.corners[0], &folder).unwrap();
                setups.push(reference_setup(&project, cell, &files).unwrap());
            }
            assert_eq!(setups[0], setups[1], "{}", cell.name);
            assert!(!setups[0].contains("first_copy"), "{}", setups[0]);
            for line in setups[0].lines().filter(|line| line.starts_with(".include")) {
                let path = line.trim_start_matches(".include").trim().trim_matches('"');
                let text = std::fs::read_to_string(path).unwrap();
                assert!(!text.contains("first_copy") && !text.contains("target/tmp"), "{path}");
            }
        }
    }

    #[test]
    fn many_threads_copy_one_text_at_once() {
        use rayon::prelude::*;
        let project = Project::open(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        let text = format!("* a text copied at once by many threads, {:?}\n", std::time::SystemTime::now());
        let paths: Vec<Result<PathBuf, String>> = (0..64).into_par_iter().map(|_| content_copy(&project, &text, "test.spice")).collect();
        let first = paths[0].clone().unwrap();
        for path in paths {
            assert_eq!(path.unwrap(), first);
        }
        assert_eq!(std::fs::read_to_string(&first).unwrap(), text);
        std::fs::remove_file(first).unwrap();
    }

    #[test]
    fn two_benches_whose_netlists_differ_in_comments_alone_share_their_transistor_decks() {
        let project = Project::open(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/tmp/netlist_comments");
        let mut setups = Vec::new();
        for bench in ["out16ma_transient", "out16ma_ext_transient"] {
            let files = ReferenceFiles::own(&project, &project.corners[0], &folder.join(bench)).unwrap();
            let text = std::fs::read_to_string(&files.netlist).unwrap();
            std::fs::write(&files.netlist, format!("* The cells of bench {bench}\n{text}")).unwrap();
            setups.push(reference_setup(&project, &project.cells[1], &files).unwrap());
        }
        assert_eq!(setups[0], setups[1]);

        // a netlist that differs in a statement does not share them
        let files = ReferenceFiles::own(&project, &project.corners[0], &folder.join("changed")).unwrap();
        let text = std::fs::read_to_string(&files.netlist).unwrap();
        std::fs::write(&files.netlist, format!("{text}.subckt extra a\n.ends extra\n")).unwrap();
        assert_ne!(reference_setup(&project, &project.cells[1], &files).unwrap(), setups[0]);
        assert_eq!(without_comments("* title\nr1 a b 1\n  * indented\n+ w=1\n"), "r1 a b 1\n+ w=1\n");
    }

    #[test]
    fn a_relative_include_of_a_header_is_made_absolute() {
        let text = ".lib models/corner.lib mos_tt\n.include \"/abs/x.lib\"\n.temp 25\n";
        let made = absolute_includes(text, Path::new("/nokit/header"));
        assert_eq!(made, ".lib \"/nokit/header/models/corner.lib\" mos_tt\n.include \"/abs/x.lib\"\n.temp 25\n");
    }

    #[test]
    fn the_transistor_deck_ties_sub_ahead_of_the_kit_netlist() {
        let project = Project::open(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/tmp/reference_setup");
        std::fs::create_dir_all(&folder).unwrap();
        let files = ReferenceFiles::own(&project, &project.corners[1], &folder).unwrap();
        for cell in &project.cells {
            let setup = reference_setup(&project, cell, &files).unwrap();
            let global = setup.find(".global sub!").unwrap();
            let netlist = setup.find(".netlist.spi").unwrap();
            assert!(global < netlist, "{}", cell.name);
        }
    }

    #[test]
    fn a_crossing_is_found_in_either_direction_after_the_input() {
        let time = [0.0, 10.0, 20.0, 30.0, 40.0];
        let rising = [0.0, 0.0, 1.0, 2.0, 2.0];
        let falling = [2.0, 2.0, 1.0, 0.0, 0.0];
        assert!((first_crossing(&time, &rising, 1.5, 5.0).unwrap() - 25.0).abs() < 1e-12);
        assert!((first_crossing(&time, &falling, 1.5, 5.0).unwrap() - 15.0).abs() < 1e-12);

        // a level crossed before the input is crossed again after it
        let back = [0.0, 2.0, 2.0, 0.0, 0.0];
        assert!((first_crossing(&time, &back, 1.0, 12.0).unwrap() - 25.0).abs() < 1e-12);

        // the crossing inside the interval that holds the input's midpoint
        assert!((first_crossing(&time, &rising, 0.5, 12.0).unwrap() - 15.0).abs() < 1e-12);
    }

    #[test]
    fn a_waveform_that_never_crosses_or_is_garbled_fails() {
        let time = [0.0, 10.0, 20.0];
        assert!(first_crossing(&time, &[0.0, 0.5, 0.9], 1.0, 0.0).unwrap_err().contains("never crosses"));
        assert!(first_crossing(&time, &[0.0, 0.5, 0.9], 0.7, 30.0).unwrap_err().contains("ends before"));
        assert!(first_crossing(&time, &[0.0, f64::NAN, 0.9], 0.7, 0.0).is_err());
        assert!(first_crossing(&time, &[0.0, 0.5], 0.2, 0.0).is_err());
    }

    #[test]
    fn a_part_is_all_iv_or_transient() {
        assert_eq!(Parts::parse("all").unwrap(), Parts::ALL);
        assert_eq!(Parts::parse("iv").unwrap(), Parts { iv: true, transient: false });
        assert_eq!(Parts::parse("transient").unwrap(), Parts { iv: false, transient: true });
        assert!(Parts::parse("timing").is_err());
        assert!(Parts::parse("").is_err());
    }

    #[test]
    fn the_time_error_takes_the_floor_below_40_ps() {
        assert!((time_error_pct(42e-12, 40e-12) - 5.0).abs() < 1e-9);
        assert!((time_error_pct(12e-12, 10e-12) - 5.0).abs() < 1e-9);
        assert!((time_error_pct(95e-12, 100e-12) - 5.0).abs() < 1e-9);
        assert!(time_error_pct(105.01e-12, 100e-12) > 5.0);
    }
}
