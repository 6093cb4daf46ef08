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

/// One curve as an analog function of `at`: a binary search over its segments.
fn curve_function(text: &mut String, name: &str, curve: &Curve, beyond: Beyond) {
    writeln!(text, "analog function real {name};").unwrap();
    writeln!(text, "    input at;").unwrap();
    writeln!(text, "    real at;").unwrap();
    writeln!(text, "    begin").unwrap();

    let (x, y) = (&curve.x, &curve.y);
    let last = x.len() - 1;
    let indent = 2;
    if last == 0 {
        line(text, indent, &format!("{name} = {};", number(y[0])));
    } else if beyond == Beyond::Hold {
        line(text, indent, &format!("if (at <= {})", number(x[0])));
        line(text, indent + 1, &format!("{name} = {};", number(y[0])));
        line(text, indent, &format!("else if (at >= {})", number(x[last])));
        line(text, indent + 1, &format!("{name} = {};", number(y[last])));
        line(text, indent, "else");
        segment_tree(text, indent + 1, name, curve, 0, last - 1);
    } else {
        segment_tree(text, indent, name, curve, 0, last - 1);
    }

    writeln!(text, "    end").unwrap();
    writeln!(text, "endfunction").unwrap();
    writeln!(text).unwrap();
}

/// Segment k holds x[k] <= at < x[k + 1]; the end segments also take what lies past them.
fn segment_tree(text: &mut String, indent: usize, name: &str, curve: &Curve, first: usize, last: usize) {
    if first == last {
        let (x, y) = (&curve.x, &curve.y);
        let (x0, x1, y0, y1) = (number(x[first]), number(x[first + 1]), number(y[first]), number(y[first + 1]));
        line(text, indent, &format!("{name} = {y0} + ({y1} - {y0}) * (at - {x0}) / ({x1} - {x0});"));
        return;
    }
    let middle = (first + last + 1) / 2;
    line(text, indent, &format!("if (at < {})", number(curve.x[middle])));
    segment_tree(text, indent + 1, name, curve, first, middle - 1);
    line(text, indent, "else");
    segment_tree(text, indent + 1, name, curve, middle, last);
}

/// One surface: a function per column, and one that picks the two columns
/// around the gate drive and blends them.
fn surface_function(text: &mut String, name: &str, surface: &Surface, beyond: Beyond) {
    for (index, column) in surface.columns.iter().enumerate() {
        curve_function(text, &format!("{name}_{index}"), column, beyond);
    }

    writeln!(text, "analog function real {name};").unwrap();
    writeln!(text, "    input gate_at, pad_at;").unwrap();
    writeln!(text, "    real gate_at, pad_at;").unwrap();
    writeln!(text, "    real lower, upper;").unwrap();
    writeln!(text, "    begin").unwrap();

    let axis = &surface.gate;
    let last = axis.len() - 1;
    let indent = 2;
    if last == 0 {
        line(text, indent, &format!("{name} = {name}_0(pad_at);"));
    } else if beyond == Beyond::Hold {
        line(text, indent, &format!("if (gate_at <= {})", number(axis[0])));
        line(text, indent + 1, &format!("{name} = {name}_0(pad_at);"));
        line(text, indent, &format!("else if (gate_at >= {})", number(axis[last])));
        line(text, indent + 1, &format!("{name} = {name}_{last}(pad_at);"));
        line(text, indent, "else");
        pair_tree(text, indent + 1, name, axis, 0, last - 1);
    } else {
        pair_tree(text, indent, name, axis, 0, last - 1);
    }

    writeln!(text, "    end").unwrap();
    writeln!(text, "endfunction").unwrap();
    writeln!(text).unwrap();
}

fn pair_tree(text: &mut String, indent: usize, name: &str, axis: &[f64], first: usize, last: usize) {
    if first == last {
        let (g0, g1) = (number(axis[first]), number(axis[first + 1]));
        line(text, indent, "begin");
        line(text, indent + 1, &format!("lower = {name}_{first}(pad_at);"));
        line(text, indent + 1, &format!("upper = {name}_{}(pad_at);", first + 1));
        line(text, indent + 1, &format!("{name} = lower + (upper - lower) * ((gate_at - {g0}) / ({g1} - {g0}));"));
        line(text, indent, "end");
        return;
    }
    let middle = (first + last + 1) / 2;
    line(text, indent, &format!("if (gate_at < {})", number(axis[middle])));
    pair_tree(text, indent + 1, name, axis, first, middle - 1);
    line(text, indent, "else");
    pair_tree(text, indent + 1, name, axis, middle, last);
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
    use super::*;
    use crate::macro_model::{curve_at, surface_at};

    fn curve(x: &[f64], y: &[f64]) -> Curve {
        Curve { x: x.to_vec(), y: y.to_vec() }
    }

    /// Reads the generated code of one curve function by walking its if-chain.
    fn run_function(text: &str, name: &str, at: f64) -> f64 {
        let start = text.find(&format!("analog function real {name};")).unwrap();
        let body: Vec<&str> = text[start..].lines().skip(4).take_while(|line| line.trim() != "end").collect();
        let mut index = 0;
        loop {
            let statement = body[index].trim();
            let condition = statement.trim_start_matches("else ");
            if let Some(rest) = condition.strip_prefix("if (at ") {
                let (operator, rest) = rest.split_once(' ').unwrap();
                let bound = parse(rest.trim_end_matches(')'));
                let taken = match operator {
                    "<=" => at <= bound,
                    ">=" => at >= bound,
                    "<" => at < bound,
                    _ => panic!("operator {operator}"),
                };
                if taken {
                    index += 1;
                } else {
                    index = skip_branch(&body, index);
                }
                continue;
            }
            if statement == "else" {
                index += 1;
                continue;
            }
            return evaluate(statement.split_once(" = ").unwrap().1.trim_end_matches(';'), at);
        }
    }

    /// The line after the statement that an untaken `if` guards, at its `else`.
    fn skip_branch(body: &[&str], index: usize) -> usize {
        let depth = body[index].len() - body[index].trim_start().len();
        let mut next = index + 1;
        while body[next].len() - body[next].trim_start().len() > depth {
            next += 1;
        }
        if body[next].trim() == "else" { next + 1 } else { next }
    }

    fn parse(text: &str) -> f64 {
        text.trim_matches(|c| c == '(' || c == ')').parse().unwrap()
    }

    fn evaluate(expression: &str, at: f64) -> f64 {
        let terms: Vec<&str> = expression.split([' ', '(', ')', '*', '/', '+']).filter(|term| !term.is_empty() && *term != "-").collect();
        match terms.as_slice() {
            [value] => parse(value),
            [y0, y1, _, "at", x0, x1, _] => {
                let (y0, y1, x0, x1) = (parse(y0), parse(y1), parse(x0), parse(x1));
                y0 + (y1 - y0) * (at - x0) / (x1 - x0)
            }
            _ => panic!("expression {expression} as {terms:?}"),
        }
    }

    #[test]
    fn curve_code_reads_as_curve_at() {
        let table = curve(&[-1.0, -0.25, 0.5, 1.5, 2.0, 3.3], &[2.0, -1.5, 0.75, 4.0, 3.25, -0.5]);
        for beyond in [Beyond::Hold, Beyond::Extend] {
            let mut text = String::new();
            curve_function(&mut text, "table", &table, beyond);
            for at in [-2.0, -1.0, -0.6, -0.25, 0.1, 0.5, 1.0, 1.5, 1.75, 2.0, 2.9, 3.3, 4.0] {
                let expected = curve_at(&table, at, beyond);
                assert_eq!(run_function(&text, "table", at), expected, "{beyond:?} at {at}");
            }
        }
    }

    #[test]
    fn single_point_curve_is_constant() {
        let mut text = String::new();
        curve_function(&mut text, "flat", &curve(&[1.0], &[-2.5]), Beyond::Extend);
        assert!(text.contains("flat = (-2.5e0);"), "{text}");
        assert_eq!(run_function(&text, "flat", 7.0), -2.5);
    }

    #[test]
    fn numbers_read_back_exactly() {
        for value in [0.1, -1e-15, 3.3, 1.0 / 3.0, 6.02214076e23, 0.0, -0.0] {
            let written = number(value);
            assert_eq!(parse(&written).to_bits(), value.to_bits(), "{written}");
        }
        assert_eq!(number(-0.5), "(-5e-1)");
    }

    #[test]
    fn surface_picks_two_columns() {
        let surface = Surface {
            gate: vec![0.0, 1.0, 2.5],
            columns: vec![
                curve(&[0.0, 1.0], &[1.0, 2.0]),
                curve(&[0.0, 2.0], &[3.0, 7.0]),
                curve(&[-1.0, 1.0, 3.0], &[5.0, 0.0, 11.0]),
            ],
        };
        let mut text = String::new();
        surface_function(&mut text, "table", &surface, Beyond::Hold);
        assert_eq!(text.matches("analog function real table_").count(), 3);
        assert!(text.contains("if (gate_at < 1e0)"), "{text}");
        assert!(text.contains("table = lower + (upper - lower) * ((gate_at - 1e0) / (2.5e0 - 1e0));"), "{text}");
        assert!(text.contains("else if (gate_at >= 2.5e0)\n            table = table_2(pad_at);"), "{text}");

        // the blend as surface_at takes it
        let (lower, upper) = (curve_at(&surface.columns[1], 0.5, Beyond::Hold), curve_at(&surface.columns[2], 0.5, Beyond::Hold));
        let blended = lower + (upper - lower) * ((2.0 - 1.0) / (2.5 - 1.0));
        assert_eq!(blended, surface_at(&surface, 2.0, 0.5, Beyond::Hold));
    }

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
