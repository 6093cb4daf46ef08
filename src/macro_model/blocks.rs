use crate::kit::{Cell, Netlist};

pub const CLAMP_N: &str = "sg13g2_Clamp_N";
pub const CLAMP_P: &str = "sg13g2_Clamp_P";
pub const LEVEL_UP_INV: &str = "sg13g2_GateLevelUpInv";
pub const DECODE: &str = "sg13g2_GateDecode";
pub const DIODE_N: &str = "sg13g2_DCNDiode";
pub const DIODE_P: &str = "sg13g2_DCPDiode";
pub const LEVEL_DOWN: &str = "sg13g2_LevelDown";

// What each block's instance must connect, in the block's own port order
const OUTPUT_NODES: [[&str; 4]; 2] = [["iovss", "iovdd", "pad", "ngate"], ["iovss", "iovdd", "pad", "pgate"]];
const OUTPUT_PORTS: [&str; 4] = ["iovss", "iovdd", "pad", "gate"];
const LEVEL_UP_INV_NODES: [&str; 6] = ["vdd", "vss", "iovdd", "c2p", "ngate", "pgate"];
const LEVEL_UP_INV_PORTS: [&str; 6] = ["vdd", "vss", "iovdd", "core", "ngate", "pgate"];
const DECODE_NODES: [&str; 7] = ["vdd", "vss", "iovdd", "c2p", "c2p_en", "ngate", "pgate"];
const DECODE_PORTS: [&str; 7] = ["vdd", "vss", "iovdd", "core", "en", "ngate", "pgate"];
const DIODE_N_NODES: [&str; 3] = ["iovss", "pad", "iovdd"];
const DIODE_P_NODES: [&str; 3] = ["pad", "iovdd", "iovss"];
const DIODE_PORTS: [&str; 3] = ["anode", "cathode", "guard"];
const LEVEL_DOWN_NODES: [&str; 6] = ["vdd", "vss", "iovdd", "iovss", "pad", "p2c"];
const LEVEL_DOWN_PORTS: [&str; 6] = ["vdd", "vss", "iovdd", "iovss", "pad", "core"];

// BLOCKS

/// The kit subcircuits a pad cell is built from.
#[derive(Clone, Debug, PartialEq)]
pub struct Blocks {
    pub cell: String,
    pub output: Option<OutputStage>,
    pub predriver: Option<PredriverBlock>,
    pub diodes: Vec<String>, // the DCN then the DCP diode
    pub receiver: Option<String>,
}

/// The output devices `sg13g2_Clamp_N{k}N{k}D` and `sg13g2_Clamp_P{k}N{k}D`.
#[derive(Clone, Debug, PartialEq)]
pub struct OutputStage {
    pub nmos: String,
    pub pmos: String,
    pub fingers: u32, // k
}

#[derive(Clone, Debug, PartialEq)]
pub struct PredriverBlock {
    pub subckt: String,
    pub kind: PredriverKind,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PredriverKind {
    LevelUpInv, // ports vdd vss iovdd core ngate pgate
    Decode,     // ports vdd vss iovdd core en ngate pgate
}

impl PredriverKind {
    pub fn has_enable(self) -> bool {
        self == PredriverKind::Decode
    }

    /// The block's ports in order, named as in the kit.
    pub fn ports(self) -> &'static [&'static str] {
        match self {
            PredriverKind::LevelUpInv => &LEVEL_UP_INV_PORTS,
            PredriverKind::Decode => &DECODE_PORTS,
        }
    }
}

impl OutputStage {
    pub fn subckt(&self, device: super::Device) -> &str {
        match device {
            super::Device::Nmos => &self.nmos,
            super::Device::Pmos => &self.pmos,
        }
    }
}

// READING

struct Instance<'a> {
    name: &'a str,
    nodes: Vec<&'a str>,
    subckt: &'a str,
}

fn instances(body: &[String]) -> Vec<Instance<'_>> {
    let mut found = Vec::new();
    for line in body {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = tokens.first() else { continue };
        if !first.starts_with(['x', 'X']) {
            continue;
        }
        let positional: Vec<&str> = tokens[1..].iter().copied().take_while(|token| !token.contains('=')).collect();
        if let Some((subckt, nodes)) = positional.split_last() {
            found.push(Instance { name: first, nodes: nodes.to_vec(), subckt });
        }
    }
    found
}

/// The finger count k of `{prefix}{k}N{k}D`, or None where the name has another form.
fn fingers(name: &str, prefix: &str) -> Option<u32> {
    let (first, second) = name.strip_prefix(prefix)?.strip_suffix('D')?.split_once('N')?;
    let all_digits = |text: &str| !text.is_empty() && text.bytes().all(|byte| byte.is_ascii_digit());
    if !all_digits(first) || first != second {
        return None;
    }
    first.parse().ok().filter(|&count| count > 0)
}

/// Reads the cell's blocks from its subcircuit instances and refuses a cell
/// whose blocks do not fit its ports and its row in cells.toml.
pub fn read(netlist: &Netlist, cell: &Cell) -> Result<Blocks, String> {
    let name = &cell.name;
    let subckt = netlist.get(name).ok_or(format!("cell {name} is not in the kit netlist"))?;
    let fail = |what: String| Err(format!("{name}: {what}"));

    // every instance is a known block on the expected nodes
    let mut nmos: Vec<(String, u32)> = Vec::new();
    let mut pmos: Vec<(String, u32)> = Vec::new();
    let mut predrivers: Vec<PredriverBlock> = Vec::new();
    let mut diodes_n = Vec::new();
    let mut diodes_p = Vec::new();
    let mut receivers = Vec::new();
    for instance in instances(&subckt.body) {
        let block = instance.subckt;
        let (expected, ports): (&[&str], &[&str]) = if block.starts_with(CLAMP_N) {
            let Some(count) = fingers(block, CLAMP_N) else {
                return fail(format!("{} places {block}, which is not an output stage Clamp_N{{k}}N{{k}}D", instance.name));
            };
            nmos.push((block.to_string(), count));
            (&OUTPUT_NODES[0], &OUTPUT_PORTS)
        } else if block.starts_with(CLAMP_P) {
            let Some(count) = fingers(block, CLAMP_P) else {
                return fail(format!("{} places {block}, which is not an output stage Clamp_P{{k}}N{{k}}D", instance.name));
            };
            pmos.push((block.to_string(), count));
            (&OUTPUT_NODES[1], &OUTPUT_PORTS)
        } else if block == LEVEL_UP_INV {
            predrivers.push(PredriverBlock { subckt: block.to_string(), kind: PredriverKind::LevelUpInv });
            (&LEVEL_UP_INV_NODES, &LEVEL_UP_INV_PORTS)
        } else if block == DECODE {
            predrivers.push(PredriverBlock { subckt: block.to_string(), kind: PredriverKind::Decode });
            (&DECODE_NODES, &DECODE_PORTS)
        } else if block == DIODE_N {
            diodes_n.push(block.to_string());
            (&DIODE_N_NODES, &DIODE_PORTS)
        } else if block == DIODE_P {
            diodes_p.push(block.to_string());
            (&DIODE_P_NODES, &DIODE_PORTS)
        } else if block == LEVEL_DOWN {
            receivers.push(block.to_string());
            (&LEVEL_DOWN_NODES, &LEVEL_DOWN_PORTS)
        } else if instance.nodes.iter().any(|node| *node == "ngate" || *node == "pgate") {
            return fail(format!("{} places {block}, an unknown pre-driver", instance.name));
        } else {
            return fail(format!("{} places {block}, which is not a known block", instance.name));
        };
        if instance.nodes != expected {
            return fail(format!("{} ({block}) connects {:?}, expected {:?}", instance.name, instance.nodes, expected));
        }
        let defined = netlist.get(block).ok_or(format!("{name}: {block} is not in the kit netlist"))?;
        if defined.ports != ports {
            return fail(format!("{block} has ports {:?}, expected {:?}", defined.ports, ports));
        }
    }

    // diodes
    if diodes_n.len() != 1 || diodes_p.len() != 1 {
        return fail(format!("expected one {DIODE_N} and one {DIODE_P} on the pad, found {} and {}", diodes_n.len(), diodes_p.len()));
    }
    let diodes = vec![diodes_n.remove(0), diodes_p.remove(0)];

    // receiver
    if receivers.len() > 1 {
        return fail(format!("has {} receivers", receivers.len()));
    }
    let receiver = receivers.pop();
    if receiver.is_some() != cell.receiver {
        return fail(format!("receiver = {} in cells.toml, but the kit cell has {} {LEVEL_DOWN}", cell.receiver, if receiver.is_some() { "a" } else { "no" }));
    }

    // output stage and pre-driver
    if !cell.has_driver() {
        if !nmos.is_empty() || !pmos.is_empty() || !predrivers.is_empty() {
            return fail("has output devices or a pre-driver, but cells.toml gives it no driver".to_string());
        }
        return Ok(Blocks { cell: name.clone(), output: None, predriver: None, diodes, receiver });
    }
    let ([(nmos, n_fingers)], [(pmos, p_fingers)]) = (nmos.as_slice(), pmos.as_slice()) else {
        return fail(format!("a driver cell needs one Clamp_N and one Clamp_P output device, found {} and {}", nmos.len(), pmos.len()));
    };
    if n_fingers != p_fingers {
        return fail(format!("{nmos} has {n_fingers} fingers but {pmos} has {p_fingers}"));
    }
    let [predriver] = predrivers.as_slice() else {
        return fail(format!("a driver cell needs one pre-driver ({LEVEL_UP_INV} or {DECODE}), found {}", predrivers.len()));
    };
    let cell_has_enable = cell.driver_off == "enable";
    if predriver.kind.has_enable() != cell_has_enable {
        let (block_says, cell_says) = if cell_has_enable { ("has no enable", "has c2p_en") } else { ("has an enable", "has no c2p_en") };
        return fail(format!("pre-driver {} {block_says}, but the cell {cell_says}", predriver.subckt));
    }

    Ok(Blocks {
        cell: name.clone(),
        output: Some(OutputStage { nmos: nmos.clone(), pmos: pmos.clone(), fingers: *n_fingers }),
        predriver: Some(predriver.clone()),
        diodes,
        receiver,
    })
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    const BLOCKS: &str = "\
.subckt sg13g2_Clamp_N2N2D iovss iovdd pad gate
.ends sg13g2_Clamp_N2N2D
.subckt sg13g2_Clamp_P2N2D iovss iovdd pad gate
.ends sg13g2_Clamp_P2N2D
.subckt sg13g2_Clamp_N8N8D iovss iovdd pad gate
.ends sg13g2_Clamp_N8N8D
.subckt sg13g2_Clamp_P8N8D iovss iovdd pad gate
.ends sg13g2_Clamp_P8N8D
.subckt sg13g2_Clamp_N20N0D iovss iovdd pad gate
.ends sg13g2_Clamp_N20N0D
.subckt sg13g2_GateLevelUpInv vdd vss iovdd core ngate pgate
.ends sg13g2_GateLevelUpInv
.subckt sg13g2_GateDecode vdd vss iovdd core en ngate pgate
.ends sg13g2_GateDecode
.subckt sg13g2_GateOther vdd vss iovdd core ngate pgate
.ends sg13g2_GateOther
.subckt sg13g2_DCNDiode anode cathode guard
.ends sg13g2_DCNDiode
.subckt sg13g2_DCPDiode anode cathode guard
.ends sg13g2_DCPDiode
.subckt sg13g2_LevelDown vdd vss iovdd iovss pad core
.ends sg13g2_LevelDown
";

    const OUT: &str = "\
Xnclamp iovss iovdd pad ngate sg13g2_Clamp_N2N2D
Xpclamp iovss iovdd pad pgate sg13g2_Clamp_P2N2D
Xdcndiode iovss pad iovdd sg13g2_DCNDiode
Xdcpdiode pad iovdd iovss sg13g2_DCPDiode
Xgatelu vdd vss iovdd c2p ngate pgate sg13g2_GateLevelUpInv
";

    const TRI: &str = "\
Xnclamp iovss iovdd pad ngate sg13g2_Clamp_N8N8D
Xpclamp iovss iovdd pad pgate sg13g2_Clamp_P8N8D
Xdcndiode iovss pad iovdd sg13g2_DCNDiode
Xdcpdiode pad iovdd iovss sg13g2_DCPDiode
Xgatedec vdd vss iovdd c2p c2p_en ngate pgate sg13g2_GateDecode
";

    const IN: &str = "\
Xdcndiode iovss pad iovdd sg13g2_DCNDiode
Xdcpdiode pad iovdd iovss sg13g2_DCPDiode
Xleveldown vdd vss iovdd iovss pad p2c sg13g2_LevelDown
";

    fn cell(driver_off: &str, receiver: bool) -> Cell {
        Cell {
            name: "pad".into(),
            model_type: "Output".into(),
            pin: "1".into(),
            signal: "pad".into(),
            driver_off: driver_off.into(),
            receiver,
            drive_ma: None,
            rising_fixtures: None,
            falling_fixtures: None,
            ports: Vec::new(),
        }
    }

    fn netlist_with(body: &str) -> Netlist {
        Netlist::parse(&format!("{BLOCKS}.subckt pad vss vdd iovss iovdd c2p c2p_en p2c pad\n{body}.ends pad\n")).unwrap()
    }

    fn refused(body: &str, cell: &Cell, says: &str) {
        let error = read(&netlist_with(body), cell).unwrap_err();
        assert!(error.starts_with("pad: ") && error.contains(says), "{error}");
    }

    #[test]
    fn synthetic_cells_give_their_blocks() {
        let out = read(&netlist_with(OUT), &cell("view", false)).unwrap();
        assert_eq!(out.output, Some(OutputStage { nmos: "sg13g2_Clamp_N2N2D".into(), pmos: "sg13g2_Clamp_P2N2D".into(), fingers: 2 }));
        assert_eq!(out.predriver.unwrap().kind, PredriverKind::LevelUpInv);
        assert_eq!(out.diodes, [DIODE_N, DIODE_P]);
        assert_eq!(out.receiver, None);

        let tri = read(&netlist_with(TRI), &cell("enable", false)).unwrap();
        assert_eq!(tri.output.unwrap().fingers, 8);
        assert!(tri.predriver.unwrap().kind.has_enable());
        assert!(!PredriverKind::LevelUpInv.has_enable());

        let input = read(&netlist_with(IN), &cell("none", true)).unwrap();
        assert_eq!((input.output, input.predriver, input.receiver.as_deref()), (None, None, Some(LEVEL_DOWN)));
    }

    #[test]
    fn cells_whose_blocks_do_not_fit_are_refused() {
        let view = cell("view", false);
        let enable = cell("enable", false);

        // output stage
        refused(&OUT.replace("Xnclamp iovss iovdd pad ngate sg13g2_Clamp_N2N2D\n", ""), &view, "one Clamp_N and one Clamp_P");
        refused(&OUT.replace("sg13g2_Clamp_P2N2D", "sg13g2_Clamp_P8N8D"), &view, "has 2 fingers but sg13g2_Clamp_P8N8D has 8");
        refused(&OUT.replace("sg13g2_Clamp_N2N2D", "sg13g2_Clamp_N20N0D"), &view, "not an output stage");
        refused(&format!("{OUT}Xsecond iovss iovdd pad ngate sg13g2_Clamp_N2N2D\n"), &view, "found 2 and 1");
        refused(&OUT.replace("pad ngate sg13g2_Clamp_N2N2D", "ngate pad sg13g2_Clamp_N2N2D"), &view, "Xnclamp");
        refused(&OUT.replace("pad pgate sg13g2_Clamp_P2N2D", "pad ngate sg13g2_Clamp_P2N2D"), &view, "Xpclamp");

        // pre-driver
        refused(&OUT.replace("sg13g2_GateLevelUpInv", "sg13g2_GateOther"), &view, "unknown pre-driver");
        refused(&OUT.replace("Xgatelu vdd vss iovdd c2p ngate pgate sg13g2_GateLevelUpInv\n", ""), &view, "found 0");
        refused(&OUT.replace("c2p ngate pgate", "c2p pgate ngate"), &view, "Xgatelu");
        refused(OUT, &enable, "has no enable, but the cell has c2p_en");
        refused(TRI, &view, "has an enable, but the cell has no c2p_en");
        refused(&TRI.replace("c2p c2p_en", "c2p_en c2p"), &enable, "Xgatedec");

        // diodes and receiver
        refused(&OUT.replace("Xdcpdiode pad iovdd iovss sg13g2_DCPDiode\n", ""), &view, "found 1 and 0");
        refused(&OUT.replace("Xdcndiode iovss pad iovdd", "Xdcndiode iovss c2p iovdd"), &view, "Xdcndiode");
        refused(&format!("{OUT}Xleveldown vdd vss iovdd iovss pad p2c sg13g2_LevelDown\n"), &view, "receiver = false");
        refused(IN, &cell("none", false), "receiver = false");
        refused(&IN.replace("Xleveldown vdd vss iovdd iovss pad p2c sg13g2_LevelDown\n", ""), &cell("none", true), "receiver = true");

        // an In pad with a driver, and an unknown block
        refused(&format!("{IN}Xnclamp iovss iovdd pad ngate sg13g2_Clamp_N2N2D\n"), &cell("none", true), "no driver");
        refused(&format!("{OUT}Xother a b sg13g2_Nokit\n"), &view, "not a known block");
    }

    #[test]
    fn a_block_with_other_ports_or_none_is_refused() {
        let moved = BLOCKS.replace(".subckt sg13g2_DCNDiode anode cathode guard", ".subckt sg13g2_DCNDiode cathode anode guard");
        let netlist = Netlist::parse(&format!("{moved}.subckt pad vss vdd iovss iovdd c2p pad\n{OUT}.ends pad\n")).unwrap();
        assert!(read(&netlist, &cell("view", false)).unwrap_err().contains("sg13g2_DCNDiode has ports"));

        let missing = BLOCKS.replace(".subckt sg13g2_DCPDiode anode cathode guard\n.ends sg13g2_DCPDiode\n", "");
        let netlist = Netlist::parse(&format!("{missing}.subckt pad vss vdd iovss iovdd c2p pad\n{OUT}.ends pad\n")).unwrap();
        assert!(read(&netlist, &cell("view", false)).unwrap_err().contains("sg13g2_DCPDiode is not in the kit netlist"));

        let error = read(&netlist_with(OUT), &Cell { name: "sg13g2_IOPadNokit".into(), ..cell("view", false) }).unwrap_err();
        assert!(error.contains("sg13g2_IOPadNokit"), "{error}");
    }

    #[test]
    fn finger_names() {
        assert_eq!(fingers("sg13g2_Clamp_N15N15D", CLAMP_N), Some(15));
        assert_eq!(fingers("sg13g2_Clamp_P2N2D", CLAMP_P), Some(2));
        for name in ["sg13g2_Clamp_N20N0D", "sg13g2_Clamp_N43N43D4R", "sg13g2_Clamp_NND", "sg13g2_Clamp_N0N0D", "sg13g2_Clamp_N8N8"] {
            assert_eq!(fingers(name, CLAMP_N), None, "{name}");
        }
    }

    #[test]
    fn the_kit_cells_give_their_blocks() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let project = crate::project::Project::open(root).unwrap();
        let netlist = Netlist::read(&project.kit.io_netlist).unwrap();
        let expected = [
            ("sg13g2_IOPadOut4mA", Some(2), Some(PredriverKind::LevelUpInv), false),
            ("sg13g2_IOPadOut16mA", Some(8), Some(PredriverKind::LevelUpInv), false),
            ("sg13g2_IOPadOut30mA", Some(15), Some(PredriverKind::LevelUpInv), false),
            ("sg13g2_IOPadTriOut16mA", Some(8), Some(PredriverKind::Decode), false),
            ("sg13g2_IOPadInOut30mA", Some(15), Some(PredriverKind::Decode), true),
            ("sg13g2_IOPadIn", None, None, true),
        ];
        assert_eq!(project.cells.len(), expected.len());
        for (name, fingers, kind, receives) in expected {
            let cell = project.cells.iter().find(|cell| cell.name == name).unwrap();
            let blocks = read(&netlist, cell).unwrap();
            assert_eq!(blocks.output.as_ref().map(|output| output.fingers), fingers, "{name}");
            if let Some(output) = &blocks.output {
                let k = output.fingers;
                assert_eq!((output.nmos.clone(), output.pmos.clone()), (format!("sg13g2_Clamp_N{k}N{k}D"), format!("sg13g2_Clamp_P{k}N{k}D")));
            }
            assert_eq!(blocks.predriver.as_ref().map(|predriver| predriver.kind), kind, "{name}");
            assert_eq!(blocks.diodes, [DIODE_N, DIODE_P], "{name}");
            assert_eq!(blocks.receiver.is_some(), receives, "{name}");
        }
    }
}
