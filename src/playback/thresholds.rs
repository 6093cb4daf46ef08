use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::iv::{held_pad_job, p2c_percent};
use super::{reference_setup, ReferenceFiles, P2C_AT_VINH_MIN_PCT, P2C_AT_VINL_MAX_PCT};
use crate::ibis;
use crate::kit::{Cell, Corner};
use crate::project::Project;
use crate::runner::Runner;

// WRITTEN THRESHOLDS

/// One threshold a written file gives a receiver, with where it stands.
#[derive(Clone, Debug, PartialEq)]
pub struct Written {
    pub pad: f64,
    pub sources: Vec<String>,
}

/// Every distinct low and high threshold that the files give the cell: each
/// [Model]'s Vinl and Vinh and each vlow and vhigh of its A_to_D for D_receive.
#[derive(Clone, Debug, PartialEq)]
pub struct WrittenThresholds {
    pub low: Vec<Written>,
    pub high: Vec<Written>,
}

fn add(found: &mut Vec<Written>, pad: f64, source: String) {
    match found.iter_mut().find(|written| written.pad == pad) {
        Some(written) => written.sources.push(source),
        None => found.push(Written { pad, sources: vec![source] }),
    }
}

/// The thresholds of `cell` in each file; a file without the cell's [Model], or
/// with a [Model] that gives no low or no high threshold, fails.
pub fn written_thresholds(cell: &Cell, files: &[PathBuf]) -> Result<WrittenThresholds, String> {
    if files.is_empty() {
        return Err("no IBIS file to read the thresholds from".to_string());
    }
    let mut thresholds = WrittenThresholds { low: Vec::new(), high: Vec::new() };
    for path in files {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        let file = ibis::parse(&text).map_err(|error| format!("{}:{}: {}", path.display(), error.line, error.message))?;
        let model = file.model(&cell.name).ok_or(format!("{} has no [Model] {}", path.display(), cell.name))?;
        let name = path.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default();
        let (mut low_count, mut high_count) = (0, 0);

        if let Some(vinl) = model.vinl {
            add(&mut thresholds.low, vinl, format!("Vinl of {name}"));
            low_count += 1;
        }
        if let Some(vinh) = model.vinh {
            add(&mut thresholds.high, vinh, format!("Vinh of {name}"));
            high_count += 1;
        }
        for line in model.external_model.iter().flat_map(|block| &block.a_to_d).filter(|line| line.digital == "D_receive") {
            add(&mut thresholds.low, line.vlow, format!("A_to_D {} vlow of {name}", line.corner));
            add(&mut thresholds.high, line.vhigh, format!("A_to_D {} vhigh of {name}", line.corner));
            low_count += 1;
            high_count += 1;
        }
        if low_count == 0 || high_count == 0 {
            return Err(format!("[Model] {} of {} gives no low or no high threshold", cell.name, path.display()));
        }
    }
    Ok(thresholds)
}

// SIGNOFF'S OPERATING POINT

/// The column corner that signoff names, at the supplies and temperature it
/// gives; a process other than the corner's fails.
pub fn operating_point(corners: &[Corner], variable: impl Fn(&str) -> Option<String>) -> Result<Corner, String> {
    let need = |name: &str| variable(name).filter(|value| !value.trim().is_empty()).ok_or(format!("{name} is not set; the receiver bench runs under signoff"));
    let number = |name: &str| -> Result<f64, String> {
        let value = need(name)?;
        value.trim().parse::<f64>().ok().filter(|number| number.is_finite()).ok_or(format!("{name} = {value} is not a number"))
    };
    let name = need("SIGNOFF_CORNER")?;
    let corner = corners.iter().find(|corner| corner.name == name).ok_or(format!("corner {name} is not in corners.toml"))?;
    let process = need("SIGNOFF_PROCESS")?;
    if process != corner.process {
        return Err(format!("SIGNOFF_PROCESS = {process} differs from corner {name}'s {} in corners.toml", corner.process));
    }
    Ok(corner.at(number("SIGNOFF_VDD")?, number("SIGNOFF_IOVDD")?, number("SIGNOFF_TEMP")?))
}

// FIGURES

/// p2c of the transistor pad at one written threshold, in percent of vdd.
#[derive(Clone, Debug, PartialEq)]
pub struct Held {
    pub written: Written,
    pub p2c_pct: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct HeldFigures {
    pub point: Corner,
    pub at_low: Vec<Held>,
    pub at_high: Vec<Held>,
}

/// The held point that reads furthest from its level: the highest p2c at a low
/// threshold, or the lowest at a high one. A value that is not a number fails.
pub fn worst(held: &[Held], high: bool) -> Result<&Held, String> {
    if let Some(bad) = held.iter().find(|held| !held.p2c_pct.is_finite()) {
        return Err(format!("p2c at {:.4} V is not a number", bad.written.pad));
    }
    let worse = |a: &Held, b: &Held| if high { a.p2c_pct < b.p2c_pct } else { a.p2c_pct > b.p2c_pct };
    held.iter()
        .fold(None, |found: Option<&Held>, held| match found {
            Some(found) if !worse(held, found) => Some(found),
            _ => Some(held),
        })
        .ok_or(format!("no {} threshold was held", if high { "high" } else { "low" }))
}

impl HeldFigures {
    pub fn text(&self) -> Result<String, String> {
        let point = &self.point;
        let mut text = format!(
            "# {}: process {}, vdd {} V, iovdd {} V, {} C, res {}, cap {}\n",
            point.name, point.process, point.vdd, point.iovdd, point.temp, point.res, point.cap
        );
        for held in self.at_low.iter().chain(&self.at_high) {
            let _ = writeln!(text, "# p2c {:.4}% of vdd with the pad at {:.4} V ({})", held.p2c_pct, held.written.pad, held.written.sources.join(", "));
        }
        let (low, high) = (worst(&self.at_low, false)?, worst(&self.at_high, true)?);
        let _ = writeln!(text, "p2c_at_vinl_pct = {:.4}", low.p2c_pct);
        let _ = writeln!(text, "p2c_at_vinh_pct = {:.4}", high.p2c_pct);
        if low.p2c_pct > P2C_AT_VINL_MAX_PCT || high.p2c_pct < P2C_AT_VINH_MIN_PCT {
            let _ = writeln!(text, "# the receiver misses: at most {P2C_AT_VINL_MAX_PCT} at a low threshold, at least {P2C_AT_VINH_MIN_PCT} at a high one");
        }
        Ok(text)
    }
}

// RUN

/// Holds the transistor pad at every threshold the files give the cell, at one operating point.
pub fn run(project: &Project, runner: &Runner, cell: &Cell, point: &Corner, files: &[PathBuf], reference: &ReferenceFiles, work: &Path) -> Result<HeldFigures, String> {
    if !cell.receiver {
        return Err(format!("{} has no receiver", cell.name));
    }
    let thresholds = written_thresholds(cell, files)?;
    std::fs::create_dir_all(work).map_err(|error| format!("{}: {error}", work.display()))?;
    let setup = reference_setup(project, cell, reference)?;

    let mut jobs = Vec::new();
    for (label, written) in thresholds.low.iter().map(|written| ("low", written)).chain(thresholds.high.iter().map(|written| ("high", written))) {
        let threshold = format!("{label} threshold {:.4} V", written.pad);
        jobs.push(held_pad_job(&project.root, cell, point, point.iovdd, &setup, &threshold, written.pad)?);
    }
    let results = runner.run_all(&jobs);

    let mut p2c = Vec::new();
    for (written, result) in thresholds.low.iter().chain(&thresholds.high).zip(results) {
        let result = result.map_err(|error| error.to_string())?;
        p2c.push(Held { written: written.clone(), p2c_pct: p2c_percent(&result.dir.join("p2c.txt"), written.pad, point.vdd)? });
    }
    let at_high = p2c.split_off(thresholds.low.len());
    Ok(HeldFigures { point: point.clone(), at_low: p2c, at_high })
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    fn held(pad: f64, p2c_pct: f64) -> Held {
        Held { written: Written { pad, sources: vec![format!("at {pad}")] }, p2c_pct }
    }

    #[test]
    fn the_worst_low_is_the_highest_p2c_and_the_worst_high_the_lowest_in_either_order() {
        let (a, b) = (held(0.50, 3.0), held(0.55, 12.0));
        for order in [[a.clone(), b.clone()], [b.clone(), a.clone()]] {
            assert_eq!(worst(&order, false).unwrap().written.pad, 0.55);
            assert_eq!(worst(&order, true).unwrap().written.pad, 0.50);
        }
        assert!(worst(&[a.clone(), held(0.6, f64::NAN)], false).unwrap_err().contains("not a number"));
        assert!(worst(&[], true).is_err());
    }

    fn figures(low: f64, high: f64) -> HeldFigures {
        let corners = crate::kit::parse_corners(include_str!("../../corners.toml")).unwrap();
        HeldFigures { point: corners[0].at(1.08, 3.0, -40.0), at_low: vec![held(0.5, low)], at_high: vec![held(0.7, high)] }
    }

    #[test]
    fn the_text_gives_the_worst_figures_and_says_where_the_receiver_misses() {
        let text = figures(10.0, 90.0).text().unwrap();
        assert!(text.contains("p2c_at_vinl_pct = 10.0000\np2c_at_vinh_pct = 90.0000\n"), "{text}");
        assert!(!text.contains("misses"), "{text}");
        assert!(figures(10.0001, 90.0).text().unwrap().contains("misses"));
        assert!(figures(10.0, 89.9999).text().unwrap().contains("misses"));
        assert!(figures(f64::NAN, 90.0).text().is_err());
    }

    #[test]
    fn the_operating_point_is_signoffs_and_a_missing_or_garbled_value_fails() {
        let corners = crate::kit::parse_corners(include_str!("../../corners.toml")).unwrap();
        let given = |changes: &[(&str, &str)]| {
            let mut values = vec![("SIGNOFF_CORNER", "min"), ("SIGNOFF_PROCESS", "ss"), ("SIGNOFF_VDD", "1.32"), ("SIGNOFF_IOVDD", "3.6"), ("SIGNOFF_TEMP", "-40")];
            for (name, value) in changes {
                values.retain(|(found, _)| found != name);
                if !value.is_empty() {
                    values.push((name, value));
                }
            }
            operating_point(&corners, |name| values.iter().find(|(found, _)| *found == name).map(|(_, value)| value.to_string()))
        };
        let point = given(&[]).unwrap();
        assert_eq!((point.process.as_str(), point.res.as_str(), point.vdd, point.iovdd, point.temp), ("ss", "wcs", 1.32, 3.6, -40.0));

        assert!(given(&[("SIGNOFF_TEMP", "")]).unwrap_err().contains("SIGNOFF_TEMP is not set"));
        assert!(given(&[("SIGNOFF_VDD", "1.3.2")]).unwrap_err().contains("not a number"));
        assert!(given(&[("SIGNOFF_IOVDD", "nan")]).unwrap_err().contains("not a number"));
        assert!(given(&[("SIGNOFF_PROCESS", "ff")]).unwrap_err().contains("differs"));
        assert!(given(&[("SIGNOFF_CORNER", "nokit")]).unwrap_err().contains("not in corners.toml"));
    }

    #[test]
    fn the_signoff_rows_cross_the_points_that_the_build_takes_thresholds_over() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let crossings = crate::kit::load_crossings(&root.join("corners.toml")).unwrap();
        let configuration: toml::Value = toml::from_str(&std::fs::read_to_string(root.join("signoff/plivet.toml")).unwrap()).unwrap();
        let rows: Vec<&toml::Value> = configuration["spec"].as_array().unwrap().iter().filter(|row| row.get("at").is_some()).collect();
        let benches: Vec<&str> = rows.iter().map(|row| row["figure"].as_str().unwrap().split('.').next().unwrap()).collect();
        assert_eq!(rows.len(), 4, "{benches:?}");
        for row in rows {
            let axis = |key: &str| -> Vec<f64> { row["at"][key].as_array().unwrap().iter().map(|value| value.as_float().or(value.as_integer().map(|whole| whole as f64)).unwrap()).collect() };
            assert_eq!((axis("vdd"), axis("iovdd"), axis("temp")), (crossings.vdd.clone(), crossings.iovdd.clone(), crossings.temp.clone()), "{}", row["name"]);
        }
        for bench in ["in_receiver", "inout30ma_receiver"] {
            assert_eq!(benches.iter().filter(|&&found| found == bench).count(), 2, "{benches:?}");
        }
    }

    #[test]
    fn every_written_threshold_is_collected_once_and_a_file_without_them_fails() {
        let project = Project::open(Path::new(env!("CARGO_MANIFEST_DIR"))).unwrap();
        let cell = project.cells.iter().find(|cell| cell.name == "sg13g2_IOPadIn").unwrap();
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/tmp/written_thresholds");
        std::fs::create_dir_all(&folder).unwrap();
        let table = include_str!("../../tests/cases/ibis/receiver_thresholds.ibs");
        let write = |name: &str, text: &str| {
            let path = folder.join(name);
            std::fs::write(&path, text).unwrap();
            path
        };

        let one = write("one.ibs", table);
        let found = written_thresholds(cell, &[one.clone()]).unwrap();
        assert_eq!(found.low.len(), 1);
        assert_eq!(found.low[0].pad, 0.55);
        assert_eq!(found.low[0].sources, ["Vinl of one.ibs", "A_to_D Typ vlow of one.ibs", "A_to_D Min vlow of one.ibs", "A_to_D Max vlow of one.ibs"]);
        assert_eq!(found.high.iter().map(|written| written.pad).collect::<Vec<_>>(), [0.64, 0.66]);
        assert_eq!(found.high[1].sources, ["A_to_D Max vhigh of one.ibs"]);

        // a second file with the same Vinl and another Vinh
        let other = write("other.ibs", &table.replace("Vinh = 0.6400", "Vinh = 0.6500"));
        let found = written_thresholds(cell, &[one.clone(), other.clone()]).unwrap();
        assert_eq!((found.low.len(), found.low[0].sources.len()), (1, 8));
        assert_eq!(found.high.iter().map(|written| written.pad).collect::<Vec<_>>(), [0.64, 0.66, 0.65]);

        // no low threshold, no such model, no file, no files
        let without_low: String = table.lines().filter(|line| !line.starts_with("Vinl") && !line.starts_with("A_to_D")).map(|line| format!("{line}\n")).collect();
        let bare = write("bare.ibs", &without_low);
        assert!(written_thresholds(cell, &[bare]).unwrap_err().contains("no low or no high"));
        let renamed = write("renamed.ibs", &table.replace("sg13g2_IOPadIn", "nokit_pad"));
        assert!(written_thresholds(cell, &[renamed]).unwrap_err().contains("has no [Model]"));
        assert!(written_thresholds(cell, &[folder.join("absent.ibs")]).is_err());
        assert!(written_thresholds(cell, &[]).is_err());
    }
}
