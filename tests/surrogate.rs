// The surrogate's fit on synthetic samples: no ngspice run.

use plivet::surrogate::classes::{compare, decode, encode, table_error, Class, Layout};
use plivet::surrogate::design::{anchors, Point};
use plivet::surrogate::fit::fit;
use plivet::surrogate::runs::{voltage_column, Sample};
use plivet::tables::Kind;

// SYNTHETIC DIODE

const BOLTZMANN_OVER_CHARGE: f64 = 8.617333e-5; // volts per kelvin
const SATURATION_300K: f64 = 1e-15; // amperes
const IDEALITY: f64 = 1.05;
const GAP: f64 = 1.12; // electronvolts
const SERIES: f64 = 5.0; // ohms

fn saturation(temp: f64) -> f64 {
    let kelvin = temp + 273.15;
    let ratio = kelvin / 300.0;
    SATURATION_300K * ratio.powi(3) * (GAP / (IDEALITY * BOLTZMANN_OVER_CHARGE) * (1.0 / 300.0 - 1.0 / kelvin)).exp()
}

/// The forward current of the diode behind its series resistance at a voltage, by bisection.
fn diode(voltage: f64, temp: f64) -> f64 {
    let thermal = IDEALITY * BOLTZMANN_OVER_CHARGE * (temp + 273.15);
    let (mut low, mut high) = (0.0, voltage / SERIES);
    for _ in 0..200 {
        let current = 0.5 * (low + high);
        let drop = thermal * (current / saturation(temp) + 1.0).ln() + current * SERIES;
        if drop > voltage { high = current } else { low = current }
    }
    0.5 * (low + high)
}

/// A GND clamp: the diode conducts out of the pad below 0 V.
fn clamp_sample(point: Point) -> Sample {
    let currents = voltage_column(Kind::GndClamp).iter().map(|&voltage| if voltage < 0.0 { -diode(-voltage, point.temp) } else { 0.0 }).collect();
    Sample { point, tables: vec![(Kind::GndClamp, currents)], c_comp: 1e-12, switching: None, ramp: None }
}

fn centre(temp: f64) -> Point {
    Point { vdd: 1.2225, iovdd: 3.3, temp, process: 0.0 }
}

#[test]
fn the_inverse_clamp_form_holds_an_unseen_temperature() {
    let samples: Vec<Sample> = anchors().into_iter().map(clamp_sample).collect();
    let fitted = fit("diode", &samples).unwrap();
    let column = voltage_column(Kind::GndClamp);
    for temp in [-20.0, 20.0, 62.0, 100.0] {
        let point = centre(temp);
        let predicted = fitted.predict(point).unwrap();
        let (error, at, _) = table_error(&column, predicted.table(Kind::GndClamp).unwrap(), clamp_sample(point).table(Kind::GndClamp).unwrap()).unwrap();
        println!("{temp} C: worst {error:.4} at {at:.2} V");
        assert!(error < 1.0, "{temp} C: {error} at {at} V");
    }
}

/// The form's own error, with no fit: it must stay within a tenth of the bound.
#[test]
fn the_inverse_form_rebuilds_its_own_table() {
    let sample = clamp_sample(centre(42.5));
    let layout = Layout::of(std::slice::from_ref(&sample)).unwrap();
    let values = encode(&layout, &sample).unwrap();
    let rebuilt = decode(&layout, &values, sample.point).unwrap();
    let figures = compare(&layout, &rebuilt, &sample).unwrap();
    let clamp = figures.iter().find(|figure| figure.class == Class::GndClamp).unwrap();
    println!("rebuilt: worst {:.4} at {:?} V", clamp.error_pct, clamp.at);
    assert!(clamp.error_pct < 0.1 * plivet::surrogate::classes::BOUND, "{}", clamp.error_pct);
}

// MISSING AND GARBLED ANCHORS

#[test]
fn a_missing_or_garbled_anchor_fails_the_fit() {
    let samples: Vec<Sample> = anchors().into_iter().map(clamp_sample).collect();

    let mut short = samples.clone();
    let dropped = short.remove(7);
    let error = fit("diode", &short).err().unwrap();
    assert!(error.contains(&dropped.point.name()) && error.contains("no sample"), "{error}");

    let mut garbled = samples.clone();
    garbled[3].tables[0].1[10] = f64::NAN;
    assert!(fit("diode", &garbled).is_err());

    let mut truncated = samples.clone();
    truncated[5].tables[0].1.pop();
    assert!(fit("diode", &truncated).err().unwrap().contains("points"));

    let mut extra = samples.clone();
    extra.push(clamp_sample(centre(20.0)));
    assert!(fit("diode", &extra).err().unwrap().contains("not an anchor"));

    assert!(fit("diode", &[]).is_err());
}

// ERRORS

#[test]
fn a_table_error_uses_the_bound_floor_and_picks_the_worst_point() {
    let column = [0.0, 1.0, 2.0];
    // 0.1 mA off at 0.1 mA is 10% of the 1 mA floor; 0.2 mA off at 10 mA is 2%
    let (error, at, _) = table_error(&column, &[0.2e-3, 10.2e-3, 0.0], &[0.1e-3, 10e-3, 0.0]).unwrap();
    assert!((error - 10.0).abs() < 1e-9 && at == 0.0, "{error} at {at}");
    let (error, at, _) = table_error(&column, &[0.1e-3, 10.2e-3, 2.0e-3], &[0.1e-3, 10e-3, 1.0e-3]).unwrap();
    assert!((error - 100.0).abs() < 1e-9 && at == 2.0, "{error} at {at}");
    assert!(table_error(&column, &[0.0, 0.0], &[0.0, 0.0, 0.0]).is_err());
    assert!(table_error(&column, &[0.0, f64::NAN, 0.0], &[0.0, 0.0, 0.0]).is_err());
}
