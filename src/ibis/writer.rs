use super::{COLUMNS, IbisFile, IvTable, Model, Ramp, RampEdge, Triple, VtTable};

const LINE_WIDTH: usize = 120;
const KEYWORD_WIDTH: usize = 20;
const COLUMN_WIDTH: usize = 18;

// Widest fraction is 35 characters
const RAMP_LABEL_WIDTH: usize = 11;
const RAMP_COLUMN_WIDTH: usize = 36;

pub fn write(file: &IbisFile) -> String {
    let mut lines = Vec::new();

    // HEADER
    lines.push(keyword("IBIS Ver", &file.ibis_ver));
    lines.push(keyword("File Name", &file.file_name));
    lines.push(keyword("File Rev", &file.file_rev));
    write_text(&mut lines, "Source", &file.source);
    write_text(&mut lines, "Notes", &file.notes);
    write_text(&mut lines, "Disclaimer", &file.disclaimer);
    lines.push("|".into());

    // COMPONENT
    lines.push(keyword("Component", &file.component));
    lines.push(keyword("Manufacturer", &file.manufacturer));
    lines.push("[Package]".into());
    lines.push(column_header("| variable"));
    for (name, values) in ["R_pkg", "L_pkg", "C_pkg"].iter().zip(&file.package) {
        lines.push(optional_row(name, values));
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
        write_model(&mut lines, model);
    }

    lines.push("[End]".into());
    let mut written = lines.join("\n");
    written.push('\n');
    written
}

fn write_model(lines: &mut Vec<String>, model: &Model) {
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
            write_iv_table(lines, name, table);
        }
    }

    // TRANSIENT
    if let Some(ramp) = &model.ramp {
        write_ramp(lines, ramp);
    }
    for table in &model.rising {
        write_waveform(lines, "Rising Waveform", table);
    }
    for table in &model.falling {
        write_waveform(lines, "Falling Waveform", table);
    }
}

fn write_iv_table(lines: &mut Vec<String>, name: &str, table: &IvTable) {
    lines.push(format!("[{name}]"));
    write_rows(lines, name, ["| Voltage", "I(typ)", "I(min)", "I(max)"], &table.voltage, &table.current);
}

fn write_ramp(lines: &mut Vec<String>, ramp: &Ramp) {
    let widths = [RAMP_LABEL_WIDTH, RAMP_COLUMN_WIDTH, RAMP_COLUMN_WIDTH];
    lines.push("[Ramp]".into());
    lines.push(row(&["| variable", "typ", "min", "max"], &widths));
    for (label, edge) in [("dV/dt_r", &ramp.rising), ("dV/dt_f", &ramp.falling)] {
        let cells = fractions(edge);
        lines.push(row(&[label, &cells[0], &cells[1], &cells[2]], &widths));
    }
    lines.push(format!("R_load = {}", number(ramp.r_load)));
    lines.push("|".into());
}

fn write_waveform(lines: &mut Vec<String>, name: &str, table: &VtTable) {
    lines.push(format!("[{name}]"));
    lines.push(format!("R_fixture = {}", number(table.r_fixture)));
    lines.push(format!("V_fixture = {}", number(table.v_fixture[0])));
    lines.push(format!("V_fixture_min = {}", number(table.v_fixture[1])));
    lines.push(format!("V_fixture_max = {}", number(table.v_fixture[2])));
    write_rows(lines, name, ["| time", "V(typ)", "V(min)", "V(max)"], &table.time, &table.voltage);
}

// A column shorter than the first is a bug in the caller, and writing fewer rows would hide it
fn write_rows(lines: &mut Vec<String>, name: &str, header: [&str; 4], first: &[f64], columns: &[Vec<f64>; 3]) {
    for (column, values) in COLUMNS.iter().zip(columns) {
        assert_eq!(values.len(), first.len(), "[{name}]: column {column} and the first column differ in length");
    }

    lines.push(table_line(&header));
    for (index, value) in first.iter().enumerate() {
        let cells = [*value, columns[0][index], columns[1][index], columns[2][index]].map(number);
        lines.push(table_line(&cells.each_ref().map(String::as_str)));
    }
    lines.push("|".into());
}

// NUMBERS

// Ten digits, within 1e-9 relative
fn number(value: f64) -> String {
    format!("{value:.9e}")
}

fn optional(value: Option<f64>) -> String {
    value.map_or_else(|| "NA".into(), number)
}

fn fractions(edge: &RampEdge) -> [String; 3] {
    [0, 1, 2].map(|column| format!("{}/{}", number(edge.dv[column]), number(edge.dt[column])))
}

// LINES

fn keyword(name: &str, value: &str) -> String {
    row(&[&format!("[{name}]"), value], &[KEYWORD_WIDTH])
}

fn column_header(label: &str) -> String {
    row(&[label, "typ", "min", "max"], &[KEYWORD_WIDTH, COLUMN_WIDTH, COLUMN_WIDTH])
}

fn numbers_row(label: &str, values: &[f64; 3]) -> String {
    let cells = values.map(number);
    row(&[label, &cells[0], &cells[1], &cells[2]], &[KEYWORD_WIDTH, COLUMN_WIDTH, COLUMN_WIDTH])
}

fn optional_row(label: &str, values: &Triple) -> String {
    let cells = values.map(optional);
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

fn write_text(lines: &mut Vec<String>, name: &str, text: &str) {
    let indent = " ".repeat(KEYWORD_WIDTH);
    let mut wrapped = text.lines().flat_map(wrap);
    lines.push(keyword(name, &wrapped.next().unwrap_or_default()));
    for piece in wrapped {
        lines.push(format!("{indent}{piece}").trim_end().to_string());
    }
}

// Break at spaces, cut long words
fn wrap(line: &str) -> Vec<String> {
    let width = LINE_WIDTH - KEYWORD_WIDTH;
    if line.chars().count() <= width {
        return vec![line.to_string()];
    }

    let mut pieces = Vec::new();
    let mut current = String::new();
    for word in line.split_whitespace() {
        let characters: Vec<char> = word.chars().collect();
        for part in characters.chunks(width) {
            let length = current.chars().count();
            if length > 0 && length + 1 + part.len() > width {
                pieces.push(std::mem::take(&mut current));
            }
            if !current.is_empty() {
                current.push(' ');
            }
            current.extend(part);
        }
    }
    if !current.is_empty() {
        pieces.push(current);
    }
    pieces
}
