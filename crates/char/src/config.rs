use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Library {
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    pub max_transition_ns: f64,
    pub max_capacitance_pf: f64,
    pub quick_ps: f64,
    pub settle_ns: f64,
    pub settle_ns_per_pf: f64,
    pub input_pct: f64,
    pub output_pct: f64,
    pub slew_lower_pct: f64,
    pub slew_upper_pct: f64,
    pub models: String,
    pub osdi: String,
    pub options: String,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StateTable {
    pub inputs: String,
    pub nodes: String,
    pub table: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Arc {
    pub pin: String,
    pub related: String,
    pub sense: String,
    #[serde(default)]
    pub rise: Vec<Vec<String>>,
    #[serde(default)]
    pub fall: Vec<Vec<String>>,
    #[serde(default)]
    pub start: Option<BTreeMap<String, String>>,
}

/// Energy of an input edge that no timing arc describes, such as the PUF bit's release.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinEnergy {
    pub pin: String,
    #[serde(default)]
    pub rise: Vec<Vec<String>>,
    #[serde(default)]
    pub fall: Vec<Vec<String>>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Leakage {
    pub when: String,
    pub path: Vec<String>,
    #[serde(default)]
    pub also: Option<Vec<String>>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellChar {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    #[serde(default)]
    pub start: BTreeMap<String, String>,
    #[serde(default)]
    pub statetable: Option<StateTable>,
    pub function: BTreeMap<String, String>,
    pub arc: Vec<Arc>,
    #[serde(default)]
    pub leakage: Vec<Leakage>,
    #[serde(default)]
    pub pin_energy: Vec<PinEnergy>,
}

/// Input levels of one step, in the order of the cell's inputs.
pub type Vector = Vec<u8>;

fn read_toml<T: for<'de> Deserialize<'de>>(path: &Path) -> Result<T> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    toml::from_str(&text).with_context(|| format!("{} does not parse", path.display()))
}

impl Library {
    pub fn read(path: &Path) -> Result<Library> {
        let library: Library = read_toml(path)?;
        library.check().with_context(|| format!("{}", path.display()))?;
        Ok(library)
    }

    pub fn check(&self) -> Result<()> {
        for (name, value) in [("max_transition_ns", self.max_transition_ns), ("max_capacitance_pf", self.max_capacitance_pf)] {
            if !(value.is_finite() && value > 0.0) {
                bail!("{name} must be a positive number, not {value}");
            }
        }
        index("slews_ns", &self.slews_ns, 1e-4, self.max_transition_ns)?;
        index("loads_pf", &self.loads_pf, 1e-5, self.max_capacitance_pf)?;
        let thresholds = [("slew_lower_pct", self.slew_lower_pct), ("input_pct", self.input_pct), ("output_pct", self.output_pct), ("slew_upper_pct", self.slew_upper_pct)];
        for (name, pct) in thresholds {
            if !(pct > 0.0 && pct < 100.0) {
                bail!("{name} must lie between 0 and 100 %, not {pct}");
            }
        }
        if self.slew_lower_pct >= self.slew_upper_pct {
            bail!("slew_lower_pct must lie below slew_upper_pct");
        }
        if !(self.quick_ps > 0.0 && self.settle_ns > 0.0 && self.settle_ns_per_pf >= 0.0) {
            bail!("quick_ps and settle_ns must be positive and settle_ns_per_pf not negative");
        }
        Ok(())
    }

    /// Full-swing ramp time of a straight edge whose slew between the thresholds is `slew`.
    pub fn ramp(&self, slew: f64) -> f64 {
        slew * 100.0 / (self.slew_upper_pct - self.slew_lower_pct)
    }

    /// Time that a vector is held, and that an edge is given to settle, at this load.
    pub fn settle(&self, load_pf: f64) -> f64 {
        (self.settle_ns + self.settle_ns_per_pf * load_pf) * 1e-9
    }
}

fn index(name: &str, values: &[f64], least: f64, most: f64) -> Result<()> {
    if values.len() < 2 {
        bail!("{name} needs two entries or more");
    }
    if values.iter().any(|value| !value.is_finite()) || values.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("{name} must rise strictly");
    }
    if !(values[0] >= least && values[values.len() - 1] <= most) {
        bail!("{name} must lie between {least} and {most}, the table's limit; it spans {} to {}", values[0], values[values.len() - 1]);
    }
    Ok(())
}

pub fn corners(limits: &Path) -> Result<Vec<Corner>> {
    #[derive(Deserialize)]
    struct Limits {
        #[serde(default)]
        corner: Vec<Corner>,
    }
    let text = std::fs::read_to_string(limits).with_context(|| format!("cannot read {}", limits.display()))?;
    let found: Limits = toml::from_str(&text).with_context(|| format!("{} does not parse", limits.display()))?;
    if found.corner.is_empty() {
        bail!("{} names no corner", limits.display());
    }
    for corner in &found.corner {
        if !["tt", "ss", "ff"].contains(&corner.process.as_str()) {
            bail!("corner {}: process {} has no MOS section in the kit's models (tt, ss or ff)", corner.name, corner.process);
        }
        if !(corner.vdd > 0.0) {
            bail!("corner {}: vdd must be positive", corner.name);
        }
    }
    Ok(found.corner)
}

impl CellChar {
    pub fn read(path: &Path) -> Result<CellChar> {
        let cell: CellChar = read_toml(path)?;
        cell.check().with_context(|| format!("{}", path.display()))?;
        Ok(cell)
    }

    pub fn vector(&self, text: &str) -> Result<Vector> {
        let mut levels: Vec<Option<u8>> = vec![None; self.inputs.len()];
        for word in text.split_whitespace() {
            let (pin, level) = word.split_once('=').with_context(|| format!("{word:?} in {text:?} is not PIN=0 or PIN=1"))?;
            let at = self.inputs.iter().position(|input| input == pin).with_context(|| format!("{pin} in {text:?} is no input"))?;
            let level = match level {
                "0" => 0,
                "1" => 1,
                _ => bail!("{word:?} in {text:?} is not PIN=0 or PIN=1"),
            };
            if levels[at].replace(level).is_some() {
                bail!("{pin} is given twice in {text:?}");
            }
        }
        levels
            .iter()
            .zip(&self.inputs)
            .map(|(level, pin)| level.with_context(|| format!("{text:?} gives no level for {pin}")))
            .collect()
    }

    pub fn path(&self, steps: &[String]) -> Result<Vec<Vector>> {
        if steps.is_empty() {
            bail!("a path needs one vector or more");
        }
        steps.iter().map(|step| self.vector(step)).collect()
    }

    pub fn input(&self, pin: &str) -> Result<usize> {
        self.inputs.iter().position(|input| input == pin).with_context(|| format!("{pin} is no input"))
    }

    fn check(&self) -> Result<()> {
        if self.inputs.is_empty() || self.outputs.is_empty() {
            bail!("a cell needs inputs and outputs");
        }
        for pin in self.function.keys() {
            if !self.outputs.contains(pin) {
                bail!("function of {pin}, which is no output");
            }
        }
        for output in &self.outputs {
            if !self.function.contains_key(output) {
                bail!("output {output} has no function");
            }
        }
        if self.arc.is_empty() {
            bail!("a cell needs one arc or more");
        }
        for arc in &self.arc {
            if !self.outputs.contains(&arc.pin) {
                bail!("arc to {}, which is no output", arc.pin);
            }
            let related = self.input(&arc.related).with_context(|| format!("arc {} to {}", arc.related, arc.pin))?;
            let positive = match arc.sense.as_str() {
                "positive_unate" => true,
                "negative_unate" => false,
                other => bail!("arc {} to {}: sense {other} is neither positive_unate nor negative_unate", arc.related, arc.pin),
            };
            if arc.rise.is_empty() && arc.fall.is_empty() {
                bail!("arc {} to {} has no rise and no fall path", arc.related, arc.pin);
            }
            for (rising, paths) in [(true, &arc.rise), (false, &arc.fall)] {
                for steps in paths {
                    let path = self.path(steps).with_context(|| format!("arc {} to {}", arc.related, arc.pin))?;
                    // the related pin must move the way the sense makes this output edge
                    let wanted = if rising == positive { 0 } else { 1 };
                    if path[path.len() - 1][related] != wanted {
                        bail!(
                            "arc {} to {} {}: the path ends with {}={}, so {} would move the wrong way for {}",
                            arc.related,
                            arc.pin,
                            if rising { "rise" } else { "fall" },
                            arc.related,
                            1 - wanted,
                            arc.related,
                            arc.sense
                        );
                    }
                }
            }
        }
        for energy in &self.pin_energy {
            let pin = self.input(&energy.pin).with_context(|| format!("pin_energy of {}", energy.pin))?;
            if energy.rise.is_empty() && energy.fall.is_empty() {
                bail!("pin_energy of {} has no rise and no fall path", energy.pin);
            }
            for (rising, paths) in [(true, &energy.rise), (false, &energy.fall)] {
                for steps in paths {
                    let path = self.path(steps).with_context(|| format!("pin_energy of {}", energy.pin))?;
                    if path[path.len() - 1][pin] != if rising { 0 } else { 1 } {
                        bail!("pin_energy of {} {}: the path ends with the pin already there", energy.pin, if rising { "rise" } else { "fall" });
                    }
                }
            }
        }
        for leakage in &self.leakage {
            self.path(&leakage.path).with_context(|| format!("leakage {}", leakage.when))?;
            if let Some(also) = &leakage.also {
                self.path(also).with_context(|| format!("leakage {}", leakage.when))?;
            }
        }
        Ok(())
    }
}
