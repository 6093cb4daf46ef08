use std::path::{Path, PathBuf};

use crate::benches::Context;
use crate::kit::{self, Cell, Corner, Kit, Netlist};
use crate::runner::{Runner, Settings};

pub const IBIS_FILE: &str = "sg13g2_io.ibs";

pub struct Project {
    pub root: PathBuf,
    pub build: PathBuf,
    pub kit: Kit,
    pub corners: Vec<Corner>,
    pub crossings: Vec<Corner>, // where the receiver's thresholds must also hold
    pub cells: Vec<Cell>,
}

impl Project {
    /// Reads the kit, corners and cells; nothing is written.
    pub fn open(root: &Path) -> Result<Project, String> {
        let kit = Kit::locate()?;
        let corners = kit::load_corners(&root.join("corners.toml"))?;
        let crossings = kit::receiver_crossings(&corners, &kit::load_crossings(&root.join("corners.toml"))?);
        let mut cells = kit::load_cells(&root.join("cells.toml"))?;
        kit::attach_ports(&mut cells, &Netlist::read(&kit.io_netlist)?, &kit.io_netlist)?;
        Ok(Project { root: root.to_path_buf(), build: root.join("build"), kit, corners, crossings, cells })
    }

    /// The project with the named cells alone; no name keeps every cell.
    pub fn only(self, names: &[String]) -> Result<Project, String> {
        if names.is_empty() {
            return Ok(self);
        }
        for name in names {
            if !self.cells.iter().any(|cell| &cell.name == name) {
                return Err(format!("cell {name} is not in cells.toml"));
            }
        }
        let cells = self.cells.into_iter().filter(|cell| names.contains(&cell.name)).collect();
        Ok(Project { cells, ..self })
    }

    pub fn netlist_path(&self, cell: &Cell) -> PathBuf {
        self.build.join("netlists").join(format!("{}.spi", cell.name))
    }

    pub fn ibis_path(&self) -> PathBuf {
        self.build.join("ibis").join(IBIS_FILE)
    }

    pub fn candidate_path(&self) -> PathBuf {
        self.build.join("ibis/candidate").join(IBIS_FILE)
    }

    pub fn playback_folder(&self, cell: &Cell, corner: &Corner) -> PathBuf {
        self.build.join("playback").join(&cell.name).join(&corner.name)
    }

    pub fn runner(&self) -> Result<Runner, String> {
        Runner::new(Settings {
            root: self.root.clone(),
            build: self.build.clone(),
            pdk_root: self.kit.pdk_root.clone(),
            pdk: kit::PDK.to_string(),
            ngspice: None,
            threads: None,
            spiceinit: None,
        })
    }

    /// Writes build/netlists/CELL.spi for every cell, after every cell's text is made.
    pub fn write_netlists(&self) -> Result<(), String> {
        let netlist = Netlist::read(&self.kit.io_netlist)?;
        let mut texts = Vec::new();
        for cell in &self.cells {
            texts.push((self.netlist_path(cell), kit::cell_netlist(&netlist, cell, &self.kit.io_netlist)?));
        }
        std::fs::create_dir_all(self.build.join("netlists")).map_err(|error| error.to_string())?;
        for (path, text) in texts {
            std::fs::write(&path, text).map_err(|error| format!("{}: {error}", path.display()))?;
        }
        Ok(())
    }

    pub fn context<'a>(&'a self, cell: &'a Cell, corner: &'a Corner) -> Context<'a> {
        Context { root: &self.root, kit: &self.kit, cell, corner, netlist: self.netlist_path(cell) }
    }
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn only_keeps_the_named_cells_and_refuses_an_unknown_one() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let all = Project::open(root).unwrap().cells.len();
        assert_eq!(Project::open(root).unwrap().only(&[]).unwrap().cells.len(), all);
        let names = ["sg13g2_IOPadIn".to_string()];
        let one = Project::open(root).unwrap().only(&names).unwrap();
        assert_eq!(one.cells.iter().map(|cell| cell.name.as_str()).collect::<Vec<_>>(), ["sg13g2_IOPadIn"]);
        let unknown = Project::open(root).unwrap().only(&["nokit".to_string()]);
        assert!(unknown.err().is_some_and(|error| error.contains("nokit")));
    }
}
