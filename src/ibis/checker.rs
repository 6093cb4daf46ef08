use std::fmt;
use std::fs;
use std::path::Path;

use super::{parse, ExternalCorner, ExternalModel, IbisFile, IvTable, Model, VtTable, COLUMNS, EXTERNAL_CORNERS};
use crate::tables::{interpolate, Kind, IV_ROW_LIMIT, VT_ROW_LIMIT};

// LIMITS
pub const CLAMP_ZERO_AMPERES: f64 = 1e-6; // a clamp's current where it must be off
pub const LOAD_LINE_PCT: f64 = 2.0; // of the swing, from a V-t end point to its DC level
pub const SPAN_SLACK_VOLTS: f64 = 1e-6;

// A value past these is a number written without its scale suffix: a C_comp in
// pF read as farads, a current in mA read as amperes, a time in ns read as seconds
pub const UNIT_FARADS: f64 = 1e-6;
pub const UNIT_AMPERES: f64 = 10.0;
pub const UNIT_SECONDS: f64 = 1e-3;
const BISECTIONS: usize = 200;

// EXTERNAL MODEL NAMES
pub const LANGUAGES: [&str; 6] = ["SPICE", "VHDL-AMS", "Verilog-AMS", "VHDL-A(MS)", "Verilog-A(MS)", "IBIS-ISS"];
pub const RESERVED_PORTS: [&str; 9] = ["A_signal", "A_signal_pos", "A_signal_neg", "A_puref", "A_pdref", "A_pcref", "A_gcref", "A_extref", "A_gnd"];
pub const DRIVE_PORTS: [&str; 3] = ["D_drive", "D_enable", "D_switch"];
pub const RECEIVE_PORT: &str = "D_receive";
pub const VERILOG_LANGUAGES: [&str; 2] = ["Verilog-A(MS)", "Verilog-AMS"];

// EXTERNAL MODEL VERSIONS
pub const EXTERNAL_MODEL_VERSION: Version = Version { major: 4, minor: 1 };
pub const LANGUAGE_VERSIONS: [(&str, Version); 3] = [
    ("Verilog-A(MS)", Version { major: 4, minor: 2 }),
    ("VHDL-A(MS)", Version { major: 4, minor: 2 }),
    ("IBIS-ISS", Version { major: 6, minor: 0 }),
];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Rule {
    Parse(super::Rule), // syntax, number or required, where the file can't be read
    Required,
    FreeText,
    Order,
    Unit,
    IvRows,
    VtRows,
    Span,
    ClampZero,
    Monotonic,
    LoadLine,
    Language,
    Corner,
    Ports,
    Converter,
    File,
    ModulePorts,
    Version,
}

impl Rule {
    pub fn name(self) -> &'static str {
        match self {
            Rule::Parse(rule) => rule.name(),
            Rule::Required => super::Rule::Required.name(),
            Rule::FreeText => "free_text",
            Rule::Order => "order",
            Rule::Unit => "unit",
            Rule::IvRows => "iv_rows",
            Rule::VtRows => "vt_rows",
            Rule::Span => "span",
            Rule::ClampZero => "clamp_zero",
            Rule::Monotonic => "monotonic",
            Rule::LoadLine => "load_line",
            Rule::Language => "language",
            Rule::Corner => "corner",
            Rule::Ports => "ports",
            Rule::Converter => "converter",
            Rule::File => "file",
            Rule::ModulePorts => "module_ports",
            Rule::Version => "version",
        }
    }
}

/// One broken rule. A finding with no model is about the whole file.
#[derive(Clone, Debug, PartialEq)]
pub struct Finding {
    pub rule: Rule,
    pub model: Option<String>,
    pub table: Option<String>,
    pub column: Option<&'static str>,
    pub message: String,
}

impl fmt::Display for Finding {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "rule {}", self.rule.name())?;
        if let Some(model) = &self.model {
            write!(formatter, ", [Model] {model}")?;
        }
        if let Some(table) = &self.table {
            write!(formatter, ", {table}")?;
        }
        if let Some(column) = self.column {
            write!(formatter, ", column {column}")?;
        }
        write!(formatter, ": {}", self.message)
    }
}

struct Place<'a> {
    model: &'a str,
    table: String,
    column: Option<&'static str>,
}

impl Place<'_> {
    fn finding(&self, rule: Rule, message: String) -> Finding {
        Finding { rule, model: Some(self.model.to_string()), table: Some(self.table.clone()), column: self.column, message }
    }
}

// CHECK

/// Every rule the text breaks. A file that can't be parsed gives one finding.
/// With no folder to find them in, the files of an [External Model] are a finding.
pub fn check_text(text: &str) -> Result<IbisFile, Vec<Finding>> {
    let file = parse_text(text)?;
    let findings = check(&file);
    if findings.is_empty() { Ok(file) } else { Err(findings) }
}

/// Every rule the IBIS file at the path breaks, with the files of its
/// [External Model]s looked for in its folder.
pub fn check_path(path: &Path) -> Result<IbisFile, Vec<Finding>> {
    let text = fs::read_to_string(path).map_err(|error| {
        vec![Finding { rule: Rule::File, model: None, table: None, column: None, message: format!("can't read {}: {error}", path.display()) }]
    })?;
    let file = parse_text(&text)?;
    let folder = match path.parent() {
        Some(parent) if !parent.as_os_str().is_empty() => parent,
        _ => Path::new("."),
    };
    let findings = check_beside(&file, folder);
    if findings.is_empty() { Ok(file) } else { Err(findings) }
}

fn parse_text(text: &str) -> Result<IbisFile, Vec<Finding>> {
    parse(text).map_err(|error| {
        vec![Finding {
            rule: Rule::Parse(error.rule),
            model: None,
            table: None,
            column: None,
            message: format!("line {}: {}", error.line, error.message),
        }]
    })
}

/// Every rule the file breaks, without a folder for the files of its [External Model]s.
pub fn check(file: &IbisFile) -> Vec<Finding> {
    check_in(file, None)
}

/// Every rule the file breaks, with the files of its [External Model]s in the folder.
pub fn check_beside(file: &IbisFile, folder: &Path) -> Vec<Finding> {
    check_in(file, Some(folder))
}

fn check_in(file: &IbisFile, folder: Option<&Path>) -> Vec<Finding> {
    let mut findings = free_text(file);
    findings.extend(version(file));
    for model in &file.models {
        if let Some(block) = &model.external_model {
            findings.extend(check_external(model, block, folder));
        }
        findings.extend(check_model(model));
    }
    findings
}

fn check_model(model: &Model) -> Vec<Finding> {
    let mut findings = required(model);
    let complete = findings.is_empty();
    findings.extend(c_comp_unit(model));
    for kind in Kind::ALL {
        if let Some(table) = iv_table(model, kind) {
            findings.extend(check_iv_table(model, kind, table));
        }
    }
    for (label, _, table) in waveforms(model) {
        findings.extend(check_vt_table(model, &label, table));
    }

    // Rules that read the tables as curves need every axis to rise
    if findings.iter().any(|finding| finding.rule == Rule::Order) {
        return findings;
    }
    findings.extend(span(model));
    findings.extend(clamp_zero(model));
    findings.extend(monotonic(model));
    for (label, rising, table) in waveforms(model) {
        findings.extend(load_line(model, complete, rising, &label, table));
    }
    findings
}

fn waveforms(model: &Model) -> Vec<(String, bool, &VtTable)> {
    let label = |name: &str, index: usize| format!("[{name}] {}", index + 1);
    let rising = model.rising.iter().enumerate().map(|(index, table)| (label("Rising Waveform", index), true, table));
    let falling = model.falling.iter().enumerate().map(|(index, table)| (label("Falling Waveform", index), false, table));
    rising.chain(falling).collect()
}

// REQUIRED BY THE MODEL TYPE

/// The driver tables a Model_type has, and whether it is a receiver.
fn model_type_needs(model_type: &str) -> (Vec<Kind>, bool) {
    match model_type.to_ascii_lowercase().as_str() {
        "output" | "3-state" => (vec![Kind::Pulldown, Kind::Pullup], false),
        "i/o" => (vec![Kind::Pulldown, Kind::Pullup], true),
        "open_drain" | "open_sink" => (vec![Kind::Pulldown], false),
        "i/o_open_drain" | "i/o_open_sink" => (vec![Kind::Pulldown], true),
        "open_source" => (vec![Kind::Pullup], false),
        "i/o_open_source" => (vec![Kind::Pullup], true),
        "input" => (Vec::new(), true),
        _ => (Vec::new(), false),
    }
}

fn required(model: &Model) -> Vec<Finding> {
    let (drivers, receiver) = model_type_needs(&model.model_type);
    let mut missing: Vec<String> = drivers.iter().filter(|&&kind| iv_table(model, kind).is_none()).map(|kind| format!("[{}]", kind.keyword())).collect();
    if !drivers.is_empty() && model.ramp.is_none() {
        missing.push("[Ramp]".to_string());
    }
    if receiver {
        missing.extend([("Vinl", model.vinl), ("Vinh", model.vinh)].into_iter().filter(|(_, value)| value.is_none()).map(|(name, _)| name.to_string()));
    }
    missing
        .into_iter()
        .map(|name| Finding {
            rule: Rule::Required,
            model: Some(model.name.clone()),
            table: Some(name.clone()),
            column: None,
            message: format!("Model_type {} needs {name}", model.model_type),
        })
        .collect()
}

// UNITS

fn c_comp_unit(model: &Model) -> Vec<Finding> {
    let mut findings = Vec::new();
    for (column, value) in model.c_comp.cells().into_iter().enumerate() {
        let Some(value) = value else { continue };
        if value.abs() >= UNIT_FARADS {
            let place = Place { model: &model.name, table: "C_comp".to_string(), column: Some(COLUMNS[column]) };
            findings.push(place.finding(Rule::Unit, format!("{value:e} F, {UNIT_FARADS:e} F or more: a value without its scale suffix")));
        }
    }
    findings
}

fn iv_table(model: &Model, kind: Kind) -> Option<&IvTable> {
    match kind {
        Kind::Pulldown => model.pulldown.as_ref(),
        Kind::Pullup => model.pullup.as_ref(),
        Kind::GndClamp => model.gnd_clamp.as_ref(),
        Kind::PowerClamp => model.power_clamp.as_ref(),
    }
}

/// A column's Vcc; NA in [Voltage Range] stands for the typ value.
fn vcc(model: &Model, column: usize) -> f64 {
    model.voltage_range.get(column).unwrap_or(model.voltage_range.typ)
}

// FREE TEXT

/// A text line that begins with [ stops a parser that skips indents (F1), and a
/// bracketed word anywhere reads as a keyword to a person.
fn free_text(file: &IbisFile) -> Vec<Finding> {
    let mut findings = Vec::new();
    for (keyword, text) in [("[Source]", &file.source), ("[Notes]", &file.notes), ("[Disclaimer]", &file.disclaimer)] {
        for line in text.lines() {
            let problem = if line.trim_start().starts_with('[') {
                Some("begins with [".to_string())
            } else {
                bracketed_word(line).map(|word| format!("holds {word}"))
            };
            if let Some(problem) = problem {
                findings.push(Finding {
                    rule: Rule::FreeText,
                    model: None,
                    table: Some(keyword.to_string()),
                    column: None,
                    message: format!("the text line '{line}' {problem}"),
                });
            }
        }
    }
    findings
}

fn bracketed_word(line: &str) -> Option<&str> {
    let mut rest = line;
    while let Some(open) = rest.find('[') {
        let after = &rest[open..];
        let close = after.find(']')?;
        let inside = &after[1..close];
        if inside.starts_with(|character: char| character.is_ascii_alphabetic()) {
            return Some(&after[..=close]);
        }
        rest = &after[1..];
    }
    None
}

// IBIS VERSION

/// An [IBIS Ver] value, ordered major first.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Version {
    pub major: u32,
    pub minor: u32,
}

impl Version {
    /// A version written as major.minor in digits, such as 4.2.
    pub fn read(text: &str) -> Option<Version> {
        let (major, minor) = text.trim().split_once('.')?;
        let digits = |part: &str| !part.is_empty() && part.bytes().all(|byte| byte.is_ascii_digit());
        if !digits(major) || !digits(minor) {
            return None;
        }
        Some(Version { major: major.parse().ok()?, minor: minor.parse().ok()? })
    }
}

impl fmt::Display for Version {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{}.{}", self.major, self.minor)
    }
}

/// The [IBIS Ver] an [External Model] block needs for its Language. An unknown
/// Language is the language rule's finding, so it needs what the keyword needs.
pub fn needed_version(language: &str) -> Version {
    LANGUAGE_VERSIONS.iter().find(|(name, _)| *name == language).map_or(EXTERNAL_MODEL_VERSION, |(_, version)| *version)
}

fn version(file: &IbisFile) -> Vec<Finding> {
    let external: Vec<(&Model, &ExternalModel)> = file.models.iter().filter_map(|model| Some((model, model.external_model.as_ref()?))).collect();
    if external.is_empty() {
        return Vec::new();
    }
    let finding = |model: Option<&Model>, message: String| Finding {
        rule: Rule::Version,
        model: model.map(|model| model.name.clone()),
        table: Some("[IBIS Ver]".to_string()),
        column: None,
        message,
    };
    let Some(declared) = Version::read(&file.ibis_ver) else {
        let names: Vec<&str> = external.iter().map(|(model, _)| model.name.as_str()).collect();
        return vec![finding(None, format!("'{}' can't be read as a version number, which the [External Model] of {} needs", file.ibis_ver, names.join(", ")))];
    };
    let mut findings = Vec::new();
    for (model, block) in external {
        let needed = needed_version(&block.language);
        if declared < needed {
            findings.push(finding(Some(model), format!("{declared} is declared, but [External Model] with Language {} needs {needed} or later", block.language)));
        }
    }
    findings
}

// TABLE SHAPE

fn check_iv_table(model: &Model, kind: Kind, table: &IvTable) -> Vec<Finding> {
    let name = format!("[{}]", kind.keyword());
    let whole = Place { model: &model.name, table: name.clone(), column: None };
    let mut findings = Vec::new();

    // Rows and order
    if table.voltage.len() > IV_ROW_LIMIT {
        findings.push(whole.finding(Rule::IvRows, format!("{} rows, more than {IV_ROW_LIMIT}", table.voltage.len())));
    }
    if let Some(row) = table.voltage.windows(2).position(|pair| pair[1] <= pair[0]) {
        findings.push(whole.finding(
            Rule::Order,
            format!("the voltage does not rise from row {} ({}) to row {} ({})", row + 1, table.voltage[row], row + 2, table.voltage[row + 1]),
        ));
    }

    // Currents written without their scale
    for (column, values) in table.current.iter().enumerate() {
        if let Some((row, value)) = values.iter().enumerate().find_map(|(row, value)| value.filter(|value| value.abs() >= UNIT_AMPERES).map(|value| (row, value))) {
            let place = Place { model: &model.name, table: name.clone(), column: Some(COLUMNS[column]) };
            findings.push(place.finding(Rule::Unit, format!("{value:e} A in row {}, {UNIT_AMPERES} A or more: a value without its scale suffix", row + 1)));
        }
    }
    findings
}

/// Each column reaches its range at that column's Vcc, in pad voltage.
fn span(model: &Model) -> Vec<Finding> {
    let mut findings = Vec::new();
    for kind in Kind::ALL {
        let Some(table) = iv_table(model, kind) else { continue };
        let (Some(&first), Some(&last)) = (table.voltage.first(), table.voltage.last()) else { continue };
        for column in 0..3 {
            let supply = vcc(model, column);
            let ends = [kind.pad_voltage(first, supply), kind.pad_voltage(last, supply)];
            let (from, to) = (ends[0].min(ends[1]), ends[0].max(ends[1]));
            let (low, high) = pad_range(kind, supply);
            if from > low + SPAN_SLACK_VOLTS || to < high - SPAN_SLACK_VOLTS {
                let place = Place { model: &model.name, table: format!("[{}]", kind.keyword()), column: Some(COLUMNS[column]) };
                findings.push(place.finding(
                    Rule::Span,
                    format!("covers the pad from {from:.6} V to {to:.6} V; at Vcc {supply} V it must reach from {low:.4} V to {high:.4} V"),
                ));
            }
        }
    }
    findings
}

/// The pad voltages a table must cover.
fn pad_range(kind: Kind, supply: f64) -> (f64, f64) {
    match kind {
        Kind::Pulldown | Kind::Pullup => (-supply, 2.0 * supply),
        Kind::GndClamp => (-supply, supply),
        Kind::PowerClamp => (supply, 2.0 * supply),
    }
}

fn check_vt_table(model: &Model, label: &str, table: &VtTable) -> Vec<Finding> {
    let whole = Place { model: &model.name, table: label.to_string(), column: None };
    let mut findings = Vec::new();
    if table.time.len() > VT_ROW_LIMIT {
        findings.push(whole.finding(Rule::VtRows, format!("{} rows, more than {VT_ROW_LIMIT}", table.time.len())));
    }
    if let Some(row) = table.time.windows(2).position(|pair| pair[1] <= pair[0]) {
        findings.push(whole.finding(Rule::Order, format!("the time does not rise from row {} to row {}", row + 1, row + 2)));
    }
    if let Some((row, time)) = table.time.iter().enumerate().find(|(_, time)| time.abs() >= UNIT_SECONDS) {
        findings.push(whole.finding(Rule::Unit, format!("{time:e} s in row {}, {UNIT_SECONDS:e} s or more: a value without its scale suffix", row + 1)));
    }
    findings
}

// PIN CURRENT

/// A table read by linear interpolation and held at its end values, as the
/// playback decks read it.
fn held(axis: &[f64], values: &[f64], at: f64) -> Option<f64> {
    let (&first, &last) = (axis.first()?, axis.last()?);
    if axis.len() == 1 {
        return values.first().copied();
    }
    interpolate(axis, values, at.clamp(first, last))
}

/// One table of a state, with its given rows in one column.
struct Part {
    kind: Kind,
    voltage: Vec<f64>,
    current: Vec<f64>,
}

impl Part {
    fn at_pad(&self, pad: f64, supply: f64) -> f64 {
        let table_voltage = self.kind.pad_voltage(pad, supply); // the map is its own inverse
        held(&self.voltage, &self.current, table_voltage).unwrap_or(0.0)
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum State {
    Low,
    High,
    Off,
}

impl State {
    fn name(self) -> &'static str {
        match self {
            State::Low => "low",
            State::High => "high",
            State::Off => "off",
        }
    }

    fn driver(self) -> Option<Kind> {
        match self {
            State::Low => Some(Kind::Pulldown),
            State::High => Some(Kind::Pullup),
            State::Off => None,
        }
    }
}

/// The tables whose currents add up to the pin current of a state, with NA
/// read as typ. A state whose driver the Model_type does not have is the clamps
/// alone; None where the Model_type's driver table for it is missing or the
/// state has no table at all. An error where a column can't be read.
fn state_parts(model: &Model, state: State, column: usize) -> Result<Option<Vec<Part>>, String> {
    let mut kinds = vec![Kind::GndClamp, Kind::PowerClamp];
    if let Some(driver) = state.driver() {
        let (drivers, _) = model_type_needs(&model.model_type);
        if drivers.contains(&driver) || iv_table(model, driver).is_some() {
            if iv_table(model, driver).is_none() {
                return Ok(None);
            }
            kinds.push(driver);
        }
    }
    let mut parts = Vec::new();
    for kind in kinds {
        let Some(table) = iv_table(model, kind) else { continue };
        let current = table.column(column, kind.keyword())?;
        parts.push(Part { kind, voltage: table.voltage.clone(), current });
    }
    Ok((!parts.is_empty()).then_some(parts))
}

fn pin_current(parts: &[Part], pad: f64, supply: f64) -> f64 {
    parts.iter().map(|part| part.at_pad(pad, supply)).sum()
}

// CLAMPS

fn clamp_zero(model: &Model) -> Vec<Finding> {
    let mut findings = Vec::new();
    for (kind, pad_text) in [(Kind::GndClamp, "0 V"), (Kind::PowerClamp, "Vcc")] {
        let Some(table) = iv_table(model, kind) else { continue };
        for column in 0..3 {
            let place = Place { model: &model.name, table: format!("[{}]", kind.keyword()), column: Some(COLUMNS[column]) };
            let current = match table.column(column, kind.keyword()) {
                Ok(current) => current,
                Err(error) => {
                    findings.push(place.finding(Rule::ClampZero, error));
                    continue;
                }
            };
            let Some(at_zero) = held(&table.voltage, &current, 0.0) else {
                findings.push(place.finding(Rule::ClampZero, "the table has no rows".to_string()));
                continue;
            };
            if at_zero.abs() >= CLAMP_ZERO_AMPERES {
                findings.push(place.finding(
                    Rule::ClampZero,
                    format!("{:.4} uA with the pad at {pad_text}; the clamp must be below {:.2} uA there", at_zero * 1e6, CLAMP_ZERO_AMPERES * 1e6),
                ));
            }
        }
    }
    findings
}

// MONOTONIC PIN CURRENT

/// The largest fall of the pin current between two neighbouring points of the
/// pad axis, as (fall in amperes, from, to); None where it never falls.
pub fn largest_fall(pad: &[f64], current: &[f64]) -> Option<(f64, f64, f64)> {
    let mut worst: Option<(f64, f64, f64)> = None;
    for k in 1..pad.len().min(current.len()) {
        let fall = current[k - 1] - current[k];
        if fall > 0.0 && worst.is_none_or(|(largest, _, _)| fall > largest) {
            worst = Some((fall, pad[k - 1], pad[k]));
        }
    }
    worst
}

/// Every row of every table of the state, as a pad voltage inside -Vcc to 2 Vcc, and both ends.
fn pad_axis(parts: &[Part], supply: f64) -> Vec<f64> {
    let (low, high) = (-supply, 2.0 * supply);
    let mut pad: Vec<f64> = parts
        .iter()
        .flat_map(|part| part.voltage.iter().map(|&voltage| part.kind.pad_voltage(voltage, supply)))
        .filter(|pad| (low..=high).contains(pad))
        .chain([low, high])
        .collect();
    pad.sort_by(f64::total_cmp);
    pad.dedup_by(|a, b| (*a - *b).abs() < 1e-12);
    pad
}

fn monotonic(model: &Model) -> Vec<Finding> {
    let mut findings = Vec::new();
    for state in [State::Low, State::High, State::Off] {
        if state.driver().is_some_and(|driver| iv_table(model, driver).is_none()) {
            continue;
        }
        for column in 0..3 {
            let parts = match state_parts(model, state, column) {
                Ok(Some(parts)) => parts,
                Ok(None) => continue,
                Err(error) => {
                    let place = Place { model: &model.name, table: format!("the {} state", state.name()), column: Some(COLUMNS[column]) };
                    findings.push(place.finding(Rule::Monotonic, error));
                    continue;
                }
            };
            let supply = vcc(model, column);
            let pad = pad_axis(&parts, supply);
            let current: Vec<f64> = pad.iter().map(|&voltage| pin_current(&parts, voltage, supply)).collect();
            if let Some((fall, from, to)) = largest_fall(&pad, &current) {
                let tables: Vec<String> = parts.iter().map(|part| format!("[{}]", part.kind.keyword())).collect();
                let place = Place { model: &model.name, table: tables.join(" + "), column: Some(COLUMNS[column]) };
                findings.push(place.finding(
                    Rule::Monotonic,
                    format!("the pin current of the {} state falls by {:.4e} A from {from:.4} V to {to:.4} V", state.name(), fall),
                ));
            }
        }
    }
    findings
}

// LOAD LINE

/// The pad voltage where the pin current of the state meets the fixture's
/// current, (V_fixture - V) / R_fixture, by bisection over -Vcc to 2 Vcc.
fn dc_point(parts: &[Part], supply: f64, r_fixture: f64, v_fixture: f64) -> Option<f64> {
    let balance = |pad: f64| pin_current(parts, pad, supply) - (v_fixture - pad) / r_fixture;
    let (mut low, mut high) = (-supply, 2.0 * supply);
    if balance(low) > 0.0 || balance(high) < 0.0 {
        return None;
    }
    for _ in 0..BISECTIONS {
        let middle = 0.5 * (low + high);
        if balance(middle) < 0.0 { low = middle } else { high = middle }
    }
    Some(0.5 * (low + high))
}

/// The larger of the start and end errors, in percent of the swing, with the
/// name of the end it was found at.
pub fn end_point_error(first: f64, last: f64, start: f64, end: f64) -> Option<(f64, &'static str)> {
    let swing = (end - start).abs();
    if swing < 1e-9 {
        return None;
    }
    let at_start = 100.0 * (first - start).abs() / swing;
    let at_end = 100.0 * (last - end).abs() / swing;
    Some(if at_end > at_start { (at_end, "end") } else { (at_start, "start") })
}

/// `complete` says the model has every table its Model_type needs; where it does not, the
/// required rule has named the missing one, and a state without its driver is not solved.
fn load_line(model: &Model, complete: bool, rising: bool, label: &str, table: &VtTable) -> Vec<Finding> {
    let (from, to) = if rising { (State::Low, State::High) } else { (State::High, State::Low) };
    let mut findings = Vec::new();
    for column in 0..3 {
        let place = Place { model: &model.name, table: label.to_string(), column: Some(COLUMNS[column]) };
        let wave = match table.column(column, label) {
            Ok(wave) if !wave.is_empty() => wave,
            Ok(_) => {
                findings.push(place.finding(Rule::LoadLine, "the table has no rows".to_string()));
                continue;
            }
            Err(error) => {
                findings.push(place.finding(Rule::LoadLine, error));
                continue;
            }
        };
        let (first, last) = (wave[0], wave[wave.len() - 1]);
        let supply = vcc(model, column);
        let v_fixture = table.v_fixture[column];

        // DC levels of both states into the fixture; a missing driver table is a required finding
        let (start_parts, end_parts) = match (state_parts(model, from, column), state_parts(model, to, column)) {
            (Ok(Some(start_parts)), Ok(Some(end_parts))) => (start_parts, end_parts),
            (Err(error), _) | (_, Err(error)) => {
                findings.push(place.finding(Rule::LoadLine, error));
                continue;
            }
            _ => {
                if complete {
                    findings.push(place.finding(Rule::LoadLine, "a state has no table to solve its DC level from".to_string()));
                }
                continue;
            }
        };
        let levels = [&start_parts, &end_parts].map(|parts| dc_point(parts, supply, table.r_fixture, v_fixture));
        let [Some(start), Some(end)] = levels else {
            findings.push(place.finding(
                Rule::LoadLine,
                format!("a state has no DC level into {} ohm to {v_fixture} V between -Vcc and 2 Vcc", table.r_fixture),
            ));
            continue;
        };

        match end_point_error(first, last, start, end) {
            None => findings.push(place.finding(Rule::LoadLine, format!("the load line gives no swing ({start:.4} V to {end:.4} V)"))),
            Some((error, at)) if error > LOAD_LINE_PCT => findings.push(place.finding(
                Rule::LoadLine,
                format!(
                    "runs from {first:.4} V to {last:.4} V; the load line gives {start:.4} V to {end:.4} V, so its {at} is {error:.2}% of the swing off (limit {LOAD_LINE_PCT}%)"
                ),
            )),
            Some(_) => {}
        }
    }
    findings
}

// EXTERNAL MODEL

fn check_external(model: &Model, block: &ExternalModel, folder: Option<&Path>) -> Vec<Finding> {
    let mut findings = language(model, block);
    findings.extend(corners(model, block));
    findings.extend(ports(model, block));
    findings.extend(converter_levels(model, block));
    findings.extend(corner_files(model, block, folder));
    findings
}

/// The place of a subparameter, at a corner where the corner's name is one of the three.
fn external_place<'a>(model: &'a Model, subparameter: &str, corner: Option<&str>) -> Place<'a> {
    let column = corner.and_then(|corner| EXTERNAL_CORNERS.iter().find(|name| **name == corner).copied());
    Place { model: &model.name, table: format!("[External Model] {subparameter}"), column }
}

/// One D_to_A or A_to_D line, with the subparameter it was given under.
struct Converter<'a> {
    subparameter: &'static str,
    digital: &'a str,
    ports: [&'a str; 2],
    levels: [f64; 2],
    corner: &'a str,
}

fn converters(block: &ExternalModel) -> Vec<Converter<'_>> {
    let drives = block.d_to_a.iter().map(|line| Converter {
        subparameter: "D_to_A",
        digital: &line.digital,
        ports: [&line.port, &line.reference],
        levels: [line.vlow, line.vhigh],
        corner: &line.corner,
    });
    let receivers = block.a_to_d.iter().map(|line| Converter {
        subparameter: "A_to_D",
        digital: &line.digital,
        ports: [&line.port, &line.reference],
        levels: [line.vlow, line.vhigh],
        corner: &line.corner,
    });
    drives.chain(receivers).collect()
}

fn language(model: &Model, block: &ExternalModel) -> Vec<Finding> {
    if LANGUAGES.contains(&block.language.as_str()) {
        return Vec::new();
    }
    let place = external_place(model, "Language", None);
    vec![place.finding(Rule::Language, format!("'{}' is none of {}", block.language, LANGUAGES.join(", ")))]
}

fn corners(model: &Model, block: &ExternalModel) -> Vec<Finding> {
    let mut findings = Vec::new();
    if block.corner(0).is_none() {
        let place = external_place(model, "Corner", Some(EXTERNAL_CORNERS[0]));
        findings.push(place.finding(Rule::Corner, format!("no Corner line named {}", EXTERNAL_CORNERS[0])));
    }
    for line in &block.corners {
        if !EXTERNAL_CORNERS.contains(&line.corner.as_str()) {
            let place = external_place(model, "Corner", None);
            findings.push(place.finding(Rule::Corner, format!("corner '{}' is none of {}", line.corner, EXTERNAL_CORNERS.join(", "))));
        }
    }

    // Converters at a corner without its Corner line
    for converter in converters(block) {
        if !block.corners.iter().any(|line| line.corner == converter.corner) {
            let place = external_place(model, converter.subparameter, Some(converter.corner));
            findings.push(place.finding(
                Rule::Corner,
                format!("{} {} at corner '{}', which has no Corner line", converter.subparameter, converter.digital, converter.corner),
            ));
        }
    }
    findings
}

/// The digital ports through which a Model_type drives or reads its external model.
fn digital_ports(model_type: &str) -> Option<&'static [&'static str]> {
    match model_type.to_ascii_lowercase().as_str() {
        "output" | "open_drain" | "open_sink" | "open_source" => Some(&["D_drive"]),
        "3-state" => Some(&["D_drive", "D_enable"]),
        "i/o" | "i/o_open_drain" | "i/o_open_sink" | "i/o_open_source" => Some(&["D_drive", "D_enable", RECEIVE_PORT]),
        "input" => Some(&[RECEIVE_PORT]),
        _ => None,
    }
}

fn ports(model: &Model, block: &ExternalModel) -> Vec<Finding> {
    let mut findings = Vec::new();
    let listed = |port: &str| block.ports.iter().any(|name| name == port);
    let whole = external_place(model, "Ports", None);
    if !listed(RESERVED_PORTS[0]) {
        findings.push(whole.finding(Rule::Ports, format!("the Ports line does not hold {}", RESERVED_PORTS[0])));
    }
    let converters = converters(block);

    // Digital ports of the Model_type at each corner
    match digital_ports(&model.model_type) {
        None => findings.push(whole.finding(Rule::Ports, format!("no digital ports are known for Model_type {}", model.model_type))),
        Some(needed) => {
            for line in &block.corners {
                for &digital in needed {
                    let subparameter = if digital == RECEIVE_PORT { "A_to_D" } else { "D_to_A" };
                    let found = converters.iter().any(|converter| converter.subparameter == subparameter && converter.digital == digital && converter.corner == line.corner);
                    if !found {
                        let place = external_place(model, subparameter, Some(&line.corner));
                        findings.push(place.finding(
                            Rule::Ports,
                            format!("Model_type {} needs {digital}, but corner {} has no {subparameter} line on it", model.model_type, line.corner),
                        ));
                    }
                }
            }
        }
    }

    // Each converter's digital and analog ports
    for converter in &converters {
        let place = external_place(model, converter.subparameter, Some(converter.corner));
        let digital_names: &[&str] = if converter.subparameter == "A_to_D" { &[RECEIVE_PORT] } else { &DRIVE_PORTS };
        if !digital_names.contains(&converter.digital) {
            findings.push(place.finding(
                Rule::Ports,
                format!("d_port {} at corner {} is none of {}", converter.digital, converter.corner, digital_names.join(", ")),
            ));
        }
        let unlisted: Vec<&str> = converter.ports.iter().copied().filter(|port| !listed(port)).collect();
        if !unlisted.is_empty() {
            findings.push(place.finding(
                Rule::Ports,
                format!("{} at corner {} names {}, not on the Ports line", converter.digital, converter.corner, unlisted.join(" and ")),
            ));
        }
    }

    // Listed ports that nothing uses
    for port in &block.ports {
        let used = converters.iter().any(|converter| converter.ports.contains(&port.as_str()));
        if !used && !RESERVED_PORTS.contains(&port.as_str()) {
            findings.push(whole.finding(Rule::Ports, format!("port {port} is not a reserved port and no converter uses it")));
        }
    }
    findings
}

/// NaN fails every comparison, so the limits are written as what must hold.
fn converter_levels(model: &Model, block: &ExternalModel) -> Vec<Finding> {
    let mut findings = Vec::new();
    for converter in converters(block) {
        let [vlow, vhigh] = converter.levels;
        if !(vlow < vhigh) {
            let place = external_place(model, converter.subparameter, Some(converter.corner));
            findings.push(place.finding(
                Rule::Converter,
                format!("{} at corner {}: vlow {vlow:e} V is not below vhigh {vhigh:e} V", converter.digital, converter.corner),
            ));
        }
    }
    for line in &block.d_to_a {
        for (name, time) in [("trise", line.trise), ("tfall", line.tfall)] {
            if !(time > 0.0) {
                let place = external_place(model, "D_to_A", Some(&line.corner));
                findings.push(place.finding(Rule::Converter, format!("{} at corner {}: {name} {time:e} s is not above zero", line.digital, line.corner)));
            }
        }
    }
    findings
}

// EXTERNAL MODEL FILES

fn corner_files(model: &Model, block: &ExternalModel, folder: Option<&Path>) -> Vec<Finding> {
    let Some(folder) = folder else {
        let place = external_place(model, "Corner", None);
        return vec![place.finding(Rule::File, "no folder to look for the Corner files in: the text was checked without the path of its IBIS file".to_string())];
    };
    let mut findings = Vec::new();
    for line in &block.corners {
        let place = external_place(model, "Corner", Some(&line.corner));
        if let Err(problem) = plain_file_name(&line.file) {
            findings.push(place.finding(Rule::File, format!("file '{}' is {problem}; it must lie beside the IBIS file", line.file)));
            continue;
        }
        let path = folder.join(&line.file);
        let text = match fs::read_to_string(&path) {
            Ok(text) => text,
            Err(error) => {
                findings.push(place.finding(Rule::File, format!("can't read {}: {error}", path.display())));
                continue;
            }
        };

        // An unknown Language is the language rule's finding
        if let Some((word, false)) = declares(&block.language, &text, &line.circuit) {
            findings.push(place.finding(Rule::File, format!("{} does not declare {word} {}", line.file, line.circuit)));
            continue;
        }
        if VERILOG_LANGUAGES.contains(&block.language.as_str()) {
            findings.extend(module_ports(model, block, line, &text));
        }
    }
    findings
}

/// The module's ports against the Ports line, position by position. A reserved
/// port is the IBIS name of a terminal, so the module may call that terminal anything.
fn module_ports(model: &Model, block: &ExternalModel, line: &ExternalCorner, text: &str) -> Vec<Finding> {
    let place = external_place(model, "Ports", Some(&line.corner));
    let module = format!("module {} in {}", line.circuit, line.file);
    let terminals = match verilog_ports(text, &line.circuit) {
        Ok(terminals) => terminals,
        Err(problem) => return vec![place.finding(Rule::ModulePorts, format!("{module}: {problem}"))],
    };
    if terminals.len() != block.ports.len() {
        return vec![place.finding(
            Rule::ModulePorts,
            format!("{module} has {} ports ({}), the Ports line lists {} ({})", terminals.len(), terminals.join(", "), block.ports.len(), block.ports.join(" ")),
        )];
    }
    let differing: Vec<String> = block
        .ports
        .iter()
        .zip(&terminals)
        .enumerate()
        .filter(|(_, (listed, terminal))| !RESERVED_PORTS.contains(&listed.as_str()) && listed != terminal)
        .map(|(index, (listed, terminal))| format!("port {} is {terminal} in the module and {listed} on the Ports line", index + 1))
        .collect();
    if differing.is_empty() {
        return Vec::new();
    }
    vec![place.finding(Rule::ModulePorts, format!("{module}: {}", differing.join("; ")))]
}

fn plain_file_name(file: &str) -> Result<(), &'static str> {
    if file.starts_with(['/', '\\']) || Path::new(file).is_absolute() {
        Err("an absolute path")
    } else if file.contains(['/', '\\']) || file == "." || file == ".." {
        Err("a path with a folder part")
    } else {
        Ok(())
    }
}

/// The word that declares a circuit in the language, and whether the text declares it.
fn declares(language: &str, text: &str, circuit: &str) -> Option<(&'static str, bool)> {
    match language {
        "Verilog-A(MS)" | "Verilog-AMS" => Some(("module", verilog_declares(text, circuit))),
        "SPICE" | "IBIS-ISS" => Some((".subckt", spice_declares(text, circuit))),
        "VHDL-A(MS)" | "VHDL-AMS" => Some(("entity", vhdl_declares(text, circuit))),
        _ => None,
    }
}

fn without_verilog_comments(text: &str) -> String {
    let mut code = String::new();
    let mut rest = text;
    loop {
        let line = rest.find("//");
        let block = rest.find("/*");
        let Some(start) = line.into_iter().chain(block).min() else {
            code.push_str(rest);
            return code;
        };
        code.push_str(&rest[..start]);
        code.push(' ');
        let end = if Some(start) == line { rest[start..].find('\n').map(|end| start + end) } else { rest[start + 2..].find("*/").map(|end| start + 2 + end + 2) };
        match end {
            Some(end) => rest = &rest[end..],
            None => return code,
        }
    }
}

fn identifier_character(character: char) -> bool {
    character.is_ascii_alphanumeric() || character == '_' || character == '$'
}

fn is_identifier(word: &str) -> bool {
    word.starts_with(|character: char| character.is_ascii_alphabetic() || character == '_') && word.chars().all(identifier_character)
}

/// Where the port list of the first `module NAME(` or `module NAME (` begins, just after its `(`, in code without comments.
fn port_list_start(code: &str, circuit: &str) -> Option<usize> {
    code.match_indices("module").find_map(|(at, word)| {
        if code[..at].chars().next_back().is_some_and(identifier_character) {
            return None;
        }
        let rest = &code[at + word.len()..];
        let name = rest.trim_start();
        if name.len() == rest.len() {
            return None;
        }
        let list = name.strip_prefix(circuit)?.trim_start();
        list.starts_with('(').then(|| code.len() - list.len() + 1)
    })
}

/// A `module NAME(` or `module NAME (` outside comments.
fn verilog_declares(text: &str, circuit: &str) -> bool {
    port_list_start(&without_verilog_comments(text), circuit).is_some()
}

/// The port names of `module NAME(p1, p2, ...)`, which may span lines, outside comments.
fn verilog_ports(text: &str, circuit: &str) -> Result<Vec<String>, String> {
    let code = without_verilog_comments(text);
    let start = port_list_start(&code, circuit).ok_or_else(|| "no module line outside comments".to_string())?;
    let length = code[start..].find(')').ok_or_else(|| "no ) closes the port list".to_string())?;
    let list = code[start..start + length].trim();
    if list.is_empty() {
        return Ok(Vec::new());
    }
    list.split(',')
        .map(|entry| {
            let words: Vec<&str> = entry.split_whitespace().collect();
            match words[..] {
                [name] if is_identifier(name) => Ok(name.to_string()),
                _ => Err(format!("the port list entry '{}' is not a port name", words.join(" "))),
            }
        })
        .collect()
}

/// A `.subckt NAME` line; SPICE names are case-insensitive.
fn spice_declares(text: &str, circuit: &str) -> bool {
    text.lines().any(|line| {
        let mut words = line.split_whitespace();
        words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) && words.next().is_some_and(|name| name.eq_ignore_ascii_case(circuit))
    })
}

/// An `entity NAME is` outside comments; VHDL names are case-insensitive.
fn vhdl_declares(text: &str, circuit: &str) -> bool {
    let words: Vec<&str> = text.lines().flat_map(|line| line.split("--").next().unwrap_or("").split_whitespace()).collect();
    words.windows(3).any(|three| three[0].eq_ignore_ascii_case("entity") && three[1].eq_ignore_ascii_case(circuit) && three[2].eq_ignore_ascii_case("is"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn part(kind: Kind, voltage: Vec<f64>, current: Vec<f64>) -> Part {
        Part { kind, voltage, current }
    }

    #[test]
    fn a_bracketed_word_is_found_and_other_brackets_are_not() {
        assert_eq!(bracketed_word("the [Ramp] is into 50 ohm"), Some("[Ramp]"));
        assert_eq!(bracketed_word("array [3] then [Pulldown]"), Some("[Pulldown]"));
        assert_eq!(bracketed_word("a range [0, 1] and [ unclosed"), None);
        assert_eq!(bracketed_word("no brackets"), None);
    }

    #[test]
    fn held_reads_off_the_grid_in_the_last_interval_and_beyond_the_ends() {
        let axis = [-1.0, 0.0, 2.0, 5.0];
        let values = [-3.0, 1.0, 2.0, 8.0];
        assert_eq!(held(&axis, &values, -0.25), Some(0.0));
        assert_eq!(held(&axis, &values, 4.0), Some(6.0));
        assert_eq!(held(&axis, &values, -9.0), Some(-3.0));
        assert_eq!(held(&axis, &values, 9.0), Some(8.0));
        assert_eq!(held(&[], &[], 1.0), None);
    }

    #[test]
    fn the_largest_fall_is_picked_in_either_order() {
        let pad = [0.0, 1.0, 2.0, 3.0, 4.0];
        assert_eq!(largest_fall(&pad, &[0.0, -1.0, 1.0, -2.0, 5.0]), Some((3.0, 2.0, 3.0)));
        assert_eq!(largest_fall(&pad, &[0.0, -3.0, 1.0, 0.0, 5.0]), Some((3.0, 0.0, 1.0)));
        assert_eq!(largest_fall(&pad, &[0.0, 1.0, 1.0, 2.0, 5.0]), None);
    }

    #[test]
    fn the_pin_current_sums_rail_relative_tables_at_each_pad_voltage() {
        // Pullup of -1/50 S against Vcc - pad, clamps off
        let parts = [
            part(Kind::Pullup, vec![-3.0, 6.0], vec![3.0 / 50.0, -6.0 / 50.0]),
            part(Kind::GndClamp, vec![-3.0, 3.0], vec![0.0, 0.0]),
        ];
        assert!((pin_current(&parts, 1.0, 3.0) + 2.0 / 50.0).abs() < 1e-12);

        // Into 50 ohm to ground the pad sits at Vcc / 2
        let level = dc_point(&parts, 3.0, 50.0, 0.0).unwrap();
        assert!((level - 1.5).abs() < 1e-9, "{level}");
        assert_eq!(dc_point(&parts, 3.0, 50.0, 100.0), None);
    }

    #[test]
    fn the_end_point_error_takes_the_worse_end_in_either_order() {
        let (error, at) = end_point_error(0.02, 1.0, 0.0, 1.0).unwrap();
        assert!((error - 2.0).abs() < 1e-9 && at == "start");
        let (error, at) = end_point_error(0.01, 0.97, 0.0, 1.0).unwrap();
        assert!((error - 3.0).abs() < 1e-9 && at == "end");
        let (error, at) = end_point_error(0.03, 0.99, 0.0, 1.0).unwrap();
        assert!((error - 3.0).abs() < 1e-9 && at == "start");
        assert_eq!(end_point_error(0.5, 0.5, 0.5, 0.5), None);
    }

    #[test]
    fn a_verilog_module_is_found_with_or_without_a_space_and_never_in_a_comment() {
        assert!(verilog_declares("module cell_typ(pad, pu_ref);\nendmodule\n", "cell_typ"));
        assert!(verilog_declares("`include \"disciplines.vams\"\nmodule cell_typ (pad);\n", "cell_typ"));
        assert!(verilog_declares("module\n  cell_typ\n  (pad);\n", "cell_typ"));
        assert!(!verilog_declares("module cell_typ(pad);\n", "cell_ty"));
        assert!(!verilog_declares("module cell_typ(pad);\n", "cell_typ_x"));
        assert!(!verilog_declares("// module cell_typ(pad);\nmodule other(pad);\n", "cell_typ"));
        assert!(!verilog_declares("/* module cell_typ(pad); */ module other(pad);\n", "cell_typ"));
        assert!(!verilog_declares("macromodule cell_typ(pad);\n", "cell_typ"));
        assert!(!verilog_declares("modulecell_typ(pad);\n", "cell_typ"));
        assert!(!verilog_declares("module cell_typ;\n", "cell_typ"));
        assert!(!verilog_declares("", "cell_typ"));
    }

    #[test]
    fn a_spice_subcircuit_and_a_vhdl_entity_are_found_by_their_own_words() {
        assert!(spice_declares("* cell\n.SUBCKT Cell_Typ pad pu pd\n.ends\n", "cell_typ"));
        assert!(!spice_declares("* .subckt cell_typ pad\n.subckt other pad\n", "cell_typ"));
        assert!(vhdl_declares("library ieee;\nENTITY cell_typ IS\n", "Cell_Typ"));
        assert!(!vhdl_declares("-- entity cell_typ is\nentity other is\n", "cell_typ"));
        assert_eq!(declares("Verilog-A", "module cell(pad);", "cell"), None);
        assert_eq!(declares("Verilog-AMS", "module cell(pad);", "cell"), Some(("module", true)));
        assert_eq!(declares("IBIS-ISS", "module cell(pad);", "cell"), Some((".subckt", false)));
    }

    #[test]
    fn a_corner_file_must_be_a_plain_name() {
        assert_eq!(plain_file_name("cell_typ.va"), Ok(()));
        assert_eq!(plain_file_name("/tmp/cell_typ.va"), Err("an absolute path"));
        assert_eq!(plain_file_name("\\cell_typ.va"), Err("an absolute path"));
        assert_eq!(plain_file_name("../cell_typ.va"), Err("a path with a folder part"));
        assert_eq!(plain_file_name("macro/cell_typ.va"), Err("a path with a folder part"));
        assert_eq!(plain_file_name("macro\\cell_typ.va"), Err("a path with a folder part"));
        assert_eq!(plain_file_name(".."), Err("a path with a folder part"));
    }

    #[test]
    fn each_model_type_needs_its_own_digital_ports() {
        assert_eq!(digital_ports("Output"), Some(&["D_drive"][..]));
        assert_eq!(digital_ports("open_source"), Some(&["D_drive"][..]));
        assert_eq!(digital_ports("3-state"), Some(&["D_drive", "D_enable"][..]));
        assert_eq!(digital_ports("I/O_open_drain"), Some(&["D_drive", "D_enable", "D_receive"][..]));
        assert_eq!(digital_ports("Input"), Some(&["D_receive"][..]));
        assert_eq!(digital_ports("Terminator"), None);
    }

    #[test]
    fn a_model_type_without_known_digital_ports_fails_the_ports_rule() {
        let block = ExternalModel {
            language: "Verilog-A(MS)".into(),
            corners: vec![super::super::ExternalCorner { corner: "Typ".into(), file: "cell_typ.va".into(), circuit: "cell_typ".into() }],
            ports: vec!["A_signal".into()],
            d_to_a: Vec::new(),
            a_to_d: Vec::new(),
        };
        let model = Model::bare("cell", "Terminator", crate::ibis::Typed::typ_only(1e-12));
        let findings = ports(&model, &block);
        assert_eq!(findings.len(), 1, "{findings:?}");
        assert_eq!((findings[0].rule, findings[0].table.as_deref()), (Rule::Ports, Some("[External Model] Ports")));
        assert!(findings[0].message.contains("Terminator"));
        assert!(ports(&Model { model_type: "Output".into(), ..model.clone() }, &block)[0].message.contains("D_drive"));
    }

    fn external_block(language: &str, ports: &[&str]) -> ExternalModel {
        ExternalModel {
            language: language.into(),
            corners: vec![ExternalCorner { corner: "Typ".into(), file: "cell_typ.va".into(), circuit: "cell_typ".into() }],
            ports: ports.iter().map(|port| port.to_string()).collect(),
            d_to_a: Vec::new(),
            a_to_d: Vec::new(),
        }
    }

    fn file_with(ibis_ver: &str, languages: &[(&str, Option<&str>)]) -> IbisFile {
        let typed = crate::ibis::Typed::typ_only(0.0);
        let models = languages
            .iter()
            .map(|(name, language)| Model {
                external_model: language.map(|language| external_block(language, &["A_signal"])),
                ..Model::bare(name, "Output", typed)
            })
            .collect();
        IbisFile {
            ibis_ver: ibis_ver.into(),
            file_name: "cell.ibs".into(),
            file_rev: "0.1".into(),
            source: String::new(),
            notes: String::new(),
            disclaimer: String::new(),
            component: "cell".into(),
            manufacturer: "cell".into(),
            package: [typed; 3],
            pins: Vec::new(),
            models,
        }
    }

    #[test]
    fn a_version_is_read_only_as_major_dot_minor_in_digits() {
        assert_eq!(Version::read("4.2"), Some(Version { major: 4, minor: 2 }));
        assert_eq!(Version::read(" 5.0 "), Some(Version { major: 5, minor: 0 }));
        for garbled in ["4,2", "4", "4.", ".2", "4.2a", "v4.2", "4.2.1", "four", "", "99999999999.0"] {
            assert_eq!(Version::read(garbled), None, "{garbled}");
        }
        let [old, new] = [Version { major: 4, minor: 2 }, Version { major: 5, minor: 1 }];
        assert!(old < new && new > old);
        assert!(Version { major: 4, minor: 2 } > Version { major: 4, minor: 1 });
        assert!(Version { major: 6, minor: 0 } > Version { major: 5, minor: 1 });
        assert_eq!(Version { major: 6, minor: 0 }.to_string(), "6.0");
    }

    #[test]
    fn each_language_needs_its_own_version() {
        let version = |text| Version::read(text).unwrap();
        assert_eq!(needed_version("Verilog-A(MS)"), version("4.2"));
        assert_eq!(needed_version("VHDL-A(MS)"), version("4.2"));
        assert_eq!(needed_version("IBIS-ISS"), version("6.0"));
        for language in ["SPICE", "Verilog-AMS", "VHDL-AMS", "Verilog-A"] {
            assert_eq!(needed_version(language), version("4.1"), "{language}");
        }
    }

    #[test]
    fn the_version_finding_lands_on_the_model_that_needs_the_later_version() {
        let mixed = [("analog", Some("Verilog-A(MS)")), ("mixed", Some("Verilog-AMS")), ("native", None)];
        let findings = version(&file_with("4.1", &mixed));
        assert_eq!(findings.len(), 1, "{findings:?}");
        assert_eq!((findings[0].rule, findings[0].model.as_deref(), findings[0].table.as_deref()), (Rule::Version, Some("analog"), Some("[IBIS Ver]")));
        assert!(version(&file_with("4.2", &mixed)).is_empty());
        let reversed = [("mixed", Some("Verilog-AMS")), ("analog", Some("Verilog-A(MS)"))];
        assert_eq!(version(&file_with("4.1", &reversed))[0].model.as_deref(), Some("analog"));
        assert_eq!(version(&file_with("4.0", &reversed)).len(), 2);
        assert_eq!(version(&file_with("5.1", &[("iss", Some("IBIS-ISS"))])).len(), 1);
        assert!(version(&file_with("6.0", &[("iss", Some("IBIS-ISS"))])).is_empty());
    }

    #[test]
    fn an_unreadable_version_fails_only_where_a_model_has_an_external_model() {
        let findings = version(&file_with("4,2", &[("analog", Some("Verilog-A(MS)")), ("native", None)]));
        assert_eq!(findings.len(), 1, "{findings:?}");
        assert_eq!((findings[0].model.as_deref(), findings[0].table.as_deref()), (None, Some("[IBIS Ver]")));
        assert!(findings[0].message.contains("'4,2'") && findings[0].message.contains("analog"), "{}", findings[0]);
        assert!(version(&file_with("4,2", &[("native", None)])).is_empty());
        assert!(version(&file_with("3.2", &[("native", None)])).is_empty());
    }

    #[test]
    fn module_ports_are_read_across_lines_and_around_comments() {
        let text = "module other(a, b);\nendmodule\n// module cell_typ(x);\nmodule cell_typ (pad, // the pad, (really)\n  pu_ref, /* rails ) , */ pd_ref,\n  drive);\n";
        assert_eq!(verilog_ports(text, "cell_typ"), Ok(vec!["pad".into(), "pu_ref".into(), "pd_ref".into(), "drive".into()]));
        assert_eq!(verilog_ports("module cell_typ();\n", "cell_typ"), Ok(Vec::new()));
        assert_eq!(verilog_ports("module cell_typ(pad);\nmodule cell_typ(pad, drive);\n", "cell_typ"), Ok(vec!["pad".into()]));
        assert_eq!(verilog_ports("module cell_typ(pad, pu_ref\n", "cell_typ"), Err("no ) closes the port list".into()));
        assert_eq!(verilog_ports("module cell_typ(pad,, drive);", "cell_typ"), Err("the port list entry '' is not a port name".into()));
        assert_eq!(verilog_ports("module cell_typ(inout electrical pad);", "cell_typ"), Err("the port list entry 'inout electrical pad' is not a port name".into()));
        assert_eq!(verilog_ports("module cell_typ(pad[1:0]);", "cell_typ"), Err("the port list entry 'pad[1:0]' is not a port name".into()));
        assert!(verilog_ports("// module cell_typ(pad);\n", "cell_typ").is_err());
    }

    #[test]
    fn a_module_needs_the_ports_line_count_and_its_user_port_names() {
        let model = Model::bare("cell", "3-state", crate::ibis::Typed::typ_only(1e-12));
        let block = external_block("Verilog-A(MS)", &["A_signal", "A_puref", "A_pdref", "drive", "enable"]);
        let line = &block.corners[0];
        let judge = |terminals: &str| module_ports(&model, &block, line, &format!("module cell_typ({terminals});\nendmodule\n"));

        assert!(judge("pad, pu_ref, pd_ref, drive, enable").is_empty());
        assert!(judge("io, vdd, vss, drive, enable").is_empty());
        for wrong in ["pad, pu_ref, pd_ref, drive", "pad, pu_ref, pd_ref, drive, enable, spare", "pad, pu_ref, pd_ref, enable, drive", "pad, pu_ref, pd_ref, drive, en"] {
            let findings = judge(wrong);
            assert_eq!(findings.len(), 1, "{wrong}: {findings:?}");
            assert_eq!((findings[0].rule, findings[0].table.as_deref(), findings[0].column), (Rule::ModulePorts, Some("[External Model] Ports"), Some("Typ")));
        }
        assert!(judge("pad, pu_ref, pd_ref, drive")[0].message.contains("has 4 ports"));
        assert!(judge("pad, pu_ref, pd_ref, enable, drive")[0].message.contains("port 4 is enable in the module and drive on the Ports line"));
        assert!(judge("pad, pu_ref, pd_ref, drive, enable electrical")[0].message.contains("is not a port name"));
    }

    /// An Input model whose GND Clamp has a row of NA in every column, typ included.
    fn clamp_with_na_typ() -> Model {
        let voltage = vec![-3.3, -0.6, 0.0, 3.3];
        let typ = vec![Some(-0.5), None, Some(0.0), Some(0.0)];
        let clamp = IvTable { voltage, current: [typ.clone(), typ.clone(), typ] };
        Model {
            gnd_clamp: Some(clamp),
            voltage_range: crate::ibis::Typed::typ_only(3.3),
            vinl: Some(0.8),
            vinh: Some(2.0),
            ..Model::bare("cell", "Input", crate::ibis::Typed::typ_only(1e-12))
        }
    }

    #[test]
    fn a_typ_na_in_a_table_is_a_finding_of_each_rule_that_reads_it() {
        let model = clamp_with_na_typ();
        for findings in [clamp_zero(&model), monotonic(&model)] {
            let columns: Vec<Option<&str>> = findings.iter().map(|finding| finding.column).collect();
            assert_eq!(columns, [Some("typ"), Some("min"), Some("max")], "{findings:?}");
            assert!(findings.iter().all(|finding| finding.message.contains("[GND Clamp]: typ is NA in row 2")), "{findings:?}");
        }
        assert!(clamp_zero(&model).iter().all(|finding| finding.rule == Rule::ClampZero));
        assert!(monotonic(&model).iter().all(|finding| finding.rule == Rule::Monotonic));

        // Filled in, the same model passes both
        let mut filled = model.clone();
        filled.gnd_clamp.as_mut().unwrap().current[0][1] = Some(0.0);
        assert_eq!((clamp_zero(&filled), monotonic(&filled)), (Vec::new(), Vec::new()));
    }

    #[test]
    fn a_typ_na_in_a_table_is_a_load_line_finding_not_a_missing_state() {
        let mut model = Model { model_type: "Open_drain".into(), ..clamp_with_na_typ() };
        model.pulldown = Some(IvTable::from_columns(vec![-3.3, 0.0, 6.6], [vec![-0.1, 0.0, 0.2], vec![-0.1, 0.0, 0.2], vec![-0.1, 0.0, 0.2]]));
        let table = VtTable::from_columns(50.0, [3.3; 3], vec![0.0, 1e-9], [vec![3.3, 1.0], vec![3.3, 1.0], vec![3.3, 1.0]]);
        let findings = load_line(&model, true, false, "[Falling Waveform] 1", &table);
        assert_eq!(findings.len(), 3, "{findings:?}");
        assert!(findings.iter().all(|finding| finding.rule == Rule::LoadLine && finding.message.contains("typ is NA in row 2")), "{findings:?}");
    }

    #[test]
    fn an_empty_clamp_table_is_a_clamp_zero_finding() {
        let model = Model { gnd_clamp: Some(IvTable::from_columns(Vec::new(), [Vec::new(), Vec::new(), Vec::new()])), ..clamp_with_na_typ() };
        let findings = clamp_zero(&model);
        assert_eq!(findings.len(), 3, "{findings:?}");
        assert!(findings.iter().all(|finding| finding.message == "the table has no rows"));
    }

    #[test]
    fn a_level_or_edge_that_is_not_a_number_fails_the_converter_rule() {
        let line = super::super::DigitalToAnalog {
            digital: "D_drive".into(),
            port: "drive".into(),
            reference: "A_pdref".into(),
            vlow: 0.0,
            vhigh: f64::NAN,
            trise: f64::NAN,
            tfall: 1e-12,
            corner: "Typ".into(),
        };
        let block = ExternalModel { language: "Verilog-A(MS)".into(), corners: Vec::new(), ports: Vec::new(), d_to_a: vec![line], a_to_d: Vec::new() };
        let model = Model::bare("cell", "Output", crate::ibis::Typed::typ_only(1e-12));
        let findings = converter_levels(&model, &block);
        assert_eq!(findings.len(), 2, "{findings:?}");
        assert!(findings.iter().all(|finding| finding.rule == Rule::Converter && finding.column == Some("Typ")));
    }
}
