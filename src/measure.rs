use std::fmt::Write as _;

use crate::benches::{self, State};
use crate::project::Project;
use crate::kit::{Cell, Corner};
use crate::playback;
use crate::runner::Job;
use crate::tables::Sweep;

/// The largest difference any current of the DC benches shows between the
/// kit's diode cards and the fix, at typ and min.
pub fn diode_fix_difference(project: &Project) -> Result<String, String> {
    project.write_netlists()?;
    let runner = project.runner()?;
    let fix = project.root.join("spice/diode_fix.lib");
    let include = format!(".include \"{}\"", fix.display());

    let mut jobs: Vec<Job> = Vec::new();
    let mut labels = Vec::new();
    for cell in &project.cells {
        for corner in project.corners.iter().filter(|corner| corner.column == "typ" || corner.column == "min") {
            let context = project.context(cell, corner);
            for &state in State::of(cell) {
                let with_fix = context.dc_job(state)?;
                if !with_fix.deck.contains(&include) {
                    return Err(format!("{}: the deck does not include {}", with_fix.name, fix.display()));
                }
                let kit_cards = crate::runner::Job {
                    name: format!("{}_kit_diodes", with_fix.name),
                    deck: with_fix.deck.replace(&include, "* the kit's own diode cards"),
                    outputs: with_fix.outputs.clone(),
                };
                labels.push(format!("{} {} {}", cell.name, corner.name, state.name()));
                jobs.push(with_fix);
                jobs.push(kit_cards);
            }
        }
    }

    let results = runner.run_all(&jobs);
    let mut report = String::from("# cell corner state: largest |difference| of I(pad), I(iovss), I(iovdd) over -4.2 V to 7.2 V\n");
    let mut largest = (0.0_f64, String::new());
    for (position, label) in labels.iter().enumerate() {
        let with_fix = results[2 * position].as_ref().map_err(|error| error.to_string())?;
        let kit_cards = results[2 * position + 1].as_ref().map_err(|error| error.to_string())?;
        let (a, b) = (benches::read_sweep(&with_fix.dir)?, benches::read_sweep(&kit_cards.dir)?);
        let mut worst = (0.0_f64, 0.0_f64);
        for (columns_a, columns_b) in [(&a.pad_current, &b.pad_current), (&a.iovss, &b.iovss), (&a.iovdd, &b.iovdd)] {
            let found = largest_difference(&a.pad, columns_a, columns_b);
            if found.0 > worst.0 {
                worst = found;
            }
        }
        let _ = writeln!(report, "{label}: {:.3e} A at {:.2} V", worst.0, worst.1);
        if worst.0 > largest.0 {
            largest = (worst.0, label.clone());
        }
    }
    let _ = writeln!(report, "largest: {:.3e} A ({})", largest.0, largest.1);
    Ok(report)
}

/// The largest |a - b| over a sweep and the pad voltage where it is; ties keep the first.
fn largest_difference(pad: &[f64], a: &[f64], b: &[f64]) -> (f64, f64) {
    let mut worst = (0.0, 0.0);
    for k in 0..pad.len() {
        let difference = (a[k] - b[k]).abs();
        if difference > worst.0 {
            worst = (difference, pad[k]);
        }
    }
    worst
}

/// The In pad's off sweep at min with `sub!` tied to ground, as every deck has
/// it, and with the tie removed. Prints whether each run converged and the
/// largest difference of each current.
pub fn substrate_tie_difference(project: &Project) -> Result<String, String> {
    project.write_netlists()?;
    let runner = project.runner()?;
    let cell = project.cells.iter().find(|cell| cell.name == "sg13g2_IOPadIn").ok_or("sg13g2_IOPadIn is not in cells.toml")?;
    let corner = project.corners.iter().find(|corner| corner.column == "min").ok_or("no min corner")?;
    let context = project.context(cell, corner);

    let tied = context.dc_job(State::Off)?;
    let tie = "vsub sub! 0 0\n";
    if !tied.deck.contains(".global sub!\n") || !tied.deck.contains(tie) {
        return Err(format!("{}: the deck does not declare sub! global and tie it to ground", tied.name));
    }
    let floating = Job {
        name: format!("{}_floating_sub", tied.name),
        deck: tied.deck.replace(tie, "* sub! left floating\n"),
        outputs: tied.outputs.clone(),
    };

    let mut report = format!("# {} {} off, pad -4.2 V to 7.2 V\n", cell.name, corner.name);
    let mut results = runner.run_all(&[tied.clone(), floating.clone()]).into_iter();

    // The tied sweep is the one the build uses, so it must converge; the floating one is reported either way.
    let with_tie = results.next().expect("two results").map_err(|error| format!("the sweep with sub! tied to ground failed: {error}"))?;
    let with_tie = benches::read_sweep(&with_tie.dir)?;
    let _ = writeln!(report, "{}: converged, {} points", tied.name, with_tie.pad.len());
    let without = match results.next().expect("two results") {
        Ok(result) => benches::read_sweep(&result.dir)?,
        Err(error) => {
            let _ = writeln!(report, "{}: failed: {error}", floating.name);
            return Ok(report);
        }
    };
    let _ = writeln!(report, "{}: converged, {} points", floating.name, without.pad.len());

    for (label, a, b) in [
        ("I(pad)", &with_tie.pad_current, &without.pad_current),
        ("I(iovss)", &with_tie.iovss, &without.iovss),
        ("I(iovdd)", &with_tie.iovdd, &without.iovdd),
    ] {
        let (difference, at) = largest_difference(&with_tie.pad, a, b);
        let _ = writeln!(report, "largest difference of {label}: {difference:.3e} A at {at:.2} V");
    }
    Ok(report)
}

/// The transistor pads' sink and source current at the conditions of the kit's
/// drive-strength notebook: NOM (our typ), FAST and SLOW, each at 1.1 and 0.9
/// times the nominal supplies. Sink is driving low with the pad at iovdd,
/// source driving high with the pad at 0 V, both from the DC benches.
pub fn drive_strength(project: &Project) -> Result<String, String> {
    project.write_netlists()?;
    let runner = project.runner()?;
    let typ = project.corners.iter().find(|corner| corner.column == "typ").ok_or("no typ corner")?;
    let conditions = [
        ("NOM", typ.clone()),
        ("FAST", Corner { name: "fast".into(), process: "ff".into(), vdd: 1.1 * typ.vdd, iovdd: 1.1 * typ.iovdd, temp: -40.0, res: "bcs".into(), cap: "bcs".into(), ..typ.clone() }),
        ("SLOW", Corner { name: "slow".into(), process: "ss".into(), vdd: 0.9 * typ.vdd, iovdd: 0.9 * typ.iovdd, temp: 125.0, res: "wcs".into(), cap: "wcs".into(), ..typ.clone() }),
    ];

    let drivers: Vec<&Cell> = project.cells.iter().filter(|cell| cell.has_driver()).collect();
    let mut jobs = Vec::new();
    for cell in &drivers {
        for (_, corner) in &conditions {
            let context = project.context(cell, corner);
            jobs.push(context.dc_job(State::Low)?);
            jobs.push(context.dc_job(State::High)?);
        }
    }
    let results = runner.run_all(&jobs);

    let mut report = String::from("# cell condition (process, vdd, iovdd, temp): sink mA, source mA\n");
    let mut results = results.into_iter();
    for cell in &drivers {
        for (label, corner) in &conditions {
            let mut read = || -> Result<Sweep, String> {
                let result = results.next().expect("one result a job").map_err(|error| error.to_string())?;
                benches::read_sweep(&result.dir)
            };
            let (low, high) = (read()?, read()?);
            let sink = 1e3 * playback::at_pad(&low.pad, &low.pad_current, corner.iovdd)?;
            let source = -1e3 * playback::at_pad(&high.pad, &high.pad_current, 0.0)?;
            let _ = writeln!(
                report,
                "{} {label} ({}, {:.3} V, {:.3} V, {} C): {sink:.2}, {source:.2}",
                cell.name, corner.process, corner.vdd, corner.iovdd, corner.temp
            );
        }
    }
    Ok(report)
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn largest_difference_in_either_order() {
        let pad = [-1.0, 0.0, 1.0];
        let zero = [0.0; 3];
        assert_eq!(largest_difference(&pad, &[2e-6, 0.0, 1e-6], &zero), (2e-6, -1.0));
        assert_eq!(largest_difference(&pad, &[1e-6, 0.0, 2e-6], &zero), (2e-6, 1.0));
        assert_eq!(largest_difference(&pad, &zero, &[0.0, -3e-6, 0.0]), (3e-6, 0.0));
    }
}

/// When the output devices' gates cross half of Vcc, and the pad its mid-swing,
/// on each edge into each judged and information load, on the transistor pad at one corner. A gate whose
/// timing moves with the load is what switching coefficients of time alone
/// can't follow.
pub fn gate_timing(project: &Project, cell_name: &str, corner_name: &str) -> Result<String, String> {
    use crate::fixtures::{INFORMATION_LOADS, JUDGED_LOADS};
    use crate::playback::{first_crossing, timing, Setting, INPUT_MIDPOINT, WINDOWS_NS};

    project.write_netlists()?;
    let runner = project.runner()?;
    let (cell, corner) = playback::find(project, cell_name, corner_name)?;
    if !cell.has_driver() {
        return Err(format!("{} has no driver", cell.name));
    }
    let work = project.build.join("measure/gate_timing").join(&cell.name).join(&corner.name);
    let files = playback::ReferenceFiles::own(project, corner, &work)?;
    let reference = playback::reference_setup(project, cell, &files)?;
    // no table of the model is read, only the transistor deck is run
    let model = crate::ibis::Model {
        temperature_range: crate::ibis::Typed::typ_only(corner.temp),
        voltage_range: crate::ibis::Typed::typ_only(corner.iovdd),
        ..crate::ibis::Model::bare(&cell.name, &cell.model_type, crate::ibis::Typed::typ_only(0.0))
    };
    let setting = Setting::new(project, &runner, cell, corner, crate::playback::Form::Table { model: &model, column: 0 }, corner.iovdd, Some(reference));

    let mut report = format!("# {} at {}: ps from c2p's 50% point to ngate and pgate crossing half of Vcc and the pad its own mid-swing\n", cell.name, corner.name);
    for rising in [true, false] {
        for load in JUDGED_LOADS.into_iter().chain(INFORMATION_LOADS) {
            let job = timing::pad_job(&setting, rising, load, WINDOWS_NS[1])?;
            let written = "wrdata edge.txt v(pad)";
            if !job.deck.contains(written) {
                return Err(format!("{}: the deck has no line {written}", job.name));
            }
            let job = Job {
                name: format!("{}_gates", job.name),
                deck: job.deck.replace(written, "wrdata gates.txt v(xdut.ngate) v(xdut.pgate) v(pad)"),
                outputs: vec![crate::runner::Output { file: "gates.txt".into(), min_rows: 2 }],
            };
            let result = runner.run(&job).map_err(|error| error.to_string())?;
            let columns = benches::read_columns(&result.dir.join("gates.txt"), 3)?;
            let pad = &columns[3];
            let levels = [0.5 * corner.iovdd, 0.5 * corner.iovdd, 0.5 * (pad[0] + pad[pad.len() - 1])];
            let at = |column: usize| -> Result<f64, String> {
                Ok(1e12 * (first_crossing(&columns[0], &columns[column], levels[column - 1], INPUT_MIDPOINT)? - INPUT_MIDPOINT))
            };
            let _ = writeln!(
                report,
                "{} into {}: ngate {:.1}, pgate {:.1}, pad {:.1}",
                if rising { "rise" } else { "fall" },
                load.name(),
                at(1)?,
                at(2)?,
                at(3)?
            );
        }
    }
    Ok(report)
}
