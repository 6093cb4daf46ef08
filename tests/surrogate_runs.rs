// The surrogate of the In pad from its ngspice runs: the fitted C_comp at an
// unseen corner against a second simulation, and the written files. One test,
// so that two runners never run the same anchors at once.

use std::path::Path;

use plivet::benches;
use plivet::project::Project;
use plivet::ibis::checker;
use plivet::surrogate::command::{fit_path, write_point};
use plivet::surrogate::design::{anchors, outside, unseen};
use plivet::surrogate::fit::{fit, model, write};
use plivet::surrogate::runs::{corner, run_points};

const CELL: &str = "sg13g2_IOPadIn";

#[test]
fn the_in_pad_fit() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let project = Project::open(root).unwrap().only(&[CELL.to_string()]).unwrap();
    project.write_netlists().unwrap();
    let runner = project.runner().unwrap();
    let cell = &project.cells[0];

    // C_COMP AGAINST THE ADMITTANCE
    // Charge over swing averages the junction capacitance over 0 V to Vcc, so
    // the two agree within 10%, which catches a factor of 2.
    let samples = run_points(&project, &runner, cell, &anchors()).unwrap();
    let fitted = fit(&cell.name, &samples).unwrap();
    let point = unseen()[0];
    let c_comp = fitted.predict(point).unwrap().c_comp;

    let at = corner(&point);
    let result = runner.run(&project.context(cell, &at).ccomp_ac_job().unwrap()).unwrap();
    let admittance = benches::read_ccomp_ac(&result.dir).unwrap();
    let ratio = c_comp / admittance;
    println!("{CELL} at {}: fitted C_comp {c_comp:.4e} F, admittance {admittance:.4e} F, ratio {ratio:.3}", point.name());
    assert!((0.9..1.1).contains(&ratio), "ratio {ratio}");

    // WRITTEN FILES
    // Every quantity in the typ column, min and max NA, and a point outside the
    // box says so in the notes.
    for (point, flagged) in [(unseen()[1], false), (outside()[0], true)] {
        let outcome = write_point(&project, point).unwrap();
        print!("{}", outcome.text);
        assert!(!outcome.failed);
        let file = checker::check_path(&fit_path(&project, &point)).unwrap();
        let model = file.model(CELL).unwrap();
        assert_eq!((model.c_comp.min, model.c_comp.max, model.voltage_range.typ), (None, None, point.iovdd));
        let clamp = model.gnd_clamp.as_ref().unwrap();
        assert!(clamp.current[1].iter().chain(&clamp.current[2]).all(Option::is_none));
        assert_eq!(file.notes.contains("Extrapolated: temperature 150 C"), flagged, "{}", file.notes);
        assert_eq!(outcome.text.contains("extrapolated"), flagged);
    }
}

/// A driver model at an unseen corner: its [Ramp] in the typ column alone, no
/// waveforms, and a file that passes every rule.
#[test]
fn an_out4ma_model_at_an_unseen_corner_passes_the_checker() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let project = Project::open(root).unwrap().only(&["sg13g2_IOPadOut4mA".to_string()]).unwrap();
    project.write_netlists().unwrap();
    let runner = project.runner().unwrap();
    let cell = &project.cells[0];
    let samples = run_points(&project, &runner, cell, &anchors()).unwrap();
    let fitted = fit(&cell.name, &samples).unwrap();

    let point = unseen()[2];
    let found = model(cell, &fitted.predict(point).unwrap()).unwrap();
    let ramp = found.ramp.as_ref().unwrap();
    assert_eq!((ramp.rising.dv.min, ramp.falling.dt.max), (None, None));
    assert!(found.rising.is_empty() && found.falling.is_empty() && found.pulldown.is_some() && found.pullup.is_some());

    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("surrogate_out4ma").join("sg13g2_io_fit.ibs");
    write(&path, &[(cell, found)], point, anchors().len()).unwrap();
    let file = checker::check_path(&path).unwrap();
    assert!(file.notes.contains("no waveforms"), "{}", file.notes);
}
