use std::path::{Path, PathBuf};

use crate::fixtures::{candidates, ramp_fixture, Fixture};
use crate::kit::{off_view_name, Cell, Corner, Kit};
use crate::runner::{Job, Output};
use crate::tables::{Edge, Sweep};

/// The same options in every deck; iteration limits are counts.
pub const OPTIONS: &str = "reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-15 itl1=400 itl2=400 itl4=60";

pub const SWEEP_ROWS: usize = 1141;
pub const FIRST_WINDOW_NS: f64 = 20.0;
pub const WINDOW_DOUBLINGS: u32 = 3;

// The C_comp ramp runs from 0 V to Vcc in exactly the driver-off playback's
// edge, and the charge is counted to the ramp's end.
pub const RAMP_START: f64 = 100e-12;
pub const DRIVER_OFF_EDGE: f64 = 1e-9;
pub const CCOMP_STEP: f64 = 2e-12;

pub const RECEIVER_STEP: f64 = 1e-3;

pub fn ccomp_window_end() -> f64 {
    RAMP_START + DRIVER_OFF_EDGE
}

// TEMPLATES

pub fn render(template: &str, values: &[(&str, String)]) -> Result<String, String> {
    let mut text = template.to_string();
    for (key, value) in values {
        text = text.replace(&format!("{{{{{key}}}}}"), value);
    }
    if let Some(start) = text.find("{{") {
        let rest = &text[start..];
        let end = rest.find("}}").map(|end| end + 2).unwrap_or(rest.len());
        return Err(format!("deck template leaves {} unset", &rest[..end]));
    }
    Ok(text)
}

pub fn template(root: &Path, name: &str) -> Result<String, String> {
    let path = root.join("decks").join(name);
    std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))
}

// DRIVER STATES

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum State {
    Low,
    High,
    Off,
}

impl State {
    pub const ALL: [State; 3] = [State::Low, State::High, State::Off];

    pub fn name(self) -> &'static str {
        match self {
            State::Low => "low",
            State::High => "high",
            State::Off => "off",
        }
    }
}

impl State {
    /// The states a cell's benches and playback cover: a cell without a driver has only its clamps.
    pub fn of(cell: &Cell) -> &'static [State] {
        if cell.has_driver() { &State::ALL } else { &[State::Off] }
    }
}

fn c2p_source(level: f64) -> String {
    format!("vc2p c2p 0 {level}")
}

fn enable_source(level: f64) -> String {
    format!("vc2p_en c2p_en 0 {level}")
}

/// The deck lines that hold the cell's inputs in a state, and the subcircuit to place.
pub fn state_inputs(cell: &Cell, corner: &Corner, state: State) -> Result<(String, String), String> {
    let c2p = match state {
        State::High => corner.vdd,
        State::Low | State::Off => 0.0,
    };
    match (cell.driver_off.as_str(), state) {
        ("view", State::Off) => Ok((c2p_source(c2p), off_view_name(&cell.name))),
        ("view", _) => Ok((c2p_source(c2p), cell.name.clone())),
        ("enable", State::Off) => Ok((format!("{}\n{}", c2p_source(c2p), enable_source(0.0)), cell.name.clone())),
        ("enable", _) => Ok((format!("{}\n{}", c2p_source(c2p), enable_source(corner.vdd)), cell.name.clone())),
        ("none", State::Off) => Ok((String::new(), cell.name.clone())),
        (other, _) => Err(format!("{}: driver_off = \"{other}\" has no {} state", cell.name, state.name())),
    }
}

/// The inputs besides c2p while an edge runs: the enable held on, where the cell has one.
pub fn edge_inputs(cell: &Cell, corner: &Corner) -> String {
    if cell.driver_off == "enable" { enable_source(corner.vdd) } else { String::new() }
}

pub fn ports(cell: &Cell) -> String {
    cell.ports.join(" ")
}

// BENCH CONTEXT

pub struct Context<'a> {
    pub root: &'a Path,
    pub kit: &'a Kit,
    pub cell: &'a Cell,
    pub corner: &'a Corner,
    pub netlist: PathBuf,
}

impl Context<'_> {
    fn common(&self) -> Result<Vec<(&'static str, String)>, String> {
        Ok(vec![
            ("cell", self.cell.name.clone()),
            ("corner", self.corner.name.clone()),
            ("diode_fix", self.root.join("spice/diode_fix.lib").display().to_string()),
            ("models", self.kit.corner_libraries(self.corner)?),
            ("netlist", self.netlist.display().to_string()),
            ("temp", format!("{}", self.corner.temp)),
            ("options", OPTIONS.to_string()),
            ("vdd", format!("{}", self.corner.vdd)),
            ("iovdd", format!("{}", self.corner.iovdd)),
            ("ports", ports(self.cell)),
        ])
    }

    fn name(&self, bench: &str) -> String {
        format!("{}/{}/{bench}", self.cell.name, self.corner.name)
    }

    pub fn dc_job(&self, state: State) -> Result<Job, String> {
        let (inputs, subckt) = state_inputs(self.cell, self.corner, state)?;
        let bench = format!("dc_{}", state.name());
        let mut values = self.common()?;
        values.extend([("bench", bench.clone()), ("inputs", inputs), ("subckt", subckt)]);
        Ok(Job {
            name: self.name(&bench),
            deck: render(&template(self.root, "dc.sp")?, &values)?,
            outputs: vec![Output { file: "dc.txt".into(), min_rows: SWEEP_ROWS }],
        })
    }

    pub fn vt_job(&self, edge: EdgeBench, window_ns: f64) -> Result<Job, String> {
        let (before, after) = if edge.rising { (0.0, self.corner.vdd) } else { (self.corner.vdd, 0.0) };
        if !self.cell.has_driver() {
            return Err(format!("{} has no driver, so it has no V-t bench", self.cell.name));
        }
        let (_, subckt) = state_inputs(self.cell, self.corner, State::Low)?;
        let v_fixture = edge.fixture.level.volts(self.corner.iovdd);
        let mut values = self.common()?;
        values.extend([
            ("bench", edge.name()),
            ("edge", if edge.rising { "rises" } else { "falls" }.to_string()),
            ("fixture", edge.fixture.to_string()),
            ("r_fixture", format!("{}", edge.fixture.ohms)),
            ("v_fixture", format!("{v_fixture}")),
            ("window", format!("{window_ns}n")),
            ("c2p_before", format!("{before}")),
            ("c2p_after", format!("{after}")),
            ("inputs", edge_inputs(self.cell, self.corner)),
            ("subckt", subckt),
        ]);
        Ok(Job {
            name: format!("{}/{window_ns}ns", self.name(&edge.name())),
            deck: render(&template(self.root, "vt.sp")?, &values)?,
            outputs: vec![
                Output { file: "settled.txt".into(), min_rows: 1 },
                Output { file: "vt.txt".into(), min_rows: (window_ns * 1e3 / 5.0) as usize },
            ],
        })
    }

    pub fn ccomp_job(&self) -> Result<Job, String> {
        let (inputs, subckt) = state_inputs(self.cell, self.corner, State::Off)?;
        let mut values = self.common()?;
        values.extend([
            ("inputs", inputs),
            ("subckt", subckt),
            ("ramp_start", format!("{RAMP_START:e}")),
            ("ramp_end", format!("{:e}", ccomp_window_end())),
        ]);
        Ok(Job {
            name: self.name("ccomp"),
            deck: render(&template(self.root, "ccomp.sp")?, &values)?,
            outputs: vec![Output { file: "ccomp.txt".into(), min_rows: (ccomp_window_end() / CCOMP_STEP) as usize }],
        })
    }

    pub fn receiver_job(&self) -> Result<Job, String> {
        if !self.cell.receiver {
            return Err(format!("{} has no receiver", self.cell.name));
        }
        let (inputs, subckt) = state_inputs(self.cell, self.corner, State::Off)?;
        let mut values = self.common()?;
        values.extend([("inputs", inputs), ("subckt", subckt), ("step", format!("{RECEIVER_STEP:e}"))]);
        let rows = (self.corner.iovdd / RECEIVER_STEP).floor() as usize;
        Ok(Job {
            name: self.name("receiver"),
            deck: render(&template(self.root, "receiver.sp")?, &values)?,
            outputs: vec![Output { file: "rising.txt".into(), min_rows: rows }, Output { file: "falling.txt".into(), min_rows: rows }],
        })
    }

    pub fn ccomp_ac_job(&self) -> Result<Job, String> {
        let (inputs, subckt) = state_inputs(self.cell, self.corner, State::Off)?;
        let mut values = self.common()?;
        values.extend([("inputs", inputs), ("subckt", subckt), ("bias", format!("{}", self.corner.iovdd / 2.0))]);
        Ok(Job {
            name: self.name("ccomp_ac"),
            deck: render(&template(self.root, "ccomp_ac.sp")?, &values)?,
            outputs: vec![Output { file: "ac.txt".into(), min_rows: 1 }],
        })
    }
}

// V-T BENCHES

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EdgeBench {
    pub rising: bool,
    pub fixture: Fixture,
}

impl EdgeBench {
    /// The edges a cell's model needs: the two chosen fixtures of each edge, and
    /// each edge's [Ramp] load where it is not one of them. None without a driver.
    pub fn of(cell: &Cell) -> Result<Vec<EdgeBench>, String> {
        let mut found = Vec::new();
        if !cell.has_driver() {
            return Ok(found);
        }
        for rising in [true, false] {
            for fixture in cell.fixtures(rising)?.into_iter().chain([ramp_fixture(rising)]) {
                let bench = EdgeBench { rising, fixture };
                if !found.contains(&bench) {
                    found.push(bench);
                }
            }
        }
        Ok(found)
    }

    /// Every candidate fixture under both edges, for the choice.
    pub fn candidates() -> Vec<EdgeBench> {
        [true, false].into_iter().flat_map(|rising| candidates().into_iter().map(move |fixture| EdgeBench { rising, fixture })).collect()
    }

    pub fn name(self) -> String {
        format!("{}_{}", if self.rising { "rise" } else { "fall" }, self.fixture.slug())
    }
}

// OUTPUT READING

/// Columns of a wrdata file, which repeats the scale before each vector.
pub fn read_columns(path: &Path, vectors: usize) -> Result<Vec<Vec<f64>>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let mut columns = vec![Vec::new(); vectors + 1];
    for (number, line) in text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty()) {
        let fields: Result<Vec<f64>, _> = line.split_whitespace().map(str::parse::<f64>).collect();
        let fields = fields.map_err(|_| format!("{}:{}: not a row of numbers", path.display(), number + 1))?;
        if fields.len() != 2 * vectors {
            return Err(format!("{}:{}: expected {} fields, found {}", path.display(), number + 1, 2 * vectors, fields.len()));
        }
        columns[0].push(fields[0]);
        for vector in 0..vectors {
            columns[vector + 1].push(fields[2 * vector + 1]);
        }
    }
    if columns[0].is_empty() {
        return Err(format!("{}: no rows", path.display()));
    }
    Ok(columns)
}

/// ngspice gives a source's current flowing from its + node through it, so the
/// pad pin takes -i(vpad) and each rail returns i(v<rail>).
pub fn read_sweep(dir: &Path) -> Result<Sweep, String> {
    let columns = read_columns(&dir.join("dc.txt"), 3)?;
    let sweep = Sweep {
        pad: columns[0].clone(),
        pad_current: columns[1].iter().map(|current| -current).collect(),
        iovss: columns[2].clone(),
        iovdd: columns[3].clone(),
    };
    let first = sweep.pad[0];
    let last = sweep.pad[sweep.pad.len() - 1];
    if sweep.pad.len() != SWEEP_ROWS || (first + 4.2).abs() > 1e-6 || (last - 7.2).abs() > 1e-6 {
        return Err(format!("{}: the sweep does not run from -4.2 V to 7.2 V in 10 mV steps", dir.display()));
    }
    Ok(sweep)
}

pub fn read_edge(dir: &Path) -> Result<Edge, String> {
    let settled = read_columns(&dir.join("settled.txt"), 1)?;
    let wave = read_columns(&dir.join("vt.txt"), 1)?;
    Ok(Edge { time: wave[0].clone(), pad: wave[1].clone(), settled: settled[1][0] })
}

/// Time, pad voltage and the current into the pad of the C_comp ramp.
pub fn read_ccomp(dir: &Path) -> Result<(Vec<f64>, Vec<f64>, Vec<f64>), String> {
    let columns = read_columns(&dir.join("ccomp.txt"), 2)?;
    let current = columns[2].iter().map(|current| -current).collect();
    Ok((columns[0].clone(), columns[1].clone(), current))
}

/// C_comp from the admittance at 100 MHz.
pub fn read_ccomp_ac(dir: &Path) -> Result<f64, String> {
    let columns = read_columns(&dir.join("ac.txt"), 2)?;
    Ok(columns[1][0] / (2.0 * std::f64::consts::PI * 100e6))
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn render_fills_and_refuses_leftovers() {
        assert_eq!(render("a {{x}} b", &[("x", "1".into())]).unwrap(), "a 1 b");
        let error = render("a {{x}} {{y}}", &[("x", "1".into())]).unwrap_err();
        assert!(error.contains("{{y}}"), "{error}");
    }

    #[test]
    fn garbled_or_missing_outputs_fail() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/tmp/garbled_outputs");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("dc.txt");
        for (text, says) in [
            ("", "no rows"),
            ("0 1 0 2\n0 x 0 2\n", "not a row of numbers"),
            ("0 1 0 2 0\n", "expected 4 fields"),
        ] {
            std::fs::write(&path, text).unwrap();
            let error = read_columns(&path, 2).unwrap_err();
            assert!(error.contains(says), "{error}");
        }
        assert!(read_columns(&folder.join("absent.txt"), 2).is_err());

        // a sweep one step short of 7.2 V
        let short: String = (0..1140).map(|k| format!("{v} 1 {v} 2 {v} 3\n", v = -4.2 + k as f64 * 0.01)).collect();
        std::fs::write(&path, short).unwrap();
        assert!(read_sweep(&folder).unwrap_err().contains("-4.2 V to 7.2 V"));
    }

    #[test]
    fn c_comp_window_is_the_driver_off_edge() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::locate().unwrap();
        let corners = crate::kit::load_corners(&root.join("corners.toml")).unwrap();
        let mut cells = crate::kit::load_cells(&root.join("cells.toml")).unwrap();
        crate::kit::attach_ports(&mut cells, &crate::kit::Netlist::read(&kit.io_netlist).unwrap(), &kit.io_netlist).unwrap();
        for cell in &cells {
            let corner = &corners[0];
            let context = Context { root, kit: &kit, cell, corner, netlist: root.join("build/netlists/cell.spi") };
            let deck = context.ccomp_job().unwrap().deck;

            // the ramp: pwl(0 0 start 0 end Vcc), lasting exactly the driver-off edge
            let source = deck.lines().find(|line| line.starts_with("vpad ")).unwrap();
            let inside = &source[source.find("pwl(").unwrap() + 4..source.rfind(')').unwrap()];
            let points: Vec<f64> = inside.split_whitespace().map(|token| token.parse().unwrap()).collect();
            assert_eq!(points, [0.0, 0.0, RAMP_START, 0.0, ccomp_window_end(), corner.iovdd], "{source}");
            assert!((points[4] - points[2] - DRIVER_OFF_EDGE).abs() < 1e-18);

            // the record, and so the charge, ends with the ramp
            assert!(deck.contains(&format!("\ntran 1p {:e} 0 2p\n", ccomp_window_end())), "{}", cell.name);
        }
    }

    #[test]
    fn every_template_ties_sub_to_ground() {
        // The rppd resistor of the kit's SecondaryProtection has its substrate
        // terminal on sub!, which nothing else drives.
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        for entry in std::fs::read_dir(root.join("decks")).unwrap() {
            let path = entry.unwrap().path();
            let text = std::fs::read_to_string(&path).unwrap();
            assert!(text.contains("\nvsub sub! 0 0\n"), "{}", path.display());
            match (text.find(".global sub!"), text.find(".include \"{{netlist}}\"")) {
                (Some(global), Some(netlist)) => assert!(global < netlist, "{}", path.display()),
                (None, Some(_)) => panic!("{} includes the netlist without .global sub!", path.display()),
                (_, None) => assert!(text.contains("{{setup}}"), "{}", path.display()),
            }
        }
    }

    #[test]
    fn every_template_has_a_title_line() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        for entry in std::fs::read_dir(root.join("decks")).unwrap() {
            let text = std::fs::read_to_string(entry.unwrap().path()).unwrap();
            assert!(text.starts_with("* plivet "), "{}", text.lines().next().unwrap_or(""));
            assert!(text.contains("set num_threads=1"));
        }
    }
}
