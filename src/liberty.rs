use std::path::Path;

// SYNTAX TREE

#[derive(Clone, Debug, PartialEq)]
struct Attribute {
    name: String,
    values: Vec<String>,
    value_lines: Vec<usize>,
    line: usize,
}

#[derive(Clone, Debug, PartialEq)]
struct Group {
    kind: String,
    names: Vec<String>,
    attributes: Vec<Attribute>,
    groups: Vec<Group>,
    line: usize,
}

impl Group {
    fn title(&self) -> String {
        format!("{} ({})", self.kind, self.names.join(", "))
    }

    fn attribute(&self, name: &str) -> Result<Option<&Attribute>, String> {
        let mut found = self.attributes.iter().filter(|attribute| attribute.name == name);
        let first = found.next();
        if let Some(second) = found.next() {
            return Err(format!("line {}: a second {name} in {} at line {}", second.line, self.title(), self.line));
        }
        Ok(first)
    }

    fn single_value(&self, name: &str) -> Result<Option<(&str, usize)>, String> {
        let Some(attribute) = self.attribute(name)? else {
            return Ok(None);
        };
        match attribute.values.as_slice() {
            [value] => Ok(Some((value.as_str(), attribute.value_lines[0]))),
            _ => Err(format!("line {}: {name} must hold one value, not {}", attribute.line, attribute.values.len())),
        }
    }

    fn child(&self, kind: &str, name: &str) -> Result<Option<&Group>, String> {
        let mut found = self.groups.iter().filter(|group| group.kind == kind && group.names.iter().any(|each| each == name));
        let first = found.next();
        if let Some(second) = found.next() {
            return Err(format!("line {}: a second {kind} ({name}) in {} at line {}", second.line, self.title(), self.line));
        }
        Ok(first)
    }
}

// TOKENS

#[derive(Clone, Debug, PartialEq)]
enum Piece {
    Word(String),
    Quoted(String),
    Mark(char),
}

#[derive(Clone, Debug, PartialEq)]
struct Token {
    piece: Piece,
    line: usize,
}

fn describe(token: Option<&Token>) -> String {
    match token.map(|token| &token.piece) {
        None => "the end of the file".to_string(),
        Some(Piece::Word(word)) => format!("`{word}`"),
        Some(Piece::Quoted(text)) => format!("\"{text}\""),
        Some(Piece::Mark(mark)) => format!("`{mark}`"),
    }
}

fn is_word_char(c: char) -> bool {
    !c.is_whitespace() && !"(){}:;,\"\\".contains(c)
}

/// The index just past the newline that a backslash at `start` continues to.
fn continuation(chars: &[char], start: usize, line: usize) -> Result<usize, String> {
    let mut i = start + 1;
    while i < chars.len() && (chars[i] == ' ' || chars[i] == '\t' || chars[i] == '\r') {
        i += 1;
    }
    match chars.get(i) {
        Some('\n') => Ok(i + 1),
        _ => Err(format!("line {line}: a backslash that does not end the line")),
    }
}

fn tokenize(text: &str) -> Result<Vec<Token>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];

        // whitespace and continuations
        if c == '\n' {
            line += 1;
            i += 1;
            continue;
        }
        if c.is_whitespace() {
            i += 1;
            continue;
        }
        if c == '\\' {
            i = continuation(&chars, i, line)?;
            line += 1;
            continue;
        }

        // comments
        if c == '/' && chars.get(i + 1) == Some(&'*') {
            let start = line;
            i += 2;
            loop {
                match chars.get(i) {
                    None => return Err(format!("line {start}: the comment is not closed")),
                    Some('*') if chars.get(i + 1) == Some(&'/') => {
                        i += 2;
                        break;
                    }
                    Some('\n') => {
                        line += 1;
                        i += 1;
                    }
                    Some(_) => i += 1,
                }
            }
            continue;
        }

        // quoted strings
        if c == '"' {
            let start = line;
            let mut text = String::new();
            i += 1;
            loop {
                match chars.get(i) {
                    None => return Err(format!("line {start}: the quoted string is not closed")),
                    Some('"') => {
                        i += 1;
                        break;
                    }
                    Some('\\') => {
                        i = continuation(&chars, i, line)?;
                        line += 1;
                    }
                    Some('\n') => return Err(format!("line {line}: a quoted string runs past the end of the line")),
                    Some(&other) => {
                        text.push(other);
                        i += 1;
                    }
                }
            }
            tokens.push(Token { piece: Piece::Quoted(text), line: start });
            continue;
        }

        // punctuation and words
        if "(){}:;,".contains(c) {
            tokens.push(Token { piece: Piece::Mark(c), line });
            i += 1;
            continue;
        }
        let start = i;
        while i < chars.len() && is_word_char(chars[i]) && !(chars[i] == '/' && chars.get(i + 1) == Some(&'*')) {
            i += 1;
        }
        tokens.push(Token { piece: Piece::Word(chars[start..i].iter().collect()), line });
    }
    Ok(tokens)
}

// PARSER

enum Statement {
    Attribute(Attribute),
    Group(Group),
}

struct Parser {
    tokens: Vec<Token>,
    position: usize,
}

impl Parser {
    fn next(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.position).cloned();
        self.position += 1;
        token
    }

    /// An error at the token before `found`, where something else was expected.
    fn unexpected(&self, expected: &str, found: Option<&Token>) -> String {
        let line = self.tokens.get(self.position.saturating_sub(2)).map_or(1, |token| token.line);
        match found {
            Some(token) if token.line != line => format!("line {line}: expected {expected}, found {} on line {}", describe(found), token.line),
            _ => format!("line {line}: expected {expected}, found {}", describe(found)),
        }
    }

    fn expect_mark(&mut self, mark: char, after: &str) -> Result<(), String> {
        match self.next() {
            Some(Token { piece: Piece::Mark(found), .. }) if found == mark => Ok(()),
            other => Err(self.unexpected(&format!("`{mark}` after {after}"), other.as_ref())),
        }
    }

    fn value(&mut self, after: &str) -> Result<(String, usize), String> {
        match self.next() {
            Some(Token { piece: Piece::Word(text) | Piece::Quoted(text), line }) => Ok((text, line)),
            other => Err(self.unexpected(&format!("a value after {after}"), other.as_ref())),
        }
    }

    /// One attribute or group; `None` when the enclosing group closes here.
    fn statement(&mut self, enclosing: Option<&Group>) -> Result<Option<Statement>, String> {
        let token = self.next();
        let (name, line) = match (&token, enclosing) {
            (Some(Token { piece: Piece::Word(name), line }), _) => (name.clone(), *line),
            (Some(Token { piece: Piece::Mark('}'), .. }), Some(_)) => return Ok(None),
            (None, Some(group)) => return Err(format!("line {}: {} is not closed", group.line, group.title())),
            (None, None) => return Err("line 1: the file holds no library group".to_string()),
            (Some(other), _) => return Err(format!("line {}: expected an attribute or a group, found {}", other.line, describe(token.as_ref()))),
        };

        // simple attribute
        let next = self.next();
        match next.as_ref().map(|token| &token.piece) {
            Some(Piece::Mark(':')) => {
                let (value, value_line) = self.value(&format!("{name} :"))?;
                self.expect_mark(';', &format!("the value of {name}"))?;
                return Ok(Some(Statement::Attribute(Attribute { name, values: vec![value], value_lines: vec![value_line], line })));
            }
            Some(Piece::Mark('(')) => {}
            _ => return Err(self.unexpected(&format!("`:` or `(` after {name}"), next.as_ref())),
        }

        // arguments
        let mut values = Vec::new();
        let mut value_lines = Vec::new();
        loop {
            if values.is_empty() && self.tokens.get(self.position).map(|token| &token.piece) == Some(&Piece::Mark(')')) {
                self.position += 1;
                break;
            }
            let (value, value_line) = self.value(&format!("{name} ("))?;
            values.push(value);
            value_lines.push(value_line);
            match self.next() {
                Some(Token { piece: Piece::Mark(','), .. }) => {}
                Some(Token { piece: Piece::Mark(')'), .. }) => break,
                other => return Err(self.unexpected(&format!("`,` or `)` in {name} (...)"), other.as_ref())),
            }
        }

        // group body or complex attribute
        match self.next() {
            Some(Token { piece: Piece::Mark(';'), .. }) => Ok(Some(Statement::Attribute(Attribute { name, values, value_lines, line }))),
            Some(Token { piece: Piece::Mark('{'), .. }) => {
                let mut group = Group { kind: name, names: values, attributes: Vec::new(), groups: Vec::new(), line };
                while let Some(statement) = self.statement(Some(&group))? {
                    match statement {
                        Statement::Attribute(attribute) => group.attributes.push(attribute),
                        Statement::Group(child) => group.groups.push(child),
                    }
                }
                Ok(Some(Statement::Group(group)))
            }
            other => Err(self.unexpected(&format!("`;` or `{{` after {name} (...)"), other.as_ref())),
        }
    }
}

// NUMBERS AND UNITS

fn number(text: &str, line: usize) -> Result<f64, String> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(format!("line {line}: `{}` is not a number", text.trim())),
    }
}

fn number_list(text: &str, line: usize) -> Result<Vec<f64>, String> {
    text.split(',').map(|item| number(item, line)).collect()
}

/// A magnitude and a unit name such as "1ns" or "10ps" split apart.
fn split_unit(text: &str) -> (&str, String) {
    let at = text.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(text.len());
    (&text[..at], text[at..].trim().to_ascii_lowercase())
}

fn time_unit(text: &str, line: usize) -> Result<f64, String> {
    let (magnitude, unit) = split_unit(text);
    let scale = match unit.as_str() {
        "s" => 1.0,
        "ms" => 1e-3,
        "us" => 1e-6,
        "ns" => 1e-9,
        "ps" => 1e-12,
        "fs" => 1e-15,
        _ => return Err(format!("line {line}: unknown time_unit \"{text}\"")),
    };
    let magnitude = if magnitude.trim().is_empty() { 1.0 } else { number(magnitude, line)? };
    if magnitude <= 0.0 {
        return Err(format!("line {line}: time_unit \"{text}\" is not positive"));
    }
    Ok(magnitude * scale)
}

fn load_unit(values: &[String], line: usize) -> Result<f64, String> {
    let [magnitude, unit] = values else {
        return Err(format!("line {line}: capacitive_load_unit must hold a number and a unit"));
    };
    let scale = match unit.trim().to_ascii_lowercase().as_str() {
        "pf" => 1e-12,
        "ff" => 1e-15,
        _ => return Err(format!("line {line}: unknown capacitive_load_unit ({magnitude}, {unit})")),
    };
    let magnitude = number(magnitude, line)?;
    if magnitude <= 0.0 {
        return Err(format!("line {line}: capacitive_load_unit ({magnitude}, {unit}) is not positive"));
    }
    Ok(magnitude * scale)
}

// TABLES

const TRANSITION: &str = "input_net_transition";
const LOAD: &str = "total_output_net_capacitance";

/// A delay table in library units, `values[transition][load]`.
#[derive(Clone, Debug, PartialEq)]
struct Table {
    transitions: Vec<f64>,
    loads: Vec<f64>,
    values: Vec<Vec<f64>>,
}

fn axis(table: &Group, template: &Group, name: &str) -> Result<Vec<f64>, String> {
    let (text, line) = match table.single_value(name)? {
        Some(found) => found,
        None => template
            .single_value(name)?
            .ok_or(format!("line {}: {} has no {name}, nor has {} at line {}", table.line, table.title(), template.title(), template.line))?,
    };
    let values = number_list(text, line)?;
    if values.len() < 2 {
        return Err(format!("line {line}: {name} holds {} value(s); interpolation needs two", values.len()));
    }
    if values.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(format!("line {line}: {name} (\"{text}\") does not rise strictly"));
    }
    Ok(values)
}

fn read_table(library: &Group, table: &Group) -> Result<Table, String> {
    let [template_name] = table.names.as_slice() else {
        return Err(format!("line {}: {} must name one template", table.line, table.title()));
    };
    if template_name == "scalar" {
        return Err(format!("line {}: {} is a scalar, not a table", table.line, table.title()));
    }
    let template = library
        .child("lu_table_template", template_name)?
        .ok_or(format!("line {}: {} uses the template {template_name}, which the library does not define", table.line, table.title()))?;

    // variables
    if let Some(attribute) = template.attribute("variable_3")? {
        return Err(format!("line {}: {} has a third variable", attribute.line, template.title()));
    }
    let mut variables = Vec::new();
    for name in ["variable_1", "variable_2"] {
        let (variable, _) = template
            .single_value(name)?
            .ok_or(format!("line {}: {} has no {name}", template.line, template.title()))?;
        variables.push(variable);
    }
    let load_first = match variables.as_slice() {
        [TRANSITION, LOAD] => false,
        [LOAD, TRANSITION] => true,
        _ => {
            return Err(format!(
                "line {}: {} varies {} and {}, not the input transition and the output load",
                template.line,
                template.title(),
                variables[0],
                variables[1]
            ));
        }
    };

    // indices and values
    let first = axis(table, template, "index_1")?;
    let second = axis(table, template, "index_2")?;
    let values_attribute = table.attribute("values")?.ok_or(format!("line {}: {} has no values", table.line, table.title()))?;
    if values_attribute.values.len() != first.len() {
        return Err(format!("line {}: {} holds {} rows of values for {} index_1 points", values_attribute.line, table.title(), values_attribute.values.len(), first.len()));
    }
    let mut rows = Vec::new();
    for (text, &line) in values_attribute.values.iter().zip(&values_attribute.value_lines) {
        let row = number_list(text, line)?;
        if row.len() != second.len() {
            return Err(format!("line {line}: the row \"{text}\" holds {} values for {} index_2 points", row.len(), second.len()));
        }
        rows.push(row);
    }

    // orientation
    if load_first {
        let transposed = (0..second.len()).map(|j| rows.iter().map(|row| row[j]).collect()).collect();
        Ok(Table { transitions: second, loads: first, values: transposed })
    } else {
        Ok(Table { transitions: first, loads: second, values: rows })
    }
}

/// The interval of `axis` that holds `x`, or the first or last one outside the grid,
/// and the fraction of the way across it.
fn interval(axis: &[f64], x: f64) -> (usize, f64) {
    let i = axis[..axis.len() - 1].iter().rposition(|&point| point <= x).unwrap_or(0);
    (i, (x - axis[i]) / (axis[i + 1] - axis[i]))
}

fn bilinear(table: &Table, transition: f64, load: f64) -> f64 {
    let (i, u) = interval(&table.transitions, transition);
    let (j, w) = interval(&table.loads, load);
    let v = &table.values;
    (1.0 - u) * (1.0 - w) * v[i][j] + (1.0 - u) * w * v[i][j + 1] + u * (1.0 - w) * v[i + 1][j] + u * w * v[i + 1][j + 1]
}

// LIBRARY

/// A Liberty library with its units: `time_unit` in seconds and `load_unit` in farads.
#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub name: String,
    pub time_unit: f64,
    pub load_unit: f64,
    root: Group,
}

pub fn read(path: &Path) -> Result<Library, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse(&text).map_err(|error| format!("{}: {error}", path.display()))
}

pub fn parse(text: &str) -> Result<Library, String> {
    let mut parser = Parser { tokens: tokenize(text)?, position: 0 };

    // library group
    let root = match parser.statement(None)? {
        Some(Statement::Group(group)) if group.kind == "library" => group,
        Some(Statement::Group(group)) => return Err(format!("line {}: expected a library group, found {}", group.line, group.title())),
        Some(Statement::Attribute(attribute)) => return Err(format!("line {}: expected a library group, found {}", attribute.line, attribute.name)),
        None => return Err("line 1: the file holds no library group".to_string()),
    };
    if let Some(extra) = parser.tokens.get(parser.position) {
        return Err(format!("line {}: {} follows the library group", extra.line, describe(Some(extra))));
    }
    let [name] = root.names.as_slice() else {
        return Err(format!("line {}: the library group must hold one name", root.line));
    };

    // units
    let (time_text, time_line) = root.single_value("time_unit")?.ok_or(format!("line {}: the library has no time_unit", root.line))?;
    let time_unit = time_unit(time_text, time_line)?;
    let load_attribute = root
        .attribute("capacitive_load_unit")?
        .ok_or(format!("line {}: the library has no capacitive_load_unit", root.line))?;
    let load_unit = load_unit(&load_attribute.values, load_attribute.line)?;

    Ok(Library { name: name.clone(), time_unit, load_unit, root })
}

impl Library {
    fn table(&self, cell: &str, related_pin: &str, pin: &str, rising: bool) -> Result<Table, String> {
        let kind = if rising { "cell_rise" } else { "cell_fall" };
        let arc = format!("{related_pin} to {pin} of {cell}");

        // cell and pin
        let cell_group = self.root.child("cell", cell)?.ok_or(format!("library {} has no cell {cell}", self.name))?;
        let pin_group = cell_group
            .child("pin", pin)?
            .ok_or(format!("line {}: cell {cell} has no pin {pin}", cell_group.line))?;

        // timing arc
        let mut arcs = Vec::new();
        for timing in pin_group.groups.iter().filter(|group| group.kind == "timing") {
            if let Some((related, _)) = timing.single_value("related_pin")?
                && related.split_whitespace().any(|name| name == related_pin)
            {
                arcs.push(timing);
            }
        }
        if arcs.is_empty() {
            return Err(format!("line {}: no timing arc from {arc}", pin_group.line));
        }
        let mut tables = Vec::new();
        for timing in &arcs {
            let mut found = timing.groups.iter().filter(|group| group.kind == kind);
            if let Some(table) = found.next() {
                if let Some(second) = found.next() {
                    return Err(format!("line {}: a second {kind} in the timing arc at line {}", second.line, timing.line));
                }
                tables.push(table);
            }
        }
        let table = match tables.as_slice() {
            [table] => *table,
            [] => return Err(format!("line {}: the timing arc from {arc} has no {kind}", arcs[0].line)),
            _ => {
                let lines: Vec<String> = tables.iter().map(|table| table.line.to_string()).collect();
                return Err(format!("lines {}: {} timing arcs from {arc} hold a {kind}", lines.join(", "), tables.len()));
            }
        };

        read_table(&self.root, table).map_err(|error| format!("{kind} from {arc}: {error}"))
    }

    /// The `cell_rise` or `cell_fall` delay of one arc in seconds, for an input transition
    /// in ns and a load in pF, extrapolated linearly from the edge intervals outside the grid.
    pub fn delay(&self, cell: &str, related_pin: &str, pin: &str, rising: bool, transition_ns: f64, load_pf: f64) -> Result<f64, String> {
        if !(transition_ns.is_finite() && transition_ns >= 0.0 && load_pf.is_finite() && load_pf >= 0.0) {
            return Err(format!("a delay needs a transition and a load that are not negative, not {transition_ns} ns and {load_pf} pF"));
        }
        let table = self.table(cell, related_pin, pin, rising)?;
        let transition = transition_ns * 1e-9 / self.time_unit;
        let load = load_pf * 1e-12 / self.load_unit;
        let delay = bilinear(&table, transition, load) * self.time_unit;
        if !delay.is_finite() {
            return Err(format!("the delay from {related_pin} to {pin} of {cell} is not a number"));
        }
        Ok(delay)
    }

    /// The first input transition of the arc's table, in seconds.
    pub fn smallest_transition(&self, cell: &str, related_pin: &str, pin: &str, rising: bool) -> Result<f64, String> {
        Ok(self.table(cell, related_pin, pin, rising)?.transitions[0] * self.time_unit)
    }

    /// The first output load of the arc's table, in farads.
    pub fn smallest_load(&self, cell: &str, related_pin: &str, pin: &str, rising: bool) -> Result<f64, String> {
        Ok(self.table(cell, related_pin, pin, rising)?.loads[0] * self.load_unit)
    }
}

// STATISTICS

/// The middle value, or the mean of the two middle values for an even count.
pub fn median(values: &[f64]) -> Result<f64, String> {
    if values.is_empty() {
        return Err("the median of an empty list".to_string());
    }
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        return Err(format!("the median of a list that holds {bad}"));
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    if sorted.len() % 2 == 1 { Ok(sorted[middle]) } else { Ok((sorted[middle - 1] + sorted[middle]) / 2.0) }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
    }

    fn padcell() -> Library {
        read(&case("padcell.lib")).unwrap()
    }

    fn rise(t: f64, c: f64) -> f64 {
        (0.1 + 0.2 * t + 0.05 * c + 0.01 * t * c) * 1e-9
    }

    fn fall(t: f64, c: f64) -> f64 {
        (0.2 + 0.1 * t + 0.03 * c + 0.02 * t * c) * 1e-9
    }

    fn enable_rise(t: f64, c: f64) -> f64 {
        (3.0 + 0.5 * t + 0.2 * c + 0.04 * t * c) * 1e-9
    }

    fn assert_close(found: f64, expected: f64) {
        assert!((found - expected).abs() <= 1e-9 * expected.abs(), "found {found:e}, expected {expected:e}");
    }

    fn assert_fails(result: Result<impl std::fmt::Debug, String>, words: &[&str]) {
        let error = result.expect_err("a garbled input was accepted");
        for word in words {
            assert!(error.contains(word), "the error `{error}` does not mention `{word}`");
        }
    }

    // INTERPOLATION

    #[test]
    fn rise_on_the_grid() {
        let library = padcell();
        for (t, c) in [(0.1, 1.0), (0.5, 4.0), (1.3, 10.0), (1.3, 1.0), (0.1, 10.0)] {
            assert_close(library.delay("padcell", "c2p", "pad", true, t, c).unwrap(), rise(t, c));
        }
    }

    #[test]
    fn rise_off_the_grid_in_both_axes() {
        let library = padcell();
        for (t, c) in [(0.3, 2.5), (0.2, 3.0), (0.45, 1.2)] {
            assert_close(library.delay("padcell", "c2p", "pad", true, t, c).unwrap(), rise(t, c));
        }
    }

    #[test]
    fn rise_in_the_last_interval_in_both_axes() {
        let library = padcell();
        for (t, c) in [(0.9, 7.0), (1.2, 9.5), (0.51, 4.01)] {
            assert_close(library.delay("padcell", "c2p", "pad", true, t, c).unwrap(), rise(t, c));
        }
    }

    #[test]
    fn rise_extrapolated_outside_the_grid() {
        let library = padcell();
        for (t, c) in [(0.3, 0.5), (0.3, 0.99), (0.05, 0.0), (2.0, 12.0), (1.31, 10.01)] {
            assert_close(library.delay("padcell", "c2p", "pad", true, t, c).unwrap(), rise(t, c));
        }
    }

    #[test]
    fn fall_reads_its_own_index_2() {
        let library = padcell();
        for (t, c) in [(0.5, 5.0), (0.1, 2.0), (1.3, 12.0), (0.3, 3.0), (0.9, 8.0), (0.3, 1.0)] {
            assert_close(library.delay("padcell", "c2p", "pad", false, t, c).unwrap(), fall(t, c));
        }
    }

    #[test]
    fn enable_arc_is_not_picked_for_c2p() {
        // The enable arc comes first in the pin and reads its own index_1.
        let library = padcell();
        for (t, c) in [(0.2, 1.0), (0.5, 2.0), (1.0, 7.0)] {
            assert_close(library.delay("padcell", "c2p", "pad", true, t, c).unwrap(), rise(t, c));
            assert_close(library.delay("padcell", "c2p_en", "pad", true, t, c).unwrap(), enable_rise(t, c));
        }
        assert_close(library.smallest_transition("padcell", "c2p_en", "pad", true).unwrap(), 0.2e-9);
        assert_close(library.smallest_transition("padcell", "c2p", "pad", true).unwrap(), 0.1e-9);
    }

    #[test]
    fn smallest_transition_and_load() {
        let library = padcell();
        assert_close(library.smallest_transition("padcell", "c2p", "pad", false).unwrap(), 0.1e-9);
        assert_close(library.smallest_load("padcell", "c2p", "pad", true).unwrap(), 1e-12);
        assert_close(library.smallest_load("padcell", "c2p", "pad", false).unwrap(), 2e-12);
    }

    #[test]
    fn units_in_ps_and_ff() {
        let text = std::fs::read_to_string(case("padcell.lib")).unwrap();
        let text = text.replace("time_unit : \"1ns\"", "time_unit : \"1ps\"").replace("(1,pf)", "(1,ff)");
        let library = parse(&text).unwrap();
        assert_close(library.delay("padcell", "c2p", "pad", true, 0.3e-3, 2.5e-3).unwrap(), rise(0.3, 2.5) * 1e-3);
        assert_close(library.smallest_transition("padcell", "c2p", "pad", true).unwrap(), 0.1e-12);

        let text = text.replace("\"1ps\"", "\"10ps\"");
        let library = parse(&text).unwrap();
        assert_close(library.delay("padcell", "c2p", "pad", true, 3e-3, 2.5e-3).unwrap(), rise(0.3, 2.5) * 1e-2);
    }

    #[test]
    fn load_and_transition_must_not_be_negative() {
        let library = padcell();
        assert!(library.delay("padcell", "c2p", "pad", true, 0.0, 0.0).is_ok());
        assert_fails(library.delay("padcell", "c2p", "pad", true, -1e-6, 1.0), &["negative"]);
        assert_fails(library.delay("padcell", "c2p", "pad", true, 0.1, -1e-6), &["negative"]);
        assert_fails(library.delay("padcell", "c2p", "pad", true, f64::NAN, 1.0), &["negative"]);
    }

    // MISSING PARTS

    #[test]
    fn missing_cell_pin_arc_or_table_fails() {
        let library = padcell();
        assert_fails(library.delay("nocell", "c2p", "pad", true, 0.1, 1.0), &["no cell nocell"]);
        assert_fails(library.delay("padcell", "c2p", "nopin", true, 0.1, 1.0), &["no pin nopin"]);
        assert_fails(library.delay("padcell", "nopin", "pad", true, 0.1, 1.0), &["no timing arc from nopin"]);
        assert_fails(library.delay("padcell", "c2p_en", "pad", false, 0.1, 1.0), &["line 26", "no cell_fall"]);
        assert_fails(library.delay("padcell", "pad", "c2p", true, 0.1, 1.0), &["no timing arc"]);
        assert_fails(library.smallest_transition("padcell", "c2p_en", "pad", false), &["no cell_fall"]);
    }

    #[test]
    fn two_arcs_with_the_same_table_fail() {
        let text = std::fs::read_to_string(case("padcell.lib")).unwrap();
        let text = text.replace("related_pin : \"c2p_en\"", "related_pin : \"c2p\"");
        let library = parse(&text).unwrap();
        assert_fails(library.delay("padcell", "c2p", "pad", true, 0.1, 1.0), &["lines 30, 43", "2 timing arcs"]);
        assert_close(library.delay("padcell", "c2p", "pad", false, 0.1, 2.0).unwrap(), fall(0.1, 2.0));
    }

    #[test]
    fn missing_template_or_units_fail() {
        let text = std::fs::read_to_string(case("padcell.lib")).unwrap();
        let library = parse(&text.replace("cell_rise (delay_template_3x3)", "cell_rise (delay_template_4x4)")).unwrap();
        assert_fails(library.delay("padcell", "c2p", "pad", true, 0.1, 1.0), &["delay_template_4x4"]);
        assert_fails(parse(&text.replace("time_unit : \"1ns\";", "")), &["no time_unit"]);
        assert_fails(parse(&text.replace("capacitive_load_unit (1,pf);", "")), &["no capacitive_load_unit"]);
        assert_fails(parse(&text.replace("(1,pf)", "(1,nokit)")), &["line 9", "capacitive_load_unit"]);
    }

    // GARBLED INPUTS

    #[test]
    fn missing_file_fails() {
        assert_fails(read(&case("missing.lib")), &["missing.lib"]);
    }

    #[test]
    fn unclosed_group_fails() {
        assert_fails(read(&case("unclosed_group.lib")), &["line 1:", "library (padlib) is not closed"]);
    }

    #[test]
    fn word_in_values_fails() {
        let library = read(&case("bad_number.lib")).unwrap();
        assert_fails(library.delay("padcell", "c2p", "pad", true, 0.1, 1.0), &["line 18", "`zero` is not a number"]);
    }

    #[test]
    fn row_one_value_short_or_long_fails() {
        let library = read(&case("short_row.lib")).unwrap();
        assert_fails(library.delay("padcell", "c2p", "pad", true, 0.1, 1.0), &["line 18", "holds 2 values for 3"]);

        let text = std::fs::read_to_string(case("short_row.lib")).unwrap();
        let library = parse(&text.replace("\"0.255, 0.42\"", "\"0.255, 0.42, 0.75, 0.9\"")).unwrap();
        assert_fails(library.delay("padcell", "c2p", "pad", true, 0.1, 1.0), &["line 18", "holds 4 values for 3"]);
        let library = parse(&text.replace("\"0.255, 0.42\"", "\"0.255, 0.42, 0.75\"")).unwrap();
        assert_close(library.delay("padcell", "c2p", "pad", true, 0.5, 4.0).unwrap(), rise(0.5, 4.0));
    }

    #[test]
    fn row_missing_or_index_not_rising_fails() {
        let text = std::fs::read_to_string(case("padcell.lib")).unwrap();
        let library = parse(&text.replace("\"0.255, 0.42, 0.75\", \\\n", "")).unwrap();
        assert_fails(library.delay("padcell", "c2p", "pad", true, 0.1, 1.0), &["2 rows of values for 3"]);
        let library = parse(&text.replace("index_2 (\"2, 5, 12\")", "index_2 (\"2, 12, 5\")")).unwrap();
        assert_fails(library.delay("padcell", "c2p", "pad", false, 0.1, 2.0), &["line 51", "does not rise"]);
        let library = parse(&text.replace("index_2 (\"2, 5, 12\")", "index_2 (\"2, nan, 12\")")).unwrap();
        assert_fails(library.delay("padcell", "c2p", "pad", false, 0.1, 2.0), &["line 51", "`nan` is not a number"]);
    }

    #[test]
    fn unknown_time_unit_fails() {
        assert_fails(read(&case("unknown_time_unit.lib")), &["line 2", "unknown time_unit \"1min\""]);
    }

    #[test]
    fn garbled_syntax_fails_with_its_line() {
        let text = std::fs::read_to_string(case("padcell.lib")).unwrap();
        let cases = [
            ("area : 100;", "area : 100", "line 20", "expected `;`"),
            ("area : 100;", "area 100;", "line 20", "expected `:` or `(`"),
            ("area : 100;", "area : ;", "line 20", "expected a value"),
            ("area : 100;", "area : 100; }", "line 69", "follows the library group"),
            ("voltage_map (iovdd, 3.3);", "voltage_map (iovdd 3.3);", "line 11", "expected `,` or `)`"),
            ("voltage_map (iovdd, 3.3);", "voltage_map (iovdd, 3.3) x", "line 11", "expected `;` or `{`"),
            ("pad_cell : true;", "pad_cell : true; \\ x", "line 19", "backslash"),
            ("pad_cell : true;", "pad_cell : \"true;", "line 19", "quoted string runs past"),
            ("pad_cell : true;", "pad_cell : true; /* open", "line 19", "comment is not closed"),
        ];
        for (good, bad, line, words) in cases {
            assert!(text.contains(good));
            assert_fails(parse(&text.replacen(good, bad, 1)), &[line, words]);
        }
        assert_fails(parse(""), &["no library group"]);
        assert_fails(parse("cell (padcell) { }"), &["expected a library group"]);
    }

    // MEDIAN

    #[test]
    fn median_of_odd_and_even_counts_in_either_order() {
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[1.0, 2.0, 3.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
        assert_eq!(median(&[1.0, 2.0, 3.0, 4.0]).unwrap(), 2.5);
        assert_eq!(median(&[5.0]).unwrap(), 5.0);
        assert_eq!(median(&[6.0, 5.0]).unwrap(), 5.5);
    }

    #[test]
    fn median_of_an_empty_list_or_nan_fails() {
        assert_fails(median(&[]), &["empty"]);
        assert_fails(median(&[1.0, f64::NAN, 2.0]), &["NaN"]);
        assert_fails(median(&[1.0, f64::INFINITY]), &["inf"]);
    }

    // KIT FILES

    #[test]
    fn kit_delays_are_nanoseconds() {
        let pdk_root = std::env::var_os("PDK_ROOT").map_or(PathBuf::from("/opt/pdk"), PathBuf::from);
        let folder = pdk_root.join("ihp-sg13g2/libs.ref/sg13g2_io/lib");
        for file in ["sg13g2_io_typ_1p2V_3p3V_25C.lib", "sg13g2_io_slow_1p08V_3p0V_125C.lib", "sg13g2_io_fast_1p32V_3p6V_m40C.lib"] {
            let library = read(&folder.join(file)).unwrap();
            for cell in ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadInOut30mA"] {
                for rising in [true, false] {
                    let smallest = library.smallest_transition(cell, "c2p", "pad", rising).unwrap();
                    let first_load = library.smallest_load(cell, "c2p", "pad", rising).unwrap();
                    let delay = library.delay(cell, "c2p", "pad", rising, smallest * 1e9, 1.0).unwrap();
                    let at_first_load = library.delay(cell, "c2p", "pad", rising, smallest * 1e9, first_load * 1e12).unwrap();
                    println!(
                        "{file} {cell} {}: {:.4} ns at {:.3} ns and 1 pF, first load {:.1} pF",
                        if rising { "rise" } else { "fall" },
                        delay * 1e9,
                        smallest * 1e9,
                        first_load * 1e12
                    );
                    assert!(delay > 0.1e-9 && delay < 20e-9);
                    assert!(smallest > 0.0 && smallest < 1e-9);
                    assert!(at_first_load >= delay);
                    if cell == "sg13g2_IOPadOut30mA" {
                        assert!(first_load > 1e-12);
                        assert!(at_first_load > delay);
                    }
                }
            }
        }
    }
}
