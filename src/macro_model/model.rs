use std::fmt::Write as _;

use super::charges::{self, Charges};
use super::pad_network;
use super::predriver::{self, PredriverCheck};
use super::surface::{self, CurrentFit};
use super::{Characterisation, Curve, Device, MacroModel, OutputDevice, PadNetwork, Surface, GATE_MARGIN};
use crate::ibis::{IvTable, Model};

/// What the model was built from and how well each step held, for the report.
#[derive(Clone, Debug, PartialEq)]
pub struct Assembly {
    pub devices: Vec<(Device, CurrentFit, Charges)>,
    pub predrivers: Vec<(Device, PredriverCheck)>,
    pub measured_network: PadNetwork, // the module's network with the devices' off-state C_dd added back to C1
    pub network_residual: f64,        // of the fit to the admittance less the devices' C_dd
}

impl Assembly {
    pub fn text(&self, model: &MacroModel) -> String {
        let mut text = String::new();
        let head = format!("{} {}", model.cell, model.corner);
        for (device, fit, charges) in &self.devices {
            let _ = writeln!(
                text,
                "{head} {}: current {} rows at most, worst row miss {:.3} of its tolerance at gate drive {:.2} V; Q_g path difference {:.3e} C ({:.3}% of its range), Q_d {:.3e} C ({:.3}%); off-state C_dd {:.2} fF",
                device.name(),
                fit.rows,
                fit.worst_ratio,
                fit.worst_column,
                charges.gate_path_difference,
                100.0 * charges.gate_path_difference / charges.gate_range,
                charges.drain_path_difference,
                100.0 * charges.drain_path_difference / charges.drain_range,
                1e15 * charges.off_drain_capacitance
            );
        }
        for (gate, check) in &self.predrivers {
            let _ = writeln!(text, "{head} {} pre-driver: I_H and I_L rows miss at most {:.3} of their tolerance", gate.gate(), check.curve_ratio);
            for edge in [&check.rise, &check.fall] {
                let _ = writeln!(
                    text,
                    "{head} {} pre-driver, c2p {}: check run current error {:.2} uA of a {:.1} uA peak ({:.2}%), at {:.0} ps; {} points held; Ku and Kd rows miss at most {:.3} of their tolerance",
                    gate.gate(),
                    if edge.rising { "rising" } else { "falling" },
                    1e6 * edge.largest_error,
                    1e6 * edge.peak,
                    100.0 * edge.relative_error(),
                    1e12 * edge.at,
                    edge.held,
                    edge.coefficient_ratio
                );
            }
        }
        let network = self.measured_network;
        let _ = writeln!(
            text,
            "{head} pad network with the devices' off-state C_dd: C1 {:.2} fF, R2 {:.1} ohm, C2 {:.2} fF (total {:.2} fF), residual {:.3}%; C1 in the module {:.2} fF",
            1e15 * network.c1,
            network.r2,
            1e15 * network.c2,
            1e15 * (network.c1 + network.c2),
            100.0 * self.network_residual,
            1e15 * model.pad.c1
        );
        text
    }
}

/// A charge column keeps the pad rows that linear reading needs to stay within
/// this share of its table's range; the rest of the AC grid's 27 rows only
/// lengthen the module.
pub const CHARGE_TOLERANCE: f64 = 2e-4;

/// Each column of a surface on the rows that hold it within `tolerance`.
pub fn thin(surface: &Surface, tolerance: f64) -> Surface {
    let columns = surface
        .columns
        .iter()
        .map(|column| {
            let placement = crate::tables::place(&column.x, &[&column.y], &|_, _| tolerance, column.x.len(), &[]);
            Curve { x: placement.rows.iter().map(|&row| column.x[row]).collect(), y: placement.rows.iter().map(|&row| column.y[row]).collect() }
        })
        .collect();
    Surface { gate: surface.gate.clone(), columns }
}

/// The module name of a cell at a corner.
pub fn module_name(cell: &str, corner: &str) -> String {
    format!("{cell}_{corner}")
}

/// A clamp table's column as a curve on its own voltage axis.
fn clamp_curve(table: &Option<IvTable>, column: usize, keyword: &str, model: &Model) -> Result<Curve, String> {
    let table = table.as_ref().ok_or(format!("model {} has no [{keyword}] table", model.name))?;
    Ok(Curve { x: table.voltage.clone(), y: table.column(column, keyword)? })
}

/// The macro-model of one cell at one corner from its characterisation, with
/// the table model's clamps of the same corner.
pub fn assemble(characterisation: &Characterisation, table: &Model, column: usize, enable: bool) -> Result<(MacroModel, Assembly), String> {
    let what = format!("{} at {}", characterisation.cell, characterisation.corner);
    let vcc = characterisation.vcc;

    // OUTPUT DEVICES
    let mut devices = Vec::new();
    let mut built = Vec::new();
    for (sweep, grid) in &characterisation.devices {
        if sweep.device != grid.device {
            return Err(format!("{what}: a {} sweep is paired with a {} grid", sweep.device.name(), grid.device.name()));
        }
        let (current, fit) = surface::current_surface(sweep, vcc).map_err(|error| format!("{what}: {error}"))?;
        let charges = charges::integrate(grid, vcc).map_err(|error| format!("{what}: {error}"))?;
        built.push(OutputDevice {
            device: sweep.device,
            current,
            gate_charge: thin(&charges.gate, CHARGE_TOLERANCE * charges.gate_range),
            drain_charge: thin(&charges.drain, CHARGE_TOLERANCE * charges.drain_range),
            off_drain_capacitance: charges.off_drain_capacitance,
        });
        devices.push((sweep.device, fit, charges));
    }
    let take = |device: Device| built.iter().find(|found| found.device == device).cloned();
    let (nmos, pmos) = (take(Device::Nmos), take(Device::Pmos));
    if nmos.is_some() != pmos.is_some() || built.len() > 2 {
        return Err(format!("{what}: expected an nmos and a pmos or neither, found {} devices", built.len()));
    }

    // PRE-DRIVERS
    let mut predrivers = Vec::new();
    let mut gates = Vec::new();
    for sweep in &characterisation.predrivers {
        let (found, check) = predriver::build(sweep, &characterisation.fixtures, vcc).map_err(|error| format!("{what}: {} pre-driver: {error}", sweep.gate.gate()))?;
        gates.push(found);
        predrivers.push((sweep.gate, check));
    }
    let gate = |device: Device| gates.iter().find(|found| found.gate == device).cloned();
    let (ngate, pgate) = (gate(Device::Nmos), gate(Device::Pmos));
    if nmos.is_some() && (ngate.is_none() || pgate.is_none()) {
        return Err(format!("{what}: a driver needs a pre-driver on each gate"));
    }

    // PAD NETWORK
    // The devices' drain charge sits on the pad in the module, so the network is
    // fitted to what is left of the admittance once their off-state C_dd is out.
    let drains: f64 = built.iter().map(|device| device.off_drain_capacitance).sum();
    let admittance = &characterisation.admittance;
    let remainder = super::Admittance {
        susceptance: admittance.frequency.iter().zip(&admittance.susceptance).map(|(f, b)| b - 2.0 * std::f64::consts::PI * f * drains).collect(),
        ..admittance.clone()
    };
    let fit = pad_network::fit(&remainder).map_err(|error| format!("{what}: pad network: {error}"))?;
    let pad = fit.network;
    let measured_network = PadNetwork { c1: pad.c1 + drains, ..pad };

    // CLAMPS
    let gnd_clamp = clamp_curve(&table.gnd_clamp, column, "GND Clamp", table)?;
    let power_clamp = clamp_curve(&table.power_clamp, column, "POWER Clamp", table)?;

    let model = MacroModel {
        cell: characterisation.cell.clone(),
        corner: characterisation.corner.clone(),
        module: module_name(&characterisation.cell, &characterisation.corner),
        vdd: characterisation.vdd,
        vcc,
        enable,
        nmos,
        pmos,
        ngate,
        pgate,
        pad,
        gnd_clamp,
        power_clamp,
        gate_axis: (-GATE_MARGIN, vcc + GATE_MARGIN),
    };
    Ok((model, Assembly { devices, predrivers, measured_network, network_residual: fit.residual }))
}
