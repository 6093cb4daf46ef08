use std::collections::{HashMap, HashSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::fixtures::{pair_fault, Fixture};

pub const PDK: &str = "ihp-sg13g2";

// KIT PATHS

#[derive(Clone, Debug)]
pub struct Kit {
    pub pdk_root: PathBuf,
    pub io_netlist: PathBuf,
    pub models: PathBuf,
    pub spiceinit: PathBuf,
}

impl Kit {
    pub fn locate() -> Result<Kit, String> {
        let root = std::env::var_os("PDK_ROOT")
            .filter(|value| !value.is_empty())
            .ok_or("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")?;
        Kit::at(Path::new(&root))
    }

    pub fn at(pdk_root: &Path) -> Result<Kit, String> {
        let kit = pdk_root.join(PDK);
        let found = Kit {
            pdk_root: pdk_root.to_path_buf(),
            io_netlist: kit.join("libs.ref/sg13g2_io/spice/sg13g2_io.spi"),
            models: kit.join("libs.tech/ngspice/models"),
            spiceinit: kit.join("libs.tech/ngspice/.spiceinit"),
        };
        for path in [&found.io_netlist, &found.spiceinit, &found.models] {
            if !path.exists() {
                return Err(format!("kit file {} is missing (PDK_ROOT={})", path.display(), pdk_root.display()));
            }
        }
        Ok(found)
    }

    /// The deck lines that load the kit's models at a corner. A blended corner
    /// writes the MOS parameters itself and takes the kit's RES, CAP and dio_tt.
    pub fn corner_libraries(&self, corner: &Corner) -> Result<String, String> {
        let models = self.models.display();
        let mut text = String::new();
        let Some(process) = corner.blend else {
            let _ = writeln!(text, ".lib {models}/cornerMOSlv.lib mos_{}", corner.process);
            let _ = writeln!(text, ".lib {models}/cornerMOShv.lib mos_{}", corner.process);
            let _ = writeln!(text, ".lib {models}/cornerRES.lib res_{}", corner.res);
            let _ = writeln!(text, ".lib {models}/cornerCAP.lib cap_{}", corner.cap);
            let _ = writeln!(text, ".lib {models}/cornerDIO.lib dio_{}", corner.process);
            return Ok(text);
        };

        for file in ["cornerMOSlv.lib", "cornerMOShv.lib"] {
            let path = self.models.join(file);
            let library = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
            let blended = blend_library(&library, process, &self.models).map_err(|error| format!("corner {}: {}: {error}", corner.name, path.display()))?;
            text.push_str(&blended);
        }
        let _ = writeln!(text, ".lib {models}/cornerRES.lib res_{}", corner.res);
        let _ = writeln!(text, ".lib {models}/cornerCAP.lib cap_{}", corner.cap);
        let _ = writeln!(text, ".lib {models}/cornerDIO.lib dio_tt");
        Ok(text)
    }
}

// PROCESS BLEND

/// The parameters and include lines of one `.LIB` section of a kit corner library.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerSection {
    pub parameters: Vec<(String, f64)>,
    pub includes: Vec<String>,
}

/// Reads section `name` of a corner library, which may hold only plain-number
/// `.param` lines, `.include` lines, comments and blank lines.
pub fn corner_section(text: &str, name: &str) -> Result<CornerSection, String> {
    let mut found: Option<CornerSection> = None;
    let mut open = false;
    for (number, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let card = tokens.first().map(|token| token.to_ascii_lowercase()).unwrap_or_default();

        // section bounds
        if !open {
            if card == ".lib" && tokens.len() == 2 && tokens[1].eq_ignore_ascii_case(name) {
                if found.is_some() {
                    return Err(format!("line {}: a second section {name}", number + 1));
                }
                open = true;
                found = Some(CornerSection { parameters: Vec::new(), includes: Vec::new() });
            }
            continue;
        }
        if card == ".endl" {
            open = false;
            continue;
        }
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let section = found.as_mut().expect("an open section is stored");

        // parameters and includes
        if card == ".param" {
            let (key, value) = line[".param".len()..]
                .split_once('=')
                .ok_or(format!("line {}: a .param without =", number + 1))?;
            let key = key.trim();
            if key.is_empty() || key.contains(char::is_whitespace) {
                return Err(format!("line {}: \"{line}\" does not name one parameter", number + 1));
            }
            let value: f64 = value
                .trim()
                .parse()
                .ok()
                .filter(|value: &f64| value.is_finite())
                .ok_or(format!("line {}: {key} = {} is not a plain number", number + 1, value.trim()))?;
            if section.parameters.iter().any(|(known, _)| known.eq_ignore_ascii_case(key)) {
                return Err(format!("line {}: {key} is set twice", number + 1));
            }
            section.parameters.push((key.to_string(), value));
        } else if card.starts_with(".inc") && tokens.len() == 2 {
            section.includes.push(tokens[1].trim_matches('"').to_string());
        } else {
            return Err(format!("line {}: \"{line}\" is neither a .param nor an .include", number + 1));
        }
    }
    if open {
        return Err(format!("section {name} has no .ENDL"));
    }
    found.ok_or(format!("no section {name}"))
}

/// The `.param` lines of a library's mos_tt section moved towards mos_ss
/// (process < 0) or mos_ff (process > 0), then the section's includes with
/// paths under `folder`.
pub fn blend_library(text: &str, process: f64, folder: &Path) -> Result<String, String> {
    if !process.is_finite() || !(-1.0..=1.0).contains(&process) {
        return Err(format!("process {process} is outside -1 (ss) to +1 (ff)"));
    }
    let typical = corner_section(text, "mos_tt")?;
    let slow = corner_section(text, "mos_ss")?;
    let fast = corner_section(text, "mos_ff")?;
    for (name, other) in [("mos_ss", &slow), ("mos_ff", &fast)] {
        let same_names = other.parameters.len() == typical.parameters.len()
            && typical.parameters.iter().all(|(key, _)| other.parameters.iter().any(|(known, _)| known == key));
        if !same_names {
            return Err(format!("{name} does not set the same parameters as mos_tt"));
        }
        if other.includes != typical.includes {
            return Err(format!("{name} does not include the same files as mos_tt"));
        }
    }

    // The weights are applied as (1 - w) tt + w corner, so p = -1, 0 and +1 give the kit's values exactly.
    let (toward, weight) = if process < 0.0 { (&slow, -process) } else { (&fast, process) };
    let mut text = format!("* process p = {process} (mos_ss at -1, mos_tt at 0, mos_ff at +1)\n");
    for (key, value) in &typical.parameters {
        let target = toward.parameters.iter().find(|(known, _)| known == key).map(|(_, target)| *target).expect("names checked");
        let _ = writeln!(text, ".param {key} = {}", (1.0 - weight) * value + weight * target);
    }
    for include in &typical.includes {
        let _ = writeln!(text, ".include {}", folder.join(include).display());
    }
    Ok(text)
}

// CORNERS

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub column: String,
    pub process: String,
    pub vdd: f64,
    pub iovdd: f64,
    pub temp: f64,
    pub res: String,
    pub cap: String,
    #[serde(skip)]
    pub blend: Option<f64>, // process from -1 (ss) to +1 (ff), set in code alone
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerFile {
    corner: Vec<Corner>,
    receiver: Option<Crossings>,
}

/// The supplies and temperatures that the receiver thresholds must hold at
/// besides the three columns, crossed with each column's process, res and cap.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Crossings {
    pub vdd: Vec<f64>,
    pub iovdd: Vec<f64>,
    pub temp: Vec<f64>,
}

impl Corner {
    /// The corner at another core supply, IO supply and temperature, named as
    /// signoff names the folder of such a run.
    pub fn at(&self, vdd: f64, iovdd: f64, temp: f64) -> Corner {
        Corner { name: format!("{}_iovdd_{iovdd}_temp_{temp}_vdd_{vdd}", self.name), vdd, iovdd, temp, ..self.clone() }
    }
}

/// Every crossing of each column corner with the receiver's supplies and
/// temperatures, corner by corner in column order.
pub fn receiver_crossings(corners: &[Corner], crossings: &Crossings) -> Vec<Corner> {
    let mut found = Vec::new();
    for corner in corners {
        for &vdd in &crossings.vdd {
            for &iovdd in &crossings.iovdd {
                for &temp in &crossings.temp {
                    found.push(corner.at(vdd, iovdd, temp));
                }
            }
        }
    }
    found
}

/// Reads the receiver's crossings from the corner table, checked against the kit's ranges.
pub fn load_crossings(path: &Path) -> Result<Crossings, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse_crossings(&text).map_err(|error| format!("{}: {error}", path.display()))
}

pub fn parse_crossings(text: &str) -> Result<Crossings, String> {
    let file: CornerFile = toml::from_str(text).map_err(|error| error.to_string().trim().to_string())?;
    let crossings = file.receiver.ok_or("no [receiver] table of crossings")?;
    for (key, values, range) in [("vdd", &crossings.vdd, 0.5..2.0), ("iovdd", &crossings.iovdd, 1.0..4.0), ("temp", &crossings.temp, -60.0..175.0)] {
        if values.is_empty() {
            return Err(format!("[receiver] {key} is empty"));
        }
        if let Some(value) = values.iter().find(|value| !range.contains(*value)) {
            return Err(format!("[receiver] {key} = {value} is out of the kit's range"));
        }
        if values.windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(format!("[receiver] {key} must rise without repeats"));
        }
    }
    Ok(crossings)
}

/// Reads the corner table and returns it in IBIS column order (typ, min, max).
pub fn load_corners(path: &Path) -> Result<Vec<Corner>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse_corners(&text).map_err(|error| format!("{}: {error}", path.display()))
}

pub fn parse_corners(text: &str) -> Result<Vec<Corner>, String> {
    let file: CornerFile = toml::from_str(text).map_err(|error| error.to_string().trim().to_string())?;
    let mut ordered = Vec::new();
    for column in crate::ibis::COLUMNS {
        let mut matching = file.corner.iter().filter(|corner| corner.column == column);
        let corner = matching.next().ok_or(format!("no corner has column = \"{column}\""))?;
        if matching.next().is_some() {
            return Err(format!("two corners have column = \"{column}\""));
        }
        ordered.push(corner.clone());
    }
    if file.corner.len() != 3 {
        return Err(format!("expected the three IBIS columns, found {} corners", file.corner.len()));
    }
    for corner in &ordered {
        check_choice(&corner.name, "process", &corner.process, &["tt", "ss", "ff"])?;
        check_choice(&corner.name, "res", &corner.res, &["typ", "wcs", "bcs"])?;
        check_choice(&corner.name, "cap", &corner.cap, &["typ", "wcs", "bcs"])?;
        let sane = corner.vdd > 0.5 && corner.vdd < 2.0 && corner.iovdd > 1.0 && corner.iovdd < 4.0;
        if !sane || !(-60.0..=175.0).contains(&corner.temp) {
            return Err(format!("corner {} has vdd, iovdd or temp out of the kit's range", corner.name));
        }
    }
    Ok(ordered)
}

fn check_choice(corner: &str, key: &str, value: &str, allowed: &[&str]) -> Result<(), String> {
    if allowed.contains(&value) {
        Ok(())
    } else {
        Err(format!("corner {corner}: {key} = \"{value}\" is not one of {allowed:?}"))
    }
}

// CELLS

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Cell {
    pub name: String,
    pub model_type: String,
    pub pin: String,
    pub signal: String,
    pub driver_off: String, // "view", "enable" or "none"
    pub receiver: bool,
    pub drive_ma: Option<f64>, // the kit's NOM sink and source current, for comparison only
    pub rising_fixtures: Option<[Fixture; 2]>, // chosen by plivet fixtures
    pub falling_fixtures: Option<[Fixture; 2]>,
    #[serde(skip)]
    pub ports: Vec<String>, // the kit's port order, read from its netlist
}

impl Cell {
    pub fn has_driver(&self) -> bool {
        self.driver_off != "none"
    }

    /// The two chosen fixtures of an edge.
    pub fn fixtures(&self, rising: bool) -> Result<[Fixture; 2], String> {
        let (found, key) = if rising { (self.rising_fixtures, "rising_fixtures") } else { (self.falling_fixtures, "falling_fixtures") };
        found.ok_or(format!("{} has no {key} in cells.toml; plivet fixtures chooses them", self.name))
    }
}

/// What each driver_off choice needs: Model_types, and whether the kit's cell has c2p and c2p_en.
const DRIVER_OFF: [(&str, &[&str], bool, bool); 3] = [
    ("view", &["Output"], true, false),
    ("enable", &["3-state", "I/O"], true, true),
    ("none", &["Input"], false, false),
];

/// Fills each cell's ports from the kit's subcircuit and checks that its
/// Model_type, driver_off and receiver agree with them.
pub fn attach_ports(cells: &mut [Cell], netlist: &Netlist, source: &Path) -> Result<(), String> {
    for cell in cells.iter_mut() {
        let subckt = netlist.get(&cell.name).ok_or(format!("cell {} is not in {}", cell.name, source.display()))?;
        let has = |port: &str| subckt.ports.iter().any(|name| name == port);
        let (_, model_types, c2p, c2p_en) = DRIVER_OFF
            .iter()
            .find(|(choice, ..)| *choice == cell.driver_off)
            .ok_or(format!("{}: driver_off = \"{}\" is not one of view, enable, none", cell.name, cell.driver_off))?;
        if !model_types.contains(&cell.model_type.as_str()) {
            return Err(format!("{}: driver_off = \"{}\" needs Model_type {model_types:?}, not {}", cell.name, cell.driver_off, cell.model_type));
        }
        if has("c2p") != *c2p || has("c2p_en") != *c2p_en {
            return Err(format!("{}: driver_off = \"{}\" does not fit the kit's ports {:?}", cell.name, cell.driver_off, subckt.ports));
        }
        let model_receives = matches!(cell.model_type.as_str(), "Input" | "I/O");
        if cell.drive_ma.is_some() != cell.has_driver() {
            return Err(format!("{}: drive_ma is given for a cell with a driver, and only for one", cell.name));
        }
        if cell.receiver != has("p2c") || cell.receiver != model_receives {
            return Err(format!(
                "{}: receiver = {} does not fit Model_type {} and the kit's ports {:?}",
                cell.name, cell.receiver, cell.model_type, subckt.ports
            ));
        }
        cell.ports = subckt.ports.clone();
    }
    Ok(())
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellFile {
    cell: Vec<Cell>,
}

pub fn load_cells(path: &Path) -> Result<Vec<Cell>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse_cells(&text).map_err(|error| format!("{}: {error}", path.display()))
}

pub fn parse_cells(text: &str) -> Result<Vec<Cell>, String> {
    let file: CellFile = toml::from_str(text).map_err(|error| error.to_string().trim().to_string())?;
    for cell in &file.cell {
        check_choice(&cell.name, "driver_off", &cell.driver_off, &["view", "enable", "none"])?;
        for (key, pair) in [("rising_fixtures", cell.rising_fixtures), ("falling_fixtures", cell.falling_fixtures)] {
            if let Some(fault) = pair.and_then(pair_fault) {
                return Err(format!("{}: {key}: {fault}", cell.name));
            }
            if pair.is_some() && cell.driver_off == "none" {
                return Err(format!("{}: {key} is given for a cell without a driver", cell.name));
            }
        }
    }
    Ok(file.cell)
}

// NETLIST

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub body: Vec<String>,
}

impl Subckt {
    pub fn text(&self) -> String {
        let mut text = format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for line in &self.body {
            text.push_str(line);
            text.push('\n');
        }
        text.push_str(&format!(".ends {}\n", self.name));
        text
    }

    fn instances(&self) -> impl Iterator<Item = (&str, Vec<&str>, &str)> {
        self.body.iter().filter_map(|line| {
            let tokens: Vec<&str> = line.split_whitespace().collect();
            let first = *tokens.first()?;
            if !first.starts_with(['x', 'X']) {
                return None;
            }
            let positional: Vec<&str> = tokens[1..].iter().copied().take_while(|token| !token.contains('=')).collect();
            let (subckt, nodes) = positional.split_last()?;
            Some((first, nodes.to_vec(), *subckt))
        })
    }
}

#[derive(Clone, Debug, Default)]
pub struct Netlist {
    pub subckts: Vec<Subckt>,
    index: HashMap<String, usize>,
}

impl Netlist {
    pub fn parse(text: &str) -> Result<Netlist, String> {
        let mut lines: Vec<String> = Vec::new();
        for raw in text.lines() {
            let line = raw.trim_end();
            if let Some(rest) = line.strip_prefix('+') {
                let last = lines.last_mut().ok_or("continuation line before any statement")?;
                last.push(' ');
                last.push_str(rest.trim());
            } else {
                lines.push(line.to_string());
            }
        }

        let mut netlist = Netlist::default();
        let mut open: Option<Subckt> = None;
        for (number, line) in lines.iter().enumerate() {
            let lower = line.trim_start().to_ascii_lowercase();
            if lower.starts_with(".subckt") {
                if open.is_some() {
                    return Err(format!("statement {}: nested .subckt", number + 1));
                }
                let mut tokens = line.split_whitespace().skip(1);
                let name = tokens.next().ok_or(format!("statement {}: .subckt without a name", number + 1))?;
                let ports = tokens.take_while(|token| !token.contains('=')).map(str::to_string).collect();
                open = Some(Subckt { name: name.to_string(), ports, body: Vec::new() });
            } else if lower.starts_with(".ends") {
                let subckt = open.take().ok_or(format!("statement {}: .ends outside a subcircuit", number + 1))?;
                netlist.index.insert(subckt.name.clone(), netlist.subckts.len());
                netlist.subckts.push(subckt);
            } else if let Some(subckt) = open.as_mut() {
                if !line.trim().is_empty() && !line.trim_start().starts_with('*') {
                    subckt.body.push(line.clone());
                }
            }
        }
        if let Some(subckt) = open {
            return Err(format!("subcircuit {} has no .ends", subckt.name));
        }
        Ok(netlist)
    }

    pub fn read(path: &Path) -> Result<Netlist, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        Netlist::parse(&text).map_err(|error| format!("{}: {error}", path.display()))
    }

    pub fn get(&self, name: &str) -> Option<&Subckt> {
        self.index.get(name).map(|&position| &self.subckts[position])
    }

    /// Every subcircuit the roots reach, in the file's order. Device models the
    /// kit defines elsewhere (sg13_hv_nmos, rppd, dantenna) are left to its libraries.
    pub fn closure(&self, roots: &[&Subckt]) -> Vec<&Subckt> {
        let mut reached: HashSet<&str> = HashSet::new();
        let mut stack: Vec<&Subckt> = roots.to_vec();
        while let Some(subckt) = stack.pop() {
            for (_, _, child) in subckt.instances() {
                if let Some(found) = self.get(child) {
                    if reached.insert(found.name.as_str()) {
                        stack.push(found);
                    }
                }
            }
        }
        self.subckts.iter().filter(|subckt| reached.contains(subckt.name.as_str())).collect()
    }
}

// DRIVER-OFF VIEW

pub fn off_view_name(cell: &str) -> String {
    format!("{cell}_off")
}

/// The pad with its gate level shifter removed and the driver gates held off:
/// ngate at iovss and pgate at iovdd.
pub fn driver_off_view(cell: &Subckt) -> Result<Subckt, String> {
    let shifters: Vec<&str> = cell
        .instances()
        .filter(|(_, nodes, _)| nodes.contains(&"ngate") && nodes.contains(&"pgate"))
        .map(|(name, _, _)| name)
        .collect();
    let [shifter] = shifters.as_slice() else {
        return Err(format!("{}: expected one instance driving both ngate and pgate, found {}", cell.name, shifters.len()));
    };
    for port in ["iovss", "iovdd"] {
        if !cell.ports.iter().any(|name| name == port) {
            return Err(format!("{}: has no port {port}", cell.name));
        }
    }

    let mut body: Vec<String> = cell
        .body
        .iter()
        .filter(|line| line.split_whitespace().next() != Some(shifter))
        .cloned()
        .collect();
    body.push("Vngate_off ngate iovss 0".to_string());
    body.push("Vpgate_off pgate iovdd 0".to_string());
    Ok(Subckt { name: off_view_name(&cell.name), ports: cell.ports.clone(), body })
}

/// The text of build/netlists/CELL.spi: the cell, its driver-off view where it
/// needs one, and every subcircuit they reach.
pub fn cell_netlist(netlist: &Netlist, cell: &Cell, source: &Path) -> Result<String, String> {
    let subckt = netlist
        .get(&cell.name)
        .ok_or(format!("cell {} is not in {}", cell.name, source.display()))?;
    let view = match cell.driver_off.as_str() {
        "view" => Some(driver_off_view(subckt)?),
        _ => None,
    };

    let mut roots = vec![subckt];
    roots.extend(view.iter());
    let mut text = format!(
        "* {} and what it reaches, from {}\n* generated by plivet (src/kit.rs); do not edit\n\n",
        cell.name,
        source.display()
    );
    for child in netlist.closure(&roots) {
        text.push_str(&child.text());
        text.push('\n');
    }
    text.push_str(&subckt.text());
    if let Some(view) = &view {
        text.push('\n');
        text.push_str(&view.text());
    }
    Ok(text)
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "\
.subckt inv a y vdd vss
Xn vss a y vss sg13_hv_nmos l=0.6um w=1um
.ends inv
.subckt unused a
.ends unused
.subckt shifter a ngate pgate
Xi a ngate vdd vss inv
Xj a pgate vdd vss inv
.ends shifter
.subckt pad vss vdd iovss iovdd c2p pad
Xn iovss ngate pad iovss sg13_hv_nmos l=0.6um
+ w=4.4um
Xlu c2p ngate pgate shifter
.ends pad
";

    #[test]
    fn closure_follows_instances_in_file_order() {
        let netlist = Netlist::parse(NETLIST).unwrap();
        let names: Vec<&str> = netlist.closure(&[netlist.get("pad").unwrap()]).iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["inv", "shifter"]);
        assert_eq!(netlist.get("pad").unwrap().body[0], "Xn iovss ngate pad iovss sg13_hv_nmos l=0.6um w=4.4um");
    }

    #[test]
    fn off_view_drops_the_shifter_and_holds_the_gates() {
        let netlist = Netlist::parse(NETLIST).unwrap();
        let view = driver_off_view(netlist.get("pad").unwrap()).unwrap();
        assert_eq!(view.name, "pad_off");
        assert!(!view.body.iter().any(|line| line.starts_with("Xlu")));
        assert!(view.body.contains(&"Vngate_off ngate iovss 0".to_string()));
        assert!(view.body.contains(&"Vpgate_off pgate iovdd 0".to_string()));
        assert!(netlist.closure(&[&view]).is_empty());
    }

    fn output_cell(name: &str) -> Cell {
        Cell {
            name: name.into(),
            model_type: "Output".into(),
            pin: "1".into(),
            signal: "pad".into(),
            driver_off: "view".into(),
            receiver: false,
            drive_ma: Some(4.0),
            rising_fixtures: None,
            falling_fixtures: None,
            ports: Vec::new(),
        }
    }

    #[test]
    fn unknown_cell_fails() {
        let netlist = Netlist::parse(NETLIST).unwrap();
        let error = cell_netlist(&netlist, &output_cell("sg13g2_IOPadNokit"), Path::new("kit.spi")).unwrap_err();
        assert!(error.contains("sg13g2_IOPadNokit"), "{error}");
    }

    #[test]
    fn ports_are_read_and_the_cell_table_must_fit_them() {
        let netlist = Netlist::parse(NETLIST).unwrap();
        let good = output_cell("pad");
        let mut cells = vec![good.clone()];
        attach_ports(&mut cells, &netlist, Path::new("kit.spi")).unwrap();
        assert_eq!(cells[0].ports, ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]);

        for (case, says) in [
            (Cell { driver_off: "enable".into(), model_type: "3-state".into(), ..good.clone() }, "does not fit the kit's ports"),
            (Cell { model_type: "Input".into(), ..good.clone() }, "needs Model_type"),
            (Cell { receiver: true, ..good.clone() }, "receiver = true"),
            (Cell { drive_ma: None, ..good.clone() }, "drive_ma"),
            (Cell { driver_off: "nokit".into(), ..good.clone() }, "nokit"),
            (Cell { name: "absent".into(), ..good.clone() }, "absent"),
        ] {
            let error = attach_ports(&mut [case], &netlist, Path::new("kit.spi")).unwrap_err();
            assert!(error.contains(says), "{error}");
        }
    }

    #[test]
    fn unterminated_subckt_fails() {
        assert!(Netlist::parse(".subckt a b\nR1 a b 1\n").is_err());
    }

    #[test]
    fn corner_file_errors() {
        let good = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/corners.toml")).unwrap();
        let corners = parse_corners(&good).unwrap();
        assert_eq!(corners.iter().map(|c| c.column.as_str()).collect::<Vec<_>>(), ["typ", "min", "max"]);

        let garbled = good.replacen("iovdd = 3.3", "iovdd = 3.3.3", 1);
        assert!(parse_corners(&garbled).is_err());
        let unknown_key = good.replacen("temp = 25", "temp = 25\ntemperature = 25", 1);
        assert!(parse_corners(&unknown_key).is_err());
        let bad_process = good.replacen("process = \"tt\"", "process = \"nokit\"", 1);
        assert!(parse_corners(&bad_process).unwrap_err().contains("nokit"));
        let two_typ = good.replacen("column = \"min\"", "column = \"typ\"", 1);
        assert!(parse_corners(&two_typ).is_err());
        assert!(parse_corners("").is_err());

        // the process blend is set in code alone
        let blend_key = good.replacen("temp = 25", "temp = 25\nblend = 0.5", 1);
        assert!(parse_corners(&blend_key).unwrap_err().contains("blend"));
        assert!(corners.iter().all(|corner| corner.blend.is_none()));
    }

    #[test]
    fn receiver_crossings_are_read_and_checked() {
        let good = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/corners.toml")).unwrap();
        let crossings = parse_crossings(&good).unwrap();
        let corners = parse_corners(&good).unwrap();
        let points = receiver_crossings(&corners, &crossings);
        assert_eq!(points.len(), 3 * crossings.vdd.len() * crossings.iovdd.len() * crossings.temp.len());

        // each keeps its corner's process, res and cap, and takes the crossing's supplies and temperature
        let min = &corners[1];
        let point = points.iter().find(|point| point.name == "min_iovdd_3.6_temp_-40_vdd_1.32").unwrap();
        assert_eq!((point.process.as_str(), point.res.as_str(), point.cap.as_str(), point.column.as_str()), (min.process.as_str(), min.res.as_str(), min.cap.as_str(), "min"));
        assert_eq!((point.vdd, point.iovdd, point.temp), (1.32, 3.6, -40.0));

        // missing, empty, out of range, unsorted, garbled, an unknown key
        let without: String = good.split("[receiver]").next().unwrap().to_string();
        assert!(parse_crossings(&without).unwrap_err().contains("no [receiver]"));
        assert!(parse_corners(&without).is_ok());
        assert!(parse_crossings(&good.replace("vdd = [1.08, 1.32]", "vdd = []")).unwrap_err().contains("empty"));
        assert!(parse_crossings(&good.replace("vdd = [1.08, 1.32]", "vdd = [1.08, 3.3]")).unwrap_err().contains("range"));
        assert!(parse_crossings(&good.replace("temp = [-40, 25, 125]", "temp = [-40, 125, 25]")).unwrap_err().contains("rise"));
        assert!(parse_crossings(&good.replace("iovdd = [3.0, 3.6]", "iovdd = [3.0, 3.6.1]")).is_err());
        assert!(parse_crossings(&good.replace("iovdd = [3.0, 3.6]", "iovdd = [3.0, 3.6]\nprocess = [\"tt\"]")).is_err());
    }

    // PROCESS BLEND

    const LIBRARY: &str = "\
* header
.LIB mos_tt
  .param lv_vfbo   = 1.0
  .param lv_ctl= 1.2080

  .include lv_mod.lib
.ENDL mos_tt
.LIB mos_tt_mismatch
  .param lv_vfbo   = 7
  .include lv_mismatch.lib
.ENDL mos_tt_mismatch
.LIB mos_ss
  .param lv_vfbo   = 1.0
  .param lv_ctl= 0.4939
  .include lv_mod.lib
.ENDL mos_ss
.LIB mos_ff
  .param lv_ctl= 1.4310
  .param lv_vfbo   = -2.5
  .include lv_mod.lib
.ENDL mos_ff
";

    fn blended(text: &str, process: f64) -> Result<Vec<(String, String)>, String> {
        let lines = blend_library(text, process, Path::new("/models"))?;
        Ok(lines
            .lines()
            .filter(|line| !line.starts_with('*'))
            .map(|line| {
                let (card, value) = line.rsplit_once(' ').unwrap();
                (card.to_string(), value.to_string())
            })
            .collect())
    }

    #[test]
    fn section_reads_parameters_and_includes() {
        let typical = corner_section(LIBRARY, "mos_tt").unwrap();
        assert_eq!(typical.parameters, [("lv_vfbo".to_string(), 1.0), ("lv_ctl".to_string(), 1.208)]);
        assert_eq!(typical.includes, ["lv_mod.lib"]);
        assert_eq!(corner_section(LIBRARY, "MOS_TT_MISMATCH").unwrap().parameters, [("lv_vfbo".to_string(), 7.0)]);
        let quoted = corner_section(".lib dio_tt\n.include \"diodes.lib\"\n.endl dio_tt\n", "dio_tt").unwrap();
        assert_eq!(quoted.includes, ["diodes.lib"]);
    }

    #[test]
    fn garbled_or_missing_sections_fail() {
        for (text, says) in [
            (LIBRARY.replace(".LIB mos_ss", ".LIB mos_sf"), "no section mos_ss"),
            (LIBRARY.replace(".ENDL mos_ff\n", ""), "has no .ENDL"),
            (LIBRARY.replace("lv_ctl= 0.4939", "lv_ctl= {0.4939}"), "not a plain number"),
            (LIBRARY.replace("lv_ctl= 0.4939", "lv_ctl= 0.4939u"), "not a plain number"),
            (LIBRARY.replace("lv_ctl= 0.4939", "lv_ctl= nan"), "not a plain number"),
            (LIBRARY.replace("lv_ctl= 0.4939", "lv_ctl= 0.4939 lv_toxo = 1"), "not a plain number"),
            (LIBRARY.replace("lv_ctl= 0.4939", "lv_ctl 0.4939"), "without ="),
            (LIBRARY.replace("lv_ctl= 0.4939", "lv_vfbo = 2"), "set twice"),
            (LIBRARY.replace("  .include lv_mod.lib\n.ENDL mos_ss", "  .model lv nmos\n.ENDL mos_ss"), "neither"),
            (format!("{LIBRARY}.LIB mos_ss\n.ENDL mos_ss\n"), "a second section"),
        ] {
            let error = blended(&text, -0.5).unwrap_err();
            assert!(error.contains(says), "{says}: {error}");
        }
        assert!(blend_library("", 0.0, Path::new("/models")).unwrap_err().contains("no section mos_tt"));
    }

    #[test]
    fn sections_must_agree() {
        let renamed = LIBRARY.replace("lv_ctl= 1.4310", "lv_ctlx= 1.4310");
        assert!(blended(&renamed, 0.5).unwrap_err().contains("mos_ff does not set the same parameters"));
        let extra = LIBRARY.replace("  .param lv_ctl= 0.4939", "  .param lv_ctl= 0.4939\n  .param lv_toxo = 1");
        assert!(blended(&extra, -0.5).unwrap_err().contains("mos_ss does not set the same parameters"));
        let fewer = LIBRARY.replace("  .param lv_vfbo   = 1.0\n  .param lv_ctl= 0.4939\n", "  .param lv_vfbo   = 1.0\n");
        assert!(blended(&fewer, -0.5).unwrap_err().contains("mos_ss does not set the same parameters"));
        let other_include = LIBRARY.replacen(".include lv_mod.lib\n.ENDL mos_ff", ".include lv_stat.lib\n.ENDL mos_ff", 1);
        assert!(blended(&other_include, 0.5).unwrap_err().contains("mos_ff does not include the same files"));
    }

    #[test]
    fn blend_is_exact_at_its_ends_and_linear_between() {
        let text = |pairs: &[(&str, &str)]| pairs.iter().map(|(card, value)| (card.to_string(), value.to_string())).collect::<Vec<_>>();
        assert_eq!(
            blended(LIBRARY, -1.0).unwrap(),
            text(&[(".param lv_vfbo =", "1"), (".param lv_ctl =", "0.4939"), (".include", "/models/lv_mod.lib")])
        );
        assert_eq!(blended(LIBRARY, 0.0).unwrap()[..2], text(&[(".param lv_vfbo =", "1"), (".param lv_ctl =", "1.208")]));
        assert_eq!(blended(LIBRARY, 1.0).unwrap()[..2], text(&[(".param lv_vfbo =", "-2.5"), (".param lv_ctl =", "1.431")]));
        assert_eq!(blended(LIBRARY, 0.5).unwrap()[0], text(&[(".param lv_vfbo =", "-0.75")])[0]);
        assert_eq!(blended(LIBRARY, -0.5).unwrap()[..1], text(&[(".param lv_vfbo =", "1")]));
        let middle: f64 = blended(LIBRARY, -0.5).unwrap()[1].1.parse().unwrap();
        assert!((middle - 0.85095).abs() < 1e-12, "{middle}");
    }

    #[test]
    fn blend_refuses_a_process_off_the_grid() {
        for process in [-1.0000001, 1.0000001, f64::NAN, f64::INFINITY] {
            assert!(blended(LIBRARY, process).unwrap_err().contains("outside -1 (ss) to +1 (ff)"), "{process}");
        }
        assert!(blended(LIBRARY, -1.0).is_ok() && blended(LIBRARY, 1.0).is_ok());
    }

    #[test]
    fn blended_corner_replaces_the_mos_libraries() {
        let kit = Kit::locate().unwrap();
        let corners = parse_corners(&std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/corners.toml")).unwrap()).unwrap();
        let typ = &corners[0];
        let models = kit.models.display().to_string();
        assert!(kit.corner_libraries(typ).unwrap().contains(&format!(".lib {models}/cornerMOSlv.lib mos_tt\n")));

        let slow = Corner { blend: Some(-0.25), res: "wcs".into(), ..typ.clone() };
        let text = kit.corner_libraries(&slow).unwrap();
        assert!(!text.contains("cornerMOS"), "{text}");
        for line in [
            format!(".include {models}/sg13g2_moslv_mod.lib"),
            format!(".include {models}/sg13g2_moshv_mod.lib"),
            format!(".include {models}/sg13g2_svaricaphv_mod.lib"),
            format!(".lib {models}/cornerRES.lib res_wcs"),
            format!(".lib {models}/cornerCAP.lib cap_typ"),
            format!(".lib {models}/cornerDIO.lib dio_tt"),
        ] {
            assert!(text.lines().any(|found| found == line), "{line}");
        }
        assert!(text.find("sg13g2_lv_nmos_ctl").unwrap() < text.find("sg13g2_moslv_mod.lib").unwrap());
        assert!(text.contains(".param sg13g2_hv_nmos_vfbo = "));

        let error = kit.corner_libraries(&Corner { blend: Some(1.5), ..typ.clone() }).unwrap_err();
        assert!(error.contains("cornerMOSlv.lib") && error.contains("outside"), "{error}");
        let missing = Kit { models: kit.models.join("absent"), ..kit.clone() };
        assert!(missing.corner_libraries(&slow).is_err());
        assert!(missing.corner_libraries(typ).is_ok());
    }
}
