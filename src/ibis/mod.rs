pub mod checker;
pub mod parser;
pub mod writer;

pub use parser::{parse, ParseError, Rule};
pub use writer::write;

use serde::Serialize;

// IBIS columns in the order the specification writes them
pub const COLUMNS: [&str; 3] = ["typ", "min", "max"];

pub fn column_index(column: &str) -> Option<usize> {
    COLUMNS.iter().position(|name| *name == column)
}

/// One value per IBIS column. IBIS needs the typ value; min and max may be NA (`None`).
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct Typed {
    pub typ: f64,
    pub min: Option<f64>,
    pub max: Option<f64>,
}

impl Typed {
    pub fn all(values: [f64; 3]) -> Typed {
        Typed { typ: values[0], min: Some(values[1]), max: Some(values[2]) }
    }

    pub fn typ_only(typ: f64) -> Typed {
        Typed { typ, min: None, max: None }
    }

    pub fn cells(&self) -> [Option<f64>; 3] {
        [Some(self.typ), self.min, self.max]
    }

    pub fn get(&self, column: usize) -> Option<f64> {
        self.cells()[column]
    }

    /// The value of a column, or an error that names the quantity where it is NA.
    pub fn need(&self, column: usize, what: &str) -> Result<f64, String> {
        self.get(column).ok_or_else(|| format!("{what} is NA in column {}", COLUMNS[column]))
    }
}

/// A table column: one cell per row, NA as `None`. The typ column holds no NA.
pub type Column = Vec<Option<f64>>;

/// A column with each NA read as the typ value of its row, as IBIS reads a min
/// or max cell of NA; an error where typ itself is NA.
pub fn filled(columns: &[Column; 3], column: usize, what: &str) -> Result<Vec<f64>, String> {
    columns[column]
        .iter()
        .zip(&columns[0])
        .enumerate()
        .map(|(row, (cell, typ))| cell.or(*typ).ok_or_else(|| format!("{what}: typ is NA in row {}", row + 1)))
        .collect()
}

fn wrap_columns(columns: [Vec<f64>; 3]) -> [Column; 3] {
    columns.map(|values| values.into_iter().map(Some).collect())
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct IvTable {
    pub voltage: Vec<f64>,
    pub current: [Column; 3], // amperes into the pin, one vector per column
}

impl IvTable {
    pub fn from_columns(voltage: Vec<f64>, current: [Vec<f64>; 3]) -> IvTable {
        IvTable { voltage, current: wrap_columns(current) }
    }

    /// The currents of one column, NA read as typ.
    pub fn column(&self, column: usize, keyword: &str) -> Result<Vec<f64>, String> {
        filled(&self.current, column, &format!("[{keyword}]"))
    }
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct VtTable {
    pub r_fixture: f64,
    pub v_fixture: [f64; 3], // V_fixture, V_fixture_min, V_fixture_max
    pub time: Vec<f64>,
    pub voltage: [Column; 3],
}

impl VtTable {
    pub fn from_columns(r_fixture: f64, v_fixture: [f64; 3], time: Vec<f64>, voltage: [Vec<f64>; 3]) -> VtTable {
        VtTable { r_fixture, v_fixture, time, voltage: wrap_columns(voltage) }
    }

    /// The voltages of one column, NA read as typ.
    pub fn column(&self, column: usize, keyword: &str) -> Result<Vec<f64>, String> {
        filled(&self.voltage, column, &format!("[{keyword}]"))
    }
}

/// The dV/dt fraction of one edge per IBIS column. A column is NA in dv and dt
/// together or in neither, and typ is never NA.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct RampEdge {
    pub dv: Typed,
    pub dt: Typed,
}

impl RampEdge {
    pub fn all(dv: [f64; 3], dt: [f64; 3]) -> RampEdge {
        RampEdge { dv: Typed::all(dv), dt: Typed::all(dt) }
    }

    pub fn typ_only(dv: f64, dt: f64) -> RampEdge {
        RampEdge { dv: Typed::typ_only(dv), dt: Typed::typ_only(dt) }
    }

    /// The (dV, dt) of a column, None where the column is NA; an error where
    /// only one of the two is NA.
    pub fn fraction(&self, column: usize) -> Result<Option<(f64, f64)>, String> {
        match (self.dv.get(column), self.dt.get(column)) {
            (Some(dv), Some(dt)) => Ok(Some((dv, dt))),
            (None, None) => Ok(None),
            (Some(_), None) => Err(format!("dt is NA in column {} where dV is not", COLUMNS[column])),
            (None, Some(_)) => Err(format!("dV is NA in column {} where dt is not", COLUMNS[column])),
        }
    }

    /// The slope dV/dt of a column, NA read as typ, as IBIS reads it.
    pub fn rate(&self, column: usize) -> Result<f64, String> {
        let (dv, dt) = self.fraction(column)?.unwrap_or((self.dv.typ, self.dt.typ));
        Ok(dv / dt)
    }
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Ramp {
    pub rising: RampEdge,
    pub falling: RampEdge,
    pub r_load: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Model {
    pub name: String,
    pub model_type: String,
    pub polarity: Option<String>,
    pub c_comp: Typed,
    pub temperature_range: Typed,
    pub voltage_range: Typed,
    pub pulldown: Option<IvTable>,
    pub pullup: Option<IvTable>,
    pub gnd_clamp: Option<IvTable>,
    pub power_clamp: Option<IvTable>,
    pub ramp: Option<Ramp>,
    pub rising: Vec<VtTable>,
    pub falling: Vec<VtTable>,
    pub vinl: Option<f64>, // one value for all three columns
    pub vinh: Option<f64>,
    pub external_model: Option<ExternalModel>,
}

impl Model {
    /// A model with its name, type and C_comp alone, and zero ranges, to be filled in.
    pub fn bare(name: &str, model_type: &str, c_comp: Typed) -> Model {
        Model {
            name: name.to_string(),
            model_type: model_type.to_string(),
            polarity: None,
            c_comp,
            temperature_range: Typed::typ_only(0.0),
            voltage_range: Typed::typ_only(0.0),
            pulldown: None,
            pullup: None,
            gnd_clamp: None,
            power_clamp: None,
            ramp: None,
            rising: Vec::new(),
            falling: Vec::new(),
            vinl: None,
            vinh: None,
            external_model: None,
        }
    }
}

// EXTERNAL MODEL

/// The corner names of [External Model], in the order of the IBIS columns.
pub const EXTERNAL_CORNERS: [&str; 3] = ["Typ", "Min", "Max"];

/// A [Model]'s [External Model] block: the module of each corner, its ports and its converters.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct ExternalModel {
    pub language: String,
    pub corners: Vec<ExternalCorner>,
    pub ports: Vec<String>,
    pub d_to_a: Vec<DigitalToAnalog>,
    pub a_to_d: Vec<AnalogToDigital>,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct ExternalCorner {
    pub corner: String,
    pub file: String,    // beside the IBIS file
    pub circuit: String, // the module of a Verilog-A(MS) file
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct DigitalToAnalog {
    pub digital: String, // D_drive, D_enable
    pub port: String,
    pub reference: String,
    pub vlow: f64,
    pub vhigh: f64,
    pub trise: f64,
    pub tfall: f64,
    pub corner: String,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct AnalogToDigital {
    pub digital: String, // D_receive
    pub port: String,
    pub reference: String,
    pub vlow: f64,
    pub vhigh: f64,
    pub corner: String,
}

impl ExternalModel {
    /// The Corner line of an IBIS column.
    pub fn corner(&self, column: usize) -> Option<&ExternalCorner> {
        self.corners.iter().find(|line| line.corner == EXTERNAL_CORNERS[column])
    }

    /// The D_to_A line of a digital port at an IBIS column.
    pub fn digital_to_analog(&self, digital: &str, column: usize) -> Option<&DigitalToAnalog> {
        self.d_to_a.iter().find(|line| line.digital == digital && line.corner == EXTERNAL_CORNERS[column])
    }

    /// The A_to_D line of a digital port at an IBIS column.
    pub fn analog_to_digital(&self, digital: &str, column: usize) -> Option<&AnalogToDigital> {
        self.a_to_d.iter().find(|line| line.digital == digital && line.corner == EXTERNAL_CORNERS[column])
    }
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Pin {
    pub name: String,
    pub signal: String,
    pub model: String,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct IbisFile {
    pub ibis_ver: String,
    pub file_name: String,
    pub file_rev: String,
    pub source: String,
    pub notes: String,
    pub disclaimer: String,
    pub component: String,
    pub manufacturer: String,
    pub package: [Typed; 3], // R_pkg, L_pkg, C_pkg
    pub pins: Vec<Pin>,
    pub models: Vec<Model>,
}

impl IbisFile {
    pub fn model(&self, name: &str) -> Option<&Model> {
        self.models.iter().find(|model| model.name == name)
    }
}
