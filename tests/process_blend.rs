// The process blend against the kit's own MOS corner sections, on one DC point:
// sg13g2_IOPadOut16mA driving low with its pad held at 3.3 V, at the typ corner's
// supplies and temperature.

use std::path::Path;

use plivet::benches::{self, State, OPTIONS};
use plivet::kit::{Cell, Corner};
use plivet::project::Project;
use plivet::runner::{Job, Output};

const CELL: &str = "sg13g2_IOPadOut16mA";
const PAD_VOLTS: f64 = 3.3;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The kit's own lines for a MOS corner, with RES and CAP at typ and dio_tt.
fn kit_models(project: &Project, process: &str) -> String {
    let models = project.kit.models.display();
    format!(
        ".lib {models}/cornerMOSlv.lib mos_{process}\n\
         .lib {models}/cornerMOShv.lib mos_{process}\n\
         .lib {models}/cornerRES.lib res_typ\n\
         .lib {models}/cornerCAP.lib cap_typ\n\
         .lib {models}/cornerDIO.lib dio_tt\n"
    )
}

fn job(project: &Project, cell: &Cell, corner: &Corner, label: &str, models: &str) -> Job {
    let (inputs, subckt) = benches::state_inputs(cell, corner, State::Low).unwrap();
    let deck = format!(
        "* plivet process blend check: {CELL} driving low at {label}, pad at {PAD_VOLTS} V\n\
         .include \"{diode_fix}\"\n\
         {models}\
         .global sub!\n\
         .include \"{netlist}\"\n\
         .temp {temp}\n\
         .options {OPTIONS}\n\
         \n\
         * SUPPLIES\n\
         vsub sub! 0 0\n\
         vvss vss 0 0\n\
         vvdd vdd 0 {vdd}\n\
         viovss iovss 0 0\n\
         viovdd iovdd 0 {iovdd}\n\
         \n\
         * PAD\n\
         {inputs}\n\
         vpad pad 0 {PAD_VOLTS}\n\
         xdut {ports} {subckt}\n\
         \n\
         .control\n\
         set num_threads=1\n\
         set numdgt=15\n\
         op\n\
         wrdata op.txt i(vpad)\n\
         .endc\n\
         .end\n",
        diode_fix = root().join("spice/diode_fix.lib").display(),
        netlist = project.kit.io_netlist.display(),
        temp = corner.temp,
        vdd = corner.vdd,
        iovdd = corner.iovdd,
        ports = benches::ports(cell),
    );
    Job { name: format!("process_blend/{label}"), deck, outputs: vec![Output { file: "op.txt".into(), min_rows: 1 }] }
}

/// The printed current of vpad, as ngspice wrote it.
fn printed_current(folder: &Path) -> String {
    let path = folder.join("op.txt");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let fields: Vec<&str> = text.split_whitespace().collect();
    assert_eq!(fields.len(), 2, "{}: expected one operating point, found {text:?}", path.display());
    assert!(fields[1].parse::<f64>().is_ok_and(f64::is_finite), "{}: {text:?}", path.display());
    fields[1].to_string()
}

#[test]
fn blend_meets_the_kit_corners_at_its_ends_and_lies_between() {
    let project = Project::open(root()).expect("project");
    let runner = project.runner().expect("runner");
    let cell = project.cells.iter().find(|cell| cell.name == CELL).expect("cell in cells.toml");
    let typ = project.corners.iter().find(|corner| corner.column == "typ").expect("typ corner");
    assert_eq!((typ.process.as_str(), typ.vdd, typ.iovdd, typ.temp), ("tt", 1.2, 3.3, 25.0));
    assert_eq!((typ.res.as_str(), typ.cap.as_str(), typ.blend), ("typ", "typ", None));

    // decks
    let mut jobs = Vec::new();
    for process in ["ss", "tt", "ff"] {
        jobs.push(job(&project, cell, typ, &format!("kit mos_{process}"), &kit_models(&project, process)));
    }
    for blend in [-1.0, -0.5, 0.0, 1.0] {
        let corner = Corner { blend: Some(blend), ..typ.clone() };
        let models = project.kit.corner_libraries(&corner).expect("blended libraries");
        jobs.push(job(&project, cell, &corner, &format!("blend p = {blend}"), &models));
    }

    // runs
    let mut printed = Vec::new();
    for (job, result) in jobs.iter().zip(runner.run_all(&jobs)) {
        let result = result.unwrap_or_else(|error| panic!("{error}"));
        let current = printed_current(&result.dir);
        println!("{:<16} i(vpad) = {current} A", &job.name["process_blend/".len()..]);
        printed.push(current);
    }
    let [slow, typical, fast, blend_slow, blend_middle, blend_typical, blend_fast] = printed.as_slice() else {
        panic!("seven runs, found {}", printed.len());
    };

    // ends exact to the last printed digit
    assert_eq!(blend_slow, slow, "p = -1 against mos_ss");
    assert_eq!(blend_typical, typical, "p = 0 against mos_tt");
    assert_eq!(blend_fast, fast, "p = +1 against mos_ff");

    // halfway to ss strictly between
    let value = |text: &String| text.parse::<f64>().unwrap();
    let (low, high) = (value(slow).min(value(typical)), value(slow).max(value(typical)));
    assert!(low < high, "mos_ss and mos_tt print the same current {slow}");
    let middle = value(blend_middle);
    assert!(low < middle && middle < high, "p = -0.5 gives {middle}, not strictly between {low} and {high}");
}
