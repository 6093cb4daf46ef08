use super::{COLUMNS, Column, ExternalModel, IbisFile, IvTable, Model, Ramp, RampEdge, Typed, VtTable};

pub const LINE_WIDTH: usize = 120;
const KEYWORD_WIDTH: usize = 20;
const COLUMN_WIDTH: usize = 18;

// The characters [Comment Char] may select, in the order we try them
const COMMENT_CHARACTERS: &str = "#!$%&*;:@~^?<>{}()'\\`\",";

// Widest fraction is 35 characters
const RAMP_LABEL_WIDTH: usize = 11;
const RAMP_COLUMN_WIDTH: usize = 36;

/// The file's text, or the first thing in the file that IBIS can't hold: NA in a typ
/// cell, a [Ramp] column NA in only one of dV and dt, or a text line that can't keep
/// its line break within the line limit.
pub fn write(file: &IbisFile) -> Result<String, String> {
    let mut lines = Vec::new();

    // HEADER
    lines.push(keyword("IBIS Ver", &file.ibis_ver));
    lines.push(keyword("File Name", &file.file_name));
    lines.push(keyword("File Rev", &file.file_rev));
    write_text(&mut lines, "Source", &file.source)?;
    write_text(&mut lines, "Notes", &file.notes)?;
    write_text(&mut lines, "Disclaimer", &file.disclaimer)?;
    lines.push("|".into());

    // COMPONENT
    lines.push(keyword("Component", &file.component));
    lines.push(keyword("Manufacturer", &file.manufacturer));
    lines.push("[Package]".into());
    lines.push(column_header("| variable"));
    for (name, values) in ["R_pkg", "L_pkg", "C_pkg"].iter().zip(&file.package) {
        lines.push(numbers_row(name, values));
    }
    lines.push("|".into());

    // PINS
    lines.push(row(&["[Pin]", "signal_name", "model_name"], &[8, 24]));
    for pin in &file.pins {
        lines.push(row(&[&pin.name, &pin.signal, &pin.model], &[8, 24]));
    }
    lines.push("|".into());

    // MODELS
    for model in &file.models {
        write_model(&mut lines, model)?;
    }

    lines.push("[End]".into());
    let mut written = lines.join("\n");
    written.push('\n');
    Ok(written)
}

fn write_model(lines: &mut Vec<String>, model: &Model) -> Result<(), String> {
    lines.push(keyword("Model", &model.name));
    lines.push(row(&["Model_type", &model.model_type], &[KEYWORD_WIDTH]));
    if let Some(polarity) = &model.polarity {
        lines.push(row(&["Polarity", polarity], &[KEYWORD_WIDTH]));
    }
    for (name, value) in [("Vinl", model.vinl), ("Vinh", model.vinh)] {
        if let Some(value) = value {
            lines.push(format!("{name} = {}", number(value)));
        }
    }
    lines.push(column_header("|"));
    lines.push(numbers_row("C_comp", &model.c_comp));
    lines.push("|".into());

    // RANGES
    lines.push(column_header("|"));
    lines.push(numbers_row("[Temperature Range]", &model.temperature_range));
    lines.push(numbers_row("[Voltage Range]", &model.voltage_range));
    lines.push("|".into());

    // I-V TABLES
    let tables = [
        ("Pulldown", &model.pulldown),
        ("Pullup", &model.pullup),
        ("GND Clamp", &model.gnd_clamp),
        ("POWER Clamp", &model.power_clamp),
    ];
    for (name, table) in tables {
        if let Some(table) = table {
            write_iv_table(lines, name, table).map_err(|error| format!("[Model] {}: {error}", model.name))?;
        }
    }

    // TRANSIENT
    if let Some(ramp) = &model.ramp {
        write_ramp(lines, ramp).map_err(|error| format!("[Model] {}: {error}", model.name))?;
    }
    for (name, tables) in [("Rising Waveform", &model.rising), ("Falling Waveform", &model.falling)] {
        for table in tables {
            write_waveform(lines, name, table).map_err(|error| format!("[Model] {}: {error}", model.name))?;
        }
    }

    // EXTERNAL MODEL
    if let Some(block) = &model.external_model {
        write_external_model(lines, block).map_err(|error| format!("[Model] {}: {error}", model.name))?;
    }
    Ok(())
}

fn write_external_model(lines: &mut Vec<String>, block: &ExternalModel) -> Result<(), String> {
    let names = [block.language.as_str()]
        .into_iter()
        .chain(block.ports.iter().map(String::as_str))
        .chain(block.corners.iter().flat_map(|line| [line.corner.as_str(), line.file.as_str(), line.circuit.as_str()]))
        .chain(block.d_to_a.iter().flat_map(|line| [line.digital.as_str(), line.port.as_str(), line.reference.as_str(), line.corner.as_str()]))
        .chain(block.a_to_d.iter().flat_map(|line| [line.digital.as_str(), line.port.as_str(), line.reference.as_str(), line.corner.as_str()]));
    for name in names {
        if name.is_empty() || name.contains(|character: char| character.is_whitespace() || character == '|') {
            return Err(format!("[External Model]: '{name}' is not one word"));
        }
    }

    let start = lines.len();
    lines.push("[External Model]".into());
    lines.push(row(&["Language", &block.language], &[KEYWORD_WIDTH]));
    let corner_widths = [KEYWORD_WIDTH, 8, 40];
    lines.push(row(&["| Corner", "name", "file_name", "circuit_name"], &corner_widths));
    for line in &block.corners {
        lines.push(row(&["Corner", &line.corner, &line.file, &line.circuit], &corner_widths));
    }
    lines.push(row(&["Ports", &block.ports.join(" ")], &[KEYWORD_WIDTH]));
    let converter_widths = [9, 10, 8, 9, 17, 17, 17, 17];
    if !block.d_to_a.is_empty() {
        lines.push(row(&["| D_to_A", "d_port", "port1", "port2", "vlow", "vhigh", "trise", "tfall", "corner_name"], &converter_widths));
    }
    for line in &block.d_to_a {
        let values = [line.vlow, line.vhigh, line.trise, line.tfall].map(number);
        lines.push(row(&["D_to_A", &line.digital, &line.port, &line.reference, &values[0], &values[1], &values[2], &values[3], &line.corner], &converter_widths));
    }
    if !block.a_to_d.is_empty() {
        lines.push(row(&["| A_to_D", "d_port", "port1", "port2", "vlow", "vhigh", "corner_name"], &converter_widths));
    }
    for line in &block.a_to_d {
        let values = [line.vlow, line.vhigh].map(number);
        lines.push(row(&["A_to_D", &line.digital, &line.port, &line.reference, &values[0], &values[1], &line.corner], &converter_widths));
    }
    lines.push("[End External Model]".into());
    lines.push("|".into());

    // Names that long are ours to shorten, not the reader's to fold
    if let Some(long) = lines[start..].iter().find(|line| line.chars().count() > LINE_WIDTH) {
        return Err(format!("[External Model]: the line '{long}' is longer than {LINE_WIDTH} characters"));
    }
    Ok(())
}

fn write_iv_table(lines: &mut Vec<String>, name: &str, table: &IvTable) -> Result<(), String> {
    lines.push(format!("[{name}]"));
    write_rows(lines, name, ["| Voltage", "I(typ)", "I(min)", "I(max)"], &table.voltage, &table.current)
}

fn write_ramp(lines: &mut Vec<String>, ramp: &Ramp) -> Result<(), String> {
    let widths = [RAMP_LABEL_WIDTH, RAMP_COLUMN_WIDTH, RAMP_COLUMN_WIDTH];
    lines.push("[Ramp]".into());
    lines.push(row(&["| variable", "typ", "min", "max"], &widths));
    for (label, edge) in [("dV/dt_r", &ramp.rising), ("dV/dt_f", &ramp.falling)] {
        let cells = fractions(edge).map_err(|error| format!("[Ramp] {label}: {error}"))?;
        lines.push(row(&[label, &cells[0], &cells[1], &cells[2]], &widths));
    }
    lines.push(format!("R_load = {}", number(ramp.r_load)));
    lines.push("|".into());
    Ok(())
}

fn write_waveform(lines: &mut Vec<String>, name: &str, table: &VtTable) -> Result<(), String> {
    lines.push(format!("[{name}]"));
    lines.push(format!("R_fixture = {}", number(table.r_fixture)));
    lines.push(format!("V_fixture = {}", number(table.v_fixture[0])));
    lines.push(format!("V_fixture_min = {}", number(table.v_fixture[1])));
    lines.push(format!("V_fixture_max = {}", number(table.v_fixture[2])));
    write_rows(lines, name, ["| time", "V(typ)", "V(min)", "V(max)"], &table.time, &table.voltage)
}

// A column shorter than the first is a bug in the caller, and writing fewer rows would hide it
fn write_rows(lines: &mut Vec<String>, name: &str, header: [&str; 4], first: &[f64], columns: &[Column; 3]) -> Result<(), String> {
    for (column, values) in COLUMNS.iter().zip(columns) {
        assert_eq!(values.len(), first.len(), "[{name}]: column {column} and the first column differ in length");
    }
    if let Some(row) = columns[0].iter().position(Option::is_none) {
        return Err(format!("[{name}]: the typ column is NA in row {}, where IBIS needs a number", row + 1));
    }

    lines.push(table_line(&header));
    for (index, value) in first.iter().enumerate() {
        let cells = [Some(*value), columns[0][index], columns[1][index], columns[2][index]].map(optional);
        lines.push(table_line(&cells.each_ref().map(String::as_str)));
    }
    lines.push("|".into());
    Ok(())
}

// NUMBERS

// Ten digits, within 1e-9 relative
fn number(value: f64) -> String {
    format!("{value:.9e}")
}

fn optional(value: Option<f64>) -> String {
    value.map_or_else(|| "NA".into(), number)
}

// One NA stands for dV and dt together, so a column NA in only one of them can't be written
fn fractions(edge: &RampEdge) -> Result<[String; 3], String> {
    let cell = |column: usize| -> Result<String, String> {
        Ok(edge.fraction(column)?.map_or_else(|| "NA".into(), |(dv, dt)| format!("{}/{}", number(dv), number(dt))))
    };
    Ok([cell(0)?, cell(1)?, cell(2)?])
}

// LINES

fn keyword(name: &str, value: &str) -> String {
    row(&[&format!("[{name}]"), value], &[KEYWORD_WIDTH])
}

fn column_header(label: &str) -> String {
    row(&[label, "typ", "min", "max"], &[KEYWORD_WIDTH, COLUMN_WIDTH, COLUMN_WIDTH])
}

fn numbers_row(label: &str, values: &Typed) -> String {
    let cells = values.cells().map(optional);
    row(&[label, &cells[0], &cells[1], &cells[2]], &[KEYWORD_WIDTH, COLUMN_WIDTH, COLUMN_WIDTH])
}

fn table_line(cells: &[&str; 4]) -> String {
    row(cells, &[COLUMN_WIDTH; 3])
}

// At least one space between cells
fn row(cells: &[&str], widths: &[usize]) -> String {
    let mut line = String::new();
    for (index, cell) in cells.iter().enumerate() {
        line.push_str(cell);
        let Some(width) = widths.get(index) else { break };
        let padding = width.saturating_sub(cell.chars().count()).max(1);
        line.extend(std::iter::repeat_n(' ', padding));
    }
    line.trim_end().to_string()
}

// TEXT

/// Each line of the text stays a line of the file. A line that fits after the keyword column
/// is indented to it, a longer one starts in column 1, and one longer than a file line is refused.
/// Where the text holds a |, the comment character is changed around the block.
fn write_text(lines: &mut Vec<String>, name: &str, text: &str) -> Result<(), String> {
    let comment = if text.contains('|') {
        let character = COMMENT_CHARACTERS
            .chars()
            .find(|character| !text.contains(*character))
            .ok_or(format!("[{name}]: the text holds every character that [Comment Char] may select"))?;
        lines.push(keyword("Comment Char", &format!("{character}_char")));
        true
    } else {
        false
    };

    // Text a reader would not give back
    if !text.is_ascii() {
        return Err(format!("[{name}]: the text holds characters outside ASCII, which IBIS files do not"));
    }
    if text.starts_with('\n') || text.ends_with('\n') {
        return Err(format!("[{name}]: the text begins or ends with a line break, which a reader drops"));
    }

    let indent = " ".repeat(KEYWORD_WIDTH);
    let mut first = true;
    for line in text.lines() {
        let length = line.chars().count();
        if line.trim() != line {
            return Err(format!("[{name}]: the text line '{line}' begins or ends with blanks, which a reader drops"));
        }
        if length > LINE_WIDTH {
            return Err(format!("[{name}]: a text line of {length} characters can't keep its line break within {LINE_WIDTH} characters"));
        }
        if line.starts_with('[') {
            return Err(format!("[{name}]: the text line '{line}' begins with [, which a reader that skips indents takes for a keyword"));
        }

        // Keyword line, then indented or full-width lines
        if first {
            first = false;
            if length <= LINE_WIDTH - KEYWORD_WIDTH {
                lines.push(keyword(name, line));
                continue;
            }
            lines.push(format!("[{name}]"));
        }
        if length <= LINE_WIDTH - KEYWORD_WIDTH {
            lines.push(format!("{indent}{line}").trim_end().to_string());
        } else {
            lines.push(line.to_string());
        }
    }
    if first {
        lines.push(format!("[{name}]"));
    }

    if comment {
        lines.push(keyword("Comment Char", "|_char"));
    }
    Ok(())
}
