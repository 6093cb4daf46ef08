use plivet::ibis::checker::{self, check, check_text};
use plivet::ibis::{parse, write, AnalogToDigital, DigitalToAnalog, ExternalCorner, ExternalModel, IbisFile, IvTable, Model, Pin, Ramp, RampEdge, Rule, Typed, VtTable};

// SAMPLE FILE

// The nearest double to mantissa * 10^-exponent, as a decimal reader would give it
fn decimal(mantissa: i64, exponent: i32) -> f64 {
    mantissa as f64 / 10f64.powi(exponent)
}

fn iv_table(value: fn(i64, i32) -> f64, points: i64, offset: i64) -> IvTable {
    let voltage: Vec<f64> = (0..points).map(|i| value(-3300 + 600 * i, 3)).collect();
    let current = [1, 2, 3].map(|column| {
        (0..points).map(|i| value((i - 5) * (1_234_567 + column * 10_007) + offset * column, 12)).collect()
    });
    IvTable::from_columns(voltage, current)
}

fn waveform(value: fn(i64, i32) -> f64, v_fixture: i64, rising: bool) -> VtTable {
    let time: Vec<f64> = (0..12).map(|i| value(i * 125, 12)).collect();
    let voltage = [0, 1, 2].map(|column| {
        (0..12)
            .map(|i| {
                let step = if rising { i } else { 11 - i };
                value(step * (300 - 20 * column) + 7 * column + v_fixture, 3)
            })
            .collect()
    });
    VtTable::from_columns(value(50, 0), [value(v_fixture, 3), value(v_fixture - 300, 3), value(v_fixture + 300, 3)], time, voltage)
}

// NA in two rows of min and one of max
fn with_na(mut table: IvTable) -> IvTable {
    table.current[1][0] = None;
    table.current[1][4] = None;
    table.current[2][9] = None;
    table
}

fn corners(cell: &str) -> Vec<ExternalCorner> {
    ["Typ", "Min", "Max"]
        .map(|corner| ExternalCorner { corner: corner.into(), file: format!("{cell}_{}.va", corner.to_lowercase()), circuit: format!("{cell}_{}", corner.to_lowercase()) })
        .to_vec()
}

fn external_output(value: fn(i64, i32) -> f64) -> ExternalModel {
    let mut d_to_a = Vec::new();
    for (digital, port) in [("D_drive", "drive"), ("D_enable", "enable")] {
        for (corner, vhigh) in [("Typ", 1_200), ("Min", 1_080), ("Max", 1_320)] {
            d_to_a.push(DigitalToAnalog {
                digital: digital.into(),
                port: port.into(),
                reference: "A_pdref".into(),
                vlow: value(0, 0),
                vhigh: value(vhigh, 3),
                trise: value(20, 12),
                tfall: value(25, 12),
                corner: corner.into(),
            });
        }
    }
    ExternalModel {
        language: "Verilog-A(MS)".into(),
        corners: corners("sg13g2_IOPadOut30mA"),
        ports: ["A_signal", "A_puref", "A_pdref", "drive", "enable"].map(String::from).to_vec(),
        d_to_a,
        a_to_d: Vec::new(),
    }
}

fn external_input(value: fn(i64, i32) -> f64) -> ExternalModel {
    let a_to_d = [("Typ", 5_489), ("Min", 5_123), ("Max", 5_901)]
        .map(|(corner, vlow)| AnalogToDigital {
            digital: "D_receive".into(),
            port: "A_signal".into(),
            reference: "A_pdref".into(),
            vlow: value(vlow, 4),
            vhigh: value(vlow + 758, 4),
            corner: corner.into(),
        })
        .to_vec();
    ExternalModel {
        language: "Verilog-A(MS)".into(),
        corners: corners("sg13g2_IOPadIn"),
        ports: ["A_signal", "A_puref", "A_pdref"].map(String::from).to_vec(),
        d_to_a: Vec::new(),
        a_to_d,
    }
}

fn output_model(value: fn(i64, i32) -> f64) -> Model {
    Model {
        name: "sg13g2_IOPadOut30mA".into(),
        model_type: "3-state".into(),
        polarity: Some("Non-Inverting".into()),
        c_comp: Typed::all([value(1_520, 15), value(1_380, 15), value(1_710, 15)]),
        temperature_range: Typed::all([value(25, 0), value(125, 0), value(-40, 0)]),
        voltage_range: Typed::all([value(3_300, 3), value(3_000, 3), value(3_600, 3)]),
        pulldown: Some(iv_table(value, 12, 7)),
        pullup: Some(iv_table(value, 12, -11)),
        gnd_clamp: Some(iv_table(value, 8, 3)),
        power_clamp: Some(iv_table(value, 6, -5)),
        ramp: Some(Ramp {
            rising: RampEdge::all([value(1_234, 3), value(1_111, 3), value(1_357, 3)], [value(1_234, 12), value(1_876, 12), value(987, 12)]),
            falling: RampEdge::all([value(1_250, 3), value(1_125, 3), value(1_375, 3)], [value(1_100, 12), value(1_650, 12), value(880, 12)]),
            r_load: value(50, 0),
        }),
        rising: vec![waveform(value, 0, true), waveform(value, 3_300, true)],
        falling: vec![waveform(value, 0, false), waveform(value, 3_300, false)],
        vinl: Some(value(550, 3)),
        vinh: Some(value(640, 3)),
        external_model: Some(external_output(value)),
    }
}

fn input_model(value: fn(i64, i32) -> f64) -> Model {
    Model {
        name: "sg13g2_IOPadIn".into(),
        model_type: "Input".into(),
        polarity: None,
        c_comp: Typed { typ: value(2_100, 15), min: None, max: Some(value(2_400, 15)) },
        temperature_range: Typed { typ: value(25, 0), min: Some(value(125, 0)), max: None },
        voltage_range: Typed::all([value(3_300, 3), value(3_000, 3), value(3_600, 3)]),
        pulldown: None,
        pullup: None,
        gnd_clamp: Some(with_na(iv_table(value, 10, 1))),
        power_clamp: Some(iv_table(value, 10, 2)),
        ramp: None,
        rising: Vec::new(),
        falling: Vec::new(),
        vinl: Some(value(5_489, 4)),
        vinh: Some(value(6_247, 4)),
        external_model: Some(external_input(value)),
    }
}

fn sample(value: fn(i64, i32) -> f64) -> IbisFile {
    let pin = |name: &str, signal: &str, model: &str| Pin { name: name.into(), signal: signal.into(), model: model.into() };
    IbisFile {
        ibis_ver: "4.2".into(),
        file_name: "sg13g2_io.ibs".into(),
        file_rev: "0.3".into(),
        source: "ngspice runs of the sg13g2 IO cells\nthree corners: tt, ss, ff".into(),
        notes: "Currents are amperes into the pin.\n\nTimes are seconds.\nThe ramp rates ([Ramp]) are into 50 ohm to ground.".into(),
        disclaimer: "No warranty.".into(),
        component: "sg13g2_io".into(),
        manufacturer: "IHP Microelectronics".into(),
        package: [
            Typed { typ: value(250, 3), min: None, max: Some(value(300, 3)) },
            Typed { typ: value(2, 9), min: Some(value(15, 10)), max: None },
            Typed::typ_only(value(1_500, 15)),
        ],
        pins: vec![
            pin("1", "PAD_OUT", "sg13g2_IOPadOut30mA"),
            pin("2", "PAD_IN", "sg13g2_IOPadIn"),
            pin("3", "IOVDD", "POWER"),
            pin("4", "IOVSS", "GND"),
        ],
        models: vec![output_model(value), input_model(value)],
    }
}

// COMPARISON

fn numbers(file: &IbisFile) -> Vec<f64> {
    let mut all: Vec<f64> = file.package.iter().flat_map(Typed::cells).flatten().collect();
    for model in &file.models {
        for values in [&model.c_comp, &model.temperature_range, &model.voltage_range] {
            all.extend(values.cells().into_iter().flatten());
        }
        all.extend(model.vinl.iter().chain(&model.vinh));
        for table in [&model.pulldown, &model.pullup, &model.gnd_clamp, &model.power_clamp].into_iter().flatten() {
            all.extend(table.voltage.iter().copied().chain(table.current.iter().flatten().flatten().copied()));
        }
        if let Some(ramp) = &model.ramp {
            for edge in [&ramp.rising, &ramp.falling] {
                all.extend(edge.dv.cells().into_iter().chain(edge.dt.cells()).flatten());
            }
            all.push(ramp.r_load);
        }
        for table in model.rising.iter().chain(&model.falling) {
            all.push(table.r_fixture);
            all.extend(table.v_fixture.iter().chain(&table.time).copied().chain(table.voltage.iter().flatten().flatten().copied()));
        }
        if let Some(block) = &model.external_model {
            all.extend(block.d_to_a.iter().flat_map(|line| [line.vlow, line.vhigh, line.trise, line.tfall]));
            all.extend(block.a_to_d.iter().flat_map(|line| [line.vlow, line.vhigh]));
        }
    }
    all
}

fn close(found: f64, expected: f64) -> bool {
    (found - expected).abs() <= 1e-9 * expected.abs()
}

fn assert_close(found: f64, expected: f64) {
    assert!(close(found, expected), "found {found:e}, expected {expected:e}");
}

// ROUND TRIP

#[test]
fn round_trip_is_exact_for_ten_digit_values() {
    let file = sample(decimal);
    let text = write(&file).unwrap();
    let parsed = parse(&text).unwrap_or_else(|error| panic!("{error}\n{text}"));
    assert_eq!(parsed, file);
}

#[test]
fn round_trip_keeps_any_value_within_1e_9() {
    fn irrational(mantissa: i64, exponent: i32) -> f64 {
        decimal(mantissa, exponent) * std::f64::consts::PI / 3.0
    }
    let file = sample(irrational);
    let parsed = parse(&write(&file).unwrap()).unwrap();

    let (found, expected) = (numbers(&parsed), numbers(&file));
    assert_eq!(found.len(), expected.len());
    for (found, expected) in found.iter().zip(&expected) {
        assert_close(*found, *expected);
    }
    assert_eq!(write(&parsed).unwrap(), write(&file).unwrap());
}

#[test]
fn keywords_ignore_case_blank_lines_and_comments() {
    let file = sample(decimal);
    let text = write(&file)
        .unwrap()
        .replace("[IBIS Ver]", "[ibis ver]")
        .replace("[Pulldown]", "[PULLDOWN]\n\n| a comment inside the table\n")
        .replace("[GND Clamp]", "[gnd_clamp]")
        .replace("[Rising Waveform]", "[Rising_waveform]   | trailing comment")
        .replace("|\n[Model]", "\n\n|\n[Model]");
    assert_eq!(parse(&text).unwrap(), file);
}

// WRITER

#[test]
fn writer_keeps_lines_within_120_characters() {
    let mut file = sample(|mantissa, exponent| -decimal(mantissa, exponent) * 1e-100);
    file.notes = format!("{}\n{}\n{}", "w".repeat(100), "x".repeat(101), "y ".repeat(60).trim_end());
    let text = write(&file).unwrap();

    for line in text.lines() {
        assert!(line.chars().count() <= 120, "line too long: {line}");
    }
    assert_eq!(parse(&text).unwrap().notes, file.notes);
}

#[test]
fn a_text_line_past_the_line_limit_is_refused() {
    let mut file = sample(decimal);
    file.source = "z".repeat(121);
    let error = write(&file).unwrap_err();
    assert!(error.contains("[Source]") && error.contains("121 characters"), "{error}");

    file.source = "first\n[1] see note".into();
    assert!(write(&file).unwrap_err().contains("begins with ["));
}

#[test]
fn text_a_reader_would_change_is_refused() {
    let mut file = sample(decimal);
    for text in ["\nafter a blank line", "ends with a break\n", " indented", "caf\u{e9}"] {
        file.notes = text.into();
        assert!(write(&file).is_err(), "{text:?} was written");
    }
}

#[test]
fn na_in_typ_is_refused_by_the_writer() {
    let mut file = sample(decimal);
    file.models[0].pulldown.as_mut().unwrap().current[0][3] = None;
    let error = write(&file).unwrap_err();
    assert!(error.contains("[Pulldown]") && error.contains("typ column is NA in row 4"), "{error}");
}

#[test]
fn writer_spells_the_keywords_in_order() {
    let text = write(&sample(decimal)).unwrap();
    let order = [
        "[IBIS Ver]", "[File Name]", "[File Rev]", "[Source]", "[Notes]", "[Disclaimer]", "[Component]",
        "[Manufacturer]", "[Package]", "[Pin]", "[Model]", "Model_type", "Polarity", "C_comp",
        "[Temperature Range]", "[Voltage Range]", "[Pulldown]", "[Pullup]", "[GND Clamp]", "[POWER Clamp]",
        "[Ramp]", "[Rising Waveform]", "[Falling Waveform]", "[External Model]", "Language", "Corner", "Ports",
        "D_to_A", "[End External Model]", "[Model]", "[External Model]", "A_to_D", "[End External Model]", "[End]",
    ];
    let mut from = 0;
    for keyword in order {
        let at = text[from..].find(keyword).unwrap_or_else(|| panic!("{keyword} missing or out of order"));
        from += at;
    }

    assert!(text.contains("\ndV/dt_r    1.234000000e0/1.234000000e-9"));
    assert!(text.contains("\nR_load = 5.000000000e1\n"));
    assert!(text.contains("\nR_pkg               2.500000000e-1    NA                3.000000000e-1\n"));
    assert!(text.contains("\nV_fixture_max = 3.600000000e0\n"));
    assert!(text.contains("\nCorner              Min     sg13g2_IOPadOut30mA_min.va              sg13g2_IOPadOut30mA_min\n"), "{text}");
    assert!(text.contains("\nPorts               A_signal A_puref A_pdref drive enable\n"));
    assert!(text.contains("\nD_to_A   D_enable  enable  A_pdref  0.000000000e0    1.320000000e0    2.000000000e-11  2.500000000e-11  Max\n"), "{text}");
    assert!(text.contains("\nA_to_D   D_receive A_signal A_pdref  5.123000000e-1   5.881000000e-1   Min\n"), "{text}");
    assert!(text.ends_with("[End]\n"));
}

// NUMBERS

#[test]
fn suffixes_units_and_na() {
    let file = parse(include_str!("cases/ibis/suffixes.ibs")).unwrap();

    let [resistance, inductance, capacitance] = file.package;
    assert_close(resistance.typ, 0.25);
    assert_eq!(resistance.min, None);
    assert_close(resistance.max.unwrap(), 2e6);
    assert_close(inductance.typ, 2e-9);
    assert_close(inductance.min.unwrap(), 1.5e-9);
    assert_eq!(inductance.max, None);
    assert_close(capacitance.typ, 1.5e-12);

    let model = file.model("pad_out").unwrap();
    assert_eq!(model.voltage_range, Typed::all([3.3, 3.0, 3.6]));
    let pulldown = model.pulldown.as_ref().unwrap();
    assert_eq!(pulldown.voltage, [-3.3, 0.0, 1.65, 3.3]);
    assert_close(pulldown.current[0][0].unwrap(), -1.5e-3);
    assert_close(pulldown.current[0][2].unwrap(), 1e-5);
    assert_close(pulldown.current[1][2].unwrap(), 8e-6);
    assert_eq!([pulldown.current[0][3], pulldown.current[1][3], pulldown.current[2][3]], [Some(1.2e-2), Some(1.0e-2), Some(0.014)]);

    let ramp = model.ramp.as_ref().unwrap();
    assert_close(ramp.rising.dt.min.unwrap(), 0.7e-9);
    assert_close(ramp.rising.dv.max.unwrap(), 1.1);
    assert_close(ramp.falling.dt.max.unwrap(), 200e-12);
    assert_eq!(ramp.r_load, 50.0);
}

// ERRORS

fn fails_at(text: &str, line: usize, names: &str) {
    match parse(text) {
        Ok(_) => panic!("parsed, expected an error at line {line} naming {names}"),
        Err(error) => {
            assert_eq!(error.line, line, "{error}");
            assert!(error.message.contains(names), "message does not name {names}: {error}");
        }
    }
}

#[test]
fn missing_ibis_ver() {
    fails_at(include_str!("cases/ibis/missing_ibis_ver.ibs"), 2, "[IBIS Ver]");
}

#[test]
fn missing_component() {
    fails_at(include_str!("cases/ibis/missing_component.ibs"), 37, "[Component]");
}

#[test]
fn missing_model_type() {
    fails_at(include_str!("cases/ibis/missing_model_type.ibs"), 20, "Model_type");
}

#[test]
fn missing_c_comp() {
    fails_at(include_str!("cases/ibis/missing_c_comp.ibs"), 20, "C_comp");
}

#[test]
fn pin_names_a_missing_model() {
    fails_at(include_str!("cases/ibis/missing_pin_model.ibs"), 19, "pad_in");
}

#[test]
fn missing_end() {
    fails_at(include_str!("cases/ibis/missing_end.ibs"), 37, "[End]");
}

#[test]
fn unknown_line_inside_a_table() {
    fails_at(include_str!("cases/ibis/unknown_line_in_table.ibs"), 32, "[Pulldown]");
}

#[test]
fn row_with_wrong_column_count() {
    fails_at(include_str!("cases/ibis/wrong_column_count.ibs"), 32, "[Pulldown]");
}

#[test]
fn number_that_cannot_be_read() {
    fails_at(include_str!("cases/ibis/bad_number.ibs"), 24, "C_comp");
}

#[test]
fn garbled_number_inside_pulldown() {
    fails_at(include_str!("cases/ibis/garbled_pulldown.ibs"), 32, "[Pulldown]");
}

#[test]
fn unsupported_content_is_refused() {
    let good = include_str!("cases/ibis/suffixes.ibs");
    fails_at(&good.replace("[Source]", "[Date]"), 5, "[Date]");
    fails_at(&good.replace("0          0        0        0", "0          NA       0        0"), 31, "I(typ)");
    fails_at(&good.replace("Polarity        Non-Inverting", "Vmeas = 1.65V"), 22, "Vmeas");
    fails_at(&good.replace("[End]", "[End]\nR_pkg 1 2 3"), 39, "[End]");
}

#[test]
fn receiver_thresholds() {
    let good = include_str!("cases/ibis/suffixes.ibs");
    let with = |lines: &str| good.replace("Polarity        Non-Inverting", &format!("Polarity        Non-Inverting\n{lines}"));
    let file = parse(&with("Vinl = 550mV\nVinh=0.64V")).unwrap();
    let model = file.model("pad_out").unwrap();
    assert_close(model.vinl.unwrap(), 0.55);
    assert_close(model.vinh.unwrap(), 0.64);
    assert_eq!(parse(good).unwrap().model("pad_out").unwrap().vinl, None);

    fails_at(&with("Vinl = 0.55\nVinl = 0.56"), 24, "Vinl given twice");
    fails_at(&with("Vinh = 0.6.4"), 23, "Vinh");
    fails_at(&with("Vinh ="), 23, "Vinh");
    fails_at(&with("Vinh = NA"), 23, "Vinh");
}

// TEXT

#[test]
fn text_holding_the_comment_character() {
    let mut file = sample(decimal);
    file.notes = "columns typ | min | max".into();
    file.source = "a | b\n| c #".into();
    file.disclaimer = "x|y".into();
    let text = write(&file).unwrap();
    assert!(text.contains("[Comment Char]      #_char\n[Notes]             columns typ | min | max\n[Comment Char]      |_char\n"), "{text}");
    assert!(text.contains("[Comment Char]      !_char\n[Source]"), "the source holds #, so ! is taken");
    assert_eq!(parse(&text).unwrap(), file);
}

#[test]
fn a_changed_comment_character_ends_lines_and_bad_ones_fail() {
    let text = write(&sample(decimal)).unwrap();
    let changed = text.replacen("[Component]         sg13g2_io", "[Comment Char] $_char\n$ a comment\n[Component] sg13g2_io   $ trailing\n[Comment Char] |_char", 1);
    assert_eq!(parse(&changed).unwrap(), sample(decimal));

    let line = text.lines().position(|line| line.starts_with("[Component]")).unwrap() + 1;
    fails_at(&text.replacen("[Component]", "[Comment Char] x_char\n[Component]", 1), line, "[Comment Char]");
    fails_at(&text.replacen("[Component]", "[Comment Char] #\n[Component]", 1), line, "[Comment Char]");
}

#[test]
fn a_repeated_or_upper_case_comment_character_is_read() {
    let text = write(&sample(decimal)).unwrap();
    let repeated = text.replacen("[File Name]", "[Comment Char] |_char\n[Comment Char]      |_char   | the usual boilerplate\n[File Name]", 1);
    assert_eq!(parse(&repeated).unwrap(), sample(decimal));
    let upper = text.replacen("[Component]         sg13g2_io", "[Comment Char] #_CHAR\n[Component] sg13g2_io # trailing\n[Comment Char] |_char", 1);
    assert_eq!(parse(&upper).unwrap(), sample(decimal));
}

#[test]
fn blank_lines_inside_text_are_kept() {
    let mut file = sample(decimal);
    file.notes = "first\n\nthird".into();
    assert_eq!(parse(&write(&file).unwrap()).unwrap(), file);
}

#[test]
fn package_typ_is_a_number_and_na_stays_in_min_and_max() {
    let file = sample(decimal);
    let text = write(&file).unwrap();
    assert!(text.contains("\nC_pkg               1.500000000e-12   NA                NA\n"), "{text}");
    let line = text.lines().position(|line| line.starts_with("C_pkg")).unwrap() + 1;
    fails_at(&text.replace("C_pkg               1.500000000e-12", "C_pkg               NA"), line, "typ: NA where a number is needed");
}

#[test]
fn na_in_min_and_max_round_trips() {
    let file = sample(decimal);
    let text = write(&file).unwrap();
    let parsed = parse(&text).unwrap();
    let model = parsed.model("sg13g2_IOPadIn").unwrap();
    assert_eq!(model.c_comp.min, None);
    assert_eq!(model.temperature_range.max, None);
    let clamp = model.gnd_clamp.as_ref().unwrap();
    assert_eq!([clamp.current[1][0], clamp.current[1][4], clamp.current[2][9]], [None; 3]);
    let typ = clamp.column(0, "GND Clamp").unwrap();
    let min = clamp.column(1, "GND Clamp").unwrap();
    assert_eq!([min[0], min[4]], [typ[0], typ[4]], "NA reads as typ");
    assert_eq!(parsed, file);
}

#[test]
fn a_garbled_first_cell_or_ramp_value_breaks_the_number_rule() {
    let text = write(&sample(decimal)).unwrap();
    let voltage = text.replacen("\n-3.300000000e0    ", "\n-3.3.00000000e0   ", 1);
    let error = parse(&voltage).unwrap_err();
    assert_eq!(error.rule, Rule::Number, "{error}");
    assert!(error.message.contains("Voltage: cannot read '-3.3.00000000e0'"), "{error}");

    let ramp = text.replacen("dV/dt_r    1.234000000e0/", "dV/dt_r    1.2.34000000e0/", 1);
    assert_ne!(ramp, text);
    let error = parse(&ramp).unwrap_err();
    assert_eq!(error.rule, Rule::Number, "{error}");
    assert!(error.message.contains("dV/dt"), "{error}");

    let unknown = text.replacen("\n-3.300000000e0    ", "\nsomething  ", 1);
    assert_eq!(parse(&unknown).unwrap_err().rule, Rule::Syntax);
}

#[test]
fn na_in_typ_is_refused_by_the_parser() {
    let text = write(&sample(decimal)).unwrap();
    let at = text.find("[Pulldown]").unwrap();
    let row = at + text[at..].find("\n-3.300000000e0").unwrap() + 1;
    let line = text[..row].lines().count() + 1;
    let end = row + text[row..].find('\n').unwrap();
    let mut cells: Vec<&str> = text[row..end].split_whitespace().collect();
    cells[1] = "NA";
    let changed = format!("{}{}{}", &text[..row], cells.join(" "), &text[end..]);
    fails_at(&changed, line, "I(typ): NA where a number is needed");
}

// RAMP NA

/// The written sample with the cells of one dV/dt line replaced, and that line's number.
fn with_ramp_cells(label: &str, cells: [&str; 3]) -> (String, usize) {
    with_line_in(&write(&sample(decimal)).unwrap(), label, &format!("{label}    {}", cells.join("    ")))
}

#[test]
fn na_in_a_ramp_min_or_max_reads_as_na_in_dv_and_dt() {
    let (text, _) = with_ramp_cells("dV/dt_r", ["1.2/1e-9", "NA", "1.3/0.9e-9"]);
    let (text, _) = with_line_in(&text, "dV/dt_f", "dV/dt_f    1.25/1.1e-9    NA    NA");
    let file = parse(&text).unwrap();
    let ramp = file.models[0].ramp.as_ref().unwrap();

    assert_eq!(ramp.rising.dv, Typed { typ: 1.2, min: None, max: Some(1.3) });
    assert_eq!(ramp.rising.dt, Typed { typ: 1e-9, min: None, max: Some(0.9e-9) });
    assert_eq!(ramp.rising.fraction(1), Ok(None));
    assert_eq!(ramp.rising.fraction(2), Ok(Some((1.3, 0.9e-9))));
    assert_eq!(ramp.falling, RampEdge::typ_only(1.25, 1.1e-9));
    assert_close(ramp.rising.rate(1).unwrap(), 1.2e9);
    assert_close(ramp.rising.rate(2).unwrap(), 1.3 / 0.9e-9);
}

#[test]
fn na_in_a_ramp_typ_or_half_a_fraction_fails_at_its_line() {
    let (text, line) = with_ramp_cells("dV/dt_f", ["NA", "0.9/0.6n", "1.1/200p"]);
    let error = parse(&text).unwrap_err();
    assert_eq!((error.line, error.rule), (line, Rule::Number), "{error}");
    assert!(error.message.contains("dV/dt_f, typ: NA where dV/dt is needed"), "{error}");

    for cell in ["NA/0.6n", "0.9/NA", "NA/NA", "N/A"] {
        let (text, line) = with_ramp_cells("dV/dt_r", ["1.0/0.5n", cell, "1.1/0.3n"]);
        let error = parse(&text).unwrap_err();
        assert_eq!((error.line, error.rule), (line, Rule::Number), "{cell}: {error}");
        assert!(error.message.contains(&format!("dV/dt_r, min: cannot read '{cell}' as dV/dt")), "{error}");
    }
}

#[test]
fn the_writer_gives_na_for_an_na_ramp_column_and_refuses_half_an_na() {
    let mut file = sample(decimal);
    let ramp = file.models[0].ramp.as_mut().unwrap();
    ramp.rising.dv.min = None;
    ramp.rising.dt.min = None;
    ramp.falling = RampEdge::typ_only(decimal(1_250, 3), decimal(1_100, 12));
    let text = write(&file).unwrap();
    assert!(text.contains("\ndV/dt_r    1.234000000e0/1.234000000e-9        NA                                  1.357000000e0/9.870000000e-10\n"), "{text}");
    assert!(text.contains("\ndV/dt_f    1.250000000e0/1.100000000e-9        NA                                  NA\n"), "{text}");
    assert_eq!(parse(&text).unwrap(), file);

    let refused = |change: fn(&mut Ramp)| {
        let mut changed = file.clone();
        change(changed.models[0].ramp.as_mut().unwrap());
        write(&changed).unwrap_err()
    };
    let error = refused(|ramp| ramp.falling.dt.max = Some(880e-12));
    assert!(error.contains("[Model] sg13g2_IOPadOut30mA: [Ramp] dV/dt_f: dV is NA in column max where dt is not"), "{error}");
    let error = refused(|ramp| ramp.rising.dt.min = Some(1.876e-9));
    assert!(error.contains("[Ramp] dV/dt_r: dV is NA in column min where dt is not"), "{error}");
    let error = refused(|ramp| ramp.rising.dv.min = Some(1.111));
    assert!(error.contains("[Ramp] dV/dt_r: dt is NA in column min where dV is not"), "{error}");
}

// TYP COLUMNS ONLY

// Rows every 0.3 V from millivolts `from` to `to`, the typ current in microamperes, min and max NA
fn typ_only_table(from: i64, to: i64, current: impl Fn(i64) -> i64) -> IvTable {
    let millivolts: Vec<i64> = (from..=to).step_by(300).collect();
    IvTable {
        voltage: millivolts.iter().map(|&voltage| decimal(voltage, 3)).collect(),
        current: [millivolts.iter().map(|&voltage| Some(decimal(current(voltage), 6))).collect(), vec![None; millivolts.len()], vec![None; millivolts.len()]],
    }
}

/// A linear 40 ohm driver with 5 ohm clamps that conduct past 0.6 V, at Vcc 3.3 V.
fn typ_only_sample() -> IbisFile {
    let pin = |name: &str, signal: &str, model: &str| Pin { name: name.into(), signal: signal.into(), model: model.into() };
    let model = Model {
        polarity: Some("Non-Inverting".into()),
        temperature_range: Typed::typ_only(decimal(25, 0)),
        voltage_range: Typed::typ_only(decimal(3_300, 3)),
        pulldown: Some(typ_only_table(-3_300, 6_600, |voltage| 25 * voltage)),
        pullup: Some(typ_only_table(-3_300, 6_600, |voltage| -25 * voltage)),
        gnd_clamp: Some(typ_only_table(-3_300, 3_300, |voltage| 200 * (voltage + 600).min(0))),
        power_clamp: Some(typ_only_table(-3_300, 0, |voltage| -200 * (voltage + 600).min(0))),
        ramp: Some(Ramp {
            rising: RampEdge::typ_only(decimal(1_100, 3), decimal(500, 12)),
            falling: RampEdge::typ_only(decimal(1_100, 3), decimal(450, 12)),
            r_load: decimal(50, 0),
        }),
        ..Model::bare("typ_out", "3-state", Typed::typ_only(decimal(1_500, 15)))
    };
    IbisFile {
        ibis_ver: "4.2".into(),
        file_name: "typ_only.ibs".into(),
        file_rev: "0.1".into(),
        source: "Synthetic tables for the plivet parser and checker tests.".into(),
        notes: "Every min and max column is NA, so a reader takes the typ value in its place.".into(),
        disclaimer: "The tables model no silicon and no simulation.".into(),
        component: "typ_only".into(),
        manufacturer: "IHP open PDK ihp-sg13g2".into(),
        package: [Typed::typ_only(decimal(200, 3)), Typed::typ_only(decimal(2, 9)), Typed::typ_only(decimal(1, 12))],
        pins: vec![pin("1", "PAD", "typ_out"), pin("2", "IOVDD", "POWER"), pin("3", "IOVSS", "GND")],
        models: vec![model],
    }
}

/// The stored case is the writer's text, so the peer bench reads the writer's own output.
#[test]
fn a_file_of_typ_columns_only_round_trips_and_passes_the_checker() {
    let file = typ_only_sample();
    let text = write(&file).unwrap();
    assert_eq!(text, include_str!("cases/ibis/typ_only.ibs"), "tests/cases/ibis/typ_only.ibs is not the writer's text of the sample");
    assert!(text.contains("\ndV/dt_r    1.100000000e0/5.000000000e-10       NA                                  NA\n"), "{text}");
    assert!(text.contains("\n[Voltage Range]     3.300000000e0     NA                NA\n"), "{text}");

    assert_eq!(parse(&text).unwrap(), file);
    assert_eq!(check_text(&text).map(|_| ()), Ok(()));
}

/// The peer bench's tests read the stored JSON in place of `plivet dump` of the case.
#[test]
fn the_stored_dump_of_the_typ_only_file_is_its_json() {
    let dumped = serde_json::to_value(parse(include_str!("cases/ibis/typ_only.ibs")).unwrap()).unwrap();
    let stored: serde_json::Value = serde_json::from_str(include_str!("cases/peer/typ_only.json")).unwrap();
    assert_eq!(dumped, stored);
    assert_eq!(stored["models"][0]["ramp"]["rising"]["dt"], serde_json::json!({ "typ": 5e-10, "min": null, "max": null }));
}

/// With min and max NA, each rule reads the typ tables and the typ Vcc in their
/// place, and a typ value past a limit fails in every column. A clamp that
/// sinks current at Vcc keeps the pin current rising.
#[test]
fn a_typ_only_clamp_is_judged_in_every_column_on_both_sides_of_the_limit() {
    let at_zero = |microamperes: i64| {
        let mut file = typ_only_sample();
        let clamp = file.models[0].power_clamp.as_mut().unwrap();
        let zero = clamp.voltage.iter().position(|voltage| *voltage == 0.0).unwrap();
        clamp.current[0][zero] = Some(decimal(-microamperes, 8));
        check(&parse(&write(&file).unwrap()).unwrap())
    };

    assert_eq!(at_zero(99), Vec::new());
    let findings = at_zero(101);
    let places: Vec<(checker::Rule, Option<&str>, Option<&str>)> = findings.iter().map(|finding| (finding.rule, finding.table.as_deref(), finding.column)).collect();
    assert_eq!(
        places,
        ["typ", "min", "max"].map(|column| (checker::Rule::ClampZero, Some("[POWER Clamp]"), Some(column))).to_vec(),
        "{findings:?}"
    );
}

#[test]
fn a_typ_only_pulldown_is_spanned_at_the_typ_vcc_in_every_column() {
    let mut file = typ_only_sample();
    let pulldown = file.models[0].pulldown.as_mut().unwrap();
    for column in &mut pulldown.current {
        column.pop();
    }
    pulldown.voltage.pop();
    let findings = check(&parse(&write(&file).unwrap()).unwrap());
    let columns: Vec<Option<&str>> = findings.iter().map(|finding| finding.column).collect();
    assert_eq!(columns, [Some("typ"), Some("min"), Some("max")], "{findings:?}");
    assert!(findings.iter().all(|finding| finding.rule == checker::Rule::Span && finding.message.contains("at Vcc 3.3 V")), "{findings:?}");
}

// KNOWN MISSES

#[test]
#[ignore = "known miss: a text line of 149 characters can't be kept within IBIS's 120-character lines; the writer refuses it rather than move its line break"]
fn long_text_line_keeps_its_line_breaks() {
    let mut file = sample(decimal);
    file.notes = "word ".repeat(30).trim_end().to_string();
    assert_eq!(parse(&write(&file).unwrap()).unwrap(), file);
}

// EXTERNAL MODEL

/// The written sample with one line of an [External Model] replaced, and that line's number.
fn with_line(find: &str, replace: &str) -> (String, usize) {
    with_line_in(&write(&sample(decimal)).unwrap(), find, replace)
}

/// The text with the first line that starts with `find` replaced, and that line's number.
fn with_line_in(text: &str, find: &str, replace: &str) -> (String, usize) {
    let index = text.lines().position(|line| line.starts_with(find)).unwrap_or_else(|| panic!("no line starts with {find}"));
    let lines: Vec<String> = text.lines().enumerate().map(|(at, line)| if at == index { replace.to_string() } else { line.to_string() }).collect();
    (lines.join("\n") + "\n", index + 1)
}

#[test]
fn a_garbled_external_model_line_fails_at_its_line() {
    let cases = [
        ("D_to_A   D_drive   drive   A_pdref  0.000000000e0    1.080000000e0", "D_to_A  D_drive drive A_pdref 0 1.08 2e-11 Min", "needs 8 values"),
        ("D_to_A   D_drive   drive   A_pdref  0.000000000e0    1.080000000e0", "D_to_A  D_drive drive A_pdref 0 1.0.8 2e-11 2e-11 Min", "vhigh"),
        ("A_to_D   D_receive A_signal A_pdref  5.123000000e-1", "A_to_D  D_receive A_signal A_pdref 0.5 Min", "needs 6 values"),
        ("Corner              Min", "Corner              Min     sg13g2_IOPadOut30mA_min.va", "needs 3 values"),
        ("Corner              Min", "Corner              Typ     other.va  other", "Typ given twice"),
        ("Language", "Language Verilog-A(MS) Verilog-AMS", "needs one value"),
        ("Ports               A_signal A_puref A_pdref drive enable", "Ports A_signal A_signal", "port A_signal given twice"),
        ("Ports               A_signal A_puref A_pdref drive enable", "Parameters delay", "not supported"),
        ("Ports               A_signal A_puref A_pdref drive enable", "Port A_signal", "unknown or garbled line"),
    ];
    for (find, replace, names) in cases {
        let (text, line) = with_line(find, replace);
        fails_at(&text, line, names);
    }
}

#[test]
fn an_external_model_must_be_ended_and_complete() {
    // [End External Model] dropped: the next keyword is where the block should have ended
    let (text, line) = with_line("[End External Model]", "|");
    let next = text.lines().enumerate().skip(line).find(|(_, found)| found.starts_with('[')).map(|(at, _)| at + 1).unwrap();
    fails_at(&text, next, "no [End External Model]");

    // an [End External Model] alone
    let text = write(&sample(decimal)).unwrap();
    let (start, end) = (text.find("[External Model]").unwrap(), text.find("[End External Model]").unwrap());
    let text = format!("{}{}", &text[..start], &text[end..]);
    let line = text.lines().position(|found| found == "[End External Model]").unwrap() + 1;
    fails_at(&text, line, "without an [External Model]");

    // no Language, no Corner, no Ports
    for (find, names) in [("Language", "Language missing"), ("Ports", "Ports missing")] {
        let (text, _) = with_line(find, "|");
        let line = text.lines().position(|found| found == "[External Model]").unwrap() + 1;
        fails_at(&text, line, names);
    }
    let text = write(&sample(decimal)).unwrap();
    let block_start = text.find("[External Model]").unwrap();
    let block_end = text.find("[End External Model]").unwrap();
    let without: String = text[block_start..block_end].lines().filter(|line| !line.starts_with("Corner")).map(|line| format!("{line}\n")).collect();
    let text = format!("{}{}{}", &text[..block_start], without, &text[block_end..]);
    let line = text.lines().position(|found| found == "[External Model]").unwrap() + 1;
    fails_at(&text, line, "Corner missing");
}

#[test]
fn a_name_of_two_words_or_a_long_line_is_refused_by_the_writer() {
    let mut file = sample(decimal);
    file.models[0].external_model.as_mut().unwrap().corners[1].circuit = "two words".into();
    assert!(write(&file).unwrap_err().contains("'two words' is not one word"));

    let mut file = sample(decimal);
    file.models[0].external_model.as_mut().unwrap().corners[1].file = "f".repeat(90);
    assert!(write(&file).unwrap_err().contains("longer than 120 characters"));
}
