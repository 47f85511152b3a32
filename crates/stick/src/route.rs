//! Routing under a fixed placement: a grid of poly, Metal1 and Metal2 nodes on which every net
//! is a flow from one terminal to the others.

use crate::drawn::Rect;
use crate::place::{ColumnKind, Placed, Problem, Row, Terminal};
use crate::smt::{and, b2i, or, sum, Model, Solution};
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

#[derive(Clone, Debug, PartialEq, Eq)]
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
    /// part of a strap or a poly line, always present
    pub fixed: bool,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
enum Feature {
    Wire,
    Pad,
    Via,
    Pin,
    PinAlong,
}

/// A diffusion strap: the contacts of one node and the Metal1 over them.
#[derive(Clone, Debug)]
pub struct Strap {
    pub column: usize,
    pub terminal: Terminal,
    pub contacts: Vec<i64>,
    pub rows: (usize, usize),
    /// the strap runs on to the rail of its own row
    pub to_rail: bool,
}

pub struct Grid {
    pub xs: Vec<i64>,
    pub ys: Vec<i64>,
    pub band: Vec<usize>,
    pub nets: Vec<String>,
    pub fixed: BTreeMap<Node, usize>,
    pub edges: Vec<Edge>,
    pub straps: Vec<Strap>,
    pub terminals: BTreeMap<usize, Vec<Vec<Node>>>,
    pub rail_net: [Option<usize>; 2],
    pub pin_nets: Vec<usize>,
    pub width: i64,
}

#[derive(Clone, Debug, Default)]
pub struct Routed {
    pub nid: BTreeMap<Node, usize>,
    pub used: Vec<bool>,
    /// net, column, row, and whether the pin runs along the row (else up the column)
    pub pins: Vec<(usize, usize, usize, bool)>,
    pub cost: i64,
}

const M2_COST: i64 = 100_000;

impl Grid {
    pub fn new(problem: &Problem, tech: &Tech, placed: &Placed, power: &str, ground: &str) -> Result<Grid> {
        let xs: Vec<i64> = placed.columns.iter().map(|c| c.x).collect();
        let ys = tech.rows.clone();
        let nets = problem.nets.clone();
        let id = |net: &str| nets.iter().position(|n| n == net).map(|i| i + 1).unwrap();
        let rail_net = [nets.iter().position(|n| n == ground).map(|i| i + 1), nets.iter().position(|n| n == power).map(|i| i + 1)];
        let last_row = ys.len() - 1;
        let mut fixed: BTreeMap<Node, usize> = BTreeMap::new();
        let mut edges = vec![];
        let mut straps = vec![];
        let mut terminals: BTreeMap<usize, Vec<Vec<Node>>> = BTreeMap::new();

        let claim = |fixed: &mut BTreeMap<Node, usize>, node: Node, net: usize| -> Result<()> {
            if let Some(&other) = fixed.get(&node) {
                if other != net {
                    bail!("node {node:?} is claimed by {} and {}", nets[other - 1], nets[net - 1]);
                }
            }
            fixed.insert(node, net);
            Ok(())
        };

        // straps over contacted diffusion
        for (c, col) in placed.columns.iter().enumerate() {
            let ColumnKind::Contact { n, p } = &col.kind else { continue };
            for t in [n, p].into_iter().flatten() {
                let (a0, a1) = match t.row {
                    Row::N => (tech.nmos_row.0, tech.nmos_row.0 + t.w),
                    Row::P => (tech.pmos_row.1 - t.w, tech.pmos_row.1),
                };
                let lo = a0 + tech.cont_activ_enclosure;
                let hi = a1 - tech.cont_activ_enclosure;
                let pitch = tech.cont + tech.cont_space;
                if hi - lo < tech.cont {
                    bail!("Activ of {} nm is too narrow for a contact", t.w);
                }
                let count = (hi - lo - tech.cont) / pitch + 1;
                let span = (count - 1) * pitch + tech.cont;
                let start = lo + ((hi - lo - span) / 2 / tech.grid) * tech.grid;
                let contacts: Vec<i64> = (0..count).map(|i| start + i * pitch + tech.cont / 2).collect();
                let s0 = start - tech.m1_endcap;
                let s1 = start + span + tech.m1_endcap;
                let half = tech.m1_width / 2;
                let rows: Vec<usize> = (0..ys.len()).filter(|&r| ys[r] + half > s0 - tech.m1_space && ys[r] - half < s1 + tech.m1_space).collect();
                let net = id(&t.net);
                let to_rail = (t.row == Row::N && Some(net) == rail_net[0]) || (t.row == Row::P && Some(net) == rail_net[1]);
                let (mut r0, mut r1) = (*rows.first().unwrap(), *rows.last().unwrap());
                if to_rail {
                    if t.row == Row::N { r0 = 0 } else { r1 = last_row }
                }
                for r in r0..=r1 {
                    claim(&mut fixed, (Layer::M1, c, r), net)?;
                    if r > r0 {
                        edges.push(Edge { kind: EdgeKind::Wire, a: (Layer::M1, c, r - 1), b: (Layer::M1, c, r), cost: 0, fixed: true });
                    }
                }
                if !to_rail {
                    terminals.entry(net).or_default().push((r0..=r1).map(|r| (Layer::M1, c, r)).collect());
                }
                straps.push(Strap { column: c, terminal: t.clone(), contacts, rows: (r0, r1), to_rail });
            }
        }

        // poly lines through the band
        let band = tech.band.clone();
        for (c, col) in placed.columns.iter().enumerate() {
            let ColumnKind::Poly { n, p } = &col.kind else { continue };
            let gate = match (n, p) {
                (Some(a), Some(b)) if a != b => bail!("column {c} holds gates {a} and {b}; split poly lines are not built yet"),
                (Some(a), _) | (None, Some(a)) => a.clone(),
                (None, None) => bail!("internal: empty poly column {c}"),
            };
            let net = id(&gate);
            for (i, &r) in band.iter().enumerate() {
                claim(&mut fixed, (Layer::Poly, c, r), net)?;
                if i > 0 {
                    edges.push(Edge { kind: EdgeKind::Wire, a: (Layer::Poly, c, band[i - 1]), b: (Layer::Poly, c, r), cost: 0, fixed: true });
                }
            }
            terminals.entry(net).or_default().push(band.iter().map(|&r| (Layer::Poly, c, r)).collect());
        }

        // free edges
        let g = tech.grid;
        let ncols = xs.len();
        for r in 0..ys.len() {
            for c in 0..ncols {
                if c + 1 < ncols {
                    let length = (xs[c + 1] - xs[c]) / g;
                    edges.push(Edge { kind: EdgeKind::Wire, a: (Layer::M1, c, r), b: (Layer::M1, c + 1, r), cost: length, fixed: false });
                    // Metal2 runs along the rows only: a crossing of the vertical straps (the
                    // walls of review R1), between two vias
                    edges.push(Edge { kind: EdgeKind::Wire, a: (Layer::M2, c, r), b: (Layer::M2, c + 1, r), cost: M2_COST + length, fixed: false });
                    if band.contains(&r) {
                        edges.push(Edge { kind: EdgeKind::Wire, a: (Layer::Poly, c, r), b: (Layer::Poly, c + 1, r), cost: 3 * length, fixed: false });
                    }
                }
                if r + 1 < ys.len() {
                    let length = (ys[r + 1] - ys[r]) / g;
                    let strap = fixed.get(&(Layer::M1, c, r)).is_some() && fixed.get(&(Layer::M1, c, r)) == fixed.get(&(Layer::M1, c, r + 1))
                        && edges.iter().any(|e| e.fixed && e.a == (Layer::M1, c, r) && e.b == (Layer::M1, c, r + 1));
                    if !strap {
                        edges.push(Edge { kind: EdgeKind::Wire, a: (Layer::M1, c, r), b: (Layer::M1, c, r + 1), cost: length, fixed: false });
                    }
                    let is_poly_col = matches!(placed.columns[c].kind, ColumnKind::Poly { .. });
                    if band.contains(&r) && band.contains(&(r + 1)) && !is_poly_col {
                        edges.push(Edge { kind: EdgeKind::Wire, a: (Layer::Poly, c, r), b: (Layer::Poly, c, r + 1), cost: 3 * length, fixed: false });
                    }
                }
                if band.contains(&r) {
                    edges.push(Edge { kind: EdgeKind::GateContact, a: (Layer::Poly, c, r), b: (Layer::M1, c, r), cost: 20, fixed: false });
                }
                if r > 0 && r < ys.len() - 1 {
                    edges.push(Edge { kind: EdgeKind::Via, a: (Layer::M1, c, r), b: (Layer::M2, c, r), cost: M2_COST, fixed: false });
                }
            }
        }

        // rail nets: the rail itself is one terminal
        for (side, net) in rail_net.iter().enumerate() {
            let Some(net) = *net else { continue };
            let row = if side == 0 { 0 } else { last_row };
            let others = terminals.get(&net).map(|t| t.len()).unwrap_or(0);
            if others > 0 {
                let rail: Vec<Node> = (0..ncols).map(|c| (Layer::M1, c, row)).collect();
                terminals.get_mut(&net).unwrap().insert(0, rail);
            }
        }

        let pin_nets: Vec<usize> = problem
            .ports
            .iter()
            .filter(|p| p.as_str() != power && p.as_str() != ground)
            .map(|p| id(p))
            .collect();
        Ok(Grid { xs, ys, band, nets, fixed, edges, straps, terminals, rail_net, pin_nets, width: placed.width })
    }

    fn nodes(&self, metal2: bool) -> Vec<Node> {
        let mut v = vec![];
        for c in 0..self.xs.len() {
            for r in 0..self.ys.len() {
                v.push((Layer::M1, c, r));
                if metal2 {
                    v.push((Layer::M2, c, r));
                }
                if self.band.contains(&r) {
                    v.push((Layer::Poly, c, r));
                }
            }
        }
        v
    }

    fn shape(&self, tech: &Tech, feature: Feature, node: Node) -> Rect {
        let (layer, c, r) = node;
        let (x, y) = (self.xs[c], self.ys[r]);
        let (hw, hh) = match (layer, feature) {
            (Layer::Poly, Feature::Pad) => (tech.poly_pad_half(), tech.poly_pad_half()),
            (Layer::Poly, _) => (tech.poly_width / 2, tech.poly_width / 2),
            (Layer::M1, Feature::Pad) => (tech.m1_pad_half(), tech.m1_width / 2),
            (Layer::M1, Feature::Via) => (tech.via1_m1_xx.0 / 2, tech.via1_m1_xx.1 / 2),
            (Layer::M1, Feature::PinAlong) => {
                let mid = (self.xs[c] + self.xs[c + 1]) / 2;
                let (w, h) = tech.via1_m1_xx;
                return Rect::new(mid - w / 2, y - h / 2, mid + w / 2, y + h / 2);
            }
            (Layer::M1, Feature::Pin) => {
                let mid = (self.ys[r] + self.ys[r + 1]) / 2;
                let (w, h) = tech.via1_m1_yx;
                return Rect::new(x - w / 2, mid - h / 2, x + w / 2, mid + h / 2);
            }
            (Layer::M1, Feature::Wire) => (tech.m1_width / 2, tech.m1_width / 2),
            (Layer::M2, Feature::Via) => (tech.via1_m2.0 / 2, tech.via1_m2.1 / 2),
            (Layer::M2, _) => (tech.m2_width / 2, tech.m2_width / 2),
        };
        Rect::new(x - hw, y - hh, x + hw, y + hh)
    }

    fn space(&self, tech: &Tech, layer: Layer) -> i64 {
        match layer {
            Layer::Poly => tech.poly_space,
            Layer::M1 => tech.m1_space,
            Layer::M2 => tech.m2_space,
        }
    }

    /// The routing model under this placement. Without `metal2` the model has no Metal2 nodes,
    /// edges or vias: the first pass routes on poly and Metal1 alone, and Metal2 is the
    /// costed fallback of a second pass.
    pub fn model(&self, tech: &Tech, metal2: bool) -> Model {
        let mut m = Model::new();
        let nn = self.nets.len() as i64;
        let nid = |n: &Node| format!("nid_{}_{}_{}", n.0.tag(), n.1, n.2);
        let nodes = self.nodes(metal2);
        let edges: Vec<(usize, &Edge)> =
            self.edges.iter().enumerate().filter(|(_, e)| metal2 || (e.a.0 != Layer::M2 && e.b.0 != Layer::M2)).collect();
        for n in &nodes {
            let v = m.int(&nid(n), 0, nn);
            if let Some(&net) = self.fixed.get(n) {
                m.assert(format!("(= {v} {net})"));
            }
        }

        // edges join nodes of one net
        let mut cost_terms = vec![];
        for &(i, e) in &edges {
            let u = m.bool(&format!("u_{i}"));
            if e.fixed {
                m.assert(u.clone());
            } else {
                m.assert(format!("(=> {u} (and (= {} {}) (not (= {} 0))))", nid(&e.a), nid(&e.b), nid(&e.a)));
                if e.cost > 0 {
                    cost_terms.push(format!("(* {} {})", e.cost, b2i(&u)));
                }
            }
        }
        // a node carries a net only where an edge that is used touches it, so that the
        // labels mark real shapes and the solver does not search over free labels
        let mut incident: BTreeMap<Node, Vec<String>> = BTreeMap::new();
        for &(i, e) in &edges {
            incident.entry(e.a).or_default().push(format!("u_{i}"));
            incident.entry(e.b).or_default().push(format!("u_{i}"));
        }
        for n in &nodes {
            if self.fixed.contains_key(n) {
                continue;
            }
            match incident.get(n) {
                Some(us) => m.assert(format!("(=> (not (= {} 0)) {})", nid(n), or(us))),
                None => m.assert(format!("(= {} 0)", nid(n))),
            }
        }
        let contact_at: BTreeMap<Node, usize> =
            edges.iter().filter(|(_, e)| e.kind == EdgeKind::GateContact).map(|&(i, e)| (e.b, i)).collect();
        let via_at: BTreeMap<Node, usize> =
            edges.iter().filter(|(_, e)| e.kind == EdgeKind::Via).map(|&(i, e)| (e.a, i)).collect();

        // pins: a Metal1 pair, up a column or along a row, with room for a Via1 landing
        // (Via1_YX up a column, Via1_XX along a row) at its middle
        let mut pin_vars: BTreeMap<Node, String> = BTreeMap::new();
        let mut pin_along: BTreeMap<Node, String> = BTreeMap::new();
        for &(i, e) in &edges {
            if e.kind != EdgeKind::Wire || e.a.0 != Layer::M1 {
                continue;
            }
            let (c, r) = (e.a.1.min(e.b.1), e.a.2.min(e.b.2));
            let (name, map) = if e.a.1 == e.b.1 { (format!("pin_{c}_{r}"), &mut pin_vars) } else { (format!("pinh_{c}_{r}"), &mut pin_along) };
            let p = m.bool(&name);
            m.assert(format!("(=> {p} u_{i})"));
            map.insert((Layer::M1, c, r), p);
        }
        let all_pins: Vec<(Node, String)> =
            pin_vars.iter().chain(pin_along.iter()).map(|(n, p)| (*n, p.clone())).collect();
        let mut pin_at: BTreeMap<Node, Vec<String>> = BTreeMap::new();
        for (n, p) in &all_pins {
            pin_at.entry(*n).or_default().push(p.clone());
        }
        // a pin lies on a pin net, and each pin net has exactly one
        for (n, p) in &all_pins {
            let nets: Vec<String> = self.pin_nets.iter().map(|net| format!("(= {} {net})", nid(n))).collect();
            m.assert(format!("(=> {p} {})", or(&nets)));
        }
        for &net in &self.pin_nets {
            let choices: Vec<String> = all_pins.iter().map(|(n, p)| format!("(and {p} (= {} {net}))", nid(n))).collect();
            m.assert(or(&choices));
            let ones: Vec<String> = all_pins.iter().map(|(n, p)| format!("(ite (and {p} (= {} {net})) 1 0)", nid(n))).collect();
            m.assert(format!("(<= {} 1)", sum(&ones)));
        }

        // feature terms
        let feature = |f: Feature, n: &Node| -> Option<String> {
            match (f, n.0) {
                (Feature::Wire, _) => Some(format!("(not (= {} 0))", nid(n))),
                (Feature::Pad, Layer::Poly) => contact_at.get(&(Layer::M1, n.1, n.2)).map(|i| format!("u_{i}")),
                (Feature::Pad, Layer::M1) => contact_at.get(n).map(|i| format!("u_{i}")),
                (Feature::Via, Layer::M1) | (Feature::Via, Layer::M2) => via_at.get(&(Layer::M1, n.1, n.2)).map(|i| format!("u_{i}")),
                (Feature::Pin, Layer::M1) => pin_vars.get(n).cloned(),
                (Feature::PinAlong, Layer::M1) => pin_along.get(n).cloned(),
                _ => None,
            }
        };
        let features = [Feature::Wire, Feature::Pad, Feature::Via, Feature::Pin, Feature::PinAlong];

        // spacing between features of different nets, and to the rails and cell edges
        let mut by_layer: BTreeMap<Layer, Vec<(Node, Feature, Rect, String)>> = BTreeMap::new();
        for n in &nodes {
            for f in features {
                if let Some(term) = feature(f, n) {
                    by_layer.entry(n.0).or_default().push((*n, f, self.shape(tech, f, *n), term));
                }
            }
        }
        let rails = [(-tech.template.rail_width / 2, tech.template.rail_width / 2), (tech.template.height - tech.template.rail_width / 2, tech.template.height + tech.template.rail_width / 2)];
        let mut seen: BTreeSet<(Node, Feature, Node, Feature)> = BTreeSet::new();
        for (layer, items) in &by_layer {
            let space = self.space(tech, *layer);
            for (i, (na, fa, ra, ta)) in items.iter().enumerate() {
                let edge_gap = ra.x0.min(self.width - ra.x1);
                if edge_gap < space / 2 {
                    m.assert(format!("(not {ta})"));
                    continue;
                }
                if *layer == Layer::M1 {
                    for (side, (y0, y1)) in rails.iter().enumerate() {
                        let gap = if ra.y0 >= *y1 { ra.y0 - y1 } else if ra.y1 <= *y0 { y0 - ra.y1 } else { -1 };
                        if gap < tech.m1_wide_space {
                            match self.rail_net[side] {
                                Some(net) => m.assert(format!("(=> {ta} (= {} {net}))", nid(na))),
                                None => m.assert(format!("(not {ta})")),
                            }
                        }
                    }
                }
                for (nb, fb, rb, tb) in items.iter().skip(i + 1) {
                    if na == nb {
                        continue;
                    }
                    let dx = (rb.x0 - ra.x1).max(ra.x0 - rb.x1);
                    let dy = (rb.y0 - ra.y1).max(ra.y0 - rb.y1);
                    if dx >= space || dy >= space {
                        continue;
                    }
                    let key = if (na, fa) < (nb, fb) { (*na, *fa, *nb, *fb) } else { (*nb, *fb, *na, *fa) };
                    if !seen.insert(key) {
                        continue;
                    }
                    let (fixed_a, fixed_b) = (self.fixed.get(na), self.fixed.get(nb));
                    if let (Some(a), Some(b)) = (fixed_a, fixed_b) {
                        if a == b {
                            continue;
                        }
                    }
                    m.assert(format!("(or (not {ta}) (not {tb}) (= {} {}))", nid(na), nid(nb)));
                }
            }
        }

        // one flow for each net with more than one terminal; the pin of a pin net is one
        // of its terminals, so that the pin is joined to the devices
        let mut terminals = self.terminals.clone();
        let mut pin_terminal: BTreeMap<usize, usize> = BTreeMap::new();
        for &net in &self.pin_nets {
            let list = terminals.entry(net).or_default();
            pin_terminal.insert(net, list.len());
            list.push(pin_at.keys().cloned().collect());
        }
        for (&net, terms) in &terminals {
            if terms.len() < 2 {
                continue;
            }
            let k = terms.len() as i64 - 1;
            let mut flow_in: BTreeMap<Node, Vec<String>> = BTreeMap::new();
            let mut flow_out: BTreeMap<Node, Vec<String>> = BTreeMap::new();
            for &(i, e) in &edges {
                for (dir, (from, to)) in [(e.a, e.b), (e.b, e.a)].into_iter().enumerate() {
                    let f = m.int(&format!("f_{net}_{i}_{dir}"), 0, k);
                    m.assert(format!("(=> (> {f} 0) (and u_{i} (= {} {net})))", nid(&from)));
                    flow_out.entry(from).or_default().push(f.clone());
                    flow_in.entry(to).or_default().push(f);
                }
            }
            for (t, members) in terms.iter().enumerate() {
                let mut total = vec![];
                for n in members {
                    let g = m.int(&format!("g_{net}_{t}_{}_{}_{}", n.0.tag(), n.1, n.2), 0, k);
                    m.assert(format!("(=> (> {g} 0) (= {} {net}))", nid(n)));
                    if pin_terminal.get(&net) == Some(&t) {
                        m.assert(format!("(=> (> {g} 0) {})", or(&pin_at[n])));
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
            for n in &nodes {
                let i = flow_in.get(n).cloned().unwrap_or_default();
                let o = flow_out.get(n).cloned().unwrap_or_default();
                if i.is_empty() && o.is_empty() {
                    continue;
                }
                m.assert(format!("(= {} {})", sum(&i), sum(&o)));
            }
        }

        let cost = m.int("cost", 0, 1_000_000_000);
        m.assert(format!("(= {cost} {})", sum(&cost_terms)));
        let _ = and;
        m
    }

    pub fn read(&self, solution: &Solution) -> Result<Routed> {
        let mut nid = BTreeMap::new();
        // a node or edge that the model left out (Metal2 in the first pass) is unused
        for n in self.nodes(true) {
            let name = format!("nid_{}_{}_{}", n.0.tag(), n.1, n.2);
            if n.0 == Layer::M2 && !solution.values.contains_key(&name) {
                continue;
            }
            let v = solution.get(&name)? as usize;
            if v > 0 {
                nid.insert(n, v);
            }
        }
        let mut used = vec![];
        for (i, e) in self.edges.iter().enumerate() {
            let name = format!("u_{i}");
            let absent = (e.a.0 == Layer::M2 || e.b.0 == Layer::M2) && !solution.values.contains_key(&name);
            used.push(if absent { false } else { solution.flag(&name)? });
        }
        let mut pins = vec![];
        for c in 0..self.xs.len() {
            for r in 0..self.ys.len() {
                for (prefix, along) in [("pin", false), ("pinh", true)] {
                    let name = format!("{prefix}_{c}_{r}");
                    if solution.values.contains_key(&name) && solution.flag(&name)? {
                        let net = *nid.get(&(Layer::M1, c, r)).unwrap_or(&0);
                        pins.push((net, c, r, along));
                    }
                }
            }
        }
        Ok(Routed { nid, used, pins, cost: solution.get("cost")? })
    }
}
