//! Matched cells composed of one half, its mirror image about the cell's centre line and an
//! axis part. The half is placed and routed as a cell of its own; the stitch is a last routing
//! model over the composed cell in which both halves are frozen and only the axis part is free.

use crate::cell::{CellFile, ComposeSection};
use crate::mirror::{Matching, Mirror};
use crate::netlist::{Kind, Netlist, PinDir};
use crate::place::{Column, ColumnKind, DeviceAt, Order, Placed, Problem, Terminal};
use crate::route::{nid, run_var, EdgeKind, Grid, Layer, Node, Routed, PIN_RUN};
use crate::search::{self, Attempt, Solved, Tools};
use crate::smt::Model;
use crate::tech::Tech;
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// The parts of a composed cell, as device indices of the whole cell's problem.
#[derive(Debug)]
pub struct Split {
    pub half: Vec<usize>,
    /// the mirror partner of each half device, in the same order
    pub image: Vec<usize>,
    pub axis: Vec<usize>,
    /// schematic devices of the half and of the axis
    pub half_devices: Vec<String>,
    pub axis_devices: Vec<String>,
    /// axis devices that are each other's mirror image
    pub axis_pairs: Vec<[String; 2]>,
    /// image of every net: its partner, or itself
    pub partner: BTreeMap<String, String>,
    /// nets that leave the half
    pub exits: Vec<String>,
    /// pins drawn in the half; the right half draws their images
    pub half_pins: Vec<String>,
    /// pins of self-mirrored nets, drawn on the axis
    pub axis_pins: Vec<String>,
}

impl Split {
    pub fn image_of(&self, net: &str) -> String {
        self.partner.get(net).cloned().unwrap_or_else(|| net.to_string())
    }
}

/// Reads the parts from `[compose]` and the mirror pairs, and refuses a part list that names
/// a device twice, names neither device of a pair, leaves a device out or puts an unpaired
/// device on the axis.
pub fn split(whole: &Problem, compose: &ComposeSection, mirrors: &[[String; 2]], pins: &[String], power: &str, ground: &str) -> Result<Split> {
    let parents: BTreeSet<&str> = whole.devices.iter().map(|d| d.parent.as_str()).collect();
    let mut named: BTreeSet<&str> = BTreeSet::new();
    for name in compose.half.iter().chain(&compose.axis) {
        if !parents.contains(name.as_str()) {
            bail!("[compose] names {name}, which is no device of the schematic");
        }
        if !named.insert(name) {
            bail!("[compose] names {name} twice");
        }
    }
    if compose.half.is_empty() {
        bail!("[compose] half names no device");
    }
    let mut partner_of: BTreeMap<&str, &str> = BTreeMap::new();
    for [a, b] in mirrors {
        for (x, y) in [(a, b), (b, a)] {
            if partner_of.insert(x, y).is_some() {
                bail!("{x} is in two mirror pairs");
            }
        }
        if !named.contains(a.as_str()) && !named.contains(b.as_str()) {
            bail!("[compose] names neither {a} nor {b} of a mirror pair");
        }
    }
    let half: BTreeSet<&str> = compose.half.iter().map(String::as_str).collect();
    let axis: BTreeSet<&str> = compose.axis.iter().map(String::as_str).collect();
    for name in &compose.half {
        match partner_of.get(name.as_str()) {
            None => bail!("half device {name} has no mirror partner"),
            Some(other) if named.contains(other) => bail!("[compose] names both {name} and its mirror partner {other}"),
            Some(_) => {}
        }
    }
    let mut axis_pairs = vec![];
    for name in &compose.axis {
        match partner_of.get(name.as_str()) {
            None => bail!("axis device {name} has no mirror partner, so it cannot lie symmetric about the axis"),
            Some(other) if !axis.contains(other) => bail!("axis device {name} has its mirror partner {other} off the axis"),
            Some(other) if name.as_str() < *other => axis_pairs.push([name.clone(), other.to_string()]),
            Some(_) => {}
        }
    }
    for name in &parents {
        let covered = named.contains(name) || partner_of.get(name).is_some_and(|p| half.contains(p));
        if !covered {
            bail!("device {name} is in no part of [compose]: neither named nor the mirror partner of a half device");
        }
    }

    // fingers: the k-th finger of a device mirrors the k-th finger of its partner
    let fingers = |parent: &str| -> Vec<usize> { whole.devices.iter().enumerate().filter(|(_, d)| d.parent == parent).map(|(i, _)| i).collect() };
    let (mut half_index, mut image_index) = (vec![], vec![]);
    for name in &compose.half {
        let other = partner_of[name.as_str()];
        let (own, theirs) = (fingers(name), fingers(other));
        if own.len() != theirs.len() {
            bail!("{name} folds into {} fingers and its partner {other} into {}", own.len(), theirs.len());
        }
        half_index.extend(own);
        image_index.extend(theirs);
    }
    let axis_index: Vec<usize> = compose.axis.iter().flat_map(|name| fingers(name)).collect();

    let partner = crate::mirror::net_pairs(whole)?;
    let image = |net: &str| partner.get(net).cloned().unwrap_or_else(|| net.to_string());
    for (&i, &j) in half_index.iter().zip(&image_index) {
        let (a, b) = (&whole.devices[i], &whole.devices[j]);
        let ends = |x: &str, y: &str| -> BTreeSet<String> { [x.to_string(), y.to_string()].into() };
        if b.gate != image(&a.gate) || ends(&b.drain, &b.source) != ends(&image(&a.drain), &image(&a.source)) || a.row != b.row {
            bail!("{} and its mirror partner {} are not mirror images under the net pairs", a.parent, b.parent);
        }
    }

    let rail = |net: &str| net == power || net == ground;
    let mut half_nets: Vec<String> = vec![];
    for &i in &half_index {
        let d = &whole.devices[i];
        for net in [&d.drain, &d.gate, &d.source] {
            if !rail(net) && !half_nets.contains(net) {
                half_nets.push(net.clone());
            }
        }
    }
    let outside: BTreeSet<&str> = whole
        .devices
        .iter()
        .enumerate()
        .filter(|(i, _)| !half_index.contains(i))
        .flat_map(|(_, d)| [d.drain.as_str(), d.gate.as_str(), d.source.as_str()])
        .collect();
    let own_image = |net: &str| image(net) == net;
    let mut exits = vec![];
    for net in &half_nets {
        let pinned_on_axis = own_image(net) && pins.contains(net);
        if outside.contains(net.as_str()) || pinned_on_axis {
            exits.push(net.clone());
        }
    }

    let signal: Vec<&String> = pins.iter().filter(|p| !rail(p)).collect();
    let axis_pins: Vec<String> = signal.iter().filter(|p| own_image(p)).map(|p| p.to_string()).collect();
    let mut half_pins: Vec<String> = vec![];
    for pin in &signal {
        if own_image(pin) || !half_nets.contains(pin) {
            continue;
        }
        // of a pair whose nets both run in the half, the one first in the pin order is drawn there
        let other = image(pin);
        let earlier = pins.iter().position(|p| *p == other).is_some_and(|k| k < pins.iter().position(|p| p == *pin).unwrap());
        if half_nets.contains(&other) && earlier {
            continue;
        }
        half_pins.push(pin.to_string());
    }
    for pin in &signal {
        let drawn = axis_pins.contains(pin) || half_pins.contains(pin) || half_pins.contains(&image(pin));
        if !drawn {
            bail!("pin {pin} lies in no part: neither a net of the half, its image nor its own image");
        }
    }

    Ok(Split {
        half: half_index,
        image: image_index,
        axis: axis_index,
        half_devices: compose.half.clone(),
        axis_devices: compose.axis.clone(),
        axis_pairs,
        partner,
        exits,
        half_pins,
        axis_pins,
    })
}

fn model_name(kind: Kind) -> &'static str {
    match kind {
        Kind::Nmos => "sg13_lv_nmos",
        Kind::Pmos => "sg13_lv_pmos",
    }
}

fn micron(nm: i64) -> String {
    format!("{}u", nm as f64 / 1000.0)
}

/// Writes a part of the schematic as a cell of its own, with the ports given, and its TOML.
fn write_part(netlist: &Netlist, cell: &CellFile, devices: &[String], name: &str, ports: &[String], mirrors: &[[String; 2]], dir: &Path) -> Result<(PathBuf, PathBuf, Netlist)> {
    let mut text = format!("* {name}: part of {} for its composed layout, written by gec layout\n", netlist.name);
    text.push_str(&format!(".SUBCKT {name} {}\n", ports.join(" ")));
    let direction = |port: &str| match netlist.pin_dirs.get(port) {
        Some(PinDir::Input) => "I",
        Some(PinDir::Output) => "O",
        _ => "B",
    };
    text.push_str(&format!("*.PININFO {}\n", ports.iter().map(|p| format!("{p}:{}", direction(p))).collect::<Vec<_>>().join(" ")));
    let mut nets = vec![];
    for d in netlist.devices.iter().filter(|d| devices.contains(&d.name)) {
        let mut line = format!("{} {} {} {} {} {} w={} l={}", d.name, d.drain, d.gate, d.source, d.bulk, model_name(d.kind), micron(d.w), micron(d.l));
        if d.ng > 1 {
            line.push_str(&format!(" ng={}", d.ng));
        }
        if d.m > 1 {
            line.push_str(&format!(" m={}", d.m));
        }
        text.push_str(&line);
        text.push('\n');
        for net in [&d.drain, &d.gate, &d.source, &d.bulk] {
            if !ports.contains(net) && !nets.contains(net) {
                nets.push(net.clone());
            }
        }
    }
    text.push_str(".ENDS\n");
    let cdl = dir.join(format!("{name}.cdl"));
    std::fs::write(&cdl, text).with_context(|| format!("cannot write {}", cdl.display()))?;

    let list = |items: &[String]| items.iter().map(|n| format!("\"{n}\"")).collect::<Vec<_>>().join(", ");
    let mut toml = format!(
        "# part of {} for its composed layout, written by gec layout\n[cell]\nname = \"{name}\"\npins = [{}]\nnets = [{}]\nmax_sites = {}\n\n[fold]\nnmos_max_width = {}\npmos_max_width = {}\n",
        netlist.name,
        list(ports),
        list(&nets),
        cell.cell.max_sites,
        cell.fold.nmos_max_width,
        cell.fold.pmos_max_width
    );
    for [a, b] in mirrors {
        toml.push_str(&format!("\n[[mirror]]\ndevices = [\"{a}\", \"{b}\"]\n"));
    }
    if !mirrors.is_empty() {
        let pairs = cell.pairs.as_ref().context("a composed cell needs a [pairs] table")?;
        toml.push_str(&format!("\n[pairs]\ncap_limit_ff = {}\ncentre_um = {}\n", pairs.cap_limit_ff, pairs.centre_um));
    }
    let toml_path = dir.join(format!("{name}.toml"));
    std::fs::write(&toml_path, toml).with_context(|| format!("cannot write {}", toml_path.display()))?;
    let part = crate::netlist::read_cdl(&cdl, &nets)?;
    Ok((cdl, toml_path, part))
}

/// A composed cell as the drawing takes it.
pub struct Composed {
    pub placed: Placed,
    pub grid: Grid,
    pub routed: Routed,
    pub half: search::Outcome,
    pub half_sites: u32,
    pub axis_sites: u32,
    pub half_width: i64,
    pub axis_width: i64,
    pub stitch_stats: String,
}

/// The axis devices placed at their fewest sites, symmetric about their own centre.
struct AxisBlock {
    problem: Problem,
    placed: Placed,
}

pub struct Inputs<'a> {
    pub cell: &'a CellFile,
    pub netlist: &'a Netlist,
    pub whole: &'a Problem,
    pub tech: &'a Tech,
    pub tools: &'a Tools,
    pub matching: &'a Matching,
    pub work: &'a Path,
    pub power: &'a str,
    pub ground: &'a str,
    pub margin: usize,
}

/// The half of a composed cell as a cell problem of its own, with its schematic and TOML
/// written into the work folder.
pub struct Half {
    pub split: Split,
    pub problem: Problem,
    pub cdl: PathBuf,
    pub toml: PathBuf,
    pub rails: Vec<String>,
}

pub fn half(inputs: &Inputs) -> Result<Half> {
    let Inputs { cell, netlist, whole, work, power, ground, .. } = *inputs;
    let compose = cell.compose.as_ref().context("no [compose] table")?;
    let mirrors: Vec<[String; 2]> = cell.mirror.iter().map(|m| m.devices.clone()).collect();
    let split = split(whole, compose, &mirrors, &cell.cell.pins, power, ground)?;
    std::fs::create_dir_all(work).with_context(|| format!("cannot create {}", work.display()))?;

    // the half as a cell of its own: its pins and rails, and the nets that leave it as exits
    let rails: Vec<String> = [power, ground].iter().filter(|r| netlist.ports.iter().any(|p| p == *r)).map(|r| r.to_string()).collect();
    let mut ports: Vec<String> = split.half_pins.clone();
    ports.extend(split.exits.iter().filter(|n| !ports.contains(n)).cloned().collect::<Vec<_>>());
    ports.extend(rails.iter().cloned());
    let half_name = format!("{}_half", netlist.name);
    let (half_cdl, half_toml, half_netlist) = write_part(netlist, cell, &split.half_devices, &half_name, &ports, &[], work)?;
    let (up, down) = crate::graph::build(&half_netlist, &cell.fold())?;
    let mut half = Problem::new(&half_netlist, &up, &down, &[], compose.half_max_sites)?;
    half.min_sites = compose.half_min_sites;
    half.ports = split.half_pins.iter().chain(&rails).cloned().collect();
    half.exits = split.exits.clone();
    Ok(Half { split, problem: half, cdl: half_cdl, toml: half_toml, rails })
}

pub fn build(inputs: &Inputs) -> Result<Option<Composed>> {
    let Inputs { cell, tech, tools, work, power, ground, .. } = *inputs;
    let compose = cell.compose.as_ref().context("no [compose] table")?;
    let Half { split, problem: half, cdl: half_cdl, toml: half_toml, rails } = half(inputs)?;

    let axis = if split.axis_devices.is_empty() { None } else { Some(place_axis(inputs, &split, &rails)?) };

    let mut accept = |placed: &Placed, grid: &Grid, routed: &Routed, round: usize, attempts: &mut Vec<Attempt>| -> Result<Option<Stitched>> {
        for axis_sites in compose.axis_min_sites..=compose.axis_max_sites {
            if let Some(block) = &axis {
                if block.placed.order.sites > axis_sites {
                    continue;
                }
            }
            let stitched = stitch(inputs, &split, &half, placed, grid, routed, axis.as_ref(), axis_sites, round)?;
            let status = if stitched.0.is_some() { "routed" } else { "infeasible" };
            search::note(attempts, Attempt { round, sites: placed.order.sites, stage: format!("stitch axis {axis_sites}"), status: status.into(), stats: stitched.1.clone() });
            if let Some(done) = stitched.0 {
                return Ok(Some(done));
            }
        }
        Ok(None)
    };
    let found = search::run_with(&half, tech, tools, work, &half_cdl, &half_toml, cell.cell.rounds, inputs.margin, power, ground, &mut accept)?;
    let Some((outcome, stitched)) = found else { return Ok(None) };
    let solver = &tools.route_solver;
    let stem = format!("stitch.{}.{}", stitched.round, stitched.axis_sites);
    for (from, to) in [("smt2".to_string(), "smt2".to_string()), (format!("{solver}.txt"), format!("{solver}.txt")), (format!("{solver}.json"), format!("{solver}.json"))] {
        std::fs::copy(work.join(format!("{stem}.{from}")), work.join(format!("stitch.{to}")))?;
    }
    let half_width = outcome.placed.width;
    Ok(Some(Composed {
        placed: stitched.placed,
        grid: stitched.grid,
        routed: stitched.routed,
        half_sites: outcome.placed.order.sites,
        half: outcome,
        axis_sites: stitched.axis_sites,
        half_width,
        axis_width: stitched.axis_sites as i64 * tech.template.site_width,
        stitch_stats: stitched.stats,
    }))
}

impl Composed {
    /// Writes the parts' extents and every used wire, via and gate contact of the routing, by
    /// net and in nanometres.
    pub fn write_json(&self, path: &Path) -> Result<()> {
        let grid = &self.grid;
        let routed = &self.routed;
        let at = |n: &crate::route::Node| serde_json::json!([format!("{:?}", n.0), grid.xs[n.1], grid.ys[n.2]]);
        let mut wires = vec![];
        for (i, edge) in grid.edges.iter().enumerate() {
            if !routed.used[i] {
                continue;
            }
            let Some(&net) = routed.nid.get(&edge.a) else { bail!("internal: used edge {i} has no net") };
            wires.push(serde_json::json!({"net": grid.nets[net - 1], "kind": format!("{:?}", edge.kind), "a": at(&edge.a), "b": at(&edge.b)}));
        }
        let name = |k: &usize| grid.nets[k - 1].clone();
        let pairs: Vec<[String; 2]> = grid.mirror.as_ref().map(|m| m.pairs.iter().map(|(a, b)| [name(a), name(b)]).collect()).unwrap_or_default();
        let text = serde_json::json!({
            "width": grid.width,
            "half_width": self.half_width,
            "axis_x0": self.half_width,
            "axis_x1": grid.width - self.half_width,
            "pairs": pairs,
            "wires": wires,
        });
        std::fs::write(path, serde_json::to_string_pretty(&text)?).with_context(|| format!("cannot write {}", path.display()))
    }
}

struct Stitched {
    placed: Placed,
    grid: Grid,
    routed: Routed,
    axis_sites: u32,
    round: usize,
    stats: String,
}

fn place_axis(inputs: &Inputs, split: &Split, rails: &[String]) -> Result<AxisBlock> {
    let Inputs { cell, netlist, tech, tools, work, .. } = *inputs;
    let dir = work.join("axis");
    std::fs::create_dir_all(&dir)?;
    let mut ports: Vec<String> = vec![];
    for d in netlist.devices.iter().filter(|d| split.axis_devices.contains(&d.name)) {
        for net in [&d.drain, &d.gate, &d.source] {
            if !ports.contains(net) && !rails.contains(net) {
                ports.push(net.clone());
            }
        }
    }
    ports.extend(rails.iter().cloned());
    let name = format!("{}_axis", netlist.name);
    let (cdl, toml, part) = write_part(netlist, cell, &split.axis_devices, &name, &ports, &split.axis_pairs, &dir)?;
    let (up, down) = crate::graph::build(&part, &cell.fold())?;
    let problem = Problem::new(&part, &up, &down, &split.axis_pairs, cell.cell.max_sites)?;
    let Some(placement) = crate::ladder::place(&problem, tech, tools, &dir, &cdl, &toml, &[], 1, 1)? else {
        bail!("{name}: the axis devices place at no width up to {} sites", cell.cell.max_sites);
    };
    // the block must be its own mirror image column by column, or the stitch has no axis
    let placed = placement.placed;
    let n = placed.columns.len();
    for c in 0..n {
        let (a, b) = (&placed.columns[c], &placed.columns[n - 1 - c]);
        let alike = match (&a.kind, &b.kind) {
            (ColumnKind::Poly { n: n1, p: p1 }, ColumnKind::Poly { n: n2, p: p2 }) => n1 == n2 && p1 == p2,
            (ColumnKind::Contact { n: n1, p: p1 }, ColumnKind::Contact { n: n2, p: p2 }) => {
                let nets = |t: &Option<Terminal>| t.as_ref().map(|t| t.net.clone());
                nets(n1) == nets(n2) && nets(p1) == nets(p2)
            }
            (ColumnKind::Empty, ColumnKind::Empty) => true,
            _ => false,
        };
        if !alike || (a.x + b.x - placed.width).abs() > tech.grid {
            bail!("{name}: the axis devices are not placed symmetric about their centre (columns {c} and {})", n - 1 - c);
        }
    }
    Ok(AxisBlock { problem, placed })
}

fn mirror_kind(kind: &ColumnKind, image: &dyn Fn(&str) -> String) -> ColumnKind {
    let gate = |g: &Option<String>| g.as_ref().map(|g| image(g));
    let term = |t: &Option<Terminal>| t.as_ref().map(|t| Terminal { net: image(&t.net), ..t.clone() });
    match kind {
        ColumnKind::Poly { n, p } => ColumnKind::Poly { n: gate(n), p: gate(p) },
        ColumnKind::Contact { n, p } => ColumnKind::Contact { n: term(n), p: term(p) },
        ColumnKind::Empty => ColumnKind::Empty,
    }
}

/// Pitch of the stitch's own routing columns on the axis part: half a site.
fn stitch_pitch(tech: &Tech) -> i64 {
    tech.template.site_width / 2
}

/// The whole cell's placement: the half, the axis part at `axis_sites`, and the half's image.
fn compose_placed(whole: &Problem, split: &Split, half: &Problem, placed: &Placed, axis: Option<&AxisBlock>, axis_sites: u32, tech: &Tech) -> Result<(Placed, usize, usize)> {
    let site = tech.template.site_width;
    let half_width = placed.width;
    let axis_width = axis_sites as i64 * site;
    let width = 2 * half_width + axis_width;
    let image = |net: &str| split.image_of(net);

    let mut columns: Vec<Column> = placed.columns.clone();
    let left = columns.len();
    let pitch = stitch_pitch(tech);
    let (block_x0, block_x1, offset) = match axis {
        Some(block) => {
            let offset = half_width + (axis_width - block.placed.width) / 2;
            (offset, offset + block.placed.width, offset)
        }
        None => (half_width + axis_width / 2, half_width + axis_width / 2, 0),
    };
    let empties: Vec<i64> = (0..2 * axis_sites as i64).map(|k| half_width + pitch / 2 + k * pitch).collect();
    for &x in empties.iter().filter(|&&x| x <= block_x0 - pitch / 2) {
        columns.push(Column { x, kind: ColumnKind::Empty });
    }
    let block_first = columns.len();
    if let Some(block) = axis {
        for col in &block.placed.columns {
            columns.push(Column { x: col.x + offset, kind: col.kind.clone() });
        }
    }
    for &x in empties.iter().filter(|&&x| x >= block_x1 + pitch / 2) {
        columns.push(Column { x, kind: ColumnKind::Empty });
    }
    let right = columns.len();
    for col in placed.columns.iter().rev() {
        columns.push(Column { x: width - col.x, kind: mirror_kind(&col.kind, &image) });
    }
    let ncols = columns.len();

    let index = |name: &str| whole.devices.iter().position(|d| d.name == name).with_context(|| format!("internal: device {name} of a part is not in the cell"));
    let mut devices = vec![DeviceAt::default(); whole.devices.len()];
    let mut flip = vec![false; whole.devices.len()];
    let mut seen = vec![false; whole.devices.len()];
    for (k, d) in half.devices.iter().enumerate() {
        let i = index(&d.name)?;
        let at = &placed.devices[k];
        devices[i] = at.clone();
        flip[i] = placed.order.flip[k];
        seen[i] = true;
        let position = split.half.iter().position(|&h| h == i).context("internal: half device not in the split")?;
        let j = split.image[position];
        devices[j] = DeviceAt { poly: ncols - 1 - at.poly, x0: width - at.x1, x1: width - at.x0 };
        let (l, r) = if flip[i] { (&d.source, &d.drain) } else { (&d.drain, &d.source) };
        let other = &whole.devices[j];
        flip[j] = if other.drain == image(r) && other.source == image(l) {
            false
        } else if other.source == image(r) && other.drain == image(l) {
            true
        } else {
            bail!("{} is not the mirror image of {}", other.name, d.name);
        };
        seen[j] = true;
    }
    if let Some(block) = axis {
        for (k, d) in block.problem.devices.iter().enumerate() {
            let i = index(&d.name)?;
            let at = &block.placed.devices[k];
            devices[i] = DeviceAt { poly: block_first + at.poly, x0: at.x0 + offset, x1: at.x1 + offset };
            flip[i] = block.placed.order.flip[k];
            seen[i] = true;
        }
    }
    if let Some(k) = seen.iter().position(|s| !s) {
        bail!("internal: device {} has no place in the composed cell", whole.devices[k].name);
    }
    let polys: Vec<usize> = (0..ncols).filter(|&c| matches!(columns[c].kind, ColumnKind::Poly { .. })).collect();
    let col = devices.iter().map(|d| polys.iter().position(|&p| p == d.poly).unwrap_or(0)).collect();
    let sites = (width / site) as u32;
    let order = Order { sites, ncol: polys.len(), col, flip };
    Ok((Placed { order, width, columns, devices }, left, right))
}

/// Routes the axis part of one composed placement with both halves frozen. Returns the
/// stitched cell, or None with the solver's line when the stitch does not route.
#[allow(clippy::too_many_arguments)]
fn stitch(inputs: &Inputs, split: &Split, half: &Problem, placed: &Placed, half_grid: &Grid, half_routed: &Routed, axis: Option<&AxisBlock>, axis_sites: u32, round: usize) -> Result<(Option<Stitched>, String)> {
    let Inputs { whole, tech, tools, work, power, ground, matching, .. } = *inputs;
    let (composed, left, right) = compose_placed(whole, split, half, placed, axis, axis_sites, tech)?;
    let exit_x = placed.width + crate::route::exit_offset(tech);
    if composed.columns.get(left).is_none_or(|c| c.x != exit_x || !matches!(c.kind, ColumnKind::Empty)) || right < left + 2 {
        return Ok((None, format!("the axis part of {axis_sites} sites leaves no exit column beside the halves")));
    }
    // the exit columns are routed with the halves
    let (left, right) = (left + 1, right - 1);
    let mut grid = Grid::new(whole, tech, &composed, power, ground, usize::MAX / 2)?;
    let ncols = grid.xs.len();
    for c in 0..ncols {
        if (grid.xs[c] + grid.xs[ncols - 1 - c] - grid.width).abs() > grid.snap {
            bail!("internal: composed column {c} at {} nm has no mirror image", grid.xs[c]);
        }
    }
    let frozen = |c: usize| c < left || c >= right;
    let back = |c: usize| if c < left { c } else { ncols - 1 - c };
    let id = |nets: &[String], name: &str| nets.iter().position(|n| n == name).map(|i| i + 1);

    // labels of the halves
    let mut labels: BTreeMap<Node, usize> = BTreeMap::new();
    for n in grid.nodes() {
        if !frozen(n.1) {
            continue;
        }
        let source = (n.0, back(n.1), n.2);
        let label = match half_routed.nid.get(&source) {
            None => 0,
            Some(&k) => {
                let name = &half_grid.nets[k - 1];
                let name = if n.1 < left { name.clone() } else { split.image_of(name) };
                id(&grid.nets, &name).with_context(|| format!("internal: net {name} of the half is no net of the cell"))?
            }
        };
        labels.insert(n, label);
    }

    // edges of the halves: the used ones frozen, the others gone
    let mut half_edges: BTreeMap<(EdgeKind, Node, Node), usize> = BTreeMap::new();
    for (i, e) in half_grid.edges.iter().enumerate() {
        half_edges.insert((e.kind.clone(), e.a.min(e.b), e.a.max(e.b)), i);
    }
    let mut edges = vec![];
    let mut kept_used = vec![];
    for e in std::mem::take(&mut grid.edges) {
        if e.fixed || !frozen(e.a.1) || !frozen(e.b.1) {
            edges.push(e);
            continue;
        }
        let (a, b) = ((e.a.0, back(e.a.1), e.a.2), (e.b.0, back(e.b.1), e.b.2));
        let used = half_edges.get(&(e.kind.clone(), a.min(b), a.max(b))).is_some_and(|&k| half_routed.used[k]);
        if used {
            kept_used.push(edges.len());
            edges.push(e);
        }
    }
    grid.edges = edges;

    // strap runs of the halves
    for strap in grid.straps.iter_mut() {
        if !frozen(strap.column) {
            continue;
        }
        let c = back(strap.column);
        let (s, own) = half_grid
            .straps
            .iter()
            .enumerate()
            .find(|(_, o)| o.column == c && o.terminal.row == strap.terminal.row)
            .with_context(|| format!("internal: no strap of the half at column {c}"))?;
        let run = &own.runs[half_routed.runs[s]];
        let Some(k) = strap.runs.iter().position(|r| (r.r0, r.r1) == (run.r0, run.r1)) else {
            bail!("internal: the half's strap run at column {c} is not a run of the composed cell");
        };
        strap.runs = vec![strap.runs[k].clone()];
    }

    // pins: the halves' own, and bars of the axis pins centred on the axis
    let mut pins = vec![];
    for &(k, c0, c1, r) in &half_routed.pins {
        let name = &half_grid.nets[k - 1];
        let left_id = id(&grid.nets, name).context("internal: pin net of the half")?;
        let right_id = id(&grid.nets, &split.image_of(name)).context("internal: pin net of the image")?;
        pins.push((left_id, c0, c1, r));
        pins.push((right_id, ncols - 1 - c1, ncols - 1 - c0, r));
    }
    let clear = tech.pin_edge_clearance();
    for name in &split.axis_pins {
        let net = id(&grid.nets, name).context("internal: axis pin")?;
        let run = (left..ncols / 2).rev().find(|&c| grid.xs[ncols - 1 - c] - grid.xs[c] >= PIN_RUN && !frozen(c));
        let Some(c0) = run else { return Ok((None, format!("the axis part of {axis_sites} sites has no columns for the pin bar of {name}"))) };
        let c1 = ncols - 1 - c0;
        if grid.xs[c0] < clear {
            bail!("internal: axis pin bar at the cell edge");
        }
        for r in 0..grid.ys.len() - 1 {
            pins.push((net, c0, c1, r));
        }
    }
    grid.pin_places = pins;
    grid.mirror = Some(Mirror::new(whole, &composed, &grid, &Matching { centre: (grid.width - 2 * placed.width) / 2, ..matching.clone() })?);
    if let Some(mirror) = &grid.mirror {
        if !mirror.unmatched.is_empty() {
            bail!("internal: composed columns {:?} have no mirror image", mirror.unmatched);
        }
    }

    let mut model = grid.model(tech);
    for (n, label) in &labels {
        model.assert(format!("(= {} {label})", nid(n)));
    }
    for &i in &kept_used {
        model.assert(format!("u_{i}"));
    }
    stitch_terms(&grid, &mut model, &|c| frozen(c), split);

    let stem = format!("stitch.{round}.{axis_sites}");
    let text = model.render(&format!("stitch of {}, round {round}, axis part of {axis_sites} sites", whole.name));
    let solver = &tools.route_solver;
    let (solved, reused) = tools.solve_cached(solver, &text, &work.join(format!("{stem}.smt2")), &work.join(format!("{stem}.{solver}.txt")), &work.join(format!("{stem}.{solver}.json")))?;
    let stats = match crate::ladder::Stats::read(&work.join(format!("{stem}.{solver}.json"))) {
        Ok(s) => format!("{} {}{}", s.status, s.line(), if reused { " (reused)" } else { "" }),
        Err(e) => format!("{e:#}"),
    };
    match solved {
        Solved::Infeasible => Ok((None, stats)),
        Solved::Found(solution) => {
            let routed = grid.read(&solution)?;
            Ok((Some(Stitched { placed: composed, grid, routed, axis_sites, round, stats: stats.clone() }), stats))
        }
    }
}

/// The axis part routes each self-mirrored net as its own image; where a pair net is not
/// mirrored by its partner it crosses, and the nodes beside a crossing carry no other net.
fn stitch_terms(grid: &Grid, m: &mut Model, frozen: &dyn Fn(usize) -> bool, split: &Split) {
    let ncols = grid.xs.len();
    let mirror = |n: Node| (n.0, ncols - 1 - n.1, n.2);
    let own: Vec<usize> = (1..=grid.nets.len()).filter(|&k| split.image_of(&grid.nets[k - 1]) == grid.nets[k - 1]).collect();
    let pairs: Vec<(usize, usize)> = grid.mirror.as_ref().map(|mr| mr.pairs.clone()).unwrap_or_default();
    let nodes: BTreeSet<Node> = grid.nodes().into_iter().collect();

    for &n in nodes.iter().filter(|n| !frozen(n.1)) {
        let other = mirror(n);
        for &k in &own {
            m.assert(format!("(=> (= {} {k}) (= {} {k}))", nid(&n), nid(&other)));
        }
        if n.0 == Layer::Poly {
            continue;
        }
        for &(a, b) in &pairs {
            let crossing = format!(
                "(or (and (= {v} {a}) (not (= {w} {b}))) (and (= {v} {b}) (not (= {w} {a}))))",
                v = nid(&n),
                w = nid(&other)
            );
            let around = [(n.1.wrapping_sub(1), n.2), (n.1 + 1, n.2), (n.1, n.2.wrapping_sub(1)), (n.1, n.2 + 1)];
            for (c, r) in around {
                let k = (n.0, c, r);
                if nodes.contains(&k) {
                    m.assert(format!("(=> {crossing} (or (= {v} 0) (= {v} {a}) (= {v} {b})))", v = nid(&k)));
                }
            }
        }
    }

    let mut index: BTreeMap<(EdgeKind, Node, Node), usize> = BTreeMap::new();
    for (i, e) in grid.edges.iter().enumerate() {
        index.insert((e.kind.clone(), e.a.min(e.b), e.a.max(e.b)), i);
    }
    for (i, e) in grid.edges.iter().enumerate() {
        if e.fixed || (frozen(e.a.1) && frozen(e.b.1)) {
            continue;
        }
        let (a, b) = (mirror(e.a), mirror(e.b));
        let twin = index.get(&(e.kind.clone(), a.min(b), a.max(b)));
        for &k in &own {
            match twin {
                Some(j) => m.assert(format!("(=> (and u_{i} (= {} {k})) u_{j})", nid(&e.a))),
                None => m.assert(format!("(not (and u_{i} (= {} {k})))", nid(&e.a))),
            }
        }
    }

    for (s, strap) in grid.straps.iter().enumerate() {
        if frozen(strap.column) || !own.contains(&strap.net) {
            continue;
        }
        let c = ncols - 1 - strap.column;
        let Some(t) = grid.straps.iter().position(|o| o.column == c && o.terminal.row == strap.terminal.row) else { continue };
        for (k, run) in strap.runs.iter().enumerate() {
            if let Some(j) = grid.straps[t].runs.iter().position(|o| (o.r0, o.r1) == (run.r0, run.r1)) {
                m.assert(format!("(= {} {})", run_var(s, k), run_var(t, j)));
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::graph::smt_name;
    use crate::place::{Dev, Row};

    fn dev(name: &str, row: Row, gate: &str, drain: &str, source: &str) -> Dev {
        Dev { name: smt_name(name), parent: name.into(), row, gate: gate.into(), drain: drain.into(), source: source.into(), w: 740, l: 130 }
    }

    // a cross-coupled pair of inverters with a reset device each, and an equaliser pair on the axis
    fn latch() -> (Problem, Vec<[String; 2]>) {
        let devices = vec![
            dev("MA", Row::N, "b", "a", "VSS"),
            dev("MB", Row::N, "a", "b", "VSS"),
            dev("MRA", Row::N, "R", "a", "VSS"),
            dev("MRB", Row::N, "R", "b", "VSS"),
            dev("MEA", Row::P, "R", "a", "VDD"),
            dev("MEB", Row::P, "R", "b", "VDD"),
        ];
        let mirrors = vec![(0, 1), (2, 3), (4, 5)];
        let nets = ["R", "a", "b", "VDD", "VSS"].iter().map(|n| n.to_string()).collect();
        let problem = Problem { name: "case".into(), devices, nets, ports: Default::default(), internal: BTreeMap::new(), mirrors, max_sites: 9, min_sites: 1, matching: None, exits: vec![] };
        let names = vec![["MA".to_string(), "MB".to_string()], ["MRA".to_string(), "MRB".to_string()], ["MEA".to_string(), "MEB".to_string()]];
        (problem, names)
    }

    fn section(half: &[&str], axis: &[&str]) -> ComposeSection {
        ComposeSection {
            build: "composed".into(),
            chosen_by: "case".into(),
            half: half.iter().map(|s| s.to_string()).collect(),
            axis: axis.iter().map(|s| s.to_string()).collect(),
            half_min_sites: 1,
            half_max_sites: 4,
            axis_min_sites: 1,
            axis_max_sites: 2,
        }
    }

    fn pins() -> Vec<String> {
        ["R", "a", "b", "VDD", "VSS"].iter().map(|s| s.to_string()).collect()
    }

    fn refusal(half: &[&str], axis: &[&str]) -> String {
        let (problem, names) = latch();
        format!("{:#}", split(&problem, &section(half, axis), &names, &pins(), "VDD", "VSS").expect_err("accepted"))
    }

    #[test]
    fn parts_of_a_latch() {
        let (problem, names) = latch();
        let parts = split(&problem, &section(&["MA", "MRA"], &["MEA", "MEB"]), &names, &pins(), "VDD", "VSS").unwrap();
        assert_eq!(parts.half, vec![0, 2]);
        assert_eq!(parts.image, vec![1, 3]);
        assert_eq!(parts.axis, vec![4, 5]);
        // a and b both leave the half, R is its own image and pinned on the axis
        assert_eq!(parts.exits, vec!["a".to_string(), "b".to_string(), "R".to_string()]);
        assert_eq!(parts.axis_pins, vec!["R".to_string()]);
        // of the pair a and b only a, first in the pin order, is drawn in the half
        assert_eq!(parts.half_pins, vec!["a".to_string()]);
        assert_eq!(parts.image_of("b"), "a");
    }

    #[test]
    fn the_pin_first_in_order_takes_the_half_in_either_order() {
        let (problem, names) = latch();
        let swapped: Vec<String> = ["R", "b", "a", "VDD", "VSS"].iter().map(|s| s.to_string()).collect();
        let parts = split(&problem, &section(&["MA", "MRA"], &["MEA", "MEB"]), &names, &swapped, "VDD", "VSS").unwrap();
        assert_eq!(parts.half_pins, vec!["b".to_string()]);
    }

    #[test]
    fn a_device_named_twice_fails() {
        assert_eq!(refusal(&["MA", "MRA", "MA"], &["MEA", "MEB"]), "[compose] names MA twice");
        assert_eq!(refusal(&["MA", "MRA"], &["MEA", "MEB", "MRA"]), "[compose] names MRA twice");
    }

    #[test]
    fn a_pair_named_by_neither_device_fails() {
        assert_eq!(refusal(&["MA"], &["MEA", "MEB"]), "[compose] names neither MRA nor MRB of a mirror pair");
    }

    #[test]
    fn a_device_left_out_fails() {
        let (mut problem, mut names) = latch();
        problem.devices.push(dev("MX", Row::P, "a", "x", "VDD"));
        names.truncate(3);
        let error = split(&problem, &section(&["MA", "MRA"], &["MEA", "MEB"]), &names, &pins(), "VDD", "VSS").unwrap_err();
        assert_eq!(format!("{error:#}"), "device MX is in no part of [compose]: neither named nor the mirror partner of a half device");
    }

    #[test]
    fn both_devices_of_a_pair_in_the_half_fail() {
        assert_eq!(refusal(&["MA", "MB", "MRA"], &["MEA", "MEB"]), "[compose] names both MA and its mirror partner MB");
    }

    #[test]
    fn an_unknown_device_fails() {
        assert_eq!(refusal(&["MA", "MRA", "MZ"], &["MEA", "MEB"]), "[compose] names MZ, which is no device of the schematic");
    }

    #[test]
    fn an_axis_device_without_its_partner_on_the_axis_fails() {
        assert_eq!(refusal(&["MA", "MEA"], &["MRA", "MRB", "MEB"]), "[compose] names both MEA and its mirror partner MEB");
        assert_eq!(refusal(&["MA", "MRA", "MEA"], &["MEB"]), "[compose] names both MEA and its mirror partner MEB");
    }

    #[test]
    fn an_unpaired_axis_device_fails() {
        let (mut problem, names) = latch();
        problem.devices.push(dev("MX", Row::P, "R", "VDD", "VDD"));
        let error = split(&problem, &section(&["MA", "MRA"], &["MEA", "MEB", "MX"]), &names, &pins(), "VDD", "VSS").unwrap_err();
        assert_eq!(format!("{error:#}"), "axis device MX has no mirror partner, so it cannot lie symmetric about the axis");
    }
}
