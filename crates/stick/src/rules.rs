use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const KIT: &str = "ihp-sg13g2";
const RULE_FILE: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
const TECH_LEF: &str = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
const CELL_LEF: &str = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
const LAYER_TABLE: &str = "libs.tech/klayout/tech/sg13g2.lyp";
const SITE: &str = "CoreSite";
const VIA1: &str = "Via1_XX";

#[derive(Clone, Debug)]
pub struct Rules {
    pub kit: String,
    pub grid: i64,
    values: BTreeMap<String, f64>,
    // rules the kit gives as text, such as "No value"
    unset: BTreeMap<String, String>,
    pub layers: BTreeMap<String, (i16, i16)>,
    pub lef: TechLef,
    rule_file: PathBuf,
    layer_file: PathBuf,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct TechLef {
    pub site_name: String,
    pub site_width: i64,
    pub site_height: i64,
    pub m1_pitch: i64,
    pub m1_width: i64,
    pub m1_min_area_nm2: i64,
    pub m2_pitch: i64,
    pub m2_width: i64,
    pub m2_min_area_nm2: i64,
    pub via1_m1: (i64, i64, i64, i64),
    pub via1_cut: (i64, i64, i64, i64),
    pub via1_m2: (i64, i64, i64, i64),
}

pub fn pdk_root() -> Result<PathBuf> {
    match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => Ok(PathBuf::from(root)),
        _ => bail!("PDK_ROOT is not set, so the kit files cannot be found"),
    }
}

impl Rules {
    pub fn load(kit: &str, pdk_root: &Path) -> Result<Rules> {
        let kit_dir = pdk_root.join(kit);
        if !kit_dir.is_dir() {
            bail!("kit {kit} is not installed under PDK_ROOT ({})", pdk_root.display());
        }
        if kit != KIT {
            bail!(
                "kit {kit} is installed under PDK_ROOT ({}) but its rule files are unknown, only {KIT} can be read",
                pdk_root.display()
            );
        }
        Rules::load_files(
            kit,
            &kit_dir.join(RULE_FILE),
            &kit_dir.join(TECH_LEF),
            &kit_dir.join(CELL_LEF),
            &kit_dir.join(LAYER_TABLE),
        )
    }

    // the site is looked up in the cell LEF too, because this kit defines CoreSite there and
    // not in the tech LEF
    pub fn load_files(kit: &str, json: &Path, tech_lef: &Path, cell_lef: &Path, lyp: &Path) -> Result<Rules> {
        let (values, unset) = read_rule_values(json)?;
        let grid_um = *values.get("grid").ok_or_else(|| anyhow!("{}: rule grid is missing", json.display()))?;
        let grid = match um_to_nm(grid_um, 1) {
            Ok(grid) if grid > 0 => grid,
            _ => bail!("{}: grid {grid_um} um is not a positive whole number of nm", json.display()),
        };
        if grid != crate::netlist::GRID {
            bail!(
                "{}: grid is {grid} nm, but the CDL reader and the fold check are written for {} nm",
                json.display(),
                crate::netlist::GRID
            );
        }

        let tech = read_lef(tech_lef)?;
        let cells = read_lef(cell_lef)?;
        let lef = tech_lef_values(&tech, &cells, grid)?;
        let layers = read_layer_table(lyp)?;

        Ok(Rules {
            kit: kit.to_string(),
            grid,
            values,
            unset,
            layers,
            lef,
            rule_file: json.to_path_buf(),
            layer_file: lyp.to_path_buf(),
        })
    }

    pub fn value(&self, name: &str) -> Result<f64> {
        let key = name.replace('.', "_");
        if let Some(value) = self.values.get(&key) {
            return Ok(*value);
        }
        if let Some(text) = self.unset.get(&key) {
            bail!("rule {name} has no numeric value in {} (the kit gives \"{text}\")", self.rule_file.display());
        }
        bail!("rule {name} is missing from {}", self.rule_file.display())
    }

    pub fn nm(&self, name: &str) -> Result<i64> {
        let value = self.value(name)?;
        um_to_nm(value, self.grid).map_err(|reason| anyhow!("rule {name} in {}: {reason}", self.rule_file.display()))
    }

    pub fn layer(&self, name: &str) -> Result<(i16, i16)> {
        self.layers
            .get(name)
            .copied()
            .ok_or_else(|| anyhow!("layer {name} is not in the layer table {}", self.layer_file.display()))
    }
}

const NM_TOLERANCE: f64 = 1e-6;

fn um_to_nm(um: f64, grid: i64) -> std::result::Result<i64, String> {
    let nm = um * 1000.0;
    let whole = nm.round();
    if !nm.is_finite() || (nm - whole).abs() > NM_TOLERANCE || whole.abs() > 1e15 {
        return Err(format!("{um} um is not a whole number of nm"));
    }
    let whole = whole as i64;
    if whole % grid != 0 {
        return Err(format!("{um} um is off the {grid} nm grid"));
    }
    Ok(whole)
}

fn um2_to_nm2(um2: f64) -> std::result::Result<i64, String> {
    let nm2 = um2 * 1e6;
    let whole = nm2.round();
    if !nm2.is_finite() || (nm2 - whole).abs() > NM_TOLERANCE || whole.abs() > 1e15 {
        return Err(format!("{um2} um2 is not a whole number of nm2"));
    }
    Ok(whole as i64)
}

fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|error| anyhow!("{}: cannot read ({error})", path.display()))
}

fn line_of(text: &str, needle: &str) -> usize {
    text.find(needle).map(|at| text[..at].matches('\n').count() + 1).unwrap_or(1)
}

type RuleValues = (BTreeMap<String, f64>, BTreeMap<String, String>);

fn read_rule_values(path: &Path) -> Result<RuleValues> {
    let text = read_text(path)?;
    let document: serde_json::Value = serde_json::from_str(&text)
        .map_err(|error| anyhow!("{}:{}: not valid JSON ({error})", path.display(), error.line()))?;
    let rules = document
        .get("drc_rules")
        .and_then(|rules| rules.as_object())
        .ok_or_else(|| anyhow!("{}: no drc_rules object", path.display()))?;

    let mut values = BTreeMap::new();
    let mut unset = BTreeMap::new();
    for (name, value) in rules {
        let line = line_of(&text, &format!("\"{name}\""));
        if name.contains('.') {
            bail!("{}:{line}: rule name {name} contains a dot", path.display());
        }
        match value {
            serde_json::Value::Number(number) => {
                let number = number
                    .as_f64()
                    .ok_or_else(|| anyhow!("{}:{line}: rule {name} is not a finite number", path.display()))?;
                values.insert(name.clone(), number);
            }
            serde_json::Value::String(text) => {
                unset.insert(name.clone(), text.clone());
            }
            other => bail!("{}:{line}: rule {name} has a value of unexpected type ({other})", path.display()),
        }
    }
    if values.is_empty() {
        bail!("{}: drc_rules holds no numeric rule", path.display());
    }
    Ok((values, unset))
}

struct LefStatement {
    tokens: Vec<String>,
    line: usize,
}

struct LefBlock {
    kind: String,
    name: String,
    line: usize,
    statements: Vec<LefStatement>,
}

struct Lef {
    path: PathBuf,
    top: Vec<LefStatement>,
    blocks: Vec<LefBlock>,
}

fn lef_tokens(line: &str) -> std::result::Result<Vec<String>, String> {
    let mut tokens = Vec::new();
    let mut current = String::new();
    let mut chars = line.chars();
    while let Some(c) = chars.next() {
        match c {
            '#' => break,
            '"' => {
                current.push(c);
                loop {
                    match chars.next() {
                        Some('"') => {
                            current.push('"');
                            break;
                        }
                        Some(inner) => current.push(inner),
                        None => return Err("unterminated quoted string".to_string()),
                    }
                }
            }
            ';' => {
                if !current.is_empty() {
                    tokens.push(std::mem::take(&mut current));
                }
                tokens.push(";".to_string());
            }
            c if c.is_whitespace() => {
                if !current.is_empty() {
                    tokens.push(std::mem::take(&mut current));
                }
            }
            c => current.push(c),
        }
    }
    if !current.is_empty() {
        tokens.push(current);
    }
    Ok(tokens)
}

// nested blocks such as the PINs of a MACRO end up as statements of the outer block, which is
// enough for the values read here
fn read_lef(path: &Path) -> Result<Lef> {
    let text = read_text(path)?;
    let mut lef = Lef { path: path.to_path_buf(), top: Vec::new(), blocks: Vec::new() };
    let mut block: Option<LefBlock> = None;
    let mut pending: Vec<String> = Vec::new();
    let mut pending_line = 0;
    let mut last_line = 0;

    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        last_line = line;
        let tokens = lef_tokens(raw).map_err(|reason| anyhow!("{}:{line}: {reason}", path.display()))?;
        if tokens.is_empty() {
            continue;
        }

        if pending.is_empty() && tokens[0].eq_ignore_ascii_case("END") {
            match &block {
                Some(open) if tokens.get(1) == Some(&open.name) => {
                    lef.blocks.extend(block.take());
                    if tokens.len() > 2 {
                        bail!("{}:{line}: unexpected text after END {}", path.display(), tokens[1]);
                    }
                }
                Some(_) => {}
                None if tokens.get(1).is_some_and(|name| name.eq_ignore_ascii_case("LIBRARY")) => break,
                None => bail!("{}:{line}: END without an open block", path.display()),
            }
            continue;
        }

        if block.is_none() && pending.is_empty() && !tokens.iter().any(|token| token == ";") {
            if tokens.len() > 3 {
                bail!("{}:{line}: cannot read this line (no semicolon and not a block header)", path.display());
            }
            block = Some(LefBlock {
                kind: tokens[0].to_ascii_uppercase(),
                name: tokens.get(1).unwrap_or(&tokens[0]).clone(),
                line,
                statements: Vec::new(),
            });
            continue;
        }

        for token in tokens {
            if token == ";" {
                if pending.is_empty() {
                    continue;
                }
                let statement = LefStatement { tokens: std::mem::take(&mut pending), line: pending_line };
                match &mut block {
                    Some(open) => open.statements.push(statement),
                    None => lef.top.push(statement),
                }
            } else {
                if pending.is_empty() {
                    pending_line = line;
                }
                pending.push(token);
            }
        }
    }

    if !pending.is_empty() {
        bail!("{}:{pending_line}: statement {} is not ended by a semicolon", path.display(), pending[0]);
    }
    if let Some(open) = block {
        bail!("{}:{last_line}: {} {} opened on line {} is not closed", path.display(), open.kind, open.name, open.line);
    }
    Ok(lef)
}

impl Lef {
    fn block(&self, kind: &str, name: &str) -> Option<&LefBlock> {
        self.blocks.iter().find(|block| block.kind == kind && block.name == name)
    }

    fn number(&self, token: Option<&String>, line: usize) -> Result<f64> {
        let token = token.ok_or_else(|| anyhow!("{}:{line}: a number is missing", self.path.display()))?;
        token
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .ok_or_else(|| anyhow!("{}:{line}: {token} is not a number", self.path.display()))
    }

    fn length(&self, token: Option<&String>, line: usize, grid: i64) -> Result<i64> {
        let value = self.number(token, line)?;
        um_to_nm(value, grid).map_err(|reason| anyhow!("{}:{line}: {reason}", self.path.display()))
    }

    fn single<'a>(&self, block: &'a LefBlock, keyword: &str, count: usize) -> Result<&'a LefStatement> {
        let mut found = block.statements.iter().filter(|statement| statement.tokens[0].eq_ignore_ascii_case(keyword));
        let statement = found.next().ok_or_else(|| {
            anyhow!("{}:{}: {} {} has no {keyword}", self.path.display(), block.line, block.kind, block.name)
        })?;
        if let Some(again) = found.next() {
            bail!("{}:{}: second {keyword} in {} {}", self.path.display(), again.line, block.kind, block.name);
        }
        if statement.tokens.len() != count + 1 {
            bail!(
                "{}:{}: {keyword} of {} should have {count} value(s), found {}",
                self.path.display(),
                statement.line,
                block.name,
                statement.tokens.len() - 1
            );
        }
        Ok(statement)
    }

    fn routing_layer(&self, name: &str, grid: i64) -> Result<(i64, i64, &LefBlock)> {
        let block = self.block("LAYER", name).ok_or_else(|| anyhow!("{}: no LAYER {name}", self.path.display()))?;
        let pitch = self.single(block, "PITCH", 1)?;
        let width = self.single(block, "WIDTH", 1)?;
        Ok((
            self.length(pitch.tokens.get(1), pitch.line, grid)?,
            self.length(width.tokens.get(1), width.line, grid)?,
            block,
        ))
    }

    fn via_rects(&self, name: &str, grid: i64) -> Result<BTreeMap<String, (i64, i64, i64, i64)>> {
        let block = self.block("VIA", name).ok_or_else(|| anyhow!("{}: no VIA {name}", self.path.display()))?;
        let mut rects = BTreeMap::new();
        let mut layer: Option<String> = None;
        for statement in &block.statements {
            let keyword = statement.tokens[0].to_ascii_uppercase();
            match keyword.as_str() {
                "LAYER" => layer = statement.tokens.get(1).cloned(),
                "RECT" => {
                    let on = layer
                        .clone()
                        .ok_or_else(|| anyhow!("{}:{}: RECT before any LAYER", self.path.display(), statement.line))?;
                    if statement.tokens.len() != 5 {
                        bail!("{}:{}: RECT should have 4 values", self.path.display(), statement.line);
                    }
                    let mut corner = [0i64; 4];
                    for (slot, token) in corner.iter_mut().zip(&statement.tokens[1..]) {
                        *slot = self.length(Some(token), statement.line, grid)?;
                    }
                    let rect = (
                        corner[0].min(corner[2]),
                        corner[1].min(corner[3]),
                        corner[0].max(corner[2]),
                        corner[1].max(corner[3]),
                    );
                    if rects.insert(on.clone(), rect).is_some() {
                        bail!("{}:{}: second RECT on {on} in VIA {name}", self.path.display(), statement.line);
                    }
                }
                _ => {}
            }
        }
        Ok(rects)
    }
}

fn tech_lef_values(tech: &Lef, cells: &Lef, grid: i64) -> Result<TechLef> {
    for lef in [tech, cells] {
        let stated = lef.top.iter().find(|statement| statement.tokens[0].eq_ignore_ascii_case("MANUFACTURINGGRID"));
        if let Some(statement) = stated {
            let value = lef.number(statement.tokens.get(1), statement.line)?;
            if um_to_nm(value, 1) != Ok(grid) {
                bail!(
                    "{}:{}: MANUFACTURINGGRID {value} disagrees with the {grid} nm grid of the rule values",
                    lef.path.display(),
                    statement.line
                );
            }
        }
    }

    let (site_lef, site) = [tech, cells]
        .into_iter()
        .find_map(|lef| lef.block("SITE", SITE).map(|block| (lef, block)))
        .ok_or_else(|| anyhow!("no SITE {SITE} in {} or {}", tech.path.display(), cells.path.display()))?;
    let size = site_lef.single(site, "SIZE", 3)?;
    if !size.tokens[2].eq_ignore_ascii_case("BY") {
        bail!("{}:{}: SIZE should read SIZE width BY height", site_lef.path.display(), size.line);
    }
    let site_width = site_lef.length(size.tokens.get(1), size.line, grid)?;
    let site_height = site_lef.length(size.tokens.get(3), size.line, grid)?;

    let (m1_pitch, m1_width, metal1) = tech.routing_layer("Metal1", grid)?;
    let area = tech.single(metal1, "AREA", 1)?;
    let area_um2 = tech.number(area.tokens.get(1), area.line)?;
    let m1_min_area_nm2 =
        um2_to_nm2(area_um2).map_err(|reason| anyhow!("{}:{}: {reason}", tech.path.display(), area.line))?;
    let (m2_pitch, m2_width, metal2) = tech.routing_layer("Metal2", grid)?;

    let rects = tech.via_rects(VIA1, grid)?;
    let rect = |layer: &str| {
        rects.get(layer).copied().ok_or_else(|| anyhow!("{}: VIA {VIA1} has no RECT on {layer}", tech.path.display()))
    };
    let (via1_m1, via1_cut, via1_m2) = (rect("Metal1")?, rect("Via1")?, rect("Metal2")?);
    let area = tech.single(metal2, "AREA", 1)?;
    let area_um2 = tech.number(area.tokens.get(1), area.line)?;
    let m2_min_area_nm2 =
        um2_to_nm2(area_um2).map_err(|reason| anyhow!("{}:{}: {reason}", tech.path.display(), area.line))?;

    Ok(TechLef {
        site_name: SITE.to_string(),
        site_width,
        site_height,
        m1_pitch,
        m1_width,
        m1_min_area_nm2,
        m2_pitch,
        m2_width,
        m2_min_area_nm2,
        via1_m1,
        via1_cut,
        via1_m2,
    })
}

fn xml_text(text: &str) -> String {
    text.trim()
        .replace("&lt;", "<")
        .replace("&gt;", ">")
        .replace("&quot;", "\"")
        .replace("&apos;", "'")
        .replace("&amp;", "&")
}

fn element<'a>(body: &'a str, tag: &str) -> std::result::Result<Option<&'a str>, String> {
    let open = format!("<{tag}>");
    let close = format!("</{tag}>");
    let Some(start) = body.find(&open) else {
        return Ok(None);
    };
    let rest = &body[start + open.len()..];
    let end = rest.find(&close).ok_or_else(|| format!("<{tag}> is not closed"))?;
    Ok(Some(&rest[..end]))
}

fn parse_source(source: &str) -> std::result::Result<Option<(i16, i16)>, String> {
    let source = source.split('@').next().unwrap_or_default().trim();
    if source.contains('*') {
        return Ok(None);
    }
    let pair = source
        .split_whitespace()
        .find(|word| word.contains('/'))
        .ok_or_else(|| format!("source {source:?} has no layer/datatype"))?;
    let (layer, datatype) = pair.split_once('/').unwrap_or_default();
    match (layer.parse::<i16>(), datatype.parse::<i16>()) {
        (Ok(layer), Ok(datatype)) if layer >= 0 && datatype >= 0 => Ok(Some((layer, datatype))),
        _ => Err(format!("source {source:?} is not layer/datatype")),
    }
}

// group entries nest further <properties>, so each entry is cut at the next opening or closing
// tag, whichever comes first
fn read_layer_table(path: &Path) -> Result<BTreeMap<String, (i16, i16)>> {
    let text = read_text(path)?;
    if !text.contains("<layer-properties>") || !text.contains("</layer-properties>") {
        bail!("{}: not a KLayout layer table (no <layer-properties> element)", path.display());
    }
    let opens = text.matches("<properties>").count();
    let closes = text.matches("</properties>").count();
    if opens != closes {
        bail!("{}: {opens} <properties> but {closes} </properties>", path.display());
    }

    let mut layers: BTreeMap<String, (i16, i16)> = BTreeMap::new();
    let mut lines: BTreeMap<String, usize> = BTreeMap::new();
    let mut from = 0;
    while let Some(found) = text[from..].find("<properties>") {
        let start = from + found + "<properties>".len();
        let line = text[..start].matches('\n').count() + 1;
        let rest = &text[start..];
        let end =
            [rest.find("<properties>"), rest.find("</properties>")].into_iter().flatten().min().unwrap_or(rest.len());
        let body = &rest[..end];
        from = start;

        let garbled = |reason: String| anyhow!("{}:{line}: {reason}", path.display());
        let name = element(body, "name").map_err(garbled)?;
        let source = element(body, "source").map_err(garbled)?;
        let (name, source) = match (name, source) {
            (Some(name), Some(source)) => (xml_text(name), xml_text(source)),
            (None, None) => continue,
            (None, Some(_)) => return Err(garbled("layer entry without <name>".to_string())),
            (Some(_), None) => return Err(garbled("layer entry without <source>".to_string())),
        };
        let Some(pair) = parse_source(&source).map_err(garbled)? else {
            continue;
        };
        if name.is_empty() {
            return Err(garbled("layer entry with an empty <name>".to_string()));
        }
        if let Some(previous) = layers.insert(name.clone(), pair) {
            if previous != pair {
                let first = lines[&name];
                return Err(garbled(format!(
                    "layer {name} is {}/{}, but line {first} gives {}/{}",
                    pair.0, pair.1, previous.0, previous.1
                )));
            }
        }
        lines.entry(name).or_insert(line);
    }
    if layers.is_empty() {
        bail!("{}: the layer table names no layer", path.display());
    }
    Ok(layers)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_dir() -> PathBuf {
        pdk_root().expect("PDK_ROOT must be set for the rule tests").join(KIT)
    }

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/rules").join(name)
    }

    fn error_of<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("an error was expected"))
    }

    // kit copy under a scratch PDK_ROOT
    struct ScratchRoot(PathBuf);

    impl ScratchRoot {
        fn new(
            tag: &str,
            edit: impl Fn(&mut serde_json::Map<String, serde_json::Value>),
            skip: Option<&str>,
        ) -> ScratchRoot {
            let root = std::env::temp_dir().join(format!("stick-rules-{}-{tag}", std::process::id()));
            let _ = std::fs::remove_dir_all(&root);
            for file in [RULE_FILE, TECH_LEF, CELL_LEF, LAYER_TABLE] {
                if Some(file) == skip {
                    continue;
                }
                let target = root.join(KIT).join(file);
                std::fs::create_dir_all(target.parent().unwrap()).unwrap();
                if file == RULE_FILE {
                    let text = std::fs::read_to_string(kit_dir().join(file)).unwrap();
                    let mut document: serde_json::Value = serde_json::from_str(&text).unwrap();
                    edit(document["drc_rules"].as_object_mut().unwrap());
                    std::fs::write(&target, serde_json::to_string_pretty(&document).unwrap()).unwrap();
                } else {
                    std::fs::copy(kit_dir().join(file), &target).unwrap();
                }
            }
            ScratchRoot(root)
        }
    }

    impl Drop for ScratchRoot {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.0);
        }
    }

    #[test]
    fn kit_rules_load() {
        let rules = Rules::load(KIT, &pdk_root().unwrap()).unwrap();
        assert_eq!(rules.kit, KIT);
        assert_eq!(rules.grid, 5);
        assert_eq!(rules.nm("Cnt_f").unwrap(), 110);
        assert_eq!(rules.nm("Cnt.f").unwrap(), 110);
        assert_eq!(rules.nm("M1_b").unwrap(), 180);
        assert_eq!(rules.nm("M1.b").unwrap(), 180);
        assert_eq!(rules.layer("Metal1.drawing").unwrap(), (8, 0));
        assert_eq!(rules.layer("prBoundary.boundary").unwrap(), (189, 4));

        let lef = &rules.lef;
        assert_eq!(lef.site_name, "CoreSite");
        assert_eq!((lef.site_width, lef.site_height), (480, 3780));
        assert_eq!((lef.m1_pitch, lef.m1_width, lef.m1_min_area_nm2), (420, 160, 90_000));
        assert_eq!((lef.m2_pitch, lef.m2_width), (480, 200));
        assert_eq!(lef.via1_m1, (-145, -105, 145, 105));
        assert_eq!(lef.via1_cut, (-95, -95, 95, 95));
        assert_eq!(lef.via1_m2, (-145, -100, 145, 100));
    }

    #[test]
    fn kit_rule_lookups_fail_clearly() {
        let rules = Rules::load(KIT, &pdk_root().unwrap()).unwrap();
        let message = error_of(rules.nm("Cnt_zz"));
        assert!(
            message.contains("rule Cnt_zz is missing") && message.contains("sg13g2_tech_default.json"),
            "{message}"
        );
        let message = error_of(rules.nm("LBE.h"));
        assert!(message.contains("LBE.h has no numeric value") && message.contains("No value"), "{message}");
        let message = error_of(rules.layer("Metal9.drawing"));
        assert!(message.contains("layer Metal9.drawing") && message.contains("sg13g2.lyp"), "{message}");
    }

    #[test]
    fn unknown_kit_fails() {
        let message = error_of(Rules::load("nokit", &pdk_root().unwrap()));
        assert!(message.starts_with("kit nokit is not installed under PDK_ROOT ("), "{message}");
    }

    #[test]
    fn conversion_to_nm_at_the_limits() {
        assert_eq!(um_to_nm(0.11, 5), Ok(110));
        assert_eq!(um_to_nm(0.115, 5), Ok(115));
        assert_eq!(um_to_nm(-0.145, 5), Ok(-145));
        assert!(um_to_nm(0.111, 5).is_err());
        assert!(um_to_nm(0.1101, 5).is_err());
        assert!(um_to_nm(f64::NAN, 5).is_err());
        assert_eq!(um2_to_nm2(0.09), Ok(90_000));
        assert!(um2_to_nm2(0.0900001).is_err());
    }

    #[test]
    fn reduced_rule_file() {
        let kit = kit_dir();
        let json = case("reduced_rules.json");
        let rules =
            Rules::load_files(KIT, &json, &kit.join(TECH_LEF), &kit.join(CELL_LEF), &kit.join(LAYER_TABLE)).unwrap();
        assert_eq!(rules.nm("Cnt.f").unwrap(), 110);
        assert_eq!(rules.nm("Act_b").unwrap(), 210);
        assert_eq!(rules.value("Cnt.g1").unwrap(), 0.09);

        let message = error_of(rules.nm("Gat_b"));
        assert!(message.contains("rule Gat_b is missing from") && message.contains("reduced_rules.json"), "{message}");
        let message = error_of(rules.nm("LBE_h"));
        assert!(message.contains("no numeric value"), "{message}");
        let message = error_of(rules.nm("Act_d"));
        assert!(message.contains("rule Act_d") && message.contains("off the 5 nm grid"), "{message}");
        assert_eq!(rules.value("Act_d").unwrap(), 0.122);
    }

    #[test]
    fn removed_rule_fails_by_name() {
        let root = ScratchRoot::new(
            "removed",
            |rules| {
                rules.remove("Cnt_f");
            },
            None,
        );
        let rules = Rules::load(KIT, &root.0).unwrap();
        assert_eq!(rules.nm("M1_b").unwrap(), 180);
        let message = error_of(rules.nm("Cnt.f"));
        assert!(
            message.contains("rule Cnt.f is missing from") && message.contains(&root.0.display().to_string()),
            "{message}"
        );
    }

    #[test]
    fn other_grid_fails() {
        let root = ScratchRoot::new(
            "grid",
            |rules| {
                rules.insert("grid".to_string(), serde_json::json!(0.001));
            },
            None,
        );
        let message = error_of(Rules::load(KIT, &root.0));
        assert!(message.contains("grid is 1 nm"), "{message}");
    }

    #[test]
    fn missing_kit_file_fails_by_name() {
        for file in [RULE_FILE, TECH_LEF, CELL_LEF, LAYER_TABLE] {
            let root = ScratchRoot::new("missing", |_| {}, Some(file));
            let message = error_of(Rules::load(KIT, &root.0));
            assert!(message.contains(&root.0.join(KIT).join(file).display().to_string()), "{message}");
            assert!(message.contains("cannot read"), "{message}");
        }
    }

    #[test]
    fn garbled_rule_file_fails() {
        let kit = kit_dir();
        let load = |json: &str| {
            Rules::load_files(KIT, &case(json), &kit.join(TECH_LEF), &kit.join(CELL_LEF), &kit.join(LAYER_TABLE))
        };
        let message = error_of(load("garbled_rules.json"));
        assert!(message.contains("garbled_rules.json:") && message.contains("not valid JSON"), "{message}");
        let message = error_of(load("no_drc_rules.json"));
        assert!(message.contains("no drc_rules object"), "{message}");
        let message = error_of(load("array_rule.json"));
        assert!(message.contains("array_rule.json:4: rule Cnt_b has a value of unexpected type"), "{message}");
    }

    #[test]
    fn garbled_layer_table_fails() {
        let kit = kit_dir();
        let load = |lyp: &str| {
            Rules::load_files(KIT, &kit.join(RULE_FILE), &kit.join(TECH_LEF), &kit.join(CELL_LEF), &case(lyp))
        };
        let good =
            Rules::load_files(KIT, &kit.join(RULE_FILE), &kit.join(TECH_LEF), &kit.join(CELL_LEF), &case("small.lyp"))
                .unwrap();
        assert_eq!(good.layer("Metal1.drawing").unwrap(), (8, 0));
        assert_eq!(good.layer("Metal1.pin").unwrap(), (8, 2));
        assert_eq!(good.layers.len(), 2);

        for (file, reason) in [
            ("bad_source.lyp", "bad_source.lyp:7: source \"8/x\" is not layer/datatype"),
            ("unclosed.lyp", "2 <properties> but 1 </properties>"),
            ("no_name.lyp", "no_name.lyp:7: layer entry without <name>"),
            ("clash.lyp", "clash.lyp:7: layer Metal1.drawing is 8/1, but line 3 gives 8/0"),
            ("not_a_table.lyp", "not a KLayout layer table"),
        ] {
            let message = error_of(load(file));
            assert!(message.contains(reason), "{file}: {message}");
        }
    }

    #[test]
    fn garbled_lef_fails() {
        let kit = kit_dir();
        let load = |lef: &str| {
            Rules::load_files(KIT, &kit.join(RULE_FILE), &case(lef), &kit.join(CELL_LEF), &kit.join(LAYER_TABLE))
        };
        for (file, reason) in [
            ("unclosed.lef", "unclosed.lef:7: LAYER Metal1 opened on line 3 is not closed"),
            ("off_grid.lef", "off_grid.lef:6: 0.422 um is off the 5 nm grid"),
            ("no_via.lef", "no VIA Via1_XX"),
            ("bad_number.lef", "bad_number.lef:6: 0.4x2 is not a number"),
        ] {
            let message = error_of(load(file));
            assert!(message.contains(reason), "{file}: {message}");
        }
    }
}
