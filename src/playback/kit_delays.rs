use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use super::timing::{edge_subckt, play_model};
use super::{first_crossing, read_model, Form, Setting, INPUT_MIDPOINT};
use crate::fixtures::Load;
use crate::kit::Corner;
use crate::liberty::{self, Library};
use crate::project::Project;

pub const MEDIAN_BOUND_PCT: f64 = 25.0;
pub const LOADS_PF: [f64; 2] = [1.0, 10.0];

/// The kit's IO Liberty of a corner, found by the supplies and temperature its name gives
/// (sg13g2_io_slow_1p08V_3p0V_125C.lib: p for the point, which a voltage always has, and m for a minus).
pub fn liberty_path(folder: &Path, corner: &Corner) -> Result<PathBuf, String> {
    let number = |value: f64| format!("{value}").replace('-', "m").replace('.', "p");
    let volts = |value: f64| if value.fract() == 0.0 { format!("{value}p0") } else { number(value) };
    let ending = format!("_{}V_{}V_{}C.lib", volts(corner.vdd), volts(corner.iovdd), number(corner.temp));
    let entries = std::fs::read_dir(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let mut found: Vec<PathBuf> = entries
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.file_name().and_then(|name| name.to_str()).is_some_and(|name| name.starts_with("sg13g2_io_") && name.ends_with(&ending)))
        .collect();
    found.sort();
    match found.as_slice() {
        [one] => Ok(one.clone()),
        [] => Err(format!("{} holds no IO Liberty ending in {ending} for corner {}", folder.display(), corner.name)),
        _ => Err(format!("{} holds more than one IO Liberty ending in {ending}", folder.display())),
    }
}

/// One comparison: the model's c2p to pad delay against the kit's table.
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub cell: String,
    pub corner: String,
    pub rising: bool,
    pub load_pf: f64,
    pub model: f64,
    pub kit: f64,
    pub err_pct: f64,
}

pub fn error_pct(model: f64, kit: f64) -> f64 {
    100.0 * (model - kit).abs() / kit
}

/// The comparison with the largest error; ties keep the first.
pub fn worst(comparisons: &[Comparison]) -> Option<&Comparison> {
    comparisons.iter().fold(None, |found: Option<&Comparison>, next| match found {
        Some(kept) if kept.err_pct >= next.err_pct => Some(kept),
        _ => Some(next),
    })
}

pub fn text(comparisons: &[Comparison]) -> Result<String, String> {
    let mut text = String::new();
    for comparison in comparisons {
        let _ = writeln!(
            text,
            "# {} {} {} into {} pF: model {:.1} ps, kit {:.1} ps ({:.2}%)",
            comparison.cell,
            comparison.corner,
            if comparison.rising { "cell_rise" } else { "cell_fall" },
            comparison.load_pf,
            comparison.model * 1e12,
            comparison.kit * 1e12,
            comparison.err_pct
        );
    }
    let errors: Vec<f64> = comparisons.iter().map(|comparison| comparison.err_pct).collect();
    let median = liberty::median(&errors)?;
    let largest = worst(comparisons).ok_or("no comparison was made".to_string())?;
    let _ = writeln!(text, "# worst: {} {} {} into {} pF", largest.cell, largest.corner, if largest.rising { "rise" } else { "fall" }, largest.load_pf);
    let _ = writeln!(text, "comparisons = {}", comparisons.len());
    let _ = writeln!(text, "median_err_pct = {median:.4}");
    let _ = writeln!(text, "worst_err_pct = {:.4}", largest.err_pct);
    Ok(text)
}

/// Every driver model of the file at every corner into 1 pF and 10 pF, against the kit's
/// cell_rise and cell_fall at the smallest input transition.
pub fn compare(project: &Project, ibis_path: &Path) -> Result<Vec<Comparison>, String> {
    let runner = project.runner()?;
    let folder = project.kit.pdk_root.join("ihp-sg13g2/libs.ref/sg13g2_io/lib");
    let mut libraries = Vec::new();
    for corner in &project.corners {
        libraries.push(liberty::read(&liberty_path(&folder, corner)?)?);
    }

    let cases: Vec<(usize, usize, bool, f64)> = project
        .cells
        .iter()
        .enumerate()
        .filter(|(_, cell)| cell.has_driver())
        .flat_map(|(cell, _)| (0..project.corners.len()).flat_map(move |corner| [true, false].into_iter().flat_map(move |rising| LOADS_PF.map(|load| (cell, corner, rising, load)))))
        .collect();
    let found: Vec<Result<Comparison, String>> = runner.pool().install(|| {
        cases
            .par_iter()
            .map(|&(cell, corner, rising, load_pf)| {
                let (cell, corner) = (&project.cells[cell], &project.corners[corner]);
                let (model, column, vcc) = read_model(cell, corner, ibis_path)?;
                let setting = Setting::new(project, &runner, cell, corner, Form::Table { model: &model, column }, vcc, None);
                let record = play_model(&setting, rising, Load::Capacitor(load_pf * 1e-12), &edge_subckt(&setting, rising)?)?;
                let level = 0.5 * (record.pad[0] + record.settled);
                let delay = first_crossing(&record.time, &record.pad, level, INPUT_MIDPOINT)? - INPUT_MIDPOINT;
                let kit = kit_delay(&libraries[column_of(project, corner)], &cell.name, rising, load_pf)?;
                Ok(Comparison { cell: cell.name.clone(), corner: corner.name.clone(), rising, load_pf, model: delay, kit, err_pct: error_pct(delay, kit) })
            })
            .collect()
    });
    found.into_iter().collect()
}

fn column_of(project: &Project, corner: &Corner) -> usize {
    project.corners.iter().position(|found| found.name == corner.name).expect("a corner of the project")
}

fn kit_delay(library: &Library, cell: &str, rising: bool, load_pf: f64) -> Result<f64, String> {
    let transition = library.smallest_transition(cell, "c2p", "pad", rising)?;
    library.delay(cell, "c2p", "pad", rising, transition * 1e9, load_pf)
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    fn comparison(err_pct: f64, cell: &str) -> Comparison {
        Comparison { cell: cell.into(), corner: "typ".into(), rising: true, load_pf: 1.0, model: 1e-9, kit: 1e-9, err_pct }
    }

    #[test]
    fn the_worst_comparison_is_picked_in_either_order() {
        let pair = [comparison(3.0, "a"), comparison(26.0, "b")];
        assert_eq!(worst(&pair).unwrap().cell, "b");
        let pair = [comparison(26.0, "b"), comparison(3.0, "a")];
        assert_eq!(worst(&pair).unwrap().cell, "b");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn the_median_row_reads_just_past_its_bound() {
        let text = text(&[comparison(20.0, "a"), comparison(25.01, "b"), comparison(30.0, "c")]).unwrap();
        assert!(text.contains("median_err_pct = 25.0100"), "{text}");
        assert!(text.contains("worst_err_pct = 30.0000"), "{text}");
        assert!(super::text(&[]).is_err());
    }

    #[test]
    fn the_error_is_relative_to_the_kit() {
        // a model twice as slow as the kit is 100% off, and half as slow 50%
        assert!((error_pct(2e-9, 1e-9) - 100.0).abs() < 1e-9);
        assert!((error_pct(0.5e-9, 1e-9) - 50.0).abs() < 1e-9);
    }

    #[test]
    fn each_corner_finds_its_own_liberty_file() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = crate::kit::Kit::locate().unwrap();
        let folder = kit.pdk_root.join("ihp-sg13g2/libs.ref/sg13g2_io/lib");
        let corners = crate::kit::load_corners(&root.join("corners.toml")).unwrap();
        let names: Vec<String> =
            corners.iter().map(|corner| liberty_path(&folder, corner).unwrap().file_name().unwrap().to_string_lossy().to_string()).collect();
        assert_eq!(names, ["sg13g2_io_typ_1p2V_3p3V_25C.lib", "sg13g2_io_slow_1p08V_3p0V_125C.lib", "sg13g2_io_fast_1p32V_3p6V_m40C.lib"]);
        let mut nokit = corners[0].clone();
        nokit.temp = 26.0;
        assert!(liberty_path(&folder, &nokit).is_err());
        assert!(liberty_path(Path::new("nokit"), &corners[0]).is_err());
    }
}
