use std::fmt::Write as _;

use super::{Beyond, Curve, Device, MacroModel, OutputDevice, PadNetwork, Predriver, Surface};

// SWITCHING CONSTANTS
pub const DRIVE_WIDTH: f64 = 5e-3; // V, the tanh width of the drive and enable states
pub const CLOCK_CAPACITANCE: f64 = 1e-12;
pub const CLOCK_CURRENT: f64 = 1e-3; // with the capacitance, 1 V/ns
pub const CLOCK_SECONDS_PER_VOLT: f64 = 1e-9;
pub const CLOCK_RESET: f64 = 1.0; // S, a 1 ps reset
pub const CLOCK_CLAMP: f64 = 1.0; // S past the clamp voltage
pub const CLOCK_MARGIN: f64 = 0.01; // V past the last coefficient time
pub const GATE_LEAK: f64 = 1e-12; // S from each gate to pd_ref
pub const GROUP: usize = 16; // segments picked without a branch

const KEYWORDS: [&str; 12] = [
    "module", "endmodule", "analog", "begin", "end", "function", "real", "electrical", "input",
    "inout", "parameter", "above",
];

// MODULE

/// The Verilog-A module of one macro-model. Every table is written out as
/// piecewise-linear code that reads it exactly as `curve_at` and `surface_at` do.
pub fn module_text(model: &MacroModel) -> Result<String, String> {
    check_model(model).map_err(|error| format!("macro-model {} at {}: {error}", model.cell, model.corner))?;

    let mut text = String::new();
    writeln!(text, "// Macro-model of {} at {}", model.cell, model.corner).unwrap();
    writeln!(text, "`include \"disciplines.vams\"").unwrap();
    writeln!(text).unwrap();

    let ports: &[&str] = match (model.has_driver(), model.enable) {
        (false, _) => &["pad", "pu_ref", "pd_ref"],
        (true, false) => &["pad", "pu_ref", "pd_ref", "drive"],
        (true, true) => &["pad", "pu_ref", "pd_ref", "drive", "enable"],
    };
    writeln!(text, "module {}({});", model.module, ports.join(", ")).unwrap();
    writeln!(text, "inout {};", ports.join(", ")).unwrap();
    writeln!(text, "electrical {};", ports.join(", ")).unwrap();
    writeln!(text, "electrical pad_branch;").unwrap();

    match (&model.nmos, &model.pmos, &model.ngate, &model.pgate) {
        (Some(nmos), Some(pmos), Some(ngate), Some(pgate)) => {
            driver_text(&mut text, model, [nmos, pmos], [ngate, pgate]);
        }
        _ => {
            writeln!(text).unwrap();
            clamp_functions(&mut text, model);
            writeln!(text, "analog begin").unwrap();
            pad_text(&mut text, &model.pad);
            writeln!(text, "end").unwrap();
        }
    }

    writeln!(text, "endmodule").unwrap();
    Ok(text)
}

fn driver_text(text: &mut String, model: &MacroModel, devices: [&OutputDevice; 2], gates: [&Predriver; 2]) {
    writeln!(text, "electrical ngate, pgate, rise_clock, fall_clock;").unwrap();
    writeln!(text, "(* type=\"instance\" *) parameter real off = 0 from [0:1];").unwrap();
    writeln!(text, "real driven, enabled, rise_time, fall_time;").unwrap();
    writeln!(text, "real ngate_up, ngate_down, pgate_up, pgate_down;").unwrap();
    writeln!(text).unwrap();

    // tables
    for gate in gates {
        let name = gate.gate.gate();
        curve_function(text, &format!("{name}_high"), &gate.high, Beyond::Hold);
        curve_function(text, &format!("{name}_low"), &gate.low, Beyond::Hold);
        curve_function(text, &format!("{name}_rise_up"), &gate.rise_up, Beyond::Hold);
        curve_function(text, &format!("{name}_rise_down"), &gate.rise_down, Beyond::Hold);
        curve_function(text, &format!("{name}_fall_up"), &gate.fall_up, Beyond::Hold);
        curve_function(text, &format!("{name}_fall_down"), &gate.fall_down, Beyond::Hold);
    }
    for device in devices {
        let name = device.device.name();
        surface_function(text, &format!("{name}_current"), &device.current, Beyond::Hold);
        surface_function(text, &format!("{name}_gate_charge"), &device.gate_charge, Beyond::Extend);
        surface_function(text, &format!("{name}_drain_charge"), &device.drain_charge, Beyond::Extend);
    }
    clamp_functions(text, model);

    writeln!(text, "analog begin").unwrap();

    // drive and enable states
    let half = number(model.vdd / 2.0);
    let width = number(DRIVE_WIDTH);
    writeln!(text, "    driven = 0.5 * (1 + tanh((V(drive, pd_ref) - {half}) / {width}));").unwrap();
    if model.enable {
        writeln!(text, "    enabled = 0.5 * (1 + tanh((V(enable, pd_ref) - {half}) / {width})) * (1 - off);").unwrap();
    } else {
        writeln!(text, "    enabled = 1 - off;").unwrap();
    }
    writeln!(text).unwrap();

    // edge clocks
    // The time since each edge lives on a node, because a compiled module keeps no variable from one evaluation to the next.
    let rise_last = gates.iter().flat_map(|gate| [&gate.rise_up, &gate.rise_down]);
    let fall_last = gates.iter().flat_map(|gate| [&gate.fall_up, &gate.fall_down]);
    clock_text(text, "rise_clock", "driven", clamp_voltage(rise_last));
    clock_text(text, "fall_clock", "(1 - driven)", clamp_voltage(fall_last));
    let seconds = number(CLOCK_SECONDS_PER_VOLT);
    writeln!(text, "    rise_time = V(rise_clock) * {seconds};").unwrap();
    writeln!(text, "    fall_time = V(fall_clock) * {seconds};").unwrap();
    writeln!(text).unwrap();

    // pre-drivers
    for gate in gates {
        let name = gate.gate.gate();
        let (up_off, down_off) = match gate.gate {
            Device::Nmos => (0, 1),
            Device::Pmos => (1, 0),
        };
        for (side, off_value) in [("up", up_off), ("down", down_off)] {
            writeln!(
                text,
                "    {name}_{side} = enabled * (driven * {name}_rise_{side}(rise_time) + (1 - driven) * {name}_fall_{side}(fall_time)) + (1 - enabled) * {off_value};"
            )
            .unwrap();
        }
        writeln!(text, "    I(pu_ref, {name}) <+ {name}_up * {name}_high(V({name}, pd_ref));").unwrap();
        writeln!(text, "    I({name}, pd_ref) <+ -{name}_down * {name}_low(V({name}, pd_ref));").unwrap();
        writeln!(
            text,
            "    I({name}, pd_ref) <+ ddt({} * V({name}, pd_ref)) + {} * V({name}, pd_ref);",
            number(gate.capacitance),
            number(GATE_LEAK)
        )
        .unwrap();
        writeln!(text).unwrap();
    }

    // output devices
    writeln!(text, "    I(pad, pd_ref) <+ nmos_current(V(ngate, pd_ref), V(pad, pd_ref));").unwrap();
    writeln!(text, "    I(ngate, pd_ref) <+ ddt(nmos_gate_charge(V(ngate, pd_ref), V(pad, pd_ref)));").unwrap();
    writeln!(text, "    I(pad, pd_ref) <+ ddt(nmos_drain_charge(V(ngate, pd_ref), V(pad, pd_ref)));").unwrap();
    writeln!(text, "    I(pad, pu_ref) <+ pmos_current(V(pu_ref, pgate), V(pu_ref, pad));").unwrap();
    writeln!(text, "    I(pgate, pu_ref) <+ ddt(pmos_gate_charge(V(pu_ref, pgate), V(pu_ref, pad)));").unwrap();
    writeln!(text, "    I(pad, pu_ref) <+ ddt(pmos_drain_charge(V(pu_ref, pgate), V(pu_ref, pad)));").unwrap();
    writeln!(text).unwrap();

    pad_text(text, &model.pad);
    writeln!(text, "end").unwrap();
}

fn clock_text(text: &mut String, node: &str, state: &str, clamp: f64) {
    writeln!(
        text,
        "    I({node}) <+ ddt({} * V({node})) - {} * {state} + {} * (1 - {state}) * V({node});",
        number(CLOCK_CAPACITANCE),
        number(CLOCK_CURRENT),
        number(CLOCK_RESET)
    )
    .unwrap();
    writeln!(text, "    I({node}) <+ {} * max(V({node}) - {}, 0);", number(CLOCK_CLAMP), number(clamp)).unwrap();
}

/// The clock voltage a settled drive holds: just past the last time of the edge's coefficient curves.
fn clamp_voltage<'a>(curves: impl Iterator<Item = &'a Curve>) -> f64 {
    let last = curves.map(|curve| curve.x[curve.x.len() - 1]).fold(0.0, f64::max);
    last / CLOCK_SECONDS_PER_VOLT + CLOCK_MARGIN
}

fn clamp_functions(text: &mut String, model: &MacroModel) {
    curve_function(text, "gnd_clamp", &model.gnd_clamp, Beyond::Hold);
    curve_function(text, "power_clamp", &model.power_clamp, Beyond::Hold);
}

fn pad_text(text: &mut String, pad: &PadNetwork) {
    writeln!(text, "    I(pad, pd_ref) <+ gnd_clamp(V(pad, pd_ref));").unwrap();
    writeln!(text, "    I(pad, pu_ref) <+ power_clamp(V(pu_ref, pad));").unwrap();
    writeln!(text, "    I(pad, pd_ref) <+ ddt({} * V(pad, pd_ref));", number(pad.c1)).unwrap();
    writeln!(text, "    I(pad, pad_branch) <+ V(pad, pad_branch) / {};", number(pad.r2)).unwrap();
    writeln!(text, "    I(pad_branch, pd_ref) <+ ddt({} * V(pad_branch, pd_ref));", number(pad.c2)).unwrap();
}

// TABLES AS CODE
// openvaf inlines every function into one evaluation routine and takes time
// that grows faster than its size, mostly per basic block. A lookup therefore
// branches only down to groups of GROUP segments, and inside a group picks its
// segment by exact 0/1 steps, floor() of a tanh(), which cost no block.

/// One curve as an analog function of `at`.
fn curve_function(text: &mut String, name: &str, curve: &Curve, beyond: Beyond) {
    writeln!(text, "analog function real {name};").unwrap();
    writeln!(text, "    input at;").unwrap();
    writeln!(text, "    real at;").unwrap();
    writeln!(text, "    real x0, x1, y0, y1{};", past_names()).unwrap();
    writeln!(text, "    begin").unwrap();

    let (x, y) = (&curve.x, &curve.y);
    let last = x.len() - 1;
    let lookup = Lookup {
        argument: "at",
        axis: x,
        names: ["x0", "x1", "y0", "y1"],
        segment: &|k| [x[k], x[k + 1], y[k], y[k + 1]],
        first: [0.0, 1.0, y[0], y[0]],
        last: [0.0, 1.0, y[last], y[last]],
    };
    lookup.write(text, 2, beyond);
    line(text, 2, &format!("{name} = y0 + (y1 - y0) * (at - x0) / (x1 - x0);"));

    writeln!(text, "    end").unwrap();
    writeln!(text, "endfunction").unwrap();
    writeln!(text).unwrap();
}

/// One surface: a function per column, and one that reads only the two
/// columns around the gate drive and blends them.
fn surface_function(text: &mut String, name: &str, surface: &Surface, beyond: Beyond) {
    for (index, column) in surface.columns.iter().enumerate() {
        curve_function(text, &format!("{name}_{index}"), column, beyond);
    }

    writeln!(text, "analog function real {name};").unwrap();
    writeln!(text, "    input gate_at, pad_at;").unwrap();
    writeln!(text, "    real gate_at, pad_at;").unwrap();
    writeln!(text, "    real lower_column, upper_column, g0, g1, lower, upper, value{};", past_names()).unwrap();
    writeln!(text, "    begin").unwrap();

    let axis = &surface.gate;
    let last = (axis.len() - 1) as f64;
    let lookup = Lookup {
        argument: "gate_at",
        axis,
        names: ["lower_column", "upper_column", "g0", "g1"],
        segment: &|k| [k as f64, (k + 1) as f64, axis[k], axis[k + 1]],
        first: [0.0, 0.0, 0.0, 1.0],
        last: [last, last, 0.0, 1.0],
    };
    lookup.write(text, 2, beyond);

    // Each column is written once, so openvaf inlines it once.
    line(text, 2, "lower = 0;");
    line(text, 2, "upper = 0;");
    for index in 0..surface.columns.len() {
        let column = number(index as f64);
        line(text, 2, &format!("if (lower_column == {column} || upper_column == {column}) begin"));
        line(text, 3, &format!("value = {name}_{index}(pad_at);"));
        line(text, 3, &format!("if (lower_column == {column}) lower = value;"));
        line(text, 3, &format!("if (upper_column == {column}) upper = value;"));
        line(text, 2, "end");
    }
    line(text, 2, &format!("{name} = lower + (upper - lower) * ((gate_at - g0) / (g1 - g0));"));

    writeln!(text, "    end").unwrap();
    writeln!(text, "endfunction").unwrap();
    writeln!(text).unwrap();
}

/// Code that sets four variables to the constants of the segment of `axis`
/// holding the argument: segment k holds axis[k] <= argument < axis[k + 1],
/// and the end segments take what lies past them. Held tables set `first`
/// or `last` past the ends, constants that make the reading the end value.
struct Lookup<'a> {
    argument: &'a str,
    axis: &'a [f64],
    names: [&'a str; 4],
    segment: &'a dyn Fn(usize) -> [f64; 4],
    first: [f64; 4],
    last: [f64; 4],
}

impl Lookup<'_> {
    fn write(&self, text: &mut String, indent: usize, beyond: Beyond) {
        let last = self.axis.len() - 1;
        if last == 0 {
            self.assign(text, indent, &self.first);
            return;
        }
        if beyond == Beyond::Hold {
            line(text, indent, &format!("if ({} <= {})", self.argument, number(self.axis[0])));
            self.assign(text, indent + 1, &self.first);
            line(text, indent, &format!("else if ({} >= {})", self.argument, number(self.axis[last])));
            self.assign(text, indent + 1, &self.last);
            line(text, indent, "else");
            self.tree(text, indent + 1, 0, last - 1);
        } else {
            self.tree(text, indent, 0, last - 1);
        }
    }

    fn tree(&self, text: &mut String, indent: usize, first: usize, last: usize) {
        if last - first < GROUP {
            self.group(text, indent, first, last);
            return;
        }
        let middle = (first + last + 1) / 2;
        line(text, indent, &format!("if ({} < {})", self.argument, number(self.axis[middle])));
        self.tree(text, indent + 1, first, middle - 1);
        line(text, indent, "else");
        self.tree(text, indent + 1, middle, last);
    }

    /// Segments `first` to `last`: past_j is exactly 1 where the argument has
    /// reached breakpoint first + j and 0 before it, so one weight below is 1
    /// and the others 0, and each sum is exactly one segment's constant.
    fn group(&self, text: &mut String, indent: usize, first: usize, last: usize) {
        if first == last {
            self.assign(text, indent, &(self.segment)(first));
            return;
        }
        line(text, indent, "begin");
        for j in 1..=last - first {
            let breakpoint = number(self.axis[first + j]);
            line(text, indent + 1, &format!("past_{j} = 1 + floor(tanh({} - {breakpoint}) / 2);", self.argument));
        }
        let weight = |k: usize| match k - first {
            0 => "(1 - past_1)".to_string(),
            j if k == last => format!("past_{j}"),
            j => format!("(past_{j} - past_{})", j + 1),
        };
        for (slot, name) in self.names.iter().enumerate() {
            let terms: Vec<String> = (first..=last)
                .map(|k| format!("{} * {}", weight(k), number((self.segment)(k)[slot])))
                .collect();
            line(text, indent + 1, &format!("{name} = {};", terms.join(" + ")));
        }
        line(text, indent, "end");
    }

    fn assign(&self, text: &mut String, indent: usize, values: &[f64; 4]) {
        line(text, indent, "begin");
        for (name, value) in self.names.iter().zip(values) {
            line(text, indent + 1, &format!("{name} = {};", number(*value)));
        }
        line(text, indent, "end");
    }
}

fn past_names() -> String {
    (1..GROUP).map(|j| format!(", past_{j}")).collect()
}

fn line(text: &mut String, indent: usize, content: &str) {
    for _ in 0..indent {
        text.push_str("    ");
    }
    text.push_str(content);
    text.push('\n');
}

/// The shortest text that reads back as exactly this value.
fn number(value: f64) -> String {
    if value.is_sign_negative() {
        format!("({value:e})")
    } else {
        format!("{value:e}")
    }
}

// CHECKS

fn check_model(model: &MacroModel) -> Result<(), String> {
    check_name(&model.module)?;
    for (name, value) in [("vdd", model.vdd), ("vcc", model.vcc)] {
        if !(value.is_finite() && value > 0.0) {
            return Err(format!("{name} {value} is not a positive voltage"));
        }
    }
    check_network(&model.pad)?;
    check_curve("gnd_clamp", &model.gnd_clamp)?;
    check_curve("power_clamp", &model.power_clamp)?;

    match (&model.nmos, &model.pmos, &model.ngate, &model.pgate) {
        (None, None, None, None) if model.enable => Err("an enable port needs a driver".to_string()),
        (None, None, None, None) => Ok(()),
        (Some(nmos), Some(pmos), Some(ngate), Some(pgate)) => {
            check_device(nmos, Device::Nmos)?;
            check_device(pmos, Device::Pmos)?;
            check_predriver(ngate, Device::Nmos)?;
            check_predriver(pgate, Device::Pmos)
        }
        _ => Err("a driver needs both output devices and both pre-drivers".to_string()),
    }
}

fn check_name(name: &str) -> Result<(), String> {
    let mut characters = name.chars();
    let first_fits = characters.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if !first_fits || !characters.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(format!("module name {name:?} is not a Verilog-A identifier"));
    }
    if KEYWORDS.contains(&name) {
        return Err(format!("module name {name:?} is a Verilog-A keyword"));
    }
    Ok(())
}

fn check_network(pad: &PadNetwork) -> Result<(), String> {
    let fits = pad.c1.is_finite() && pad.c1 >= 0.0 && pad.c2.is_finite() && pad.c2 >= 0.0 && pad.r2.is_finite() && pad.r2 > 0.0;
    if !fits {
        return Err(format!(
            "pad network c1 {:e}, r2 {:e}, c2 {:e} is not positive",
            pad.c1, pad.r2, pad.c2
        ));
    }
    Ok(())
}

fn check_device(device: &OutputDevice, expected: Device) -> Result<(), String> {
    if device.device != expected {
        return Err(format!("the {} slot holds the {}", expected.name(), device.device.name()));
    }
    let name = expected.name();
    check_surface(&format!("{name} current"), &device.current)?;
    check_surface(&format!("{name} gate charge"), &device.gate_charge)?;
    check_surface(&format!("{name} drain charge"), &device.drain_charge)
}

fn check_predriver(predriver: &Predriver, expected: Device) -> Result<(), String> {
    let name = expected.gate();
    if predriver.gate != expected {
        return Err(format!("the {name} pre-driver is the {}'s", predriver.gate.gate()));
    }
    if !(predriver.capacitance.is_finite() && predriver.capacitance >= 0.0) {
        return Err(format!("{name} pre-driver capacitance {:e} is not positive", predriver.capacitance));
    }
    let curves = [
        ("I_H", &predriver.high),
        ("I_L", &predriver.low),
        ("rise_up", &predriver.rise_up),
        ("rise_down", &predriver.rise_down),
        ("fall_up", &predriver.fall_up),
        ("fall_down", &predriver.fall_down),
    ];
    for (label, curve) in curves {
        check_curve(&format!("{name} {label}"), curve)?;
    }
    Ok(())
}

fn check_surface(name: &str, surface: &Surface) -> Result<(), String> {
    if surface.gate.is_empty() {
        return Err(format!("{name} has no columns"));
    }
    if surface.gate.len() != surface.columns.len() {
        return Err(format!(
            "{name} has {} gate values for {} columns",
            surface.gate.len(),
            surface.columns.len()
        ));
    }
    check_rising(&format!("{name} gate axis"), &surface.gate)?;
    for (index, column) in surface.columns.iter().enumerate() {
        check_curve(&format!("{name} column {index}"), column)?;
    }
    Ok(())
}

fn check_curve(name: &str, curve: &Curve) -> Result<(), String> {
    if curve.x.is_empty() {
        return Err(format!("{name} is empty"));
    }
    if curve.x.len() != curve.y.len() {
        return Err(format!("{name} has {} x for {} y", curve.x.len(), curve.y.len()));
    }
    check_rising(name, &curve.x)?;
    if let Some(index) = curve.y.iter().position(|value| !value.is_finite()) {
        return Err(format!("{name} has y {} at point {index}", curve.y[index]));
    }
    Ok(())
}

fn check_rising(name: &str, values: &[f64]) -> Result<(), String> {
    if let Some(index) = values.iter().position(|value| !value.is_finite()) {
        return Err(format!("{name} has x {} at point {index}", values[index]));
    }
    if let Some(index) = values.windows(2).position(|pair| pair[1] <= pair[0]) {
        return Err(format!(
            "{name} does not rise at point {}: {:e} after {:e}",
            index + 1,
            values[index + 1],
            values[index]
        ));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use std::collections::HashMap;

    use super::*;
    use crate::macro_model::{curve_at, surface_at};

    fn curve(x: &[f64], y: &[f64]) -> Curve {
        Curve { x: x.to_vec(), y: y.to_vec() }
    }

    // INTERPRETER
    // Runs the analog functions of a generated text, so a reading can be set
    // against curve_at and surface_at bit for bit.

    #[derive(Debug)]
    enum Expr {
        Number(f64),
        Name(String),
        Negate(Box<Expr>),
        Binary(String, Box<Expr>, Box<Expr>),
        Call(String, Vec<Expr>),
    }

    #[derive(Debug)]
    enum Statement {
        If(Expr, Box<Statement>, Option<Box<Statement>>),
        Block(Vec<Statement>),
        Assign(String, Expr),
    }

    struct Function {
        inputs: Vec<String>,
        body: Vec<Statement>,
    }

    struct Parser {
        tokens: Vec<String>,
        at: usize,
    }

    fn tokens(text: &str) -> Vec<String> {
        let mut tokens = Vec::new();
        let characters: Vec<char> = text.chars().collect();
        let mut index = 0;
        while index < characters.len() {
            let c = characters[index];
            if c.is_whitespace() {
                index += 1;
            } else if c.is_ascii_alphanumeric() || c == '_' || c == '.' {
                let start = index;
                while index < characters.len() {
                    let d = characters[index];
                    let exponent_sign = (d == '-' || d == '+') && characters[index - 1] == 'e' && characters[start].is_ascii_digit();
                    if !(d.is_ascii_alphanumeric() || d == '_' || d == '.' || exponent_sign) {
                        break;
                    }
                    index += 1;
                }
                tokens.push(characters[start..index].iter().collect());
            } else {
                let pair: String = characters[index..(index + 2).min(characters.len())].iter().collect();
                let width = if ["<=", ">=", "==", "||"].contains(&pair.as_str()) { 2 } else { 1 };
                tokens.push(characters[index..index + width].iter().collect());
                index += width;
            }
        }
        tokens
    }

    impl Parser {
        fn peek(&self) -> &str {
            &self.tokens[self.at]
        }

        fn take(&mut self) -> String {
            self.at += 1;
            self.tokens[self.at - 1].clone()
        }

        fn expect(&mut self, token: &str) {
            assert_eq!(self.take(), token, "at token {}", self.at);
        }

        fn statement(&mut self) -> Statement {
            match self.peek() {
                "if" => {
                    self.take();
                    self.expect("(");
                    let condition = self.expression(0);
                    self.expect(")");
                    let taken = Box::new(self.statement());
                    let otherwise = (self.peek() == "else").then(|| {
                        self.take();
                        Box::new(self.statement())
                    });
                    Statement::If(condition, taken, otherwise)
                }
                "begin" => {
                    self.take();
                    let mut statements = Vec::new();
                    while self.peek() != "end" {
                        statements.push(self.statement());
                    }
                    self.take();
                    Statement::Block(statements)
                }
                _ => {
                    let name = self.take();
                    self.expect("=");
                    let value = self.expression(0);
                    self.expect(";");
                    Statement::Assign(name, value)
                }
            }
        }

        fn expression(&mut self, level: usize) -> Expr {
            const LEVELS: [&[&str]; 5] = [&["||"], &["=="], &["<", "<=", ">="], &["+", "-"], &["*", "/"]];
            if level == LEVELS.len() {
                return self.unary();
            }
            let mut left = self.expression(level + 1);
            while LEVELS[level].contains(&self.peek()) {
                let operator = self.take();
                let right = self.expression(level + 1);
                left = Expr::Binary(operator, Box::new(left), Box::new(right));
            }
            left
        }

        fn unary(&mut self) -> Expr {
            let token = self.take();
            if token == "-" {
                return Expr::Negate(Box::new(self.unary()));
            }
            if token == "(" {
                let inner = self.expression(0);
                self.expect(")");
                return inner;
            }
            if let Ok(value) = token.parse::<f64>() {
                return Expr::Number(value);
            }
            if self.peek() == "(" {
                self.take();
                let mut arguments = vec![self.expression(0)];
                while self.peek() == "," {
                    self.take();
                    arguments.push(self.expression(0));
                }
                self.expect(")");
                return Expr::Call(token, arguments);
            }
            Expr::Name(token)
        }
    }

    fn functions(text: &str) -> HashMap<String, Function> {
        let mut found = HashMap::new();
        for chunk in text.split("analog function real ").skip(1) {
            let chunk = &chunk[..chunk.find("endfunction").unwrap()];
            let (name, rest) = chunk.split_once(';').unwrap();
            let input_line = rest.lines().find(|line| line.trim().starts_with("input")).unwrap();
            let inputs = input_line.trim().trim_start_matches("input").trim_end_matches(';').split(',').map(|input| input.trim().to_string()).collect();
            let body_start = rest.find("begin").unwrap();
            let mut parser = Parser { tokens: tokens(&rest[body_start..]), at: 0 };
            let Statement::Block(body) = parser.statement() else { panic!() };
            found.insert(name.trim().to_string(), Function { inputs, body });
        }
        found
    }

    fn call(all: &HashMap<String, Function>, name: &str, arguments: &[f64]) -> f64 {
        let function = &all[name];
        let mut values: HashMap<String, f64> = function.inputs.iter().cloned().zip(arguments.iter().copied()).collect();
        for statement in &function.body {
            execute(all, statement, &mut values);
        }
        values[name]
    }

    fn execute(all: &HashMap<String, Function>, statement: &Statement, values: &mut HashMap<String, f64>) {
        match statement {
            Statement::If(condition, taken, otherwise) => {
                if evaluate(all, condition, values) != 0.0 {
                    execute(all, taken, values);
                } else if let Some(otherwise) = otherwise {
                    execute(all, otherwise, values);
                }
            }
            Statement::Block(statements) => statements.iter().for_each(|inner| execute(all, inner, values)),
            Statement::Assign(name, value) => {
                let value = evaluate(all, value, values);
                values.insert(name.clone(), value);
            }
        }
    }

    fn evaluate(all: &HashMap<String, Function>, expression: &Expr, values: &HashMap<String, f64>) -> f64 {
        let truth = |value: bool| if value { 1.0 } else { 0.0 };
        match expression {
            Expr::Number(value) => *value,
            Expr::Name(name) => values[name],
            Expr::Negate(inner) => -evaluate(all, inner, values),
            Expr::Binary(operator, left, right) => {
                let (a, b) = (evaluate(all, left, values), evaluate(all, right, values));
                match operator.as_str() {
                    "+" => a + b,
                    "-" => a - b,
                    "*" => a * b,
                    "/" => a / b,
                    "<" => truth(a < b),
                    "<=" => truth(a <= b),
                    ">=" => truth(a >= b),
                    "==" => truth(a == b),
                    "||" => truth(a != 0.0 || b != 0.0),
                    _ => panic!("operator {operator}"),
                }
            }
            Expr::Call(name, arguments) => {
                let arguments: Vec<f64> = arguments.iter().map(|argument| evaluate(all, argument, values)).collect();
                match name.as_str() {
                    "floor" => arguments[0].floor(),
                    "tanh" => arguments[0].tanh(),
                    _ => call(all, name, &arguments),
                }
            }
        }
    }

    // READINGS

    fn long_curve() -> Curve {
        let x: Vec<f64> = (0..40).map(|k| -1.0 + 0.1 * k as f64 + 0.003 * (k % 3) as f64).collect();
        let y: Vec<f64> = x.iter().map(|v| (v * 2.3).sin() * 1e-3 + 1e-4 * v).collect();
        Curve { x, y }
    }

    fn probes(axis: &[f64]) -> Vec<f64> {
        let mut at = vec![axis[0] - 1.0, axis[axis.len() - 1] + 1.0];
        for pair in axis.windows(2) {
            at.extend([pair[0], pair[0] + (pair[1] - pair[0]) * 0.37, pair[1] - 1e-12]);
        }
        at.push(axis[axis.len() - 1]);
        at
    }

    #[test]
    fn curve_code_reads_as_curve_at() {
        let short = curve(&[-1.0, -0.25, 0.5, 1.5, 2.0, 3.3], &[2.0, -1.5, 0.75, 4.0, 3.25, -0.5]);
        for table in [short, long_curve()] {
            for beyond in [Beyond::Hold, Beyond::Extend] {
                let mut text = String::new();
                curve_function(&mut text, "table", &table, beyond);
                let all = functions(&text);
                for at in probes(&table.x) {
                    let expected = curve_at(&table, at, beyond);
                    let read = call(&all, "table", &[at]);
                    assert_eq!(read.to_bits(), expected.to_bits(), "{beyond:?} at {at}: {read} against {expected}");
                }
            }
        }
    }

    #[test]
    fn single_point_curve_is_constant() {
        let mut text = String::new();
        curve_function(&mut text, "flat", &curve(&[1.0], &[-2.5]), Beyond::Extend);
        let all = functions(&text);
        assert_eq!(call(&all, "flat", &[7.0]), -2.5);
        assert_eq!(call(&all, "flat", &[-7.0]), -2.5);
    }

    #[test]
    fn surface_code_reads_as_surface_at() {
        let mut columns = vec![
            curve(&[0.0, 1.0], &[1.0, 2.0]),
            curve(&[0.0, 2.0], &[3.0, 7.0]),
            curve(&[-1.0, 1.0, 3.0], &[5.0, 0.0, 11.0]),
        ];
        let mut gate = vec![0.0, 1.0, 2.5];
        for k in 0..20 {
            gate.push(3.0 + 0.2 * k as f64);
            let mut column = long_curve();
            column.y.iter_mut().for_each(|value| *value *= 1.0 + 0.1 * k as f64);
            columns.push(column);
        }
        let surface = Surface { gate, columns };
        for beyond in [Beyond::Hold, Beyond::Extend] {
            let mut text = String::new();
            surface_function(&mut text, "table", &surface, beyond);
            assert_eq!(text.matches("value = table_").count(), surface.columns.len());
            let all = functions(&text);
            for gate in probes(&surface.gate) {
                for pad in [-1.5, -0.4, 0.55, 1.0, 2.9, 3.0, 4.2] {
                    let expected = surface_at(&surface, gate, pad, beyond);
                    let read = call(&all, "table", &[gate, pad]);
                    assert_eq!(read.to_bits(), expected.to_bits(), "{beyond:?} at {gate}, {pad}: {read} against {expected}");
                }
            }
        }
    }

    #[test]
    fn long_axes_branch_only_between_groups() {
        let mut text = String::new();
        curve_function(&mut text, "table", &long_curve(), Beyond::Hold);
        assert_eq!(text.matches("if (at < ").count(), 3, "{text}");
        assert_eq!(text.matches("floor(tanh(").count(), 39 - 4, "{text}");
    }

    #[test]
    fn numbers_read_back_exactly() {
        for value in [0.1, -1e-15, 3.3, 1.0 / 3.0, 6.02214076e23, 0.0, -0.0] {
            let written = number(value);
            let read: f64 = written.trim_matches(|c| c == '(' || c == ')').parse().unwrap();
            assert_eq!(read.to_bits(), value.to_bits(), "{written}");
        }
        assert_eq!(number(-0.5), "(-5e-1)");
    }

    // CHECKS

    #[test]
    fn names_are_checked() {
        assert!(check_name("sg13g2_Out4mA_typ").is_ok());
        for name in ["", "4mA", "out-4", "above", "out 4"] {
            assert!(check_name(name).is_err(), "{name}");
        }
    }

    #[test]
    fn rising_axes_are_checked() {
        assert!(check_rising("x", &[0.0, 1.0, 2.0]).is_ok());
        let flat = check_rising("x", &[0.0, 1.0, 1.0]).unwrap_err();
        assert!(flat.contains("point 2"), "{flat}");
        assert!(check_rising("x", &[0.0, 2.0, 1.0]).is_err());
        assert!(check_rising("x", &[0.0, f64::NAN]).is_err());
        assert!(check_curve("y", &curve(&[0.0, 1.0], &[0.0, f64::INFINITY])).is_err());
        assert!(check_curve("y", &curve(&[], &[])).is_err());
        assert!(check_curve("y", &curve(&[0.0, 1.0], &[0.0])).is_err());
    }

    #[test]
    fn network_is_checked() {
        assert!(check_network(&PadNetwork { c1: 0.0, r2: 1e3, c2: 0.0 }).is_ok());
        assert!(check_network(&PadNetwork { c1: 1e-15, r2: 0.0, c2: 1e-15 }).is_err());
        assert!(check_network(&PadNetwork { c1: -1e-18, r2: 1e3, c2: 1e-15 }).is_err());
        assert!(check_network(&PadNetwork { c1: 1e-15, r2: 1e3, c2: -1e-18 }).is_err());
        assert!(check_network(&PadNetwork { c1: f64::NAN, r2: 1e3, c2: 1e-15 }).is_err());
    }

    #[test]
    fn clamp_sits_past_the_last_time() {
        let curves = [curve(&[0.0, 2e-9], &[0.0, 1.0]), curve(&[0.0, 3e-9], &[1.0, 0.0])];
        assert!((clamp_voltage(curves.iter()) - 3.01).abs() < 1e-12);
        assert!((clamp_voltage(curves.iter().rev()) - 3.01).abs() < 1e-12);
        assert!((clamp_voltage([curve(&[-1e-9], &[0.0])].iter()) - CLOCK_MARGIN).abs() < 1e-15);
    }
}
