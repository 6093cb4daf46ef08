pub mod parser;
pub mod writer;

pub use parser::{parse, ParseError};
pub use writer::write;

// IBIS columns in the order the specification writes them
pub const COLUMNS: [&str; 3] = ["typ", "min", "max"];

pub fn column_index(column: &str) -> Option<usize> {
    COLUMNS.iter().position(|name| *name == column)
}

/// One value per IBIS column (typ, min, max). `None` is written as NA.
pub type Triple = [Option<f64>; 3];

#[derive(Clone, Debug, PartialEq)]
pub struct IvTable {
    pub voltage: Vec<f64>,
    pub current: [Vec<f64>; 3], // amperes into the pin, one vector per column
}

#[derive(Clone, Debug, PartialEq)]
pub struct VtTable {
    pub r_fixture: f64,
    pub v_fixture: [f64; 3], // V_fixture, V_fixture_min, V_fixture_max
    pub time: Vec<f64>,
    pub voltage: [Vec<f64>; 3],
}

#[derive(Clone, Debug, PartialEq)]
pub struct RampEdge {
    pub dv: [f64; 3],
    pub dt: [f64; 3],
}

#[derive(Clone, Debug, PartialEq)]
pub struct Ramp {
    pub rising: RampEdge,
    pub falling: RampEdge,
    pub r_load: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Model {
    pub name: String,
    pub model_type: String,
    pub polarity: Option<String>,
    pub c_comp: [f64; 3],
    pub temperature_range: [f64; 3],
    pub voltage_range: [f64; 3],
    pub pulldown: Option<IvTable>,
    pub pullup: Option<IvTable>,
    pub gnd_clamp: Option<IvTable>,
    pub power_clamp: Option<IvTable>,
    pub ramp: Option<Ramp>,
    pub rising: Vec<VtTable>,
    pub falling: Vec<VtTable>,
    pub vinl: Option<f64>, // one value for all three columns
    pub vinh: Option<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub signal: String,
    pub model: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct IbisFile {
    pub ibis_ver: String,
    pub file_name: String,
    pub file_rev: String,
    pub source: String,
    pub notes: String,
    pub disclaimer: String,
    pub component: String,
    pub manufacturer: String,
    pub package: Triple3,
    pub pins: Vec<Pin>,
    pub models: Vec<Model>,
}

/// R_pkg, L_pkg and C_pkg, each with typ, min and max.
pub type Triple3 = [Triple; 3];

impl IbisFile {
    pub fn model(&self, name: &str) -> Option<&Model> {
        self.models.iter().find(|model| model.name == name)
    }
}
