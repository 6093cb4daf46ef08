use super::{surface_at, Beyond, ChargeGrid, Curve, Device, Surface};

/// The terminal charges of one output device, in coulombs, zero at the grid's
/// first corner, on the module's axes.
#[derive(Clone, Debug, PartialEq)]
pub struct Charges {
    pub gate: Surface,
    pub drain: Surface,
    pub gate_path_difference: f64,  // largest |path a - path b| over the grid, C
    pub drain_path_difference: f64,
    pub gate_range: f64, // max - min of the table, C
    pub drain_range: f64,
    pub off_drain_capacitance: f64, // dQd/dVpad with the gate off and the pad at Vcc/2, F
}

/// Q_g and Q_d integrated from the grid's partial derivatives by the trapezoid
/// rule, along the gate first and then the pad (the tables), and along the pad
/// first and then the gate (the check).
pub fn integrate(grid: &ChargeGrid, vcc: f64) -> Result<Charges, String> {
    check_grid(grid)?;
    if !(vcc.is_finite() && vcc > 0.0) {
        return Err(format!("the {} charges need a positive Vcc, not {vcc}", grid.device.name()));
    }

    // BOTH PATHS
    let gate = gate_first(&grid.gate, &grid.pad, &grid.gate_by_gate, &grid.gate_by_pad);
    let drain = gate_first(&grid.gate, &grid.pad, &grid.pad_by_gate, &grid.pad_by_pad);
    let gate_check = pad_first(&grid.gate, &grid.pad, &grid.gate_by_gate, &grid.gate_by_pad);
    let drain_check = pad_first(&grid.gate, &grid.pad, &grid.pad_by_gate, &grid.pad_by_pad);

    // OFF-STATE DRAIN CAPACITANCE
    let off_gate = match grid.device {
        Device::Nmos => 0.0,
        Device::Pmos => vcc,
    };
    let middle = vcc / 2.0;
    let (gate_ends, pad_ends) = ((grid.gate[0], grid.gate[grid.gate.len() - 1]), (grid.pad[0], grid.pad[grid.pad.len() - 1]));
    if off_gate < gate_ends.0 || off_gate > gate_ends.1 || middle < pad_ends.0 || middle > pad_ends.1 {
        return Err(format!(
            "the {} grid (gate {:.3} to {:.3} V, pad {:.3} to {:.3} V) does not hold the off state at gate {off_gate:.3} V and pad {middle:.3} V",
            grid.device.name(),
            gate_ends.0,
            gate_ends.1,
            pad_ends.0,
            pad_ends.1
        ));
    }
    let off_drain_capacitance = surface_at(&on_grid(&grid.gate, &grid.pad, &grid.pad_by_pad), off_gate, middle, Beyond::Hold);

    Ok(Charges {
        gate_path_difference: largest_difference(&gate, &gate_check),
        drain_path_difference: largest_difference(&drain, &drain_check),
        gate_range: range(&gate),
        drain_range: range(&drain),
        gate: module_axes(grid, &gate, vcc),
        drain: module_axes(grid, &drain, vcc),
        off_drain_capacitance,
    })
}

fn check_grid(grid: &ChargeGrid) -> Result<(), String> {
    let name = grid.device.name();
    let (gates, pads) = (grid.gate.len(), grid.pad.len());
    if gates < 2 || pads < 2 {
        return Err(format!("the {name} charge grid has {gates} gate and {pads} pad biases"));
    }
    for (table, values) in [("dQg/dVg", &grid.gate_by_gate), ("dQg/dVpad", &grid.gate_by_pad), ("dQd/dVg", &grid.pad_by_gate), ("dQd/dVpad", &grid.pad_by_pad)] {
        if values.len() != gates || values.iter().any(|row| row.len() != pads) {
            return Err(format!("the {name} charge grid's {table} is not {gates} gate by {pads} pad biases"));
        }
        if values.iter().flatten().any(|value| !value.is_finite()) {
            return Err(format!("the {name} charge grid's {table} holds a value that is not a number"));
        }
    }
    for (axis, values) in [("gate", &grid.gate), ("pad", &grid.pad)] {
        if values.iter().any(|value| !value.is_finite()) || values.windows(2).any(|pair| !(pair[1] > pair[0])) {
            return Err(format!("the {name} charge grid's {axis} biases do not rise"));
        }
    }
    Ok(())
}

// PATHS

fn trapezoid(start: f64, slope: (f64, f64), step: f64) -> f64 {
    start + 0.5 * (slope.0 + slope.1) * step
}

/// Along the gate axis at the first pad bias, then along the pad axis in each
/// gate column: [gate][pad].
fn gate_first(gate: &[f64], pad: &[f64], by_gate: &[Vec<f64>], by_pad: &[Vec<f64>]) -> Vec<Vec<f64>> {
    let mut charge = vec![vec![0.0; pad.len()]; gate.len()];
    for i in 1..gate.len() {
        charge[i][0] = trapezoid(charge[i - 1][0], (by_gate[i - 1][0], by_gate[i][0]), gate[i] - gate[i - 1]);
    }
    for i in 0..gate.len() {
        for j in 1..pad.len() {
            charge[i][j] = trapezoid(charge[i][j - 1], (by_pad[i][j - 1], by_pad[i][j]), pad[j] - pad[j - 1]);
        }
    }
    charge
}

/// Along the pad axis at the first gate bias, then along the gate axis in each
/// pad row: [gate][pad].
fn pad_first(gate: &[f64], pad: &[f64], by_gate: &[Vec<f64>], by_pad: &[Vec<f64>]) -> Vec<Vec<f64>> {
    let mut charge = vec![vec![0.0; pad.len()]; gate.len()];
    for j in 1..pad.len() {
        charge[0][j] = trapezoid(charge[0][j - 1], (by_pad[0][j - 1], by_pad[0][j]), pad[j] - pad[j - 1]);
    }
    for j in 0..pad.len() {
        for i in 1..gate.len() {
            charge[i][j] = trapezoid(charge[i - 1][j], (by_gate[i - 1][j], by_gate[i][j]), gate[i] - gate[i - 1]);
        }
    }
    charge
}

fn largest_difference(first: &[Vec<f64>], second: &[Vec<f64>]) -> f64 {
    first.iter().flatten().zip(second.iter().flatten()).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max)
}

fn range(charge: &[Vec<f64>]) -> f64 {
    let values = charge.iter().flatten();
    values.clone().copied().fold(f64::MIN, f64::max) - values.copied().fold(f64::MAX, f64::min)
}

// AXES

fn on_grid(gate: &[f64], pad: &[f64], values: &[Vec<f64>]) -> Surface {
    Surface { gate: gate.to_vec(), columns: values.iter().map(|column| Curve { x: pad.to_vec(), y: column.clone() }).collect() }
}

/// The nmos keeps (gate, pad); the pmos goes to (Vcc - gate, Vcc - pad), both
/// axes reversed so they rise.
fn module_axes(grid: &ChargeGrid, charge: &[Vec<f64>], vcc: f64) -> Surface {
    match grid.device {
        Device::Nmos => on_grid(&grid.gate, &grid.pad, charge),
        Device::Pmos => {
            let drive: Vec<f64> = grid.gate.iter().rev().map(|gate| vcc - gate).collect();
            let drain: Vec<f64> = grid.pad.iter().rev().map(|pad| vcc - pad).collect();
            let columns = charge.iter().rev().map(|column| Curve { x: drain.clone(), y: column.iter().rev().copied().collect() }).collect();
            Surface { gate: drive, columns }
        }
    }
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;
    use crate::macro_model::{even, AC_GATE_POINTS, AC_PAD_MARGIN, AC_PAD_POINTS, GATE_MARGIN};

    const VCC: f64 = 3.3;
    const C_GG: f64 = 40e-15;
    const C_GD: f64 = 12e-15;
    const C_DG: f64 = 9e-15;
    const C_DD: f64 = 70e-15;
    const EXACT: f64 = 1e-26; // a few units of rounding on charges of 0.1 pC

    fn grid_of(device: Device, derivatives: impl Fn(f64, f64) -> [f64; 4]) -> ChargeGrid {
        let gate = even(-GATE_MARGIN, VCC + GATE_MARGIN, AC_GATE_POINTS);
        let pad = even(-AC_PAD_MARGIN, VCC + AC_PAD_MARGIN, AC_PAD_POINTS);
        let table = |k: usize| gate.iter().map(|&g| pad.iter().map(|&p| derivatives(g, p)[k]).collect()).collect();
        ChargeGrid { device, gate_by_gate: table(0), gate_by_pad: table(1), pad_by_gate: table(2), pad_by_pad: table(3), gate: gate.clone(), pad: pad.clone() }
    }

    fn constant(device: Device) -> ChargeGrid {
        grid_of(device, |_, _| [C_GG, -C_GD, -C_DG, C_DD])
    }

    #[test]
    fn constant_capacitances_give_exact_charges_on_both_paths() {
        let grid = constant(Device::Nmos);
        let charges = integrate(&grid, VCC).unwrap();
        let (g0, p0) = (grid.gate[0], grid.pad[0]);
        for (i, &g) in grid.gate.iter().enumerate() {
            for (j, &p) in grid.pad.iter().enumerate() {
                let gate = C_GG * (g - g0) - C_GD * (p - p0);
                let drain = -C_DG * (g - g0) + C_DD * (p - p0);
                assert!((charges.gate.columns[i].y[j] - gate).abs() < EXACT, "{i} {j}");
                assert!((charges.drain.columns[i].y[j] - drain).abs() < EXACT, "{i} {j}");
            }
        }
        assert!(charges.gate_path_difference < EXACT && charges.drain_path_difference < EXACT, "{charges:?}");
        assert_eq!(charges.gate.gate, grid.gate);
        assert_eq!(charges.gate.columns.len(), AC_GATE_POINTS);
        assert_eq!(charges.gate.columns[0].x, grid.pad);

        // ranges from the corners: C_gg * 4.3 + C_gd * 3.9 and C_dg * 4.3 + C_dd * 3.9
        assert!((charges.gate_range - (C_GG * 4.3 + C_GD * 3.9)).abs() < EXACT);
        assert!((charges.drain_range - (C_DG * 4.3 + C_DD * 3.9)).abs() < EXACT);
        assert!((charges.off_drain_capacitance - C_DD).abs() < EXACT);
    }

    #[test]
    fn a_grid_no_charge_can_give_shows_a_path_difference() {
        // dQg/dVg constant but dQg/dVpad growing with the gate: the curl is 10 fF/V
        let grid = grid_of(Device::Nmos, |g, _| [C_GG, -C_GD - 10e-15 * g, -C_DG, C_DD]);
        let charges = integrate(&grid, VCC).unwrap();

        // path a integrates -10 fF/V * g over the pad at each gate, path b at the first
        // gate only: the difference at the far corner is 10 fF/V * 4.3 V * 3.9 V
        assert!((charges.gate_path_difference - 10e-15 * 4.3 * 3.9).abs() < EXACT, "{}", charges.gate_path_difference);
        assert!(charges.drain_path_difference < EXACT);
    }

    #[test]
    fn a_consistent_curved_grid_agrees_on_both_paths() {
        // Q = a g^2 p: the trapezoid rule is exact along the pad axis, so both paths agree
        let grid = grid_of(Device::Nmos, |g, p| [2.0 * 1e-15 * g * p, 1e-15 * g * g, C_DG, C_DD]);
        let charges = integrate(&grid, VCC).unwrap();
        assert!(charges.gate_path_difference < 1e-9 * charges.gate_range, "{charges:?}");
    }

    #[test]
    fn the_pmos_tables_are_on_reversed_axes() {
        let grid = constant(Device::Pmos);
        let charges = integrate(&grid, VCC).unwrap();
        let nmos = integrate(&constant(Device::Nmos), VCC).unwrap();

        let drive: Vec<f64> = grid.gate.iter().rev().map(|g| VCC - g).collect();
        let drain: Vec<f64> = grid.pad.iter().rev().map(|p| VCC - p).collect();
        assert_eq!(charges.gate.gate, drive);
        assert!(charges.gate.gate.windows(2).all(|pair| pair[1] > pair[0]));
        for (i, column) in charges.gate.columns.iter().enumerate() {
            assert_eq!(column.x, drain);
            for (j, &value) in column.y.iter().enumerate() {
                let (gate_index, pad_index) = (grid.gate.len() - 1 - i, grid.pad.len() - 1 - j);
                assert_eq!(value, nmos.gate.columns[gate_index].y[pad_index]);
            }
        }

        // read at drive u and drain w, the charge is that of gate Vcc - u and pad Vcc - w
        let (u, w) = (1.23, 0.77);
        let (g, p) = (VCC - u, VCC - w);
        let wanted = C_GG * (g - grid.gate[0]) - C_GD * (p - grid.pad[0]);
        assert!((surface_at(&charges.gate, u, w, Beyond::Extend) - wanted).abs() < EXACT);
    }

    #[test]
    fn the_off_drain_capacitance_is_read_between_grid_points() {
        // C_dd = 50 fF + 10 fF/V * gate + 4 fF/V * pad, bilinear so read exactly between points
        let c_dd = |g: f64, p: f64| 50e-15 + 10e-15 * g + 4e-15 * p;
        let nmos = grid_of(Device::Nmos, |g, p| [C_GG, -C_GD, -C_DG, c_dd(g, p)]);
        let pmos = grid_of(Device::Pmos, |g, p| [C_GG, -C_GD, -C_DG, c_dd(g, p)]);
        let found_n = integrate(&nmos, VCC).unwrap().off_drain_capacitance;
        let found_p = integrate(&pmos, VCC).unwrap().off_drain_capacitance;
        assert!((found_n - c_dd(0.0, VCC / 2.0)).abs() < EXACT, "{found_n}");
        assert!((found_p - c_dd(VCC, VCC / 2.0)).abs() < EXACT, "{found_p}");
    }

    #[test]
    fn a_grid_without_the_off_state_is_refused() {
        let mut grid = constant(Device::Nmos);
        grid.gate = even(0.01, VCC + GATE_MARGIN, AC_GATE_POINTS);
        assert!(integrate(&grid, VCC).is_err());
    }

    #[test]
    fn a_garbled_grid_is_refused() {
        let mut short = constant(Device::Nmos);
        short.pad_by_gate[4].pop();
        assert!(integrate(&short, VCC).is_err());

        let mut missing = constant(Device::Nmos);
        missing.gate_by_pad.pop();
        assert!(integrate(&missing, VCC).is_err());

        let mut falling = constant(Device::Nmos);
        falling.pad.swap(3, 4);
        assert!(integrate(&falling, VCC).is_err());

        let mut flat = constant(Device::Pmos);
        flat.gate[5] = flat.gate[4];
        assert!(integrate(&flat, VCC).is_err());

        let mut unknown = constant(Device::Nmos);
        unknown.gate_by_gate[2][2] = f64::NAN;
        assert!(integrate(&unknown, VCC).is_err());

        assert!(integrate(&constant(Device::Nmos), -1.0).is_err());
    }
}
