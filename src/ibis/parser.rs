use std::fmt;

use nom::branch::alt;
use nom::bytes::complete::{tag, take_till1, take_while1};
use nom::character::complete::{alpha0, char, digit1, one_of, space0, space1};
use nom::combinator::{all_consuming, map, map_res, opt, recognize, rest, value};
use nom::multi::separated_list1;
use nom::sequence::{delimited, pair, preceded, separated_pair};
use nom::{IResult, Parser};

use super::{AnalogToDigital, COLUMNS, Column, DigitalToAnalog, ExternalCorner, ExternalModel, IbisFile, IvTable, Model, Pin, Ramp, RampEdge, Typed, VtTable};

// Pin models without a [Model]
const RESERVED_MODELS: [&str; 3] = ["POWER", "GND", "NC"];

// R_load when [Ramp] omits it
const DEFAULT_R_LOAD: f64 = 50.0;

const IV_COLUMNS: [&str; 4] = ["Voltage", "I(typ)", "I(min)", "I(max)"];
const VT_COLUMNS: [&str; 4] = ["time", "V(typ)", "V(min)", "V(max)"];

/// The rule a file breaks where it can't be read.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Rule {
    Syntax,   // a line that can't be parsed
    Number,   // a cell that is no number, or NA where a number is needed
    Required, // a required keyword or subparameter is missing
}

impl Rule {
    pub fn name(self) -> &'static str {
        match self {
            Rule::Syntax => "syntax",
            Rule::Number => "number",
            Rule::Required => "required",
        }
    }
}

#[derive(Debug)]
pub struct ParseError {
    pub line: usize,
    pub rule: Rule,
    pub message: String,
}

impl fmt::Display for ParseError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "line {}: {}", self.line, self.message)
    }
}

impl std::error::Error for ParseError {}

fn error(line: usize, message: impl Into<String>) -> ParseError {
    ParseError { line, rule: Rule::Syntax, message: message.into() }
}

fn fail<T>(line: usize, message: impl Into<String>) -> Result<T, ParseError> {
    Err(error(line, message))
}

fn fail_number<T>(line: usize, message: impl Into<String>) -> Result<T, ParseError> {
    Err(ParseError { line, rule: Rule::Number, message: message.into() })
}

fn missing(line: usize, message: impl Into<String>) -> ParseError {
    ParseError { line, rule: Rule::Required, message: message.into() }
}

pub fn parse(text: &str) -> Result<IbisFile, ParseError> {
    let sections = split(text)?;
    let mut reader = Reader::default();
    for section in &sections {
        reader.read(section)?;
    }
    reader.finish(text.lines().count().max(1))
}

// NUMBERS

// nom 8.0.0's digit0 on &str hands back a misplaced remainder at the end of the input, which
// makes recognize cut "1.65" to "1."; opt(digit1) does not have that fault
fn mantissa(input: &str) -> IResult<&str, &str> {
    recognize((
        opt(one_of("+-")),
        alt((recognize((digit1, opt((char('.'), opt(digit1))))), recognize((char('.'), digit1)))),
        opt((one_of("eE"), opt(one_of("+-")), digit1)),
    ))
    .parse(input)
}

// Scale suffix, then ignored units
fn number(input: &str) -> IResult<&str, f64> {
    map(
        (map_res(mantissa, str::parse::<f64>), opt(one_of("TGMkmunpf")), alpha0),
        |(value, suffix, _)| scale(value, suffix),
    )
    .parse(input)
}

// Dividing by an exact power of ten rounds once, where multiplying by 1e-3 would round twice
fn scale(value: f64, suffix: Option<char>) -> f64 {
    let exponent = match suffix {
        Some('T') => 12,
        Some('G') => 9,
        Some('M') => 6,
        Some('k') => 3,
        Some('m') => -3,
        Some('u') => -6,
        Some('n') => -9,
        Some('p') => -12,
        Some('f') => -15,
        _ => 0,
    };
    if exponent >= 0 {
        value * 10f64.powi(exponent)
    } else {
        value / 10f64.powi(-exponent)
    }
}

fn cell(input: &str) -> IResult<&str, Option<f64>> {
    alt((value(None, tag("NA")), map(number, Some))).parse(input)
}

fn fraction(input: &str) -> IResult<&str, Option<(f64, f64)>> {
    alt((value(None, tag("NA")), map(separated_pair(number, char('/'), number), Some))).parse(input)
}

fn read_cell(token: &str, line: usize, context: &str, column: &str) -> Result<Option<f64>, ParseError> {
    match all_consuming(cell).parse(token) {
        Ok((_, value)) => Ok(value),
        Err(_) => fail_number(line, format!("{context}, {column}: cannot read '{token}' as a number")),
    }
}

fn read_number(token: &str, line: usize, context: &str, column: &str) -> Result<f64, ParseError> {
    match read_cell(token, line, context, column)? {
        Some(value) => Ok(value),
        None => fail_number(line, format!("{context}, {column}: NA where a number is needed")),
    }
}

// typ must be a number, min and max may be NA
fn read_typed(tokens: &[&str], line: usize, context: &str) -> Result<Typed, ParseError> {
    let [typ, min, max] = tokens else {
        return fail(line, format!("{context}: expected 3 values (typ min max), found {}", tokens.len()));
    };
    Ok(Typed {
        typ: read_number(typ, line, context, "typ")?,
        min: read_cell(min, line, context, "min")?,
        max: read_cell(max, line, context, "max")?,
    })
}

// LINES

fn tokens(input: &str) -> IResult<&str, Vec<&str>> {
    delimited(space0, separated_list1(space1, take_till1(char::is_whitespace)), space0).parse(input)
}

fn keyword_line(input: &str) -> IResult<&str, (&str, &str)> {
    pair(delimited(char('['), take_till1(|c| c == ']'), char(']')), rest).parse(input)
}

// R_fixture = 50
fn assignment(input: &str) -> IResult<&str, (&str, &str)> {
    let name = preceded(space0, take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '/'));
    separated_pair(name, (space0, char('='), space0), rest).parse(input)
}

fn split_row<'a>(line: &Line<'a>, context: &str) -> Result<Vec<&'a str>, ParseError> {
    match all_consuming(tokens).parse(line.text) {
        Ok((_, tokens)) => Ok(tokens),
        Err(_) => fail(line.number, format!("{context}: garbled line '{}'", line.text.trim())),
    }
}

// KEYWORDS

#[derive(Clone, Copy, Debug, PartialEq)]
enum Keyword {
    IbisVer,
    CommentChar,
    FileName,
    FileRev,
    Source,
    Notes,
    Disclaimer,
    Component,
    Manufacturer,
    Package,
    Pin,
    Model,
    TemperatureRange,
    VoltageRange,
    Pulldown,
    Pullup,
    GndClamp,
    PowerClamp,
    Ramp,
    RisingWaveform,
    FallingWaveform,
    ExternalModel,
    EndExternalModel,
    End,
}

const KEYWORDS: [(Keyword, &str); 24] = [
    (Keyword::IbisVer, "IBIS Ver"),
    (Keyword::CommentChar, "Comment Char"),
    (Keyword::FileName, "File Name"),
    (Keyword::FileRev, "File Rev"),
    (Keyword::Source, "Source"),
    (Keyword::Notes, "Notes"),
    (Keyword::Disclaimer, "Disclaimer"),
    (Keyword::Component, "Component"),
    (Keyword::Manufacturer, "Manufacturer"),
    (Keyword::Package, "Package"),
    (Keyword::Pin, "Pin"),
    (Keyword::Model, "Model"),
    (Keyword::TemperatureRange, "Temperature Range"),
    (Keyword::VoltageRange, "Voltage Range"),
    (Keyword::Pulldown, "Pulldown"),
    (Keyword::Pullup, "Pullup"),
    (Keyword::GndClamp, "GND Clamp"),
    (Keyword::PowerClamp, "POWER Clamp"),
    (Keyword::Ramp, "Ramp"),
    (Keyword::RisingWaveform, "Rising Waveform"),
    (Keyword::FallingWaveform, "Falling Waveform"),
    (Keyword::ExternalModel, "External Model"),
    (Keyword::EndExternalModel, "End External Model"),
    (Keyword::End, "End"),
];

impl Keyword {
    // Case and underscores ignored
    fn lookup(written: &str) -> Option<Keyword> {
        let wanted = normalize(written);
        KEYWORDS.iter().find(|(_, name)| normalize(name) == wanted).map(|(keyword, _)| *keyword)
    }

    fn name(self) -> &'static str {
        KEYWORDS.iter().find(|(keyword, _)| *keyword == self).map_or("", |(_, name)| name)
    }
}

impl fmt::Display for Keyword {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "[{}]", self.name())
    }
}

fn normalize(name: &str) -> String {
    name.split(|c: char| c.is_whitespace() || c == '_')
        .filter(|word| !word.is_empty())
        .collect::<Vec<_>>()
        .join(" ")
        .to_lowercase()
}

// SECTIONS

struct Line<'a> {
    number: usize,
    text: &'a str,
}

struct Section<'a> {
    keyword: Keyword,
    line: usize,
    argument: &'a str,
    body: Vec<Line<'a>>,
}

impl<'a> Section<'a> {
    fn rows(&self) -> impl Iterator<Item = &Line<'a>> {
        self.body.iter().filter(|line| !line.text.trim().is_empty())
    }

    fn expect_empty_body(&self) -> Result<(), ParseError> {
        match self.rows().next() {
            Some(line) => fail(line.number, format!("{}: unexpected line '{}'", self.keyword, line.text.trim())),
            None => Ok(()),
        }
    }

    fn expect_no_argument(&self, context: &str) -> Result<(), ParseError> {
        if self.argument.is_empty() {
            Ok(())
        } else {
            fail(self.line, format!("{context}: unexpected '{}' after the keyword", self.argument))
        }
    }
}

// The characters [Comment Char] may select
const COMMENT_CHARACTERS: &str = "!\"#$%&'()*,:;<>?@\\^`{|}~";

// [Comment Char] #_char, read before any comment is stripped from its line
fn comment_character(raw: &str, line: usize) -> Option<Result<char, ParseError>> {
    let (written, argument) = keyword_line(raw.trim_end()).ok()?.1;
    if Keyword::lookup(written) != Some(Keyword::CommentChar) {
        return None;
    }
    let argument = argument.split_whitespace().next().unwrap_or("");
    let mut characters = argument.chars();
    let found = match (characters.next(), characters.as_str()) {
        (Some(character), rest) if rest.eq_ignore_ascii_case("_char") && COMMENT_CHARACTERS.contains(character) => Ok(character),
        _ => fail(line, format!("[Comment Char] needs one of {COMMENT_CHARACTERS} followed by _char, found '{argument}'")),
    };
    Some(found)
}

// Keywords start in column 1, so an indented [ in a text block stays text
fn split(text: &str) -> Result<Vec<Section<'_>>, ParseError> {
    let mut sections: Vec<Section> = Vec::new();
    let mut comment_mark = '|';
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;

        // A new comment character takes effect on the next line
        if let Some(found) = comment_character(raw, number) {
            comment_mark = found?;
            continue;
        }

        // Strip the comment
        let (content, comment) = match raw.split_once(comment_mark) {
            Some((content, _)) => (content.trim_end(), true),
            None => (raw.trim_end(), false),
        };
        if comment && content.trim().is_empty() {
            continue;
        }

        // Keyword line
        if content.starts_with('[') {
            let Ok((_, (written, argument))) = keyword_line(content) else {
                return fail(number, format!("garbled keyword line '{content}'"));
            };
            let Some(keyword) = Keyword::lookup(written) else {
                return fail(number, format!("unknown or unsupported keyword [{written}]"));
            };
            sections.push(Section { keyword, line: number, argument: argument.trim(), body: Vec::new() });
            continue;
        }

        // Body line
        match sections.last_mut() {
            Some(section) => section.body.push(Line { number, text: content }),
            None if content.trim().is_empty() => {}
            None => return fail(number, format!("text before [IBIS Ver]: '{}'", content.trim())),
        }
    }
    Ok(sections)
}

fn set_once<T>(slot: &mut Option<T>, value: T, line: usize, what: &str) -> Result<(), ParseError> {
    if slot.is_some() {
        return fail(line, format!("{what} given twice"));
    }
    *slot = Some(value);
    Ok(())
}

fn required<T>(slot: Option<T>, line: usize, what: &str) -> Result<T, ParseError> {
    slot.ok_or_else(|| missing(line, format!("{what} missing")))
}

// READER

struct ModelDraft {
    line: usize,
    model: Model,
    temperature_range: Option<Typed>,
    voltage_range: Option<Typed>,
}

#[derive(Default)]
struct Reader {
    ibis_ver: Option<String>,
    file_name: Option<String>,
    file_rev: Option<String>,
    source: Option<String>,
    notes: Option<String>,
    disclaimer: Option<String>,
    component: Option<String>,
    manufacturer: Option<String>,
    package: Option<[Typed; 3]>,
    pins: Option<Vec<(usize, Pin)>>,
    models: Vec<ModelDraft>,
    in_model: bool,
    open_external: Option<usize>, // the line of an [External Model] not yet ended
    end: Option<usize>,
}

impl Reader {
    fn read(&mut self, section: &Section) -> Result<(), ParseError> {
        let line = section.line;
        let title = section.keyword.to_string();

        // Keyword order
        if self.end.is_some() {
            return fail(line, format!("{title} after [End]"));
        }
        if let Some(start) = self.open_external {
            if section.keyword != Keyword::EndExternalModel {
                return fail(line, format!("{title} inside the [External Model] of line {start}, which has no [End External Model] before it"));
            }
        }
        if self.ibis_ver.is_none() && section.keyword != Keyword::IbisVer {
            return Err(missing(line, format!("[IBIS Ver] missing: the file must open with it, not with {title}")));
        }

        match section.keyword {
            Keyword::IbisVer => set_once(&mut self.ibis_ver, single_value(section)?, line, &title)?,
            Keyword::FileName => set_once(&mut self.file_name, single_value(section)?, line, &title)?,
            Keyword::FileRev => set_once(&mut self.file_rev, single_value(section)?, line, &title)?,
            Keyword::Source => set_once(&mut self.source, text_block(section), line, &title)?,
            Keyword::Notes => set_once(&mut self.notes, text_block(section), line, &title)?,
            Keyword::Disclaimer => set_once(&mut self.disclaimer, text_block(section), line, &title)?,
            Keyword::Component => set_once(&mut self.component, single_value(section)?, line, &title)?,
            Keyword::Manufacturer => set_once(&mut self.manufacturer, single_value(section)?, line, &title)?,
            Keyword::Package => set_once(&mut self.package, package(section)?, line, &title)?,
            Keyword::Pin => set_once(&mut self.pins, pins(section)?, line, &title)?,
            Keyword::Model => {
                let draft = model(section)?;
                if self.models.iter().any(|other| other.model.name == draft.model.name) {
                    return fail(line, format!("[Model] {} given twice", draft.model.name));
                }
                self.models.push(draft);
                self.in_model = true;
                return Ok(());
            }
            Keyword::End => {
                section.expect_empty_body()?;
                self.end = Some(line);
            }
            _ => return self.read_model_part(section),
        }

        self.in_model = false;
        Ok(())
    }

    fn read_model_part(&mut self, section: &Section) -> Result<(), ParseError> {
        let line = section.line;
        let draft = match self.models.last_mut() {
            Some(draft) if self.in_model => draft,
            _ => return fail(line, format!("{} outside a [Model]", section.keyword)),
        };
        let context = format!("{} of [Model] {}", section.keyword, draft.model.name);
        let model = &mut draft.model;

        match section.keyword {
            Keyword::TemperatureRange => set_once(&mut draft.temperature_range, range(section, &context)?, line, &context),
            Keyword::VoltageRange => set_once(&mut draft.voltage_range, range(section, &context)?, line, &context),
            Keyword::Pulldown => set_once(&mut model.pulldown, iv_table(section, &context)?, line, &context),
            Keyword::Pullup => set_once(&mut model.pullup, iv_table(section, &context)?, line, &context),
            Keyword::GndClamp => set_once(&mut model.gnd_clamp, iv_table(section, &context)?, line, &context),
            Keyword::PowerClamp => set_once(&mut model.power_clamp, iv_table(section, &context)?, line, &context),
            Keyword::Ramp => set_once(&mut model.ramp, ramp(section, &context)?, line, &context),
            Keyword::RisingWaveform => {
                model.rising.push(waveform(section, &context)?);
                Ok(())
            }
            Keyword::FallingWaveform => {
                model.falling.push(waveform(section, &context)?);
                Ok(())
            }
            Keyword::ExternalModel => {
                set_once(&mut model.external_model, external_model(section, &context)?, line, &context)?;
                self.open_external = Some(line);
                Ok(())
            }
            Keyword::EndExternalModel => {
                if self.open_external.take().is_none() {
                    return fail(line, format!("{context} without an [External Model] before it"));
                }
                section.expect_no_argument(&context)?;
                section.expect_empty_body()
            }
            other => fail(line, format!("{other} inside [Model] {}", model.name)),
        }
    }

    fn finish(self, last_line: usize) -> Result<IbisFile, ParseError> {
        let ibis_ver = required(self.ibis_ver, 1, "[IBIS Ver]")?;
        if let Some(start) = self.open_external {
            return Err(missing(last_line, format!("[End External Model] missing: the [External Model] of line {start} is not ended")));
        }
        let end = required(self.end, last_line, "[End]")?;

        // MODELS
        let mut models = Vec::new();
        for draft in self.models {
            let context = format!("[Model] {}", draft.model.name);
            let temperature_range = required(draft.temperature_range, draft.line, &format!("{context}: [Temperature Range]"))?;
            let voltage_range = required(draft.voltage_range, draft.line, &format!("{context}: [Voltage Range]"))?;
            models.push(Model { temperature_range, voltage_range, ..draft.model });
        }

        // PINS AGAINST MODELS
        let pins = required(self.pins, end, "[Pin]")?;
        for (line, pin) in &pins {
            let reserved = RESERVED_MODELS.iter().any(|name| name.eq_ignore_ascii_case(&pin.model));
            if !reserved && !models.iter().any(|model| model.name == pin.model) {
                return Err(missing(*line, format!("[Pin] {} names model {}, which has no [Model]", pin.name, pin.model)));
            }
        }

        Ok(IbisFile {
            ibis_ver,
            file_name: required(self.file_name, end, "[File Name]")?,
            file_rev: required(self.file_rev, end, "[File Rev]")?,
            source: self.source.unwrap_or_default(),
            notes: self.notes.unwrap_or_default(),
            disclaimer: self.disclaimer.unwrap_or_default(),
            component: required(self.component, end, "[Component]")?,
            manufacturer: required(self.manufacturer, end, "[Manufacturer]")?,
            package: required(self.package, end, "[Package]")?,
            pins: pins.into_iter().map(|(_, pin)| pin).collect(),
            models,
        })
    }
}

// HEADER KEYWORDS

fn single_value(section: &Section) -> Result<String, ParseError> {
    section.expect_empty_body()?;
    if section.argument.is_empty() {
        return fail(section.line, format!("{} has no value", section.keyword));
    }
    Ok(section.argument.to_string())
}

// Line breaks kept, indents dropped
fn text_block(section: &Section) -> String {
    let mut lines: Vec<&str> = std::iter::once(section.argument)
        .chain(section.body.iter().map(|line| line.text.trim()))
        .collect();
    while lines.last() == Some(&"") {
        lines.pop();
    }
    let start = lines.iter().position(|line| !line.is_empty()).unwrap_or(lines.len());
    lines[start..].join("\n")
}

fn package(section: &Section) -> Result<[Typed; 3], ParseError> {
    let context = "[Package]";
    section.expect_no_argument(context)?;

    // R_pkg, L_pkg and C_pkg rows
    let mut rows: [Option<Typed>; 3] = [None; 3];
    for line in section.rows() {
        let tokens = split_row(line, context)?;
        let Some(index) = ["R_pkg", "L_pkg", "C_pkg"].iter().position(|name| name.eq_ignore_ascii_case(tokens[0])) else {
            return fail(line.number, format!("{context}: unknown line '{}'", line.text.trim()));
        };
        if tokens.len() != 4 {
            return fail(line.number, format!("{context}: {} needs 3 values (typ min max), found {}", tokens[0], tokens.len() - 1));
        }

        let context = format!("{context} {}", tokens[0]);
        let values = read_typed(&tokens[1..], line.number, &context)?;
        set_once(&mut rows[index], values, line.number, &context)?;
    }

    let [resistance, inductance, capacitance] = rows;
    Ok([
        required(resistance, section.line, "[Package]: R_pkg")?,
        required(inductance, section.line, "[Package]: L_pkg")?,
        required(capacitance, section.line, "[Package]: C_pkg")?,
    ])
}

fn pins(section: &Section) -> Result<Vec<(usize, Pin)>, ParseError> {
    let context = "[Pin]";

    // Column header
    let header = all_consuming(tokens).parse(section.argument).map(|(_, header)| header).unwrap_or_default();
    let expected = ["signal_name", "model_name"];
    let matches = header.len() == 2 && header.iter().zip(expected).all(|(found, name)| found.eq_ignore_ascii_case(name));
    if !matches {
        return fail(section.line, format!("{context}: header must be 'signal_name model_name', found '{}'", section.argument));
    }

    // Pin rows
    let mut pins: Vec<(usize, Pin)> = Vec::new();
    for line in section.rows() {
        let tokens = split_row(line, context)?;
        let [name, signal, model] = tokens[..] else {
            return fail(line.number, format!("{context}: row has {} columns, expected 3 (pin signal_name model_name)", tokens.len()));
        };
        if pins.iter().any(|(_, pin)| pin.name == name) {
            return fail(line.number, format!("{context}: pin {name} given twice"));
        }
        pins.push((line.number, Pin { name: name.into(), signal: signal.into(), model: model.into() }));
    }
    Ok(pins)
}

// MODEL KEYWORDS

fn model(section: &Section) -> Result<ModelDraft, ParseError> {
    let name = match all_consuming(tokens).parse(section.argument) {
        Ok((_, names)) if names.len() == 1 => names[0],
        _ => return fail(section.line, format!("[Model] needs one model name, found '{}'", section.argument)),
    };
    let context = format!("[Model] {name}");

    // Subparameters
    let mut model_type = None;
    let mut polarity = None;
    let mut c_comp = None;
    let mut vinl = None;
    let mut vinh = None;
    for line in section.rows() {
        // Vinl = 0.55V
        if let Ok((_, (name, value))) = assignment(line.text) {
            let what = format!("{context}: {name}");
            let slot = match name.to_ascii_lowercase().as_str() {
                "vinl" => &mut vinl,
                "vinh" => &mut vinh,
                _ => return fail(line.number, format!("{context}: unknown or unsupported line '{}'", line.text.trim())),
            };
            set_once(slot, read_number(value.trim(), line.number, &what, "value")?, line.number, &what)?;
            continue;
        }

        let tokens = split_row(line, &context)?;
        let subparameter = tokens[0].to_ascii_lowercase();
        let what = format!("{context}: {}", tokens[0]);
        match (subparameter.as_str(), &tokens[1..]) {
            ("model_type", [value]) => set_once(&mut model_type, value.to_string(), line.number, &what)?,
            ("polarity", [value]) => set_once(&mut polarity, value.to_string(), line.number, &what)?,
            ("c_comp", values) => set_once(&mut c_comp, read_typed(values, line.number, &what)?, line.number, &what)?,
            ("model_type" | "polarity", _) => return fail(line.number, format!("{what} needs one value")),
            _ => return fail(line.number, format!("{context}: unknown or unsupported line '{}'", line.text.trim())),
        }
    }

    let model_type = required(model_type, section.line, &format!("{context}: Model_type"))?;
    let c_comp = required(c_comp, section.line, &format!("{context}: C_comp"))?;
    let model = Model { polarity, vinl, vinh, ..Model::bare(name, &model_type, c_comp) };
    Ok(ModelDraft { line: section.line, model, temperature_range: None, voltage_range: None })
}

fn range(section: &Section, context: &str) -> Result<Typed, ParseError> {
    section.expect_empty_body()?;
    let values = all_consuming(tokens).parse(section.argument).map(|(_, values)| values).unwrap_or_default();
    read_typed(&values, section.line, context)
}

// A first cell that is no number marks a line that does not belong in the table.
// The first column and typ need numbers, min and max may be NA.
fn table_row(line: &Line, context: &str, columns: &[&str; 4]) -> Result<(f64, [Option<f64>; 3]), ParseError> {
    let tokens = split_row(line, context)?;
    if all_consuming(number).parse(tokens[0]).is_err() {
        // A first cell that starts like a number is a garbled number
        if tokens.len() == 4 && tokens[0].starts_with(|character: char| character.is_ascii_digit() || "+-.".contains(character)) {
            return fail_number(line.number, format!("{context}, {}: cannot read '{}' as a number", columns[0], tokens[0]));
        }
        return fail(line.number, format!("{context}: unknown or garbled line '{}'", line.text.trim()));
    }
    if tokens.len() != 4 {
        return fail(line.number, format!("{context}: row has {} columns, expected 4 ({})", tokens.len(), columns.join(" ")));
    }

    let first = read_number(tokens[0], line.number, context, columns[0])?;
    let values = [
        Some(read_number(tokens[1], line.number, context, columns[1])?),
        read_cell(tokens[2], line.number, context, columns[2])?,
        read_cell(tokens[3], line.number, context, columns[3])?,
    ];
    Ok((first, values))
}

fn push_row(columns: &mut [Column; 3], values: [Option<f64>; 3]) {
    for (column, value) in columns.iter_mut().zip(values) {
        column.push(value);
    }
}

fn iv_table(section: &Section, context: &str) -> Result<IvTable, ParseError> {
    section.expect_no_argument(context)?;

    let mut table = IvTable { voltage: Vec::new(), current: [Vec::new(), Vec::new(), Vec::new()] };
    for line in section.rows() {
        let (voltage, currents) = table_row(line, context, &IV_COLUMNS)?;
        table.voltage.push(voltage);
        push_row(&mut table.current, currents);
    }

    if table.voltage.is_empty() {
        return fail(section.line, format!("{context} has no rows"));
    }
    Ok(table)
}

fn ramp(section: &Section, context: &str) -> Result<Ramp, ParseError> {
    section.expect_no_argument(context)?;

    let mut rising = None;
    let mut falling = None;
    let mut r_load = None;
    for line in section.rows() {
        // R_load line
        if let Ok((_, (name, value))) = assignment(line.text) {
            if !name.eq_ignore_ascii_case("R_load") {
                return fail(line.number, format!("{context}: unknown subparameter {name}"));
            }
            let resistance = read_number(value.trim(), line.number, context, "R_load")?;
            set_once(&mut r_load, resistance, line.number, &format!("{context}: R_load"))?;
            continue;
        }

        // dV/dt line
        let tokens = split_row(line, context)?;
        let slot = match tokens[0].to_ascii_lowercase().as_str() {
            "dv/dt_r" => &mut rising,
            "dv/dt_f" => &mut falling,
            _ => return fail(line.number, format!("{context}: unknown or garbled line '{}'", line.text.trim())),
        };
        let what = format!("{context}: {}", tokens[0]);
        if tokens.len() != 4 {
            return fail(line.number, format!("{what} needs 3 values (typ min max), found {}", tokens.len() - 1));
        }

        // typ must be a fraction, min and max may be NA
        let mut cells = [None; 3];
        for (column, token) in tokens[1..].iter().enumerate() {
            cells[column] = match all_consuming(fraction).parse(token) {
                Ok((_, cell)) => cell,
                Err(_) => return fail_number(line.number, format!("{what}, {}: cannot read '{token}' as dV/dt", COLUMNS[column])),
            };
        }
        let [Some((typ_dv, typ_dt)), min, max] = cells else {
            return fail_number(line.number, format!("{what}, typ: NA where dV/dt is needed"));
        };
        let edge = RampEdge {
            dv: Typed { typ: typ_dv, min: min.map(|(dv, _)| dv), max: max.map(|(dv, _)| dv) },
            dt: Typed { typ: typ_dt, min: min.map(|(_, dt)| dt), max: max.map(|(_, dt)| dt) },
        };
        set_once(slot, edge, line.number, &what)?;
    }

    Ok(Ramp {
        rising: required(rising, section.line, &format!("{context}: dV/dt_r"))?,
        falling: required(falling, section.line, &format!("{context}: dV/dt_f"))?,
        r_load: r_load.unwrap_or(DEFAULT_R_LOAD),
    })
}

// Language, Corner, Ports, D_to_A and A_to_D lines, in any order
fn external_model(section: &Section, context: &str) -> Result<ExternalModel, ParseError> {
    section.expect_no_argument(context)?;

    let mut language = None;
    let mut block = ExternalModel { language: String::new(), corners: Vec::new(), ports: Vec::new(), d_to_a: Vec::new(), a_to_d: Vec::new() };
    let mut ports_line = None;
    for line in section.rows() {
        let tokens = split_row(line, context)?;
        let what = format!("{context}: {}", tokens[0]);
        let values = &tokens[1..];
        let number = |index: usize, column: &str| read_number(values[index], line.number, &what, column);
        match tokens[0].to_ascii_lowercase().as_str() {
            "language" => {
                let [name] = values else { return fail(line.number, format!("{what} needs one value, found {}", values.len())) };
                set_once(&mut language, name.to_string(), line.number, &what)?;
            }
            "corner" => {
                let [corner, file, circuit] = values else {
                    return fail(line.number, format!("{what} needs 3 values (corner_name file_name circuit_name), found {}", values.len()));
                };
                if block.corners.iter().any(|other| other.corner == *corner) {
                    return fail(line.number, format!("{what} {corner} given twice"));
                }
                block.corners.push(ExternalCorner { corner: corner.to_string(), file: file.to_string(), circuit: circuit.to_string() });
            }
            "ports" => {
                for port in values {
                    if block.ports.iter().any(|other| other == port) {
                        return fail(line.number, format!("{what}: port {port} given twice"));
                    }
                    block.ports.push(port.to_string());
                }
                ports_line.get_or_insert(line.number);
            }
            "d_to_a" => {
                if values.len() != 8 {
                    return fail(line.number, format!("{what} needs 8 values (d_port port1 port2 vlow vhigh trise tfall corner_name), found {}", values.len()));
                }
                block.d_to_a.push(DigitalToAnalog {
                    digital: values[0].to_string(),
                    port: values[1].to_string(),
                    reference: values[2].to_string(),
                    vlow: number(3, "vlow")?,
                    vhigh: number(4, "vhigh")?,
                    trise: number(5, "trise")?,
                    tfall: number(6, "tfall")?,
                    corner: values[7].to_string(),
                });
            }
            "a_to_d" => {
                if values.len() != 6 {
                    return fail(line.number, format!("{what} needs 6 values (d_port port1 port2 vlow vhigh corner_name), found {}", values.len()));
                }
                block.a_to_d.push(AnalogToDigital {
                    digital: values[0].to_string(),
                    port: values[1].to_string(),
                    reference: values[2].to_string(),
                    vlow: number(3, "vlow")?,
                    vhigh: number(4, "vhigh")?,
                    corner: values[5].to_string(),
                });
            }
            "parameters" => return fail(line.number, format!("{what} is not supported")),
            _ => return fail(line.number, format!("{context}: unknown or garbled line '{}'", line.text.trim())),
        }
    }

    block.language = required(language, section.line, &format!("{context}: Language"))?;
    required(ports_line, section.line, &format!("{context}: Ports"))?;
    if block.corners.is_empty() {
        return Err(missing(section.line, format!("{context}: Corner missing")));
    }
    Ok(block)
}

fn waveform(section: &Section, context: &str) -> Result<VtTable, ParseError> {
    section.expect_no_argument(context)?;

    let mut r_fixture = None;
    let mut v_fixture = [None; 3];
    let mut table = VtTable { r_fixture: 0.0, v_fixture: [0.0; 3], time: Vec::new(), voltage: [Vec::new(), Vec::new(), Vec::new()] };
    for line in section.rows() {
        // Fixture subparameter
        if let Ok((_, (name, value))) = assignment(line.text) {
            let what = format!("{context}: {name}");
            let slot = match name.to_ascii_lowercase().as_str() {
                "r_fixture" => &mut r_fixture,
                "v_fixture" => &mut v_fixture[0],
                "v_fixture_min" => &mut v_fixture[1],
                "v_fixture_max" => &mut v_fixture[2],
                "c_fixture" | "l_fixture" | "r_dut" | "l_dut" | "c_dut" => {
                    return fail(line.number, format!("{what} is not supported"));
                }
                _ => return fail(line.number, format!("{context}: unknown subparameter {name}")),
            };
            let setting = read_number(value.trim(), line.number, context, name)?;
            set_once(slot, setting, line.number, &what)?;
            continue;
        }

        // Table row
        let (time, voltages) = table_row(line, context, &VT_COLUMNS)?;
        table.time.push(time);
        push_row(&mut table.voltage, voltages);
    }

    // Required fixture values
    table.r_fixture = required(r_fixture, section.line, &format!("{context}: R_fixture"))?;
    let [typ, min, max] = v_fixture;
    table.v_fixture = [
        required(typ, section.line, &format!("{context}: V_fixture"))?,
        required(min, section.line, &format!("{context}: V_fixture_min"))?,
        required(max, section.line, &format!("{context}: V_fixture_max"))?,
    ];
    if table.time.is_empty() {
        return fail(section.line, format!("{context} has no rows"));
    }
    Ok(table)
}
