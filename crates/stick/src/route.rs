//! Routing under a fixed placement: a grid of poly, Metal1 and Metal2 nodes on which every net
//! is a flow from one terminal to the others.

use crate::drawn::Rect;
use crate::place::{ColumnKind, Placed, Problem, Row, Terminal};
use crate::smt::{b2i, or, sum, Model, Solution};
use crate::tech::Tech;
use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Poly,
    M1,
    M2,
}

impl Layer {
    fn tag(self) -> &'static str {
        match self {
            Layer::Poly => "po",
            Layer::M1 => "m1",
            Layer::M2 => "m2",
        }
    }
}

pub type Node = (Layer, usize, usize);

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum EdgeKind {
    Wire,
    GateContact,
    Via,
}

#[derive(Clone, Debug)]
pub struct Edge {
    pub kind: EdgeKind,
    pub a: Node,
    pub b: Node,
    pub cost: i64,
    /// part of a poly line, always present
    pub fixed: bool,
}

/// One way to strap a contact column: Metal1 over rows r0 to r1 and the contacts under it.
#[derive(Clone, Debug)]
pub struct Run {
    pub r0: usize,
    pub r1: usize,
    pub contacts: Vec<i64>,
}

/// A diffusion node at a contact column and the runs its strap may take.
#[derive(Clone, Debug)]
pub struct Strap {
    pub column: usize,
    pub terminal: Terminal,
    pub net: usize,
    pub runs: Vec<Run>,
    pub most: usize,
}

impl Strap {
    fn rows(&self) -> BTreeSet<usize> {
        self.runs.iter().flat_map(|r| r.r0..=r.r1).collect()
    }
}

/// Layers on which spacing is judged; the cut layers keep their space whatever the nets.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Space {
    Poly,
    M1,
    M2,
    Cont,
    Via1,
}

impl Space {
    fn cut(self) -> bool {
        matches!(self, Space::Cont | Space::Via1)
    }
}

/// What makes a feature present.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum What {
    Node,
    Pad(usize),
    Via(usize),
    /// a pin of a net between two rows, from the feature's node to its other node
    Pin(usize),
    Segment(usize),
    Line,
    /// keep-out on Metal2 for the Via1 that the router may put on a pin
    Access(Box<What>),
}

#[derive(Clone, Debug)]
pub struct Feature {
    pub space: Space,
    pub what: What,
    pub node: Node,
    /// the far end of a segment, else the node again
    pub other: Node,
    pub rect: Rect,
}

/// Two features closer than their layer's space.
#[derive(Clone, Debug)]
pub struct Pair {
    pub a: usize,
    pub b: usize,
    /// shapes touch or overlap
    pub touch: bool,
    /// a wire edge whose use joins the two and lets the gap be filled
    pub joint: Option<usize>,
}

/// The nets a feature may carry before anything is routed.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Allowed {
    Any,
    Net(usize),
    None,
}

pub struct Grid {
    pub xs: Vec<i64>,
    pub ys: Vec<i64>,
    pub band: Vec<usize>,
    pub nets: Vec<String>,
    pub poly_columns: BTreeSet<usize>,
    pub fixed: BTreeMap<Node, usize>,
    pub edges: Vec<Edge>,
    pub straps: Vec<Strap>,
    /// poly lines: column, net and the line's full rectangle
    pub lines: Vec<(usize, usize, Rect)>,
    pub rail_net: [Option<usize>; 2],
    pub pin_nets: Vec<usize>,
    pub width: i64,
    pub snap: i64,
    /// columns each net may use
    pub window: BTreeMap<usize, (usize, usize)>,
    /// net, first and last column and lower row of every pin the model may choose
    pub pin_places: Vec<(usize, usize, usize, usize)>,
    /// mirror of a cell with mirrored nets
    pub mirror: Option<crate::mirror::Mirror>,
    /// net and column of each exit of a half: the net reaches a Metal1 or Metal2 node there
    pub exits: Vec<(usize, usize)>,
}

#[derive(Clone, Debug, Default)]
pub struct Routed {
    pub nid: BTreeMap<Node, usize>,
    pub used: Vec<bool>,
    /// net, first and last column, and row of each pin
    pub pins: Vec<(usize, usize, usize, usize)>,
    /// the run each strap takes
    pub runs: Vec<usize>,
    pub cost: i64,
}

const M2_COST: i64 = 100_000;
const CONTACT_COST: i64 = 100_000_000;
const POLY_FACTOR: i64 = 3;
const GATE_CONTACT_COST: i64 = 20;

/// The x run of Via1 centres that every pin holds: the flow's Metal2 track pitch, so that a
/// vertical track meets the pin wherever a row puts the cell.
pub const PIN_RUN: i64 = 420;

/// Distance of a half's exit column from the half's edge: half the stitch's column pitch.
pub fn exit_offset(tech: &Tech) -> i64 {
    tech.template.site_width / 4
}

pub(crate) fn nid(n: &Node) -> String {
    format!("nid_{}_{}_{}", n.0.tag(), n.1, n.2)
}

pub(crate) fn run_var(s: usize, k: usize) -> String {
    format!("run_{s}_{k}")
}

fn strap_var(s: usize, r: usize) -> String {
    format!("strap_{s}_{r}")
}

pub(crate) fn pin_var(c0: usize, c1: usize, r: usize, net: usize) -> String {
    format!("pin_{c0}_{c1}_{r}_{net}")
}

/// Gap between two rectangles along x and along y; negative where they overlap.
fn gaps(a: &Rect, b: &Rect) -> (i64, i64) {
    ((b.x0 - a.x1).max(a.x0 - b.x1), (b.y0 - a.y1).max(a.y0 - b.y1))
}

/// Whether two rectangles lie closer than `space`, judged as the deck does (Euclidean at corners).
fn closer(a: &Rect, b: &Rect, space: i64) -> bool {
    let (dx, dy) = gaps(a, b);
    if dx > 0 && dy > 0 {
        dx * dx + dy * dy < space * space
    } else {
        dx.max(dy) < space
    }
}

fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort();
    xs.dedup();
    let mut area = 0;
    for w in xs.windows(2) {
        let (a, b) = (w[0], w[1]);
        let mut spans: Vec<(i64, i64)> = rects.iter().filter(|r| r.x0 <= a && r.x1 >= b).map(|r| (r.y0, r.y1)).collect();
        spans.sort();
        let mut covered = 0;
        let mut top = i64::MIN;
        for (y0, y1) in spans {
            let start = y0.max(top);
            if y1 > start {
                covered += y1 - start;
            }
            top = top.max(y1);
        }
        area += covered * (b - a);
    }
    area
}

pub fn metal_area(rects: &[Rect]) -> i64 {
    union_area(rects)
}

impl Grid {
    pub fn new(problem: &Problem, tech: &Tech, placed: &Placed, power: &str, ground: &str, margin: usize) -> Result<Grid> {
        let mut xs: Vec<i64> = placed.columns.iter().map(|c| c.x).collect();
        // a half's exits take a column of their own, the first of the stitch's columns, so
        // that its diffusion contacts at the edge do not crowd them
        if !problem.exits.is_empty() {
            xs.push(placed.width + exit_offset(tech));
        }
        let ys = tech.rows.clone();
        let nets = problem.nets.clone();
        let id = |net: &str| nets.iter().position(|n| n == net).map(|i| i + 1).unwrap();
        let rail_net = [nets.iter().position(|n| n == ground).map(|i| i + 1), nets.iter().position(|n| n == power).map(|i| i + 1)];
        let band = tech.band.clone();
        let ncols = xs.len();
        let mut fixed: BTreeMap<Node, usize> = BTreeMap::new();
        let mut edges = vec![];
        let poly_columns: BTreeSet<usize> =
            placed.columns.iter().enumerate().filter(|(_, c)| matches!(c.kind, ColumnKind::Poly { .. })).map(|(i, _)| i).collect();

        let straps = Self::strap_runs(placed, tech, &ys, &id)?;

        // poly lines through the band, and their full extent over the devices
        let band_lo = ys[*band.first().unwrap()] - tech.poly_width / 2;
        let band_hi = ys[*band.last().unwrap()] + tech.poly_width / 2;
        let mut span: BTreeMap<usize, (i64, i64)> = BTreeMap::new();
        for (i, d) in problem.devices.iter().enumerate() {
            let (y0, y1) = match d.row {
                Row::N => (tech.nmos_row.0, tech.nmos_row.0 + d.w),
                Row::P => (tech.pmos_row.1 - d.w, tech.pmos_row.1),
            };
            let entry = span.entry(placed.devices[i].poly).or_insert((band_lo, band_hi));
            entry.0 = entry.0.min(y0 - tech.poly_endcap);
            entry.1 = entry.1.max(y1 + tech.poly_endcap);
        }
        let mut lines = vec![];
        for (c, col) in placed.columns.iter().enumerate() {
            let ColumnKind::Poly { n, p } = &col.kind else { continue };
            let gate = match (n, p) {
                (Some(a), Some(b)) if a != b => bail!("column {c} holds gates {a} and {b}; split poly lines are not built yet"),
                (Some(a), _) | (None, Some(a)) => a.clone(),
                (None, None) => bail!("internal: empty poly column {c}"),
            };
            let net = id(&gate);
            for (i, &r) in band.iter().enumerate() {
                fixed.insert((Layer::Poly, c, r), net);
                if i > 0 {
                    edges.push(Edge { kind: EdgeKind::Wire, a: (Layer::Poly, c, band[i - 1]), b: (Layer::Poly, c, r), cost: 0, fixed: true });
                }
            }
            let (y0, y1) = span.get(&c).copied().unwrap_or((band_lo, band_hi));
            lines.push((c, net, Rect::new(xs[c] - tech.gate_length / 2, y0, xs[c] + tech.gate_length / 2, y1)));
        }

        // free edges
        let g = tech.grid;
        for r in 0..ys.len() {
            for c in 0..ncols {
                let poly_col = poly_columns.contains(&c);
                if c + 1 < ncols {
                    let length = (xs[c + 1] - xs[c]) / g;
                    edges.push(Edge { kind: EdgeKind::Wire, a: (Layer::M1, c, r), b: (Layer::M1, c + 1, r), cost: length, fixed: false });
                    edges.push(Edge { kind: EdgeKind::Wire, a: (Layer::M2, c, r), b: (Layer::M2, c + 1, r), cost: M2_COST + length, fixed: false });
                    if band.contains(&r) {
                        edges.push(Edge { kind: EdgeKind::Wire, a: (Layer::Poly, c, r), b: (Layer::Poly, c + 1, r), cost: POLY_FACTOR * length, fixed: false });
                    }
                }
                if r + 1 < ys.len() {
                    let length = (ys[r + 1] - ys[r]) / g;
                    edges.push(Edge { kind: EdgeKind::Wire, a: (Layer::M1, c, r), b: (Layer::M1, c, r + 1), cost: length, fixed: false });
                    // Metal2 runs up contact columns only, where no gate pad sits
                    if !poly_col {
                        edges.push(Edge { kind: EdgeKind::Wire, a: (Layer::M2, c, r), b: (Layer::M2, c, r + 1), cost: M2_COST + length, fixed: false });
                    }
                    if band.contains(&r) && band.contains(&(r + 1)) && !poly_col {
                        edges.push(Edge { kind: EdgeKind::Wire, a: (Layer::Poly, c, r), b: (Layer::Poly, c, r + 1), cost: POLY_FACTOR * length, fixed: false });
                    }
                }
                if band.contains(&r) {
                    edges.push(Edge { kind: EdgeKind::GateContact, a: (Layer::Poly, c, r), b: (Layer::M1, c, r), cost: GATE_CONTACT_COST, fixed: false });
                }
                edges.push(Edge { kind: EdgeKind::Via, a: (Layer::M1, c, r), b: (Layer::M2, c, r), cost: M2_COST, fixed: false });
            }
        }

        let pin_nets: Vec<usize> = problem
            .ports
            .iter()
            .filter(|p| p.as_str() != power && p.as_str() != ground)
            .map(|p| id(p))
            .collect();

        // windows: the columns of each net's terminals and a margin either side
        let mut window: BTreeMap<usize, (usize, usize)> = BTreeMap::new();
        let mut widen = |net: usize, c: usize| {
            let w = window.entry(net).or_insert((c, c));
            w.0 = w.0.min(c);
            w.1 = w.1.max(c);
        };
        for s in &straps {
            widen(s.net, s.column);
        }
        for (c, net, _) in &lines {
            widen(*net, *c);
        }
        for w in window.values_mut() {
            w.0 = w.0.saturating_sub(margin);
            w.1 = (w.1 + margin).min(ncols - 1);
        }
        let mut exits = vec![];
        for net in &problem.exits {
            let Some(index) = nets.iter().position(|n| n == net) else { bail!("exit net {net} is no net of {}", problem.name) };
            let w = window.entry(index + 1).or_insert((ncols - 1, ncols - 1));
            w.1 = ncols - 1;
            exits.push((index + 1, ncols - 1));
        }
        for &net in &pin_nets {
            window.entry(net).or_insert((0, ncols - 1));
        }
        // the exit column is the stitch's, so only the exits may reach it
        if !exits.is_empty() {
            for (net, w) in window.iter_mut() {
                if !exits.iter().any(|&(e, _)| e == *net) {
                    w.1 = w.1.min(ncols - 2);
                }
            }
        }

        // the exit column lies inside the axis part, which the half's edge rule must not clear
        let width = if problem.exits.is_empty() { placed.width } else { placed.width + tech.template.site_width };
        let mut grid = Grid { xs, ys, band, nets, poly_columns, fixed, edges, straps, lines, rail_net, pin_nets, width, snap: tech.grid, window, pin_places: vec![], mirror: None, exits };
        grid.pin_places = grid.find_pin_places(tech);
        Ok(grid)
    }

    /// The runs of routing rows that a strap may cover at each contact column. A run holds
    /// every contact that fits under its Metal1 with the end-cap enclosure, and at least one.
    fn strap_runs(placed: &Placed, tech: &Tech, ys: &[i64], id: &dyn Fn(&str) -> usize) -> Result<Vec<Strap>> {
        let mut straps = vec![];
        let half = tech.m1_width / 2;
        let pitch = tech.cont + tech.cont_space;
        for (c, col) in placed.columns.iter().enumerate() {
            let ColumnKind::Contact { n, p } = &col.kind else { continue };
            for t in [n, p].into_iter().flatten() {
                let (a0, a1) = match t.row {
                    Row::N => (tech.nmos_row.0, tech.nmos_row.0 + t.w),
                    Row::P => (tech.pmos_row.1 - t.w, tech.pmos_row.1),
                };
                let lo = a0 + tech.cont_activ_enclosure + tech.cont / 2;
                let hi = a1 - tech.cont_activ_enclosure - tech.cont / 2;
                if hi < lo {
                    bail!("Activ of {} nm is too narrow for a contact", t.w);
                }
                let inset = tech.m1_endcap + tech.cont / 2 - half;
                let mut runs = vec![];
                for r0 in 0..ys.len() {
                    for r1 in r0 + 1..ys.len() {
                        let c0 = lo.max(ys[r0] + inset);
                        let c1 = hi.min(ys[r1] - inset);
                        if c1 < c0 {
                            continue;
                        }
                        // a run that reaches past the contacts by a whole row is only longer wire
                        if ys[r0] + inset + pitch <= lo || ys[r1] - inset - pitch >= hi {
                            continue;
                        }
                        let count = (c1 - c0) / pitch + 1;
                        let spread = (count - 1) * pitch;
                        let start = c0 + ((c1 - c0 - spread) / 2 / tech.grid) * tech.grid;
                        let contacts = (0..count).map(|i| start + i * pitch).collect();
                        runs.push(Run { r0, r1, contacts });
                    }
                }
                if runs.is_empty() {
                    bail!("no run of routing rows can strap the {} node {} at column {c}", t.row.tag(), t.net);
                }
                let most = runs.iter().map(|r| r.contacts.len()).max().unwrap();
                straps.push(Strap { column: c, terminal: t.clone(), net: id(&t.net), runs, most });
            }
        }
        Ok(straps)
    }

    /// Column spans of the pin bars: at least [`PIN_RUN`] between the end columns.
    pub fn pin_runs(&self) -> Vec<(usize, usize)> {
        // the shortest runs looking right from each column and looking left from each, so
        // that the runs of a mirrored cell are mirror images
        let n = self.xs.len();
        let mut runs: BTreeSet<(usize, usize)> = (0..n).filter_map(|c0| (c0 + 1..n).find(|&c1| self.xs[c1] - self.xs[c0] >= PIN_RUN).map(|c1| (c0, c1))).collect();
        runs.extend((0..n).filter_map(|c1| (0..c1).rev().find(|&c0| self.xs[c1] - self.xs[c0] >= PIN_RUN).map(|c0| (c0, c1))));
        runs.into_iter().collect()
    }

    /// The Metal1 of a pin: Via1 landings at every x of its run, halfway between rows r and
    /// r + 1, where it blocks two rows instead of a row and both its neighbours.
    pub fn pin_rect(&self, tech: &Tech, c0: usize, c1: usize, r: usize) -> Rect {
        let (w, h) = tech.via1_m1_xx;
        let y = (self.ys[r] + self.ys[r + 1]) / 2;
        Rect::new(self.xs[c0] - w / 2, y - h / 2, self.xs[c1] + w / 2, y + h / 2)
    }

    /// Pin features of each pin net whose window holds the run, clear of the side edges.
    fn find_pin_places(&self, tech: &Tech) -> Vec<(usize, usize, usize, usize)> {
        let mut out = vec![];
        let clear = tech.pin_edge_clearance();
        for (c0, c1) in self.pin_runs() {
            let rect = self.pin_rect(tech, c0, c1, 0);
            if rect.x0 < clear || rect.x1 > self.width - clear {
                continue;
            }
            for r in 0..self.ys.len() - 1 {
                for &net in &self.pin_nets {
                    if self.in_window(net, c0) && self.in_window(net, c1) {
                        out.push((net, c0, c1, r));
                    }
                }
            }
        }
        out
    }

    /// The net a feature carries: a pin's own, else its node's label.
    fn net_term(f: &Feature) -> String {
        match &f.what {
            What::Pin(net) => net.to_string(),
            What::Access(pin) if matches!(**pin, What::Pin(_)) => Self::net_term(&Feature { what: (**pin).clone(), ..f.clone() }),
            _ => nid(&f.node),
        }
    }

    /// The net of a feature in a routed result, if it is labelled.
    pub fn net_in(&self, f: &Feature, routed: &Routed) -> Option<usize> {
        match &f.what {
            What::Pin(net) => Some(*net),
            _ => routed.nid.get(&f.node).copied(),
        }
    }

    pub fn nodes(&self) -> Vec<Node> {
        let mut v = vec![];
        for c in 0..self.xs.len() {
            for r in 0..self.ys.len() {
                v.push((Layer::M1, c, r));
                v.push((Layer::M2, c, r));
                if self.band.contains(&r) {
                    v.push((Layer::Poly, c, r));
                }
            }
        }
        v
    }

    fn in_window(&self, net: usize, c: usize) -> bool {
        match self.window.get(&net) {
            Some(&(lo, hi)) => c >= lo && c <= hi,
            None => false,
        }
    }

    fn nets_at(&self, c: usize) -> Vec<usize> {
        (1..=self.nets.len()).filter(|&n| self.in_window(n, c)).collect()
    }

    /// Every shape that spacing is judged on, with its rectangle.
    pub fn features(&self, tech: &Tech) -> Vec<Feature> {
        let mut out = vec![];
        let at = |n: Node| (self.xs[n.1], self.ys[n.2]);
        let square = |n: Node, hw: i64, hh: i64| {
            let (x, y) = at(n);
            Rect::new(x - hw, y - hh, x + hw, y + hh)
        };
        for n in self.nodes() {
            let (space, half) = match n.0 {
                Layer::Poly => (Space::Poly, tech.poly_width / 2),
                Layer::M1 => (Space::M1, tech.m1_width / 2),
                Layer::M2 => (Space::M2, tech.m2_width / 2),
            };
            out.push(Feature { space, what: What::Node, node: n, other: n, rect: square(n, half, half) });
        }
        for (i, e) in self.edges.iter().enumerate() {
            match e.kind {
                EdgeKind::Wire => {
                    let (space, half) = match e.a.0 {
                        Layer::Poly => (Space::Poly, tech.poly_width / 2),
                        Layer::M1 => (Space::M1, tech.m1_width / 2),
                        Layer::M2 => (Space::M2, tech.m2_width / 2),
                    };
                    let (a, b) = (square(e.a, half, half), square(e.b, half, half));
                    let rect = Rect::new(a.x0.min(b.x0), a.y0.min(b.y0), a.x1.max(b.x1), a.y1.max(b.y1));
                    out.push(Feature { space, what: What::Segment(i), node: e.a, other: e.b, rect });
                }
                EdgeKind::GateContact => {
                    let m1 = e.b;
                    out.push(Feature { space: Space::Poly, what: What::Pad(i), node: e.a, other: e.a, rect: square(e.a, tech.poly_pad_half(), tech.poly_pad_half()) });
                    out.push(Feature { space: Space::M1, what: What::Pad(i), node: m1, other: m1, rect: square(m1, tech.m1_pad_half(), tech.m1_width / 2) });
                    out.push(Feature { space: Space::Cont, what: What::Pad(i), node: m1, other: m1, rect: square(m1, tech.cont / 2, tech.cont / 2) });
                }
                EdgeKind::Via => {
                    let (w1, h1) = tech.via1_m1_xx;
                    let (w2, h2) = tech.via1_m2;
                    out.push(Feature { space: Space::M1, what: What::Via(i), node: e.a, other: e.a, rect: square(e.a, w1 / 2, h1 / 2) });
                    out.push(Feature { space: Space::M2, what: What::Via(i), node: e.b, other: e.b, rect: square(e.b, w2 / 2, h2 / 2) });
                    out.push(Feature { space: Space::Via1, what: What::Via(i), node: e.a, other: e.a, rect: square(e.a, tech.via1_cut / 2, tech.via1_cut / 2) });
                }
            }
        }
        // pins, and room for the router's Via1 anywhere on them: the Metal2 landings of the run
        let (w1, h1) = tech.via1_m1_xx;
        let (w2, h2) = tech.via1_m2;
        for (net, c0, c1, r) in self.pin_places.clone() {
            let rect = self.pin_rect(tech, c0, c1, r);
            let (node, other) = ((Layer::M1, c0, r), (Layer::M1, c1, r + 1));
            out.push(Feature { space: Space::M1, what: What::Pin(net), node, other, rect });
            let keep = Rect::new(rect.x0 + (w1 - w2) / 2, rect.y0 + (h1 - h2) / 2, rect.x1 - (w1 - w2) / 2, rect.y1 - (h1 - h2) / 2);
            out.push(Feature { space: Space::M2, what: What::Access(Box::new(What::Pin(net))), node, other, rect: keep });
        }
        for &(c, _, rect) in &self.lines {
            let node = (Layer::Poly, c, self.band[0]);
            let other = (Layer::Poly, c, *self.band.last().unwrap());
            out.push(Feature { space: Space::Poly, what: What::Line, node, other, rect });
        }
        out
    }

    pub fn space(tech: &Tech, space: Space) -> i64 {
        match space {
            Space::Poly => tech.poly_space,
            Space::M1 => tech.m1_space,
            Space::M2 => tech.m2_space,
            Space::Cont => tech.cont_space,
            Space::Via1 => tech.via1_space,
        }
    }

    /// The nodes a feature stands on: both ends of a segment, pin or line.
    fn ends(&self, f: &Feature) -> Vec<Node> {
        match f.what {
            What::Line => self.band.iter().map(|&r| (Layer::Poly, f.node.1, r)).collect(),
            What::Pin(_) => (f.node.1..=f.other.1).flat_map(|c| (f.node.2..=f.other.2).map(move |r| (Layer::M1, c, r))).collect(),
            _ if f.node == f.other => vec![f.node],
            _ => vec![f.node, f.other],
        }
    }

    fn is_fixed(&self, f: &Feature) -> bool {
        match f.what {
            What::Line => true,
            What::Node => self.fixed.contains_key(&f.node),
            What::Segment(i) => self.edges[i].fixed,
            _ => false,
        }
    }

    /// Pairs of features that lie closer than their layer's space.
    pub fn pairs(&self, tech: &Tech, features: &[Feature]) -> Vec<Pair> {
        let mut wire: BTreeMap<(Node, Node), usize> = BTreeMap::new();
        for (i, e) in self.edges.iter().enumerate() {
            if e.kind == EdgeKind::Wire {
                wire.insert((e.a, e.b), i);
                wire.insert((e.b, e.a), i);
            }
        }
        let mut order: Vec<usize> = (0..features.len()).collect();
        order.sort_by_key(|&i| (features[i].space, features[i].rect.x0));
        let mut out = vec![];
        for (k, &i) in order.iter().enumerate() {
            let a = &features[i];
            let space = Self::space(tech, a.space);
            let ends_a = self.ends(a);
            for &j in &order[k + 1..] {
                let b = &features[j];
                if b.space != a.space || b.rect.x0 >= a.rect.x1 + space {
                    break;
                }
                if !closer(&a.rect, &b.rect, space) {
                    continue;
                }
                let ends_b = self.ends(b);
                let shared = ends_a.iter().any(|n| ends_b.contains(n));
                let access = matches!(a.what, What::Access(_)) || matches!(b.what, What::Access(_));
                if a.space.cut() || access {
                    if access && matches!(a.what, What::Access(_)) && matches!(b.what, What::Access(_)) {
                        continue;
                    }
                    if a.node != b.node {
                        out.push(Pair { a: i, b: j, touch: false, joint: None });
                    }
                    continue;
                }
                // shapes on a common node are one net and one piece; pins of two nets may
                // share nodes that neither labels
                let pins = matches!(a.what, What::Pin(_)) && matches!(b.what, What::Pin(_));
                if shared && !pins {
                    continue;
                }
                // shapes the placement fixed are judged by the kit's deck, not by the router
                if self.is_fixed(a) && self.is_fixed(b) {
                    continue;
                }
                let (dx, dy) = gaps(&a.rect, &b.rect);
                let touch = dx.max(dy) <= 0;
                let joint = if touch {
                    None
                } else {
                    ends_a.iter().find_map(|na| ends_b.iter().find_map(|nb| wire.get(&(*na, *nb)).copied()))
                };
                out.push(Pair { a: i, b: j, touch, joint });
            }
        }
        out
    }

    /// The routing model under this placement.
    pub fn model(&self, tech: &Tech) -> Model {
        let mut m = Model::new();
        let mut cost = vec![];
        self.declare_nodes(&mut m);
        self.declare_edges(&mut m, &mut cost);
        self.strap_terms(&mut m, &mut cost);
        let pins = self.pin_terms(&mut m);
        let features = self.features(tech);
        self.spacing_terms(&mut m, tech, &features);
        self.area_terms(&mut m, tech);
        self.flow_terms(&mut m, &pins);
        self.mirror_terms(&mut m, tech);
        let total = m.int("cost", 0, 1_000_000_000_000);
        m.assert(format!("(= {total} {})", sum(&cost)));
        m
    }

    /// Net labels: fixed on poly lines, and otherwise one of the nets whose window holds the column.
    fn declare_nodes(&self, m: &mut Model) {
        let nn = self.nets.len() as i64;
        for n in self.nodes() {
            let v = m.int(&nid(&n), 0, nn);
            if let Some(&net) = self.fixed.get(&n) {
                m.assert(format!("(= {v} {net})"));
                continue;
            }
            let mut allowed: Vec<String> = vec![format!("(= {v} 0)")];
            allowed.extend(self.nets_at(n.1).iter().map(|net| format!("(= {v} {net})")));
            m.assert(or(&allowed));
        }
    }

    /// Edges join nodes of one net; a labelled node needs a used edge or a strap.
    fn declare_edges(&self, m: &mut Model, cost: &mut Vec<String>) {
        let mut incident: BTreeMap<Node, Vec<String>> = BTreeMap::new();
        for (i, e) in self.edges.iter().enumerate() {
            let u = m.bool(&format!("u_{i}"));
            if e.fixed {
                m.assert(u.clone());
            } else {
                m.assert(format!("(=> {u} (and (= {} {}) (not (= {} 0))))", nid(&e.a), nid(&e.b), nid(&e.a)));
                if e.cost > 0 {
                    cost.push(format!("(* {} {})", e.cost, b2i(&u)));
                }
            }
            incident.entry(e.a).or_default().push(u.clone());
            incident.entry(e.b).or_default().push(u);
        }
        let strap_at = self.strap_vars_at();
        for n in self.nodes() {
            if self.fixed.contains_key(&n) {
                continue;
            }
            let mut reasons = incident.get(&n).cloned().unwrap_or_default();
            reasons.extend(strap_at.get(&n).cloned().unwrap_or_default());
            m.assert(format!("(=> (not (= {} 0)) {})", nid(&n), or(&reasons)));
        }
    }

    /// The strap-row variables that may cover each Metal1 node.
    fn strap_vars_at(&self) -> BTreeMap<Node, Vec<String>> {
        let mut at: BTreeMap<Node, Vec<String>> = BTreeMap::new();
        for (s, strap) in self.straps.iter().enumerate() {
            for r in strap.rows() {
                at.entry((Layer::M1, strap.column, r)).or_default().push(strap_var(s, r));
            }
        }
        at
    }

    /// Each strap takes exactly one run; its rows carry the net and the Metal1 between them.
    fn strap_terms(&self, m: &mut Model, cost: &mut Vec<String>) {
        let mut vertical: BTreeMap<(usize, usize), usize> = BTreeMap::new();
        for (i, e) in self.edges.iter().enumerate() {
            if e.kind == EdgeKind::Wire && e.a.0 == Layer::M1 && e.a.1 == e.b.1 {
                vertical.insert((e.a.1, e.a.2.min(e.b.2)), i);
            }
        }
        for (s, strap) in self.straps.iter().enumerate() {
            let runs: Vec<String> = (0..strap.runs.len()).map(|k| m.bool(&run_var(s, k))).collect();
            m.assert(or(&runs));
            m.assert(format!("(<= {} 1)", sum(&runs.iter().map(|r| b2i(r)).collect::<Vec<_>>())));
            for (k, run) in strap.runs.iter().enumerate() {
                let missing = (strap.most - run.contacts.len()) as i64;
                if missing > 0 {
                    cost.push(format!("(* {} {})", CONTACT_COST * missing, b2i(&runs[k])));
                }
                for r in run.r0..run.r1 {
                    m.assert(format!("(=> {} u_{})", runs[k], vertical[&(strap.column, r)]));
                }
            }
            for r in strap.rows() {
                let covering: Vec<String> =
                    strap.runs.iter().enumerate().filter(|(_, run)| run.r0 <= r && r <= run.r1).map(|(k, _)| runs[k].clone()).collect();
                let v = m.bool(&strap_var(s, r));
                m.assert(format!("(= {v} {})", or(&covering)));
                m.assert(format!("(=> {v} (= {} {}))", nid(&(Layer::M1, strap.column, r)), strap.net));
            }
        }
    }

    /// Pins: a Metal1 bar between two rows that holds a Via1 landing at every x over
    /// [`PIN_RUN`]; each pin net has exactly one, and the nodes under it carry no other net.
    /// Returns, for each pin net, the pin variables that cover each node.
    fn pin_terms(&self, m: &mut Model) -> BTreeMap<usize, BTreeMap<Node, Vec<String>>> {
        let mut at: BTreeMap<usize, BTreeMap<Node, Vec<String>>> = BTreeMap::new();
        let mut choices: BTreeMap<usize, Vec<String>> = BTreeMap::new();
        for (net, c0, c1, r) in self.pin_places.clone() {
            let p = m.bool(&pin_var(c0, c1, r, net));
            for c in c0..=c1 {
                for row in [r, r + 1] {
                    let n = (Layer::M1, c, row);
                    m.assert(format!("(=> {p} (or (= {v} 0) (= {v} {net})))", v = nid(&n)));
                    at.entry(net).or_default().entry(n).or_default().push(p.clone());
                }
            }
            choices.entry(net).or_default().push(p);
        }
        for &net in &self.pin_nets {
            let list = choices.get(&net).cloned().unwrap_or_default();
            m.assert(or(&list));
            let ones: Vec<String> = list.iter().map(|t| b2i(t)).collect();
            m.assert(format!("(<= {} 1)", sum(&ones)));
        }
        at
    }

    fn present(&self, f: &Feature) -> String {
        match f.what {
            What::Node => format!("(not (= {} 0))", nid(&f.node)),
            What::Pad(i) | What::Via(i) | What::Segment(i) => format!("u_{i}"),
            What::Pin(net) => pin_var(f.node.1, f.other.1, f.node.2, net),
            What::Line => "true".into(),
            What::Access(ref pin) => self.present(&Feature { what: (**pin).clone(), ..f.clone() }),
        }
    }

    /// The nets a feature may carry whatever else is drawn: none within half its space of
    /// a cell edge, and on Metal1 within the wide space of a rail only the rail's net.
    pub fn allowed(&self, tech: &Tech, f: &Feature) -> Allowed {
        let space = Self::space(tech, f.space);
        if f.rect.x0.min(self.width - f.rect.x1) < space / 2 {
            return Allowed::None;
        }
        let mut only = None;
        if f.space == Space::M1 {
            let half = tech.template.rail_width / 2;
            let rails = [(-half, half), (tech.template.height - half, tech.template.height + half)];
            for (side, (y0, y1)) in rails.iter().enumerate() {
                let gap = if f.rect.y0 >= *y1 { f.rect.y0 - y1 } else if f.rect.y1 <= *y0 { y0 - f.rect.y1 } else { -1 };
                if gap < tech.m1_wide_space {
                    match (self.rail_net[side], only) {
                        (None, _) => return Allowed::None,
                        (Some(net), Some(other)) if net != other => return Allowed::None,
                        (Some(net), _) => only = Some(net),
                    }
                }
            }
        }
        only.map_or(Allowed::Any, Allowed::Net)
    }

    /// Spacing: features closer than the space must be one net and touch, or one net joined
    /// by a used wire that lets the gap be filled; cut layers keep their space across nets
    /// too. Every feature keeps half its space from the cell edges, and Metal1 near a rail
    /// carries the rail's net.
    fn spacing_terms(&self, m: &mut Model, tech: &Tech, features: &[Feature]) {
        for f in features {
            if matches!(f.what, What::Line | What::Access(_)) {
                continue;
            }
            let term = self.present(f);
            match self.allowed(tech, f) {
                Allowed::Any => {}
                Allowed::Net(net) => m.assert(format!("(=> {term} (= {} {net}))", nid(&f.node))),
                Allowed::None => m.assert(format!("(not {term})")),
            }
        }
        let mut seen = BTreeSet::new();
        for p in self.pairs(tech, features) {
            let (a, b) = (&features[p.a], &features[p.b]);
            let (ta, tb) = (self.present(a), self.present(b));
            let clause = if a.space.cut() || matches!(a.what, What::Access(_)) || matches!(b.what, What::Access(_)) {
                format!("(or (not {ta}) (not {tb}))")
            } else {
                let same = match (&a.what, &b.what) {
                    (What::Pin(x), What::Pin(y)) => (if x == y { "true" } else { "false" }).to_string(),
                    _ => format!("(= {} {})", Self::net_term(a), Self::net_term(b)),
                };
                match (p.touch, p.joint) {
                    (true, _) => format!("(or (not {ta}) (not {tb}) {same})"),
                    (false, Some(e)) => format!("(or (not {ta}) (not {tb}) (and {same} u_{e}))"),
                    (false, None) => format!("(or (not {ta}) (not {tb}))"),
                }
            };
            if seen.insert(clause.clone()) {
                m.assert(clause);
            }
        }
    }

    /// Least area: a gate pad or a Via1 landing sits in a piece of Metal1 or Metal2 that is
    /// at least the layer's least area. Where one wire out of the node is too short for that,
    /// the wire must go on beyond its far node.
    fn area_terms(&self, m: &mut Model, tech: &Tech) {
        let mut wires: BTreeMap<Node, Vec<(usize, Node)>> = BTreeMap::new();
        let mut triggers: BTreeMap<Node, Vec<(String, Rect)>> = BTreeMap::new();
        let at = |n: Node, hw: i64, hh: i64| Rect::new(self.xs[n.1] - hw, self.ys[n.2] - hh, self.xs[n.1] + hw, self.ys[n.2] + hh);
        for (i, e) in self.edges.iter().enumerate() {
            match e.kind {
                EdgeKind::Wire if e.a.0 != Layer::Poly => {
                    wires.entry(e.a).or_default().push((i, e.b));
                    wires.entry(e.b).or_default().push((i, e.a));
                }
                EdgeKind::GateContact => {
                    triggers.entry(e.b).or_default().push((format!("u_{i}"), at(e.b, tech.m1_pad_half(), tech.m1_width / 2)));
                }
                EdgeKind::Via => {
                    let (w1, h1) = tech.via1_m1_xx;
                    let (w2, h2) = tech.via1_m2;
                    triggers.entry(e.a).or_default().push((format!("u_{i}"), at(e.a, w1 / 2, h1 / 2)));
                    triggers.entry(e.b).or_default().push((format!("u_{i}"), at(e.b, w2 / 2, h2 / 2)));
                }
                _ => {}
            }
        }
        let strap_at = self.strap_vars_at();
        for (node, list) in &triggers {
            let (least, half) = match node.0 {
                Layer::M1 => (tech.m1_min_area, tech.m1_width / 2),
                _ => (tech.m2_min_area, tech.m2_width / 2),
            };
            let out = wires.get(node).cloned().unwrap_or_default();
            let mut enough = strap_at.get(node).cloned().unwrap_or_default();
            if out.len() >= 2 {
                let ones: Vec<String> = out.iter().map(|(i, _)| b2i(&format!("u_{i}"))).collect();
                enough.push(format!("(>= {} 2)", sum(&ones)));
            }
            for &(i, far) in &out {
                let smallest = list.iter().map(|(_, r)| *r).min_by_key(|r| r.width() * r.height()).unwrap();
                let wire = {
                    let (a, b) = (at(*node, half, half), at(far, half, half));
                    Rect::new(a.x0.min(b.x0), a.y0.min(b.y0), a.x1.max(b.x1), a.y1.max(b.y1))
                };
                if union_area(&[smallest, wire]) >= least {
                    enough.push(format!("u_{i}"));
                } else {
                    let beyond: Vec<String> =
                        wires.get(&far).map(|v| v.iter().filter(|(j, _)| *j != i).map(|(j, _)| format!("u_{j}")).collect()).unwrap_or_default();
                    let mut far_reasons = beyond;
                    far_reasons.extend(strap_at.get(&far).cloned().unwrap_or_default());
                    enough.push(format!("(and u_{i} {})", or(&far_reasons)));
                }
            }
            let any: Vec<String> = list.iter().map(|(t, _)| t.clone()).collect();
            m.assert(format!("(=> {} {})", or(&any), or(&enough)));
        }
    }

    /// One flow for each net with more than one terminal, inside the net's window. Every used
    /// edge that is not part of a poly line or a strap carries flow of its net.
    fn flow_terms(&self, m: &mut Model, pins: &BTreeMap<usize, BTreeMap<Node, Vec<String>>>) {
        let mut carried: BTreeMap<usize, Vec<String>> = BTreeMap::new();
        for (net, terms) in self.terminals(pins) {
            if terms.len() < 2 {
                continue;
            }
            let k = terms.len() as i64 - 1;
            let mut flow_in: BTreeMap<Node, Vec<String>> = BTreeMap::new();
            let mut flow_out: BTreeMap<Node, Vec<String>> = BTreeMap::new();
            for (i, e) in self.edges.iter().enumerate() {
                if !self.in_window(net, e.a.1) || !self.in_window(net, e.b.1) {
                    continue;
                }
                if e.fixed && self.fixed.get(&e.a) != Some(&net) {
                    continue;
                }
                let mut pair = vec![];
                for (dir, (from, to)) in [(e.a, e.b), (e.b, e.a)].into_iter().enumerate() {
                    let f = m.int(&format!("f_{net}_{i}_{dir}"), 0, k);
                    m.assert(format!("(=> (> {f} 0) (and u_{i} (= {} {net})))", nid(&from)));
                    carried.entry(i).or_default().push(format!("(> {f} 0)"));
                    flow_out.entry(from).or_default().push(f.clone());
                    flow_in.entry(to).or_default().push(f.clone());
                    pair.push(f);
                }
                // flow both ways on one edge would keep a wire that joins nothing
                m.assert(format!("(or (= {} 0) (= {} 0))", pair[0], pair[1]));
            }
            for (t, members) in terms.iter().enumerate() {
                let mut total = vec![];
                for (n, enable) in members {
                    let g = m.int(&format!("g_{net}_{t}_{}_{}_{}", n.0.tag(), n.1, n.2), 0, k);
                    m.assert(format!("(=> (> {g} 0) (= {} {net}))", nid(n)));
                    if let Some(e) = enable {
                        m.assert(format!("(=> (> {g} 0) {e})"));
                    }
                    if t == 0 {
                        flow_in.entry(*n).or_default().push(g.clone());
                    } else {
                        flow_out.entry(*n).or_default().push(g.clone());
                    }
                    total.push(g);
                }
                m.assert(format!("(= {} {})", sum(&total), if t == 0 { k } else { 1 }));
            }
            let touched: BTreeSet<Node> = flow_in.keys().chain(flow_out.keys()).copied().collect();
            for n in touched {
                let i = flow_in.get(&n).cloned().unwrap_or_default();
                let o = flow_out.get(&n).cloned().unwrap_or_default();
                m.assert(format!("(= {} {})", sum(&i), sum(&o)));
            }
        }

        // used edges carry flow, except the strap's own Metal1
        let mut strap_edge: BTreeMap<usize, Vec<String>> = BTreeMap::new();
        for (i, e) in self.edges.iter().enumerate() {
            if e.kind != EdgeKind::Wire || e.a.0 != Layer::M1 || e.a.1 != e.b.1 {
                continue;
            }
            for (s, strap) in self.straps.iter().enumerate() {
                let rows = strap.rows();
                if strap.column == e.a.1 && rows.contains(&e.a.2) && rows.contains(&e.b.2) {
                    strap_edge.entry(i).or_default().push(format!("(and {} {})", strap_var(s, e.a.2), strap_var(s, e.b.2)));
                }
            }
        }
        for (i, e) in self.edges.iter().enumerate() {
            if e.fixed {
                continue;
            }
            let mut reasons = carried.get(&i).cloned().unwrap_or_default();
            reasons.extend(strap_edge.get(&i).cloned().unwrap_or_default());
            m.assert(format!("(=> u_{i} {})", or(&reasons)));
        }
    }

    /// Terminals of every net: its straps, its poly lines, its rail and its pin. Each member
    /// node may carry a literal that must hold for the flow to enter or leave there.
    #[allow(clippy::type_complexity)]
    fn terminals(&self, pins: &BTreeMap<usize, BTreeMap<Node, Vec<String>>>) -> BTreeMap<usize, Vec<Vec<(Node, Option<String>)>>> {
        let mut out: BTreeMap<usize, Vec<Vec<(Node, Option<String>)>>> = BTreeMap::new();
        for (side, net) in self.rail_net.iter().enumerate() {
            let Some(net) = *net else { continue };
            let row = if side == 0 { 0 } else { self.ys.len() - 1 };
            let rail: Vec<(Node, Option<String>)> =
                (0..self.xs.len()).filter(|&c| self.in_window(net, c)).map(|c| ((Layer::M1, c, row), None)).collect();
            out.entry(net).or_default().push(rail);
        }
        for (s, strap) in self.straps.iter().enumerate() {
            let members = strap.rows().into_iter().map(|r| ((Layer::M1, strap.column, r), Some(strap_var(s, r)))).collect();
            out.entry(strap.net).or_default().push(members);
        }
        for &(c, net, _) in &self.lines {
            out.entry(net).or_default().push(self.band.iter().map(|&r| ((Layer::Poly, c, r), None)).collect());
        }
        for &(net, c) in &self.exits {
            let members = (0..self.ys.len()).flat_map(|r| [((Layer::M1, c, r), None), ((Layer::M2, c, r), None)]).collect();
            out.entry(net).or_default().push(members);
        }
        for &net in &self.pin_nets {
            let members = pins.get(&net).map(|at| at.iter().map(|(n, vars)| (*n, Some(or(vars)))).collect()).unwrap_or_default();
            out.entry(net).or_default().push(members);
        }
        // a rail alone is no net to route
        for net in self.rail_net.iter().flatten() {
            if out.get(net).map(|t| t.len()) == Some(1) {
                out.remove(net);
            }
        }
        out
    }

    pub fn read(&self, solution: &Solution) -> Result<Routed> {
        let mut nid_map = BTreeMap::new();
        for n in self.nodes() {
            let v = solution.get(&nid(&n))? as usize;
            if v > 0 {
                nid_map.insert(n, v);
            }
        }
        let mut used = vec![];
        for i in 0..self.edges.len() {
            used.push(solution.flag(&format!("u_{i}"))?);
        }
        let mut pins = vec![];
        for (net, c0, c1, r) in self.pin_places.clone() {
            if solution.flag(&pin_var(c0, c1, r, net))? {
                pins.push((net, c0, c1, r));
            }
        }
        let mut runs = vec![];
        for (s, strap) in self.straps.iter().enumerate() {
            let chosen: Vec<usize> = (0..strap.runs.len()).filter(|&k| solution.flag(&run_var(s, k)).unwrap_or(false)).collect();
            if chosen.len() != 1 {
                bail!("strap {s} at column {} takes {} runs", strap.column, chosen.len());
            }
            runs.push(chosen[0]);
        }
        Ok(Routed { nid: nid_map, used, pins, runs, cost: solution.get("cost")? })
    }

    /// Whether a feature is present in a routed result.
    pub fn is_present(&self, f: &Feature, routed: &Routed) -> bool {
        match f.what {
            What::Node => routed.nid.contains_key(&f.node),
            What::Pad(i) | What::Via(i) | What::Segment(i) => routed.used[i],
            What::Pin(net) => routed.pins.contains(&(net, f.node.1, f.other.1, f.node.2)),
            What::Line => true,
            What::Access(ref pin) => self.is_present(&Feature { what: (**pin).clone(), ..f.clone() }, routed),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corner_spacing_is_euclidean() {
        let a = Rect::new(0, 0, 100, 100);
        // 127 nm both ways is 179.6 nm across the corner, 128 nm is 181 nm
        assert!(closer(&a, &Rect::new(227, 227, 327, 327), 180));
        assert!(!closer(&a, &Rect::new(228, 228, 328, 328), 180));
        // in projection only the gap counts, one nm either side of the space
        assert!(closer(&a, &Rect::new(279, 50, 379, 150), 180));
        assert!(!closer(&a, &Rect::new(280, 50, 380, 150), 180));
    }

    #[test]
    fn gaps_are_negative_for_overlap_and_symmetric() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(50, 150, 150, 250);
        assert_eq!(gaps(&a, &b), (-50, 50));
        assert_eq!(gaps(&b, &a), (-50, 50));
        assert!(closer(&a, &Rect::new(90, 90, 200, 200), 180));
    }

    #[test]
    fn union_area_counts_overlap_once() {
        let pad = Rect::new(-130, -80, 130, 80);
        let wire = Rect::new(-80, -80, 335, 80);
        assert_eq!(union_area(&[pad]), 41_600);
        assert_eq!(union_area(&[pad, wire]), (335 + 130) * 160);
        assert_eq!(union_area(&[wire, pad]), (335 + 130) * 160);
    }
}
