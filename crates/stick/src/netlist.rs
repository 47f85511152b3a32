use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

// kit manufacturing grid in nm, which Rules::load checks against the kit's own value
pub const GRID: i64 = 5;

const NMOS_MODEL: &str = "sg13_lv_nmos";
const PMOS_MODEL: &str = "sg13_lv_pmos";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Nmos,
    Pmos,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinDir {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub w: i64,
    pub l: i64,
    pub ng: u32,
    pub m: u32,
    pub line: usize,
}

#[derive(Clone, Debug)]
pub struct Netlist {
    pub file: PathBuf,
    pub name: String,
    pub ports: Vec<String>,
    pub pin_dirs: BTreeMap<String, PinDir>,
    pub devices: Vec<Device>,
}

impl Netlist {
    pub fn nets(&self) -> Vec<String> {
        let mut nets = self.ports.clone();
        let mut seen: BTreeSet<&str> = self.ports.iter().map(String::as_str).collect();
        for device in &self.devices {
            for net in [&device.drain, &device.gate, &device.source, &device.bulk] {
                if seen.insert(net) {
                    nets.push(net.clone());
                }
            }
        }
        nets
    }
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Part {
    Card,
    PinInfo,
}

// each word keeps its own line, so a fault on a continuation line is reported there
struct Statement {
    part: Part,
    words: Vec<(String, usize)>,
}

impl Statement {
    fn line(&self) -> usize {
        self.words[0].1
    }
}

fn join_assignments(words: Vec<(String, usize)>) -> Vec<(String, usize)> {
    let mut joined: Vec<(String, usize)> = Vec::new();
    for (word, line) in words {
        match joined.last_mut() {
            Some(last) if word.starts_with('=') || last.0.ends_with('=') => last.0.push_str(&word),
            _ => joined.push((word, line)),
        }
    }
    joined
}

fn split_statements(text: &str) -> std::result::Result<Vec<Statement>, (usize, String)> {
    let mut statements: Vec<Statement> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('*') {
            let is_pininfo = rest.len() >= 8 && rest[..8].eq_ignore_ascii_case(".PININFO");
            if is_pininfo {
                let mut words = vec![("*.PININFO".to_string(), line)];
                words.extend(rest[8..].split_whitespace().map(|word| (word.to_string(), line)));
                statements.push(Statement { part: Part::PinInfo, words });
            }
            continue;
        }
        let words: Vec<(String, usize)> =
            trimmed.trim_start_matches('+').split_whitespace().map(|word| (word.to_string(), line)).collect();
        if trimmed.starts_with('+') {
            match statements.last_mut() {
                Some(last) if last.part == Part::Card => last.words.extend(words),
                _ => return Err((line, "continuation line without a device or .SUBCKT line before it".to_string())),
            }
        } else {
            statements.push(Statement { part: Part::Card, words });
        }
    }
    Ok(statements)
}

fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let (digits, scale) = if let Some(digits) = lower.strip_suffix("meg") {
        (digits, 1e6)
    } else {
        let scale = match lower.chars().last()? {
            't' => 1e12,
            'g' => 1e9,
            'k' => 1e3,
            'm' => 1e-3,
            'u' => 1e-6,
            'n' => 1e-9,
            'p' => 1e-12,
            'f' => 1e-15,
            _ => 1.0,
        };
        if scale == 1.0 {
            (lower.as_str(), scale)
        } else {
            (&lower[..lower.len() - 1], scale)
        }
    };
    let plain = digits.chars().all(|c| c.is_ascii_digit() || matches!(c, '.' | 'e' | '+' | '-'));
    if !plain || !digits.chars().any(|c| c.is_ascii_digit()) {
        return None;
    }
    let value = digits.parse::<f64>().ok()? * scale;
    value.is_finite().then_some(value)
}

fn metres_to_nm(metres: f64) -> Option<i64> {
    let nm = metres * 1e9;
    let whole = nm.round();
    ((nm - whole).abs() <= 1e-6 && whole.abs() < 1e15).then_some(whole as i64)
}

struct Reader<'a> {
    path: &'a Path,
    declared: &'a [String],
    name: String,
    ports: Vec<String>,
    subckt_line: usize,
    pin_dirs: BTreeMap<String, PinDir>,
    devices: Vec<Device>,
}

impl Reader<'_> {
    fn fail<T>(&self, line: usize, reason: impl std::fmt::Display) -> Result<T> {
        bail!("{}:{line}: {reason}", self.path.display())
    }

    fn subckt(&mut self, statement: &Statement) -> Result<()> {
        let line = statement.line();
        let Some((name, _)) = statement.words.get(1) else {
            return self.fail(line, ".SUBCKT without a name");
        };
        self.name = name.clone();
        self.subckt_line = line;
        for (port, port_line) in &statement.words[2..] {
            if port.contains('=') {
                return self.fail(*port_line, format!("parameter {port} on .SUBCKT is not supported"));
            }
            if self.ports.contains(port) {
                return self.fail(*port_line, format!("port {port} is listed twice"));
            }
            self.ports.push(port.clone());
        }
        if self.ports.is_empty() {
            return self.fail(line, format!(".SUBCKT {name} has no ports"));
        }
        Ok(())
    }

    fn pininfo(&mut self, statement: &Statement) -> Result<()> {
        for (entry, line) in &statement.words[1..] {
            let Some((pin, letter)) = entry.rsplit_once(':') else {
                return self.fail(*line, format!("PININFO entry {entry} is not NAME:DIRECTION"));
            };
            let direction = match letter.to_ascii_uppercase().as_str() {
                "I" => PinDir::Input,
                "O" => PinDir::Output,
                "B" => PinDir::Inout,
                _ => return self.fail(*line, format!("PININFO direction {letter} of {pin} is not I, O or B")),
            };
            if !self.ports.iter().any(|port| port == pin) {
                return self.fail(*line, format!("PININFO names {pin}, which is not a port of {}", self.name));
            }
            if let Some(previous) = self.pin_dirs.insert(pin.to_string(), direction) {
                if previous != direction {
                    return self.fail(*line, format!("PININFO gives {pin} two directions"));
                }
            }
        }
        Ok(())
    }

    fn device(&mut self, statement: &Statement) -> Result<()> {
        let line = statement.line();
        let words = join_assignments(statement.words.clone());
        let fields = words.iter().take_while(|(word, _)| !word.contains('=')).count();
        if fields != 6 {
            return self.fail(
                line,
                format!("garbled device line, expected NAME DRAIN GATE SOURCE BULK MODEL before the parameters, found {fields} fields"),
            );
        }
        let name = words[0].0.clone();
        if self.devices.iter().any(|device| device.name.eq_ignore_ascii_case(&name)) {
            return self.fail(line, format!("device {name} is defined twice"));
        }
        let (model, model_line) = &words[5];
        let kind = if model.eq_ignore_ascii_case(NMOS_MODEL) {
            Kind::Nmos
        } else if model.eq_ignore_ascii_case(PMOS_MODEL) {
            Kind::Pmos
        } else {
            return self.fail(*model_line, format!("unknown device model {model} of {name}"));
        };

        let mut parameters: BTreeMap<String, (String, usize)> = BTreeMap::new();
        for (word, word_line) in &words[6..] {
            let Some((key, value)) = word.split_once('=') else {
                return self.fail(*word_line, format!("garbled device line, {word} after the parameters of {name}"));
            };
            let key = key.to_ascii_lowercase();
            if !matches!(key.as_str(), "w" | "l" | "ng" | "m") {
                return self.fail(*word_line, format!("unknown parameter {key} of {name}"));
            }
            if parameters.insert(key.clone(), (value.to_string(), *word_line)).is_some() {
                return self.fail(*word_line, format!("parameter {key} of {name} is given twice"));
            }
        }

        let w = self.length(&name, &parameters, "w", "width", line)?;
        let l = self.length(&name, &parameters, "l", "length", line)?;
        let ng = self.count(&name, &parameters, "ng")?;
        let m = self.count(&name, &parameters, "m")?;

        let terminal = |index: usize| (words[index].0.clone(), words[index].1);
        let (drain, gate, source, bulk) = (terminal(1), terminal(2), terminal(3), terminal(4));
        let rail = if kind == Kind::Pmos { "VDD" } else { "VSS" };
        if bulk.0 != rail {
            return self.fail(bulk.1, format!("bulk of {name} is {}, expected {rail}", bulk.0));
        }
        if !self.ports.iter().any(|port| port == rail) {
            return self.fail(bulk.1, format!("bulk of {name} is {rail}, which is not a port of {}", self.name));
        }
        for (role, (net, net_line)) in [("drain", &drain), ("gate", &gate), ("source", &source)] {
            let known = self.ports.contains(net) || self.declared.contains(net);
            if !known {
                return self.fail(
                    *net_line,
                    format!("{role} of {name} is on undeclared net {net}, neither a port of {} nor declared in the cell's TOML", self.name),
                );
            }
        }

        self.devices.push(Device {
            name,
            kind,
            drain: drain.0,
            gate: gate.0,
            source: source.0,
            bulk: bulk.0,
            w,
            l,
            ng,
            m,
            line,
        });
        Ok(())
    }

    fn length(
        &self,
        device: &str,
        parameters: &BTreeMap<String, (String, usize)>,
        key: &str,
        what: &str,
        line: usize,
    ) -> Result<i64> {
        let Some((text, line)) = parameters.get(key) else {
            return self.fail(line, format!("missing {what} of {device}"));
        };
        let Some(metres) = spice_number(text) else {
            return self.fail(*line, format!("{what} of {device} is {text}, not a number"));
        };
        let Some(nm) = metres_to_nm(metres) else {
            return self.fail(*line, format!("{what} of {device} is {text}, not a whole number of nm"));
        };
        if nm <= 0 {
            return self.fail(*line, format!("{what} of {device} is {text}, not positive"));
        }
        if nm % GRID != 0 {
            return self.fail(*line, format!("{what} of {device} is {text}, off the {GRID} nm grid"));
        }
        Ok(nm)
    }

    fn count(&self, device: &str, parameters: &BTreeMap<String, (String, usize)>, key: &str) -> Result<u32> {
        let Some((text, line)) = parameters.get(key) else {
            return Ok(1);
        };
        match text.parse::<u32>() {
            Ok(count) if count >= 1 => Ok(count),
            _ => self.fail(*line, format!("{key} of {device} is {text}, not a whole number of at least 1")),
        }
    }

    // nets that differ only in case are one net to ngspice and LVS but two to the generator,
    // so they are refused
    fn check_case(&self) -> Result<()> {
        let mut seen: BTreeMap<String, String> = BTreeMap::new();
        let nets =
            self.ports.iter().map(|port| (port, self.subckt_line)).chain(self.devices.iter().flat_map(|device| {
                [&device.drain, &device.gate, &device.source, &device.bulk].map(|net| (net, device.line))
            }));
        for (net, line) in nets {
            let folded = net.to_ascii_lowercase();
            match seen.get(&folded) {
                Some(other) if other != net => {
                    return self.fail(line, format!("nets {other} and {net} differ only in case"));
                }
                _ => {
                    seen.insert(folded, net.clone());
                }
            }
        }
        Ok(())
    }
}

#[derive(PartialEq, Eq)]
enum Place {
    Before,
    Inside,
    After,
    Ended,
}

pub fn read_cdl(path: &Path, declared: &[String]) -> Result<Netlist> {
    let text =
        std::fs::read_to_string(path).map_err(|error| anyhow::anyhow!("{}: cannot read ({error})", path.display()))?;
    let statements =
        split_statements(&text).map_err(|(line, reason)| anyhow::anyhow!("{}:{line}: {reason}", path.display()))?;
    let last_line = text.lines().count().max(1);

    let mut reader = Reader {
        path,
        declared,
        name: String::new(),
        ports: Vec::new(),
        subckt_line: 0,
        pin_dirs: BTreeMap::new(),
        devices: Vec::new(),
    };
    let mut place = Place::Before;

    for statement in &statements {
        let line = statement.line();
        if statement.part == Part::PinInfo {
            if place != Place::Inside {
                return reader.fail(line, "PININFO outside the subckt");
            }
            reader.pininfo(statement)?;
            continue;
        }

        let first = statement.words[0].0.to_ascii_lowercase();
        match (first.as_str(), &place) {
            (".subckt", Place::Before) => {
                reader.subckt(statement)?;
                place = Place::Inside;
            }
            (".subckt", _) => return reader.fail(line, "second .SUBCKT, a cell file holds exactly one"),
            (".ends", Place::Inside) => {
                match statement.words.get(1) {
                    Some((name, _)) if *name != reader.name => {
                        return reader.fail(line, format!(".ENDS {name} closes .SUBCKT {}", reader.name));
                    }
                    _ => {}
                }
                if statement.words.len() > 2 {
                    return reader.fail(line, "garbled .ENDS line");
                }
                place = Place::After;
            }
            (".end", Place::After) if statement.words.len() == 1 => place = Place::Ended,
            (_, Place::Before | Place::After | Place::Ended) => return reader.fail(line, "text outside the subckt"),
            (word, Place::Inside) if word.starts_with('m') => reader.device(statement)?,
            (word, Place::Inside) if word.starts_with('.') => {
                return reader.fail(line, format!("{} is not supported inside the subckt", statement.words[0].0))
            }
            (_, Place::Inside) => {
                return reader.fail(line, format!("{} is not a MOS device line (M...)", statement.words[0].0))
            }
        }
    }

    match place {
        Place::Before => return reader.fail(last_line, "no .SUBCKT in the file"),
        Place::Inside => return reader.fail(last_line, format!("missing .ENDS of {}", reader.name)),
        _ => {}
    }
    for port in &reader.ports {
        if !reader.pin_dirs.contains_key(port) {
            return reader.fail(reader.subckt_line, format!("port {port} has no PININFO direction"));
        }
    }
    if reader.devices.is_empty() {
        return reader.fail(reader.subckt_line, format!("{} has no devices", reader.name));
    }
    reader.check_case()?;

    Ok(Netlist {
        file: path.to_path_buf(),
        name: reader.name,
        ports: reader.ports,
        pin_dirs: reader.pin_dirs,
        devices: reader.devices,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/netlist").join(name)
    }

    fn declared(nets: &[&str]) -> Vec<String> {
        nets.iter().map(|net| net.to_string()).collect()
    }

    fn fails(file: &str, nets: &[&str], line: usize, reason: &str) {
        let path = case(file);
        let message = format!("{:#}", read_cdl(&path, &declared(nets)).expect_err(file));
        let expected = format!("{}:{line}: {reason}", path.display());
        assert!(message.starts_with(&expected), "{file}\n  got      {message}\n  expected {expected}");
    }

    #[test]
    fn nand2_reads() {
        let netlist = read_cdl(&case("nand2.cdl"), &declared(&["net1"])).unwrap();
        assert_eq!(netlist.name, "nand2");
        assert_eq!(netlist.ports, ["Y", "A", "B", "VDD", "VSS"]);
        assert_eq!(netlist.pin_dirs["A"], PinDir::Input);
        assert_eq!(netlist.pin_dirs["B"], PinDir::Input);
        assert_eq!(netlist.pin_dirs["Y"], PinDir::Output);
        assert_eq!(netlist.pin_dirs["VDD"], PinDir::Inout);
        assert_eq!(netlist.pin_dirs["VSS"], PinDir::Inout);
        assert_eq!(netlist.nets(), ["Y", "A", "B", "VDD", "VSS", "net1"]);

        let names: Vec<&str> = netlist.devices.iter().map(|device| device.name.as_str()).collect();
        assert_eq!(names, ["MP1", "MP0", "MN1", "MN0"]);
        let mn0 = &netlist.devices[3];
        let expected = Device {
            name: "MN0".to_string(),
            kind: Kind::Nmos,
            drain: "Y".to_string(),
            gate: "A".to_string(),
            source: "net1".to_string(),
            bulk: "VSS".to_string(),
            w: 740,
            l: 130,
            ng: 1,
            m: 1,
            line: 9,
        };
        assert_eq!(*mn0, expected);
        let mp1 = &netlist.devices[0];
        assert_eq!((mp1.kind, mp1.w, mp1.l, mp1.line), (Kind::Pmos, 1120, 130, 5));
        assert_eq!(netlist.devices[1].w, 1120);
        assert_eq!(netlist.devices[2].w, 740);
    }

    #[test]
    fn numbers_and_spacing() {
        let netlist = read_cdl(&case("number_forms.cdl"), &[]).unwrap();
        let widths: Vec<(i64, i64, u32, u32)> =
            netlist.devices.iter().map(|device| (device.w, device.l, device.ng, device.m)).collect();
        assert_eq!(widths, [(1120, 130, 2, 1), (740, 130, 1, 3), (1125, 130, 1, 1)]);
        assert_eq!(spice_number("2meg"), Some(2e6));
        assert_eq!(spice_number("1.5k"), Some(1500.0));
        assert_eq!(spice_number("1.12um"), None);
        assert_eq!(spice_number("u"), None);
        assert_eq!(spice_number("inf"), None);
    }

    #[test]
    fn garbled_lines_fail() {
        fails("garbled_fields.cdl", &[], 4, "garbled device line");
        fails("garbled_number.cdl", &[], 5, "width of MN0 is 0.74x, not a number");
        fails("garbled_continuation.cdl", &[], 3, "continuation line without a device");
        fails("text_before_subckt.cdl", &[], 1, "text outside the subckt");
        fails("text_after_ends.cdl", &[], 7, "text outside the subckt");
        fails("second_subckt.cdl", &[], 7, "second .SUBCKT");
        fails("missing_ends.cdl", &[], 5, "missing .ENDS of inv");
        fails("empty.cdl", &[], 1, "no .SUBCKT in the file");
        fails("unknown_parameter.cdl", &[], 4, "unknown parameter ad of MN0");
        fails("other_device.cdl", &[], 5, "X1 is not a MOS device line");
    }

    #[test]
    fn unknown_model_fails() {
        fails("unknown_model.cdl", &[], 4, "unknown device model sg13_hv_nmos of MN0");
    }

    #[test]
    fn missing_width_fails() {
        fails("missing_width.cdl", &[], 4, "missing width of MN0");
        fails("missing_length.cdl", &[], 4, "missing length of MP0");
    }

    #[test]
    fn undeclared_net_fails() {
        fails("nand2.cdl", &[], 8, "drain of MN1 is on undeclared net net1");
        fails("nand2.cdl", &["net2"], 8, "drain of MN1 is on undeclared net net1");
    }

    #[test]
    fn width_grid_at_the_limit() {
        fails("off_grid_width.cdl", &[], 4, "width of MN0 is 1.123u, off the 5 nm grid");
        fails("fraction_nm_width.cdl", &[], 4, "width of MN0 is 1.1205u, not a whole number of nm");
        assert_eq!(read_cdl(&case("number_forms.cdl"), &[]).unwrap().devices[2].w, 1125);
    }

    #[test]
    fn pins_and_rails() {
        fails("no_pininfo.cdl", &[], 1, "port A has no PININFO direction");
        fails("pininfo_not_port.cdl", &[], 2, "PININFO names Z, which is not a port of inv");
        fails("bad_bulk.cdl", &[], 4, "bulk of MP0 is VSS, expected VDD");
        fails("case_clash.cdl", &["y"], 4, "nets Y and y differ only in case");
    }
}
