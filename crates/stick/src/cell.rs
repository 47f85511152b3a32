//! The cell's generator input, `cells/NAME/NAME.toml`.

use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellFile {
    pub cell: CellSection,
    pub fold: FoldSection,
    #[serde(default)]
    pub mirror: Vec<MirrorPair>,
    #[serde(default)]
    pub expect: Option<toml::Value>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellSection {
    pub name: String,
    pub pins: Vec<String>,
    #[serde(default)]
    pub nets: Vec<String>,
    pub max_sites: u32,
    #[serde(default = "default_rounds")]
    pub rounds: u32,
    /// columns either side of a net's terminals that its wiring may use
    #[serde(default = "default_window")]
    pub window: usize,
}

fn default_window() -> usize {
    3
}

fn default_rounds() -> u32 {
    8
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FoldSection {
    pub nmos_max_width: f64,
    pub pmos_max_width: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MirrorPair {
    pub devices: [String; 2],
}

impl CellFile {
    pub fn read(path: &Path) -> Result<CellFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
        let cell: CellFile = toml::from_str(&text).with_context(|| format!("{}: not a cell description", path.display()))?;
        if cell.cell.rounds == 0 {
            bail!("{}: rounds must be at least 1", path.display());
        }
        if cell.fold.nmos_max_width <= 0.0 || cell.fold.pmos_max_width <= 0.0 {
            bail!("{}: finger widths must be positive", path.display());
        }
        Ok(cell)
    }

    pub fn fold(&self) -> crate::graph::Fold {
        crate::graph::Fold {
            nmos_max_width: (self.fold.nmos_max_width * 1000.0).round() as i64,
            pmos_max_width: (self.fold.pmos_max_width * 1000.0).round() as i64,
        }
    }
}
