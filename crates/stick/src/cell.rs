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
    #[serde(default)]
    pub compose: Option<ComposeSection>,
}

/// A matched cell drawn as one half, its mirror image and an axis part.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ComposeSection {
    /// "composed" or "flat": the version that the build draws
    pub build: String,
    /// the run that chose the version
    pub chosen_by: String,
    /// schematic devices of the left half; their mirror partners make the right half
    pub half: Vec<String>,
    /// schematic devices on the axis, each with its mirror partner on the axis too
    #[serde(default)]
    pub axis: Vec<String>,
    #[serde(default = "default_min_sites")]
    pub half_min_sites: u32,
    pub half_max_sites: u32,
    #[serde(default = "default_min_sites")]
    pub axis_min_sites: u32,
    pub axis_max_sites: u32,
}

impl ComposeSection {
    pub fn composed(&self) -> bool {
        self.build == "composed"
    }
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
        Self::parse(&text, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<CellFile> {
        let table: toml::Table = toml::from_str(text).with_context(|| format!("{}: not a cell description", path.display()))?;
        if let Err(message) = check_cap_limit(&table) {
            bail!("{}: {message}", path.display());
        }
        let cell: CellFile =
            toml::Value::Table(table).try_into().with_context(|| format!("{}: not a cell description", path.display()))?;
        if cell.cell.min_sites == 0 || cell.cell.min_sites > cell.cell.max_sites {
            bail!("{}: min_sites must lie between 1 and max_sites", path.display());
        }
        if cell.cell.rounds == 0 {
            bail!("{}: rounds must be at least 1", path.display());
        }
        if cell.fold.nmos_max_width <= 0.0 || cell.fold.pmos_max_width <= 0.0 {
            bail!("{}: finger widths must be positive", path.display());
        }
        if let Some(compose) = &cell.compose {
            if !matches!(compose.build.as_str(), "composed" | "flat") {
                bail!("{}: [compose] build must be \"composed\" or \"flat\"", path.display());
            }
            if compose.chosen_by.trim().is_empty() {
                bail!("{}: [compose] chosen_by must name the run that chose the version", path.display());
            }
            if compose.half_min_sites == 0 || compose.half_min_sites > compose.half_max_sites {
                bail!("{}: [compose] half_min_sites must lie between 1 and half_max_sites", path.display());
            }
            if compose.axis_min_sites == 0 || compose.axis_min_sites > compose.axis_max_sites {
                bail!("{}: [compose] axis_min_sites must lie between 1 and axis_max_sites", path.display());
            }
            if cell.pairs.is_none() {
                bail!("{}: a composed cell needs a [pairs] table", path.display());
            }
        }
        if let Some(pairs) = &cell.pairs {
            if !(pairs.centre_um >= 0.0) {
                bail!("{}: [pairs] centre_um must be at least 0", path.display());
            }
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

/// least cap_limit_ff in fF, because the mirror model bounds the difference in whole aF
const LEAST_LIMIT_FF: f64 = 0.001;

/// The [pairs] rules that tools/pair_cap.py applies too, with the same messages.
fn check_cap_limit(table: &toml::Table) -> std::result::Result<(), String> {
    let mirrored = table.get("mirror").and_then(|m| m.as_array()).is_some_and(|m| !m.is_empty());
    let pairs = match table.get("pairs") {
        None if mirrored => return Err("a cell with mirror pairs needs a [pairs] table".into()),
        None => return Ok(()),
        Some(toml::Value::Table(pairs)) => pairs,
        Some(_) => return Err("pairs must be a [pairs] table".into()),
    };
    let limit = match pairs.get("cap_limit_ff") {
        None => return Err("[pairs] gives no cap_limit_ff".into()),
        Some(toml::Value::Float(value)) => Some(*value),
        Some(toml::Value::Integer(value)) => Some(*value as f64),
        Some(_) => None,
    };
    if !limit.is_some_and(|limit| limit.is_finite() && limit >= LEAST_LIMIT_FF) {
        return Err(format!("[pairs] cap_limit_ff must be a number of at least {LEAST_LIMIT_FF} fF"));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
    }

    // the cases and verdicts that tests/test_pair_cap.py holds tools/pair_cap.py to
    #[test]
    fn cap_limit_cases_read_as_the_pair_report_reads_them() {
        let folder = root().join("tests/cases/pair_cap/limits");
        let verdicts = std::fs::read_to_string(folder.join("verdicts")).unwrap();
        let mut count = 0;
        for line in verdicts.lines().filter(|line| !line.trim().is_empty() && !line.starts_with('#')) {
            let (case, rest) = line.split_once(char::is_whitespace).unwrap();
            let (verdict, expected) = rest.trim_start().split_once(char::is_whitespace).unwrap();
            let expected = expected.trim();
            let path = folder.join(case);
            let read = CellFile::read(&path);
            match verdict {
                "accept" => {
                    let cell = read.unwrap_or_else(|error| panic!("{case}: {error:#}"));
                    let limit = cell.pairs.map(|pairs| pairs.cap_limit_ff);
                    let wanted = if expected == "none" { None } else { Some(expected.parse::<f64>().unwrap()) };
                    assert_eq!(limit, wanted, "{case}");
                }
                "refuse" => {
                    let error = read.err().unwrap_or_else(|| panic!("{case} was accepted"));
                    assert_eq!(format!("{error:#}"), format!("{}: {expected}", path.display()));
                }
                _ => panic!("{case}: verdict {verdict} is neither accept nor refuse"),
            }
            count += 1;
        }
        let cases = std::fs::read_dir(&folder)
            .unwrap()
            .filter(|entry| entry.as_ref().unwrap().path().extension().is_some_and(|extension| extension == "toml"))
            .count();
        assert_eq!(count, cases);
    }

    #[test]
    fn committed_cells_give_the_bound_of_0_05_ff() {
        for cell in ["gec_arbiter_latch_1", "gec_puf_bit_1"] {
            let file = CellFile::read(&root().join("cells").join(cell).join(format!("{cell}.toml"))).unwrap();
            assert_eq!(file.pairs.map(|pairs| pairs.cap_limit_ff), Some(0.05), "{cell}");
        }
    }
}
