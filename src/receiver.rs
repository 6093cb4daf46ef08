use std::path::Path;

use crate::benches::read_columns;
use crate::tables::crossing;

pub const LOW_FRACTION: f64 = 0.1; // of vdd, where p2c reads low
pub const HIGH_FRACTION: f64 = 0.9; // of vdd, where p2c reads high
pub const GUARD: f64 = 0.010; // volts, outward from the switching points

// SWEEPS

/// One direction of the receiver bench: the pad voltage in sweep order and p2c.
#[derive(Clone, Debug, PartialEq)]
pub struct ReceiverSweep {
    pub pad: Vec<f64>,
    pub p2c: Vec<f64>,
}

/// The rising and falling sweeps of one corner, each checked to run between 0 V and Vcc.
pub fn read_receiver(dir: &Path, vcc: f64) -> Result<(ReceiverSweep, ReceiverSweep), String> {
    let read = |file: &str, from: f64, to: f64| -> Result<ReceiverSweep, String> {
        let path = dir.join(file);
        let columns = read_columns(&path, 1)?;
        let sweep = ReceiverSweep { pad: columns[0].clone(), p2c: columns[1].clone() };
        let (first, last) = (sweep.pad[0], sweep.pad[sweep.pad.len() - 1]);
        if (first - from).abs() > 1e-6 || (last - to).abs() > 1e-6 {
            return Err(format!("{}: the sweep runs from {first} V to {last} V, not from {from} V to {to} V", path.display()));
        }
        Ok(sweep)
    };
    Ok((read("rising.txt", 0.0, vcc)?, read("falling.txt", vcc, 0.0)?))
}

/// The pad voltage at which p2c first crosses `level` along the sweep,
/// interpolated between the two steps either side of it.
pub fn switching_point(sweep: &ReceiverSweep, level: f64) -> Result<f64, String> {
    let (pad, p2c) = (&sweep.pad, &sweep.p2c);
    if pad.len() < 2 || pad.len() != p2c.len() {
        return Err(format!("the receiver sweep is short or garbled ({} pad voltages, {} p2c values)", pad.len(), p2c.len()));
    }
    if pad.iter().chain(p2c).any(|value| !value.is_finite()) {
        return Err("the receiver sweep holds a value that is not a number".to_string());
    }
    let rising = pad[1] > pad[0];
    if pad.windows(2).any(|pair| (pair[1] > pair[0]) != rising || pair[1] == pair[0]) {
        return Err("the receiver sweep's pad voltages do not move in one direction".to_string());
    }
    crossing(pad, p2c, level).ok_or(format!(
        "p2c never reaches {level:.4} V on the sweep from {} V to {} V",
        pad[0],
        pad[pad.len() - 1]
    ))
}

// THRESHOLDS

/// Where p2c reads low on the falling sweep and high on the rising sweep at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerSwitching {
    pub corner: String,
    pub falling_low: f64,
    pub rising_high: f64,
}

pub fn corner_switching(corner: &str, vdd: f64, rising: &ReceiverSweep, falling: &ReceiverSweep) -> Result<CornerSwitching, String> {
    let (low, high) = (LOW_FRACTION * vdd, HIGH_FRACTION * vdd);
    let at = |what: &str, result: Result<f64, String>| result.map_err(|error| format!("{corner}, {what} sweep: {error}"));

    // SENSE
    // p2c follows the pad, so each sweep must start on the other side of its level.
    if let Some(&start) = rising.p2c.first().filter(|&&start| start > high) {
        return Err(format!("{corner}: p2c starts the rising sweep at {start:.4} V, above 90% of vdd"));
    }
    if let Some(&start) = falling.p2c.first().filter(|&&start| start < low) {
        return Err(format!("{corner}: p2c starts the falling sweep at {start:.4} V, below 10% of vdd"));
    }

    Ok(CornerSwitching {
        corner: corner.to_string(),
        falling_low: at("falling", switching_point(falling, low))?,
        rising_high: at("rising", switching_point(rising, high))?,
    })
}

#[derive(Clone, Debug, PartialEq)]
pub struct Thresholds {
    pub vinl: f64,
    pub vinh: f64,
    pub vinl_corner: String,
    pub vinh_corner: String,
}

/// Vinl is the lowest falling 10% point over the corners less the guard, and
/// Vinh the highest rising 90% point plus it.
pub fn thresholds(corners: &[CornerSwitching]) -> Result<Thresholds, String> {
    let lowest = corners
        .iter()
        .fold(None, |found: Option<&CornerSwitching>, corner| match found {
            Some(found) if found.falling_low <= corner.falling_low => Some(found),
            _ => Some(corner),
        })
        .ok_or("no corner has a receiver sweep")?;
    let highest = corners
        .iter()
        .fold(None, |found: Option<&CornerSwitching>, corner| match found {
            Some(found) if found.rising_high >= corner.rising_high => Some(found),
            _ => Some(corner),
        })
        .expect("one corner at least");
    let thresholds = Thresholds {
        vinl: lowest.falling_low - GUARD,
        vinh: highest.rising_high + GUARD,
        vinl_corner: lowest.corner.clone(),
        vinh_corner: highest.corner.clone(),
    };
    if thresholds.vinl >= thresholds.vinh {
        return Err(format!("Vinl {:.4} V is not below Vinh {:.4} V", thresholds.vinl, thresholds.vinh));
    }
    Ok(thresholds)
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    fn sweep(pad: &[f64], p2c: &[f64]) -> ReceiverSweep {
        ReceiverSweep { pad: pad.to_vec(), p2c: p2c.to_vec() }
    }

    #[test]
    fn a_crossing_between_two_steps_is_interpolated() {
        let rising = sweep(&[0.0, 0.001, 0.002, 0.003], &[0.0, 0.2, 1.0, 1.2]);
        let point = switching_point(&rising, 0.6).unwrap();
        assert!((point - 0.0015).abs() < 1e-12, "{point}");

        // the falling sweep runs the pad downwards
        let falling = sweep(&[0.003, 0.002, 0.001, 0.0], &[1.2, 1.0, 0.2, 0.0]);
        let point = switching_point(&falling, 0.12).unwrap();
        assert!((point - 0.0006).abs() < 1e-12, "{point}");
    }

    #[test]
    fn a_sweep_with_no_crossing_fails() {
        let stuck = sweep(&[0.0, 1.0, 2.0], &[0.0, 0.05, 0.08]);
        assert!(switching_point(&stuck, 0.108).unwrap_err().contains("never reaches"));
        assert!(corner_switching("typ", 1.2, &stuck, &sweep(&[2.0, 1.0, 0.0], &[1.2, 1.2, 0.0])).is_err());
    }

    #[test]
    fn a_garbled_or_short_sweep_fails() {
        assert!(switching_point(&sweep(&[0.0], &[0.0]), 0.5).unwrap_err().contains("short"));
        assert!(switching_point(&sweep(&[0.0, 1.0], &[0.0]), 0.5).unwrap_err().contains("short"));
        assert!(switching_point(&sweep(&[0.0, 1.0], &[0.0, f64::NAN]), 0.5).unwrap_err().contains("not a number"));
        assert!(switching_point(&sweep(&[0.0, 1.0, 0.5], &[0.0, 1.0, 2.0]), 0.5).unwrap_err().contains("one direction"));
        assert!(switching_point(&sweep(&[], &[]), 0.5).is_err());
    }

    #[test]
    fn a_receiver_of_the_wrong_sense_fails() {
        let inverted_rising = sweep(&[0.0, 1.0, 2.0], &[1.2, 1.2, 0.0]);
        let falling = sweep(&[2.0, 1.0, 0.0], &[1.2, 1.2, 0.0]);
        assert!(corner_switching("typ", 1.2, &inverted_rising, &falling).unwrap_err().contains("starts the rising sweep"));
    }

    #[test]
    fn a_receiver_record_must_run_between_0_v_and_vcc() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/tmp/read_receiver");
        std::fs::create_dir_all(&folder).unwrap();
        let write = |rising: &str, falling: &str| {
            std::fs::write(folder.join("rising.txt"), rising).unwrap();
            std::fs::write(folder.join("falling.txt"), falling).unwrap();
        };
        write("0 0\n1.65 0.6\n3.3 1.2\n", "3.3 1.2\n1.65 0.6\n0 0\n");
        let (rising, falling) = read_receiver(&folder, 3.3).unwrap();
        assert_eq!((rising.pad[0], falling.pad[0]), (0.0, 3.3));

        // one step short of Vcc, the two files swapped, a garbled row, no file
        write("0 0\n1.65 0.6\n3.29 1.2\n", "3.3 1.2\n1.65 0.6\n0 0\n");
        assert!(read_receiver(&folder, 3.3).unwrap_err().contains("rising.txt"));
        write("3.3 1.2\n1.65 0.6\n0 0\n", "0 0\n1.65 0.6\n3.3 1.2\n");
        assert!(read_receiver(&folder, 3.3).is_err());
        write("0 0\n1.65 x\n3.3 1.2\n", "3.3 1.2\n1.65 0.6\n0 0\n");
        assert!(read_receiver(&folder, 3.3).is_err());
        std::fs::remove_file(folder.join("falling.txt")).unwrap();
        assert!(read_receiver(&folder, 3.3).is_err());
    }

    fn corner(name: &str, falling_low: f64, rising_high: f64) -> CornerSwitching {
        CornerSwitching { corner: name.to_string(), falling_low, rising_high }
    }

    #[test]
    fn vinl_is_the_lowest_and_vinh_the_highest_in_either_order() {
        let a = corner("typ", 0.5880, 0.5895);
        let b = corner("min", 0.5600, 0.5615);
        let c = corner("max", 0.6130, 0.6145);
        for order in [[&a, &b, &c], [&c, &b, &a], [&b, &c, &a], [&a, &c, &b]] {
            let corners: Vec<CornerSwitching> = order.iter().map(|&corner| corner.clone()).collect();
            let found = thresholds(&corners).unwrap();
            assert!((found.vinl - (0.5600 - 0.010)).abs() < 1e-12, "{found:?}");
            assert!((found.vinh - (0.6145 + 0.010)).abs() < 1e-12, "{found:?}");
            assert_eq!((found.vinl_corner.as_str(), found.vinh_corner.as_str()), ("min", "max"));
        }
    }

    #[test]
    fn the_guard_is_applied_outward() {
        let found = thresholds(&[corner("typ", 0.5880, 0.5895)]).unwrap();
        assert!(found.vinl < 0.5880 && found.vinh > 0.5895);
        assert!(thresholds(&[]).is_err());
    }
}
