use super::{gate_columns, Curve, Device, DeviceSweep, Surface, CURRENT_ROW_LIMIT};
use crate::tables::{iv_tolerance, place};

/// How closely the placed rows follow the swept currents.
#[derive(Clone, Debug, PartialEq)]
pub struct CurrentFit {
    pub rows: usize,        // the most rows of any column
    pub worst_ratio: f64,   // largest miss over its tolerance; above 1 the column needs more rows
    pub worst_column: f64,  // the gate drive of the column with that miss
}

/// The current into the pad less the gate-off current, on the gate columns of
/// the corner in gate drive, each column on its own rows where the curve bends.
/// The pmos comes out on (Vcc - gate, Vcc - pad) with both axes rising.
pub fn current_surface(sweep: &DeviceSweep, vcc: f64) -> Result<(Surface, CurrentFit), String> {
    check_sweep(sweep)?;
    if !(vcc.is_finite() && vcc > 0.0) {
        return Err(format!("the {} current surface needs a positive Vcc, not {vcc}", sweep.device.name()));
    }

    // PAD AXIS
    let pmos = sweep.device == Device::Pmos;
    let axis: Vec<f64> = if pmos { sweep.pad.iter().rev().map(|pad| vcc - pad).collect() } else { sweep.pad.clone() };

    // The row where the device has no drain voltage is always placed, so the
    // surface gives exactly the swept current there and not one within 10 uA.
    let pinned: Vec<usize> = axis.iter().position(|value| value.abs() < 1e-9).into_iter().collect();

    // COLUMNS
    let mut surface = Surface { gate: Vec::new(), columns: Vec::new() };
    let mut fit = CurrentFit { rows: 0, worst_ratio: 0.0, worst_column: f64::NAN };
    for drive in gate_columns(vcc) {
        let wanted = if pmos { vcc - drive } else { drive };
        let column = sweep.gate.iter().position(|gate| (gate - wanted).abs() <= 1e-6).ok_or(format!(
            "the {} sweep has no column at gate {wanted:.4} V (gate drive {drive:.4} V)",
            sweep.device.name()
        ))?;
        let mut values: Vec<f64> = sweep.current[column].iter().zip(&sweep.off).map(|(on, off)| on - off).collect();
        if pmos {
            values.reverse();
        }

        let placement = place(&axis, &[&values], &iv_tolerance, CURRENT_ROW_LIMIT, &pinned);
        fit.rows = fit.rows.max(placement.rows.len());
        if fit.worst_column.is_nan() || placement.worst.ratio > fit.worst_ratio {
            fit.worst_ratio = placement.worst.ratio;
            fit.worst_column = drive;
        }
        surface.gate.push(drive);
        surface.columns.push(Curve { x: placement.rows.iter().map(|&row| axis[row]).collect(), y: placement.rows.iter().map(|&row| values[row]).collect() });
    }
    Ok((surface, fit))
}

fn check_sweep(sweep: &DeviceSweep) -> Result<(), String> {
    let name = sweep.device.name();
    if sweep.pad.len() < 2 || sweep.gate.is_empty() {
        return Err(format!("the {name} sweep has {} pad rows and {} gate columns", sweep.pad.len(), sweep.gate.len()));
    }
    if sweep.current.len() != sweep.gate.len() {
        return Err(format!("the {name} sweep has {} gate voltages but {} current columns", sweep.gate.len(), sweep.current.len()));
    }
    if sweep.off.len() != sweep.pad.len() || sweep.current.iter().any(|column| column.len() != sweep.pad.len()) {
        return Err(format!("the {name} sweep has columns of a length other than its {} pad rows", sweep.pad.len()));
    }
    if sweep.pad.windows(2).any(|pair| !(pair[1] > pair[0])) {
        return Err(format!("the {name} sweep's pad voltages do not rise"));
    }
    let values = sweep.pad.iter().chain(&sweep.gate).chain(&sweep.off).chain(sweep.current.iter().flatten());
    if values.clone().any(|value| !value.is_finite()) {
        return Err(format!("the {name} sweep holds a value that is not a number"));
    }
    Ok(())
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;
    use crate::macro_model::{even, surface_at, Beyond};

    // READING A SURFACE

    // Corners 1, 2, 4, 8 and inner values that differ, on uneven axes
    fn corner_table() -> Surface {
        Surface {
            gate: vec![0.0, 1.0, 3.0],
            columns: vec![
                Curve { x: vec![0.0, 2.0, 5.0], y: vec![1.0, 3.0, 2.0] },
                Curve { x: vec![0.0, 1.0], y: vec![5.0, 6.0] },
                Curve { x: vec![-1.0, 2.0, 4.0], y: vec![4.0, 7.0, 8.0] },
            ],
        }
    }

    #[test]
    fn a_surface_read_off_the_grid_in_both_axes() {
        let table = corner_table();

        // gate 0.25 between the first pair, pad 1.5: first column 1 + 2 * 0.75 = 2.5,
        // second held at 6 past its end, blended 2.5 + (6 - 2.5) * 0.25 = 3.375
        assert!((surface_at(&table, 0.25, 1.5, Beyond::Hold) - 3.375).abs() < 1e-12);
        // extended, the second column is 5 + 1.5 = 6.5: 2.5 + 4 * 0.25 = 3.5
        assert!((surface_at(&table, 0.25, 1.5, Beyond::Extend) - 3.5).abs() < 1e-12);
    }

    #[test]
    fn a_surface_read_in_its_last_interval() {
        let table = corner_table();

        // gate 2.5 in the last pair (share 0.75), pad 3 in the last row interval of the
        // third column: 7 + 1 * 0.5 = 7.5; second column held 6: 6 + 1.5 * 0.75 = 7.125
        assert!((surface_at(&table, 2.5, 3.0, Beyond::Hold) - 7.125).abs() < 1e-12);
        // extended, the second column is 5 + 3 = 8: 8 + (7.5 - 8) * 0.75 = 7.625
        assert!((surface_at(&table, 2.5, 3.0, Beyond::Extend) - 7.625).abs() < 1e-12);
    }

    #[test]
    fn a_surface_read_past_its_ends() {
        let table = corner_table();

        // past the last column and row: held at 8; extended, the last pair at pad 5
        // gives 5 + 5 = 10 and 8 + 0.5 = 8.5, and gate 4 is share 1.5: 10 + (8.5 - 10) * 1.5
        assert!((surface_at(&table, 4.0, 5.0, Beyond::Hold) - 8.0).abs() < 1e-12);
        assert!((surface_at(&table, 4.0, 5.0, Beyond::Extend) - 7.75).abs() < 1e-12);

        // before the first column and row: held at 1; extended, the first pair at pad -1
        // gives 0 and 4, and gate -1 is share -1: 0 - 4 = -4
        assert!((surface_at(&table, -1.0, -1.0, Beyond::Hold) - 1.0).abs() < 1e-12);
        assert!((surface_at(&table, -1.0, -1.0, Beyond::Extend) + 4.0).abs() < 1e-12);
    }

    // CURRENT SURFACE

    // A square-law device with a linear region, in gate drive and drain voltage
    fn known_current(drive: f64, drain: f64) -> f64 {
        let overdrive = (drive - 0.6).max(0.0);
        let saturation = overdrive.min(drain.max(0.0));
        0.02 * (2.0 * overdrive * saturation - saturation * saturation) * (1.0 + 0.05 * drain) + 1e-4 * drain
    }

    fn off_current(pad: f64) -> f64 {
        1e-5 * pad + 2e-6
    }

    fn nmos_sweep(vcc: f64) -> DeviceSweep {
        let gate = gate_columns(vcc);
        let pad = even(-vcc, 2.0 * vcc, 3 * (vcc / 0.01).round() as usize + 1);
        let current = gate.iter().map(|&g| pad.iter().map(|&p| known_current(g, p) + off_current(p)).collect()).collect();
        DeviceSweep { device: Device::Nmos, off: pad.iter().map(|&p| off_current(p)).collect(), gate, pad, current }
    }

    // The same device as a pmos: drive Vcc - gate and drain Vcc - pad, current out of the pad
    fn pmos_sweep(vcc: f64) -> DeviceSweep {
        let gate: Vec<f64> = gate_columns(vcc).iter().rev().map(|drive| vcc - drive).collect();
        let pad = even(-vcc, 2.0 * vcc, 3 * (vcc / 0.01).round() as usize + 1);
        let current = gate.iter().map(|&g| pad.iter().map(|&p| known_current(vcc - g, vcc - p) + off_current(p)).collect()).collect();
        DeviceSweep { device: Device::Pmos, off: pad.iter().map(|&p| off_current(p)).collect(), gate, pad, current }
    }

    #[test]
    fn the_nmos_surface_reads_back_the_swept_current() {
        let vcc = 3.3;
        let sweep = nmos_sweep(vcc);
        let (surface, fit) = current_surface(&sweep, vcc).unwrap();
        assert_eq!(surface.gate, gate_columns(vcc));
        assert!(fit.rows <= CURRENT_ROW_LIMIT && fit.worst_ratio <= 1.0, "{fit:?}");

        for (column, &drive) in surface.gate.iter().enumerate() {
            for (row, &pad) in sweep.pad.iter().enumerate() {
                let wanted = known_current(drive, pad);
                let read = surface_at(&surface, drive, pad, Beyond::Hold);
                assert!((read - wanted).abs() <= iv_tolerance(0, wanted) * 1.0001, "column {column} row {row}: {read} against {wanted}");
            }
        }
    }

    #[test]
    fn the_row_at_no_drain_voltage_is_exact() {
        let vcc = 3.3;
        let sweep = nmos_sweep(vcc);
        let (surface, _) = current_surface(&sweep, vcc).unwrap();
        for column in &surface.columns {
            assert!(column.x.iter().any(|x| x.abs() < 1e-9));
        }
    }

    #[test]
    fn the_pmos_surface_is_the_nmos_surface_of_the_same_device() {
        let vcc = 1.2;
        let (nmos, _) = current_surface(&nmos_sweep(vcc), vcc).unwrap();
        let (pmos, _) = current_surface(&pmos_sweep(vcc), vcc).unwrap();
        assert_eq!(nmos.gate, pmos.gate);
        for (n, p) in nmos.columns.iter().zip(&pmos.columns) {
            assert_eq!(n.x.len(), p.x.len());
            for k in 0..n.x.len() {
                assert!((n.x[k] - p.x[k]).abs() < 1e-9 && (n.y[k] - p.y[k]).abs() < 1e-12, "{k}: {} {} against {} {}", n.x[k], n.y[k], p.x[k], p.y[k]);
            }
        }
    }

    #[test]
    fn a_column_that_misses_at_the_row_limit_is_reported() {
        let vcc = 3.3;
        let mut sweep = nmos_sweep(vcc);

        // a ripple of 1 mA on the 1.5 V column, which 100 rows can't follow
        let column = sweep.gate.iter().position(|g| (g - 1.5).abs() < 1e-9).unwrap();
        for (row, value) in sweep.current[column].iter_mut().enumerate() {
            *value += if row % 2 == 0 { 1e-3 } else { -1e-3 };
        }
        let (surface, fit) = current_surface(&sweep, vcc).unwrap();
        assert_eq!(fit.rows, CURRENT_ROW_LIMIT);
        assert!(fit.worst_ratio > 1.0);
        assert!((fit.worst_column - 1.5).abs() < 1e-9);
        assert_eq!(surface.columns[column].x.len(), CURRENT_ROW_LIMIT);
    }

    #[test]
    fn the_worst_column_is_the_largest_miss_in_either_order() {
        let vcc = 3.3;
        // ripples small enough that the 10 uA floor sets the tolerance, so the misses part by about 4
        for (larger, smaller) in [(1.5, 2.5), (2.5, 1.5)] {
            let mut sweep = nmos_sweep(vcc);
            for (drive, size) in [(larger, 2e-4), (smaller, 5e-5)] {
                let column = sweep.gate.iter().position(|g| (g - drive).abs() < 1e-9).unwrap();
                for (row, value) in sweep.current[column].iter_mut().enumerate() {
                    *value += if row % 2 == 0 { size } else { -size };
                }
            }
            let (_, fit) = current_surface(&sweep, vcc).unwrap();
            assert!((fit.worst_column - larger).abs() < 1e-9, "{fit:?}");
        }
    }

    #[test]
    fn a_gate_column_just_past_the_match_is_missing() {
        let vcc = 3.3;
        let mut sweep = nmos_sweep(vcc);
        let column = sweep.gate.iter().position(|g| (g - 0.7).abs() < 1e-9).unwrap();
        sweep.gate[column] = 0.7 + 0.9e-6;
        assert!(current_surface(&sweep, vcc).is_ok());
        sweep.gate[column] = 0.7 + 1.1e-6;
        let error = current_surface(&sweep, vcc).unwrap_err();
        assert!(error.contains("0.7000"), "{error}");
    }

    #[test]
    fn a_garbled_sweep_is_refused() {
        let vcc = 3.3;
        let mut short = nmos_sweep(vcc);
        short.current[3].pop();
        assert!(current_surface(&short, vcc).is_err());

        let mut falling = nmos_sweep(vcc);
        falling.pad.swap(10, 11);
        assert!(current_surface(&falling, vcc).is_err());

        let mut unknown = nmos_sweep(vcc);
        unknown.off[5] = f64::NAN;
        assert!(current_surface(&unknown, vcc).is_err());

        let mut columns = nmos_sweep(vcc);
        columns.gate.pop();
        assert!(current_surface(&columns, vcc).is_err());

        assert!(current_surface(&nmos_sweep(vcc), f64::NAN).is_err());
    }
}
