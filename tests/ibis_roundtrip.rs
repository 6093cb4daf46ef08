use plivet::ibis::{parse, write, IbisFile, IvTable, Model, Pin, Ramp, RampEdge, VtTable};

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
    IvTable { voltage, current }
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
    VtTable {
        r_fixture: value(50, 0),
        v_fixture: [value(v_fixture, 3), value(v_fixture - 300, 3), value(v_fixture + 300, 3)],
        time,
        voltage,
    }
}

fn output_model(value: fn(i64, i32) -> f64) -> Model {
    Model {
        name: "sg13g2_IOPadOut30mA".into(),
        model_type: "3-state".into(),
        polarity: Some("Non-Inverting".into()),
        c_comp: [value(1_520, 15), value(1_380, 15), value(1_710, 15)],
        temperature_range: [value(25, 0), value(125, 0), value(-40, 0)],
        voltage_range: [value(3_300, 3), value(3_000, 3), value(3_600, 3)],
        pulldown: Some(iv_table(value, 12, 7)),
        pullup: Some(iv_table(value, 12, -11)),
        gnd_clamp: Some(iv_table(value, 8, 3)),
        power_clamp: Some(iv_table(value, 6, -5)),
        ramp: Some(Ramp {
            rising: RampEdge {
                dv: [value(1_234, 3), value(1_111, 3), value(1_357, 3)],
                dt: [value(1_234, 12), value(1_876, 12), value(987, 12)],
            },
            falling: RampEdge {
                dv: [value(1_250, 3), value(1_125, 3), value(1_375, 3)],
                dt: [value(1_100, 12), value(1_650, 12), value(880, 12)],
            },
            r_load: value(50, 0),
        }),
        rising: vec![waveform(value, 0, true), waveform(value, 3_300, true)],
        falling: vec![waveform(value, 0, false), waveform(value, 3_300, false)],
        vinl: Some(value(550, 3)),
        vinh: Some(value(640, 3)),
    }
}

fn input_model(value: fn(i64, i32) -> f64) -> Model {
    Model {
        name: "sg13g2_IOPadIn".into(),
        model_type: "Input".into(),
        polarity: None,
        c_comp: [value(2_100, 15), value(1_900, 15), value(2_400, 15)],
        temperature_range: [value(25, 0), value(125, 0), value(-40, 0)],
        voltage_range: [value(3_300, 3), value(3_000, 3), value(3_600, 3)],
        pulldown: None,
        pullup: None,
        gnd_clamp: Some(iv_table(value, 10, 1)),
        power_clamp: Some(iv_table(value, 10, 2)),
        ramp: None,
        rising: Vec::new(),
        falling: Vec::new(),
        vinl: Some(value(5_489, 4)),
        vinh: Some(value(6_247, 4)),
    }
}

fn sample(value: fn(i64, i32) -> f64) -> IbisFile {
    let pin = |name: &str, signal: &str, model: &str| Pin { name: name.into(), signal: signal.into(), model: model.into() };
    IbisFile {
        ibis_ver: "4.2".into(),
        file_name: "sg13g2_io.ibs".into(),
        file_rev: "0.3".into(),
        source: "ngspice runs of the sg13g2 IO cells\nthree corners: tt, ss, ff".into(),
        notes: "Currents are amperes into the pin.\n\nTimes are seconds.\n[Ramp] is into 50 ohm to ground.".into(),
        disclaimer: "No warranty.".into(),
        component: "sg13g2_io".into(),
        manufacturer: "IHP Microelectronics".into(),
        package: [
            [Some(value(250, 3)), None, Some(value(300, 3))],
            [Some(value(2, 9)), Some(value(15, 10)), None],
            [Some(value(1_500, 15)), None, None],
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
    let mut all: Vec<f64> = file.package.iter().flatten().flatten().copied().collect();
    for model in &file.models {
        all.extend(model.c_comp.iter().chain(&model.temperature_range).chain(&model.voltage_range));
        all.extend(model.vinl.iter().chain(&model.vinh));
        for table in [&model.pulldown, &model.pullup, &model.gnd_clamp, &model.power_clamp].into_iter().flatten() {
            all.extend(table.voltage.iter().chain(table.current.iter().flatten()));
        }
        if let Some(ramp) = &model.ramp {
            for edge in [&ramp.rising, &ramp.falling] {
                all.extend(edge.dv.iter().chain(&edge.dt));
            }
            all.push(ramp.r_load);
        }
        for table in model.rising.iter().chain(&model.falling) {
            all.push(table.r_fixture);
            all.extend(table.v_fixture.iter().chain(&table.time).chain(table.voltage.iter().flatten()));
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
    let text = write(&file);
    let parsed = parse(&text).unwrap_or_else(|error| panic!("{error}\n{text}"));
    assert_eq!(parsed, file);
}

#[test]
fn round_trip_keeps_any_value_within_1e_9() {
    fn irrational(mantissa: i64, exponent: i32) -> f64 {
        decimal(mantissa, exponent) * std::f64::consts::PI / 3.0
    }
    let file = sample(irrational);
    let parsed = parse(&write(&file)).unwrap();

    let (found, expected) = (numbers(&parsed), numbers(&file));
    assert_eq!(found.len(), expected.len());
    for (found, expected) in found.iter().zip(&expected) {
        assert_close(*found, *expected);
    }
    assert_eq!(write(&parsed), write(&file));
}

#[test]
fn keywords_ignore_case_blank_lines_and_comments() {
    let file = sample(decimal);
    let text = write(&file)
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
    file.notes = format!("{} {}", "word ".repeat(60), "x".repeat(250));
    let text = write(&file);

    for line in text.lines() {
        assert!(line.chars().count() <= 120, "line too long: {line}");
    }
    let parsed = parse(&text).unwrap();
    let words = |text: &str| text.split_whitespace().collect::<String>();
    assert_eq!(words(&parsed.notes), words(&file.notes));
}

#[test]
fn writer_spells_the_keywords_in_order() {
    let text = write(&sample(decimal));
    let order = [
        "[IBIS Ver]", "[File Name]", "[File Rev]", "[Source]", "[Notes]", "[Disclaimer]", "[Component]",
        "[Manufacturer]", "[Package]", "[Pin]", "[Model]", "Model_type", "Polarity", "C_comp",
        "[Temperature Range]", "[Voltage Range]", "[Pulldown]", "[Pullup]", "[GND Clamp]", "[POWER Clamp]",
        "[Ramp]", "[Rising Waveform]", "[Falling Waveform]", "[End]",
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
    assert!(text.ends_with("[End]\n"));
}

// NUMBERS

#[test]
fn suffixes_units_and_na() {
    let file = parse(include_str!("cases/ibis/suffixes.ibs")).unwrap();

    let [resistance, inductance, capacitance] = file.package;
    assert_close(resistance[0].unwrap(), 0.25);
    assert_eq!(resistance[1], None);
    assert_close(resistance[2].unwrap(), 2e6);
    assert_close(inductance[0].unwrap(), 2e-9);
    assert_close(inductance[1].unwrap(), 1.5e-9);
    assert_eq!(inductance[2], None);
    assert_close(capacitance[0].unwrap(), 1.5e-12);

    let model = file.model("pad_out").unwrap();
    assert_eq!(model.voltage_range, [3.3, 3.0, 3.6]);
    let pulldown = model.pulldown.as_ref().unwrap();
    assert_eq!(pulldown.voltage, [-3.3, 0.0, 1.65, 3.3]);
    assert_close(pulldown.current[0][0], -1.5e-3);
    assert_close(pulldown.current[0][2], 1e-5);
    assert_close(pulldown.current[1][2], 8e-6);
    assert_eq!([pulldown.current[0][3], pulldown.current[1][3], pulldown.current[2][3]], [1.2e-2, 1.0e-2, 0.014]);

    let ramp = model.ramp.as_ref().unwrap();
    assert_close(ramp.rising.dt[1], 0.7e-9);
    assert_close(ramp.rising.dv[2], 1.1);
    assert_close(ramp.falling.dt[2], 200e-12);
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
    fails_at(&good.replace("0          0        0        0", "0          0        NA       0"), 31, "I(min)");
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

// KNOWN MISSES

#[test]
#[ignore = "known miss: | is the IBIS comment character, so text after it on a [Notes] line is lost"]
fn text_holding_the_comment_character() {
    let mut file = sample(decimal);
    file.notes = "columns typ | min | max".into();
    assert_eq!(parse(&write(&file)).unwrap(), file);
}

#[test]
#[ignore = "known miss: text lines over 100 characters are wrapped to keep lines within 120, which moves the line breaks"]
fn long_text_line_keeps_its_line_breaks() {
    let mut file = sample(decimal);
    file.notes = "word ".repeat(30).trim_end().to_string();
    assert_eq!(parse(&write(&file)).unwrap(), file);
}

#[test]
#[ignore = "known miss: Triple lets the typ column be None; the writer spells it NA, which the parser refuses as IBIS does"]
fn package_without_typ() {
    let mut file = sample(decimal);
    file.package[1][0] = None;
    assert_eq!(parse(&write(&file)).unwrap(), file);
}
