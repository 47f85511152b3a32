use crate::config::{CellChar, Corner, Library, Vector};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// One transient of an arc deck: which path, slew and load it stands for.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Trial {
    pub path: usize,
    pub slew: usize,
    pub load: usize,
    pub start: f64,
    pub stop: f64,
    pub load_f: f64,
}

/// The port order of the subcircuit in an extracted netlist.
pub fn ports(netlist: &str, cell: &str) -> Result<Vec<String>> {
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            return Ok(words[2..].iter().map(|word| word.to_string()).collect());
        }
    }
    bail!("the netlist holds no subcircuit {cell}")
}

pub fn node(port: &str) -> String {
    port.to_ascii_lowercase()
}

fn volts(text: &str, vdd: f64) -> Result<f64> {
    match text.trim().to_ascii_lowercase().as_str() {
        "vdd" => Ok(vdd),
        other => other.parse::<f64>().ok().filter(|value| value.is_finite()).with_context(|| format!("{text:?} is no voltage (a number or vdd)")),
    }
}

pub fn spiceinit(library: &Library) -> Result<String> {
    let folder = expand(&library.osdi)?;
    let mut found: Vec<_> = std::fs::read_dir(&folder)
        .with_context(|| format!("cannot read the OSDI folder {folder}"))?
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|ext| ext == "osdi"))
        .collect();
    found.sort();
    if found.is_empty() {
        bail!("{folder} holds no .osdi model");
    }
    let mut text = String::from("set num_threads=1\nset ng_nomodcheck\n");
    for path in found {
        writeln!(text, "osdi {}", path.display())?;
    }
    Ok(text)
}

pub fn expand(text: &str) -> Result<String> {
    if text.contains("$PDK_ROOT") {
        let root = std::env::var("PDK_ROOT").context("PDK_ROOT must name the folder that holds ihp-sg13g2")?;
        return Ok(text.replace("$PDK_ROOT", &root));
    }
    Ok(text.to_string())
}

fn head(library: &Library, cell: &CellChar, corner: &Corner, name: &str, netlist: &Path, ports: &[String], start: &BTreeMap<String, String>, title: &str) -> Result<String> {
    let models = expand(&library.models)?;
    if !Path::new(&models).is_file() {
        bail!("no model library at {models}");
    }
    let mut deck = String::new();
    writeln!(deck, "* {title}")?;
    writeln!(deck, ".lib {models} mos_{}", corner.process)?;
    writeln!(deck, ".temp {}", corner.temp)?;
    writeln!(deck, ".include \"{}\"", netlist.display())?;
    writeln!(deck, "xdut {} {name}", ports.iter().map(|port| node(port)).collect::<Vec<_>>().join(" "))?;
    let mut supplied = 0;
    for port in ports {
        let known = cell.inputs.contains(port) || cell.outputs.contains(port);
        match port.to_ascii_uppercase().as_str() {
            "VDD" => {
                writeln!(deck, "vvdd vdd 0 {}", corner.vdd)?;
                supplied += 1;
            }
            "VSS" => {
                writeln!(deck, "vvss vss 0 0")?;
                supplied += 1;
            }
            _ if known => {}
            _ => bail!("port {port} of {name} is no input, output, VDD or VSS"),
        }
    }
    if supplied != 2 {
        bail!("{name} needs the ports VDD and VSS");
    }
    for pin in cell.inputs.iter().chain(&cell.outputs) {
        if !ports.contains(pin) {
            bail!("{pin} is no port of {name} in the netlist");
        }
    }
    for input in &cell.inputs {
        writeln!(deck, "vin_{0} {0} 0 pwl(0 0 1e-3 0)", node(input))?;
    }
    for output in &cell.outputs {
        writeln!(deck, "cload_{0} {0} 0 1f", node(output))?;
    }
    for (net, level) in start {
        writeln!(deck, ".ic v(xdut.{}) = {}", net, volts(level, corner.vdd)?)?;
    }
    writeln!(deck, ".option noinit {}", library.options)?;
    writeln!(deck, ".control\nset numdgt=8")?;
    Ok(deck)
}

/// PWL points of each input: the path's vectors held `hold` each, then `edge` on one pin.
pub fn sources(library: &Library, path: &[Vector], hold: f64, edge: Option<(usize, f64)>) -> Vec<Vec<(f64, f64)>> {
    let quick = library.quick_ps * 1e-12;
    let inputs = path[0].len();
    let mut found = Vec::new();
    for pin in 0..inputs {
        let mut points = vec![(0.0, path[0][pin] as f64)];
        for (step, vector) in path.iter().enumerate().skip(1) {
            let before = path[step - 1][pin];
            if vector[pin] != before {
                let at = step as f64 * hold;
                points.push((at, before as f64));
                points.push((at + quick, vector[pin] as f64));
            }
        }
        if let Some((moved, ramp)) = edge {
            if moved == pin {
                let level = path[path.len() - 1][pin];
                let at = path.len() as f64 * hold;
                points.push((at, level as f64));
                points.push((at + ramp, 1.0 - level as f64));
            }
        }
        found.push(points);
    }
    found
}

fn pwl(points: &[(f64, f64)], vdd: f64) -> String {
    let mut text = String::new();
    for (time, level) in points {
        let _ = write!(text, "{time:.6e} {:.6} ", level * vdd);
    }
    let last = points[points.len() - 1].1;
    let _ = write!(text, "1e-3 {:.6}", last * vdd);
    text
}

/// Supply and input charge over the window, each output's level at its ends, and the echo line.
fn charges(deck: &mut String, cell: &CellChar, input: &str, td: f64, end: f64, echo: &str) -> Result<()> {
    writeln!(deck, "meas tran qv integ i(vvdd) from={td:.6e} to={end:.6e}")?;
    writeln!(deck, "meas tran iv find i(vvdd) at={end:.6e}")?;
    writeln!(deck, "meas tran qi integ i(vin_{input}) from={td:.6e} to={end:.6e}")?;
    writeln!(deck, "meas tran ii find i(vin_{input}) at={end:.6e}")?;
    let mut echo = format!("{echo} $&qv $&iv $&qi $&ii");
    for (k, output) in cell.outputs.iter().enumerate() {
        writeln!(deck, "meas tran b{k} find v({}) at={td:.6e}", node(output))?;
        writeln!(deck, "meas tran a{k} find v({}) at={end:.6e}", node(output))?;
        let _ = write!(echo, " $&b{k} $&a{k}");
    }
    writeln!(deck, "{echo}\ndestroy all")?;
    Ok(())
}

/// The deck of one arc at one edge, every path at every slew and load.
#[allow(clippy::too_many_arguments)]
pub fn arc_deck(library: &Library, cell: &CellChar, corner: &Corner, name: &str, netlist: &Path, ports: &[String], arc: usize, rising: bool) -> Result<(String, Vec<Trial>)> {
    let spec = &cell.arc[arc];
    let start = spec.start.as_ref().unwrap_or(&cell.start);
    let title = format!("gec char: {name} {} to {} {} at {}", spec.related, spec.pin, if rising { "rise" } else { "fall" }, corner.name);
    let mut deck = head(library, cell, corner, name, netlist, ports, start, &title)?;
    let related = cell.input(&spec.related)?;
    let paths = if rising { &spec.rise } else { &spec.fall };
    if paths.is_empty() {
        bail!("{title}: no path");
    }
    let vdd = corner.vdd;
    let fraction = |pct: f64| pct / 100.0 * vdd;
    let (out, inp) = (node(&spec.pin), node(&spec.related));
    let output_dir = if rising { "rise" } else { "fall" };
    let mut trials = Vec::new();
    for (p, steps) in paths.iter().enumerate() {
        let path = cell.path(steps)?;
        let input_dir = if path[path.len() - 1][related] == 0 { "rise" } else { "fall" };
        for (i, slew_ns) in library.slews_ns.iter().enumerate() {
            for (j, load_pf) in library.loads_pf.iter().enumerate() {
                let hold = library.settle(*load_pf);
                let ramp = library.ramp(slew_ns * 1e-9);
                let start = path.len() as f64 * hold;
                let stop = start + ramp + hold;
                let load_f = load_pf * 1e-12;
                let index = trials.len();
                trials.push(Trial { path: p, slew: i, load: j, start, stop, load_f });
                for (pin, points) in sources(library, &path, hold, Some((related, ramp))).iter().enumerate() {
                    writeln!(deck, "alter @vin_{}[pwl] = [ {} ]", node(&cell.inputs[pin]), pwl(points, vdd))?;
                }
                for output in &cell.outputs {
                    writeln!(deck, "alter cload_{} = {load_f:.6e}", node(output))?;
                }
                let td = start - 1e-12;
                let end = stop - 1e-12;
                writeln!(deck, "tran {:.6e} {stop:.6e}", stop / 2000.0)?;
                writeln!(
                    deck,
                    "meas tran d trig v({inp}) val={:.6} td={td:.6e} {input_dir}=1 targ v({out}) val={:.6} td={td:.6e} {output_dir}=1",
                    fraction(library.input_pct),
                    fraction(library.output_pct)
                )?;
                let (first, second) = if rising { (library.slew_lower_pct, library.slew_upper_pct) } else { (library.slew_upper_pct, library.slew_lower_pct) };
                writeln!(
                    deck,
                    "meas tran s trig v({out}) val={:.6} td={td:.6e} {output_dir}=1 targ v({out}) val={:.6} td={td:.6e} {output_dir}=1",
                    fraction(first),
                    fraction(second)
                )?;
                charges(&mut deck, cell, &inp, td, end, &format!("echo gec_point {index} $&d $&s"))?;
            }
        }
    }
    writeln!(deck, "quit\n.endc\n.end")?;
    Ok((deck, trials))
}

/// The transient that reaches each leakage state and writes its node voltages, with the leakage
/// entry and the last input vector of each run.
pub fn leakage_deck(library: &Library, cell: &CellChar, corner: &Corner, name: &str, netlist: &Path, ports: &[String]) -> Result<(String, Vec<usize>, Vec<Vector>)> {
    let title = format!("gec char: {name} leakage at {}", corner.name);
    let mut deck = head(library, cell, corner, name, netlist, ports, &cell.start, &title)?;
    let (mut owners, mut finals) = (Vec::new(), Vec::new());
    let hold = library.settle(0.0);
    for (state, leakage) in cell.leakage.iter().enumerate() {
        for steps in std::iter::once(&leakage.path).chain(leakage.also.iter()) {
            let path = cell.path(steps)?;
            for (pin, points) in sources(library, &path, hold, None).iter().enumerate() {
                writeln!(deck, "alter @vin_{}[pwl] = [ {} ]", node(&cell.inputs[pin]), pwl(points, corner.vdd))?;
            }
            let stop = (path.len() as f64 + 1.0) * hold;
            writeln!(deck, "tran {:.6e} {stop:.6e}", stop / 2000.0)?;
            writeln!(deck, "wrnodev nodes{}.txt\necho gec_point {} 0\ndestroy all", owners.len(), owners.len())?;
            owners.push(state);
            finals.push(path[path.len() - 1].clone());
        }
    }
    if owners.is_empty() {
        bail!("{name} has no leakage state");
    }
    writeln!(deck, "quit\n.endc\n.end")?;
    Ok((deck, owners, finals))
}

/// The numbers of each `gec_point` line, by trial; every trial must be there exactly once.
pub fn points(log: &str, trials: usize, width: usize) -> Result<Vec<Vec<f64>>> {
    let mut found: Vec<Option<Vec<f64>>> = vec![None; trials];
    for line in log.lines() {
        let mut words = line.split_whitespace();
        if words.next() != Some("gec_point") {
            continue;
        }
        let at: usize = words.next().and_then(|word| word.parse().ok()).with_context(|| format!("unreadable line {line:?}"))?;
        let values: Vec<f64> = words.map(|word| word.parse::<f64>()).collect::<Result<_, _>>().map_err(|_| anyhow::anyhow!("a measure failed: {line:?}"))?;
        if values.len() != width || values.iter().any(|value| !value.is_finite()) {
            bail!("a measure failed: {line:?}");
        }
        let slot = found.get_mut(at).with_context(|| format!("trial {at} is past the deck's {trials}"))?;
        if slot.replace(values).is_some() {
            bail!("trial {at} is reported twice");
        }
    }
    found.into_iter().enumerate().map(|(at, values)| values.with_context(|| format!("trial {at} gave no result"))).collect()
}

/// One operating point of every leakage state at once, each a copy of the cell started from the
/// node voltages that its transient left, so that a stored state is kept.
pub fn leakage_op_deck(library: &Library, cell: &CellChar, corner: &Corner, name: &str, netlist: &Path, ports: &[String], states: &[(Vector, String)]) -> Result<String> {
    let models = expand(&library.models)?;
    let mut deck = String::new();
    writeln!(deck, "* gec char: {name} leakage operating points at {}", corner.name)?;
    writeln!(deck, ".lib {models} mos_{}", corner.process)?;
    writeln!(deck, ".temp {}", corner.temp)?;
    writeln!(deck, ".include \"{}\"", netlist.display())?;
    for (k, (vector, nodes)) in states.iter().enumerate() {
        writeln!(deck, "xdut{k} {} {name}", ports.iter().map(|port| format!("{}_{k}", node(port))).collect::<Vec<_>>().join(" "))?;
        writeln!(deck, "vvdd_{k} vdd_{k} 0 {}\nvvss_{k} vss_{k} 0 0", corner.vdd)?;
        for (input, level) in cell.inputs.iter().zip(vector) {
            writeln!(deck, "vin_{0}_{k} {0}_{k} 0 {1}", node(input), *level as f64 * corner.vdd)?;
        }
        let mut held = 0;
        for line in nodes.lines() {
            let Some(rest) = line.strip_prefix(".ic v(") else { continue };
            let (net, value) = rest.split_once(')').with_context(|| format!("unreadable node line {line:?}"))?;
            let value: f64 = value.trim().trim_start_matches('=').trim().parse().with_context(|| format!("unreadable node line {line:?}"))?;
            if let Some(inner) = net.strip_prefix("xdut.") {
                writeln!(deck, ".nodeset v(xdut{k}.{inner}) = {value}")?;
                held += 1;
            } else if cell.outputs.iter().any(|output| node(output) == net) {
                writeln!(deck, ".nodeset v({net}_{k}) = {value}")?;
                held += 1;
            }
        }
        if held == 0 {
            bail!("the transient of leakage state {k} left no node voltage of the cell");
        }
    }
    writeln!(deck, ".option {}\n.control\nset numdgt=8\nop", library.options)?;
    for k in 0..states.len() {
        writeln!(deck, "let ivdd{k} = i(vvdd_{k})\necho gec_point {k} $&ivdd{k}")?;
    }
    writeln!(deck, "quit\n.endc\n.end")?;
    Ok(deck)
}

/// The deck of one input edge's energy: every path at every slew, outputs at the first load.
pub fn pin_energy_deck(library: &Library, cell: &CellChar, corner: &Corner, name: &str, netlist: &Path, ports: &[String], entry: usize, rising: bool) -> Result<(String, Vec<Trial>)> {
    let spec = &cell.pin_energy[entry];
    let title = format!("gec char: {name} {} {} energy at {}", spec.pin, if rising { "rise" } else { "fall" }, corner.name);
    let mut deck = head(library, cell, corner, name, netlist, ports, &cell.start, &title)?;
    let pin = cell.input(&spec.pin)?;
    let paths = if rising { &spec.rise } else { &spec.fall };
    if paths.is_empty() {
        bail!("{title}: no path");
    }
    let load_pf = library.loads_pf[0];
    let load_f = load_pf * 1e-12;
    let mut trials = Vec::new();
    for (p, steps) in paths.iter().enumerate() {
        let path = cell.path(steps)?;
        for (i, slew_ns) in library.slews_ns.iter().enumerate() {
            let hold = library.settle(load_pf);
            let ramp = library.ramp(slew_ns * 1e-9);
            let start = path.len() as f64 * hold;
            let stop = start + ramp + hold;
            let index = trials.len();
            trials.push(Trial { path: p, slew: i, load: 0, start, stop, load_f });
            for (input, points) in sources(library, &path, hold, Some((pin, ramp))).iter().enumerate() {
                writeln!(deck, "alter @vin_{}[pwl] = [ {} ]", node(&cell.inputs[input]), pwl(points, corner.vdd))?;
            }
            for output in &cell.outputs {
                writeln!(deck, "alter cload_{} = {load_f:.6e}", node(output))?;
            }
            let (td, end) = (start - 1e-12, stop - 1e-12);
            writeln!(deck, "tran {:.6e} {stop:.6e}", stop / 2000.0)?;
            charges(&mut deck, cell, &node(&spec.pin), td, end, &format!("echo gec_point {index}"))?;
        }
    }
    writeln!(deck, "quit\n.endc\n.end")?;
    Ok((deck, trials))
}
