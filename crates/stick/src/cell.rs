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
    pub pairs: Option<PairsSection>,
    #[serde(default)]
    pub expect: Option<toml::Value>,
}

/// Matching of the mirrored net pairs in routing.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PairsSection {
    /// largest difference of the two nets' wiring capacitance, fF
    pub cap_limit_ff: f64,
    /// half width of the window about the cell's centre line in which a pair need not mirror, um
    pub centre_um: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellSection {
    pub name: String,
    pub pins: Vec<String>,
    #[serde(default)]
    pub nets: Vec<String>,
    pub max_sites: u32,
    /// the site count the search starts from; narrower counts were refuted in a recorded run
    #[serde(default = "default_min_sites")]
    pub min_sites: u32,
    #[serde(default = "default_rounds")]
    pub rounds: u32,
    /// columns either side of a net's terminals that its wiring may use
    #[serde(default = "default_window")]
    pub window: usize,
}

fn default_window() -> usize {
    3
}

fn default_min_sites() -> u32 {
    1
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
        if cell.cell.min_sites == 0 || cell.cell.min_sites > cell.cell.max_sites {
            bail!("{}: min_sites must lie between 1 and max_sites", path.display());
        }
        if cell.cell.rounds == 0 {
            bail!("{}: rounds must be at least 1", path.display());
        }
        if cell.fold.nmos_max_width <= 0.0 || cell.fold.pmos_max_width <= 0.0 {
            bail!("{}: finger widths must be positive", path.display());
        }
        match &cell.pairs {
            None if !cell.mirror.is_empty() => bail!("{}: a cell with mirror pairs needs [pairs] with cap_limit_ff and centre_um", path.display()),
            Some(p) if !(p.cap_limit_ff > 0.0) || !(p.centre_um >= 0.0) => {
                bail!("{}: cap_limit_ff must be positive and centre_um at least 0", path.display())
            }
            _ => {}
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
