use std::fmt::Write as _;

use crate::benches::{self, State};
use crate::build::Project;
use crate::runner::Job;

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
            for state in State::ALL {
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
            for k in 0..a.pad.len() {
                let difference = (columns_a[k] - columns_b[k]).abs();
                if difference > worst.0 {
                    worst = (difference, a.pad[k]);
                }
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
