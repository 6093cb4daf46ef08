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

    pub fn corner_libraries(&self, corner: &Corner) -> String {
        let models = self.models.display();
        let mut text = String::new();
        let _ = writeln!(text, ".lib {models}/cornerMOSlv.lib mos_{}", corner.process);
        let _ = writeln!(text, ".lib {models}/cornerMOShv.lib mos_{}", corner.process);
        let _ = writeln!(text, ".lib {models}/cornerRES.lib res_{}", corner.res);
        let _ = writeln!(text, ".lib {models}/cornerCAP.lib cap_{}", corner.cap);
        let _ = writeln!(text, ".lib {models}/cornerDIO.lib dio_{}", corner.process);
        text
    }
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
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerFile {
    corner: Vec<Corner>,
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
    }
}
