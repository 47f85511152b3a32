//! Placement: the constraint model of gate order, orientation and diffusion sharing, and the
//! deterministic compaction that fixes every x position of a solved order.

use crate::graph::{smt_name, Multigraph};
use crate::netlist::Netlist;
use crate::smt::{and, b2i, or, sum, Model, Solution};
use crate::tech::{GapAt, RowGap, Tech};
use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Row {
    N,
    P,
}

impl Row {
    pub fn tag(self) -> &'static str {
        match self {
            Row::N => "n",
            Row::P => "p",
        }
    }
}

/// One folded device as the placement sees it.
#[derive(Clone, Debug)]
pub struct Dev {
    pub name: String,
    pub parent: String,
    pub row: Row,
    pub gate: String,
    pub drain: String,
    pub source: String,
    pub w: i64,
    pub l: i64,
}

/// What the placement knows of the cell's nets.
pub struct Problem {
    pub name: String,
    pub devices: Vec<Dev>,
    pub nets: Vec<String>,
    pub ports: BTreeSet<String>,
    pub internal: BTreeMap<Row, BTreeSet<String>>,
    pub mirrors: Vec<(usize, usize)>,
    pub max_sites: u32,
    /// the site count the search starts from
    pub min_sites: u32,
    /// routing of the mirrored nets, from the cell's TOML
    pub matching: Option<crate::mirror::Matching>,
    /// nets that leave a half of a composed cell, each routed to the half's right edge column
    pub exits: Vec<String>,
}

/// A placement found by the solver, as an order signature.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Order {
    pub sites: u32,
    pub ncol: usize,
    pub col: Vec<usize>,
    pub flip: Vec<bool>,
}

impl Problem {
    pub fn new(netlist: &Netlist, pull_up: &Multigraph, pull_down: &Multigraph, mirrors: &[[String; 2]], max_sites: u32) -> Result<Problem> {
        let mut devices = vec![];
        for (graph, row) in [(pull_down, Row::N), (pull_up, Row::P)] {
            for e in &graph.edges {
                devices.push(Dev {
                    name: smt_name(&e.device),
                    parent: e.parent.clone(),
                    row,
                    gate: e.gate.clone(),
                    drain: graph.nodes[e.a].clone(),
                    source: graph.nodes[e.b].clone(),
                    w: e.w,
                    l: e.l,
                });
            }
        }
        let nets = netlist.nets();
        let ports: BTreeSet<String> = netlist.ports.iter().cloned().collect();
        let gates: BTreeSet<String> = devices.iter().map(|d| d.gate.clone()).collect();
        let mut internal = BTreeMap::new();
        for row in [Row::N, Row::P] {
            let mut count: BTreeMap<&str, (usize, usize)> = BTreeMap::new();
            for d in &devices {
                for net in [&d.drain, &d.source] {
                    let entry = count.entry(net.as_str()).or_default();
                    if d.row == row {
                        entry.0 += 1;
                    } else {
                        entry.1 += 1;
                    }
                }
            }
            let set = count
                .iter()
                .filter(|(net, (here, there))| *here == 2 && *there == 0 && !ports.contains(**net) && !gates.contains(**net))
                .map(|(net, _)| net.to_string())
                .collect();
            internal.insert(row, set);
        }
        let mut pairs = vec![];
        for [a, b] in mirrors {
            let find = |name: &str| -> Result<usize> {
                devices
                    .iter()
                    .position(|d| d.parent == name || d.name == smt_name(name))
                    .ok_or_else(|| anyhow::anyhow!("mirror pair names {name}, which is no device of the cell"))
            };
            let (ia, ib) = (find(a)?, find(b)?);
            if devices[ia].row != devices[ib].row {
                bail!("mirror pair {a} and {b} lie in different rows");
            }
            pairs.push((ia, ib));
        }
        Ok(Problem { name: netlist.name.clone(), devices, nets, ports, internal, mirrors: pairs, max_sites, min_sites: 1, matching: None, exits: vec![] })
    }

    pub fn columns(&self) -> usize {
        self.devices.len()
    }

    fn net_id(&self, net: &str) -> i64 {
        self.nets.iter().position(|n| n == net).expect("net of the netlist") as i64 + 1
    }

    pub fn contacted(&self, row: Row, net: &str, shared: bool) -> bool {
        !(shared && self.internal[&row].contains(net))
    }

    /// The placement model at a fixed site count, without the orders excluded so far.
    pub fn model(&self, tech: &Tech, excluded: &[Order], sites: u32) -> Result<Model> {
        let mut m = Model::new();
        let k = self.columns();
        let g = |nm: i64| tech.to_grid(nm);
        let nnet = self.nets.len() as i64;

        for d in &self.devices {
            m.int(&format!("col_{}", d.name), 0, k as i64 - 1);
            m.bool(&format!("flip_{}", d.name));
        }
        for row in [Row::N, Row::P] {
            let names: Vec<String> = self.devices.iter().filter(|d| d.row == row).map(|d| format!("col_{}", d.name)).collect();
            if names.len() > 1 {
                m.assert(format!("(distinct {})", names.join(" ")));
            }
        }

        // what each column holds
        for row in [Row::N, Row::P] {
            let t = row.tag();
            for c in 0..k {
                let occ = m.bool(&format!("occ_{t}_{c}"));
                let left = m.int(&format!("lnet_{t}_{c}"), 0, nnet);
                let right = m.int(&format!("rnet_{t}_{c}"), 0, nnet);
                let gate = m.int(&format!("gate_{t}_{c}"), 0, nnet);
                let mut here = vec![];
                for d in self.devices.iter().filter(|d| d.row == row) {
                    let at = format!("(= col_{} {c})", d.name);
                    let (dn, sn, gn) = (self.net_id(&d.drain), self.net_id(&d.source), self.net_id(&d.gate));
                    m.assert(format!(
                        "(=> {at} (and (= {left} (ite flip_{n} {sn} {dn})) (= {right} (ite flip_{n} {dn} {sn})) (= {gate} {gn})))",
                        n = d.name
                    ));
                    here.push(at);
                }
                m.assert(format!("(= {occ} {})", or(&here)));
                m.assert(format!("(=> (not {occ}) (and (= {left} 0) (= {right} 0) (= {gate} 0)))"));
            }
        }

        // columns in use form a prefix, and P and N of one column share a gate
        let mut used_terms = vec![];
        for c in 0..k {
            let used = m.bool(&format!("used_{c}"));
            m.assert(format!("(= {used} (or occ_n_{c} occ_p_{c}))"));
            m.assert(format!("(=> (and occ_n_{c} occ_p_{c}) (= gate_n_{c} gate_p_{c}))"));
            if c > 0 {
                m.assert(format!("(=> used_{c} used_{})", c - 1));
            }
            used_terms.push(b2i(&used));
        }
        m.int("ncol", 1, k as i64);
        m.assert(format!("(= ncol {})", sum(&used_terms)));

        // sharing and breaks
        for row in [Row::N, Row::P] {
            let t = row.tag();
            let mut starts = vec![];
            for c in 0..k {
                if c + 1 < k {
                    let share = m.bool(&format!("share_{t}_{c}"));
                    m.assert(format!("(= {share} (and occ_{t}_{c} occ_{t}_{n} (= rnet_{t}_{c} lnet_{t}_{n})))", n = c + 1));
                }
                let start = if c == 0 { format!("occ_{t}_0") } else { format!("(and occ_{t}_{c} (not share_{t}_{}))", c - 1) };
                starts.push(b2i(&start));
            }
            let any: Vec<String> = (0..k).map(|c| format!("occ_{t}_{c}")).collect();
            m.int(&format!("breaks_{t}"), 0, k as i64);
            m.assert(format!("(= breaks_{t} (- {} {}))", sum(&starts), b2i(&or(&any))));
            let devices: Vec<&Dev> = self.devices.iter().filter(|d| d.row == row).collect();
            if !devices.is_empty() {
                m.assert(format!("(>= breaks_{t} {})", self.trails(&devices) - 1));
            }
        }

        // row state and crossing flags of every gap, g = 0 the left cell edge and g = k the right
        let internal_term = |row: Row, var: &str| -> String {
            let ids: Vec<String> = self.internal[&row].iter().map(|n| format!("(= {var} {})", self.net_id(n))).collect();
            or(&ids)
        };
        let gap_at = |g: usize| if g == 0 { GapAt::Start } else if g == k { GapAt::End } else { GapAt::Inner };
        for g in 0..=k {
            let at = gap_at(g);
            for row in [Row::N, Row::P] {
                let t = row.tag();
                let left = if g > 0 { format!("occ_{t}_{}", g - 1) } else { "false".into() };
                let right = if g < k { format!("occ_{t}_{g}") } else { "false".into() };
                let (share, internal) = if at == GapAt::Inner {
                    (format!("share_{t}_{}", g - 1), internal_term(row, &format!("rnet_{t}_{}", g - 1)))
                } else {
                    ("false".into(), "false".into())
                };
                for s in RowGap::ALL {
                    let term = match s {
                        RowGap::Empty => format!("(and (not {left}) (not {right}))"),
                        RowGap::Contacted => format!("(and {share} (not {internal}))"),
                        RowGap::Uncontacted => format!("(and {share} {internal})"),
                        RowGap::Split => format!("(and {left} {right} (not {share}))"),
                        RowGap::LeftOnly => format!("(and {left} (not {right}))"),
                        RowGap::RightOnly => format!("(and (not {left}) {right})"),
                    };
                    if !s.fits(at) {
                        continue;
                    }
                    let name = m.bool(&format!("gap_{t}_{g}_{}", s.tag()));
                    m.assert(format!("(= {name} {term})"));
                }
            }
            let has_left = |t: &str| if at == GapAt::Inner { format!("(and occ_{t}_{} (not gap_{t}_{g}_u))", g - 1) } else { format!("occ_{t}_{}", g - 1) };
            let has_right = |t: &str| if at == GapAt::Inner { format!("(and occ_{t}_{g} (not share_{t}_{}))", g - 1) } else { format!("occ_{t}_{g}") };
            if g > 0 {
                let cross = m.bool(&format!("cross_left_{g}"));
                m.assert(format!("(= {cross} (and {} {} (= rnet_n_{p} rnet_p_{p})))", has_left("n"), has_left("p"), p = g - 1));
            }
            if g < k {
                let cross = m.bool(&format!("cross_right_{g}"));
                m.assert(format!("(= {cross} (and {} {} (= lnet_n_{g} lnet_p_{g})))", has_right("n"), has_right("p")));
            }
        }

        // x of every poly line, in grid units, at the pitches the compaction lays
        let width_limit = g(tech.template.site_width) * sites as i64;
        for c in 0..k {
            m.int(&format!("x_{c}"), 0, width_limit);
        }
        let width = m.int("width", 0, width_limit);
        for gap in 0..=k {
            // an inner gap closes the cell when no column follows it
            let mut roles = vec![gap_at(gap)];
            if roles[0] == GapAt::Inner {
                roles.push(GapAt::End);
            }
            for at in roles {
                for sn in RowGap::ALL {
                    for sp in RowGap::ALL {
                        for cross_left in [false, true] {
                            for cross_right in [false, true] {
                                if !RowGap::possible([sn, sp], cross_left, cross_right, at) {
                                    continue;
                                }
                                let total: i64 = tech.gap_pitches([sn, sp], cross_left, cross_right, at).iter().map(|p| p.nm).sum();
                                let mut terms = match at {
                                    GapAt::Start => vec![],
                                    GapAt::Inner => vec![format!("used_{gap}")],
                                    GapAt::End if gap < k => vec![format!("used_{}", gap - 1), format!("(not used_{gap})")],
                                    GapAt::End => vec![format!("used_{}", gap - 1)],
                                };
                                terms.push(format!("gap_n_{gap}_{}", sn.tag()));
                                terms.push(format!("gap_p_{gap}_{}", sp.tag()));
                                if sn.has_left() && sp.has_left() {
                                    terms.push(if cross_left { format!("cross_left_{gap}") } else { format!("(not cross_left_{gap})") });
                                }
                                if sn.has_right() && sp.has_right() {
                                    terms.push(if cross_right { format!("cross_right_{gap}") } else { format!("(not cross_right_{gap})") });
                                }
                                let span = match at {
                                    GapAt::Start => "x_0".to_string(),
                                    GapAt::Inner => format!("(- x_{gap} x_{})", gap - 1),
                                    GapAt::End => format!("(- {width} x_{})", gap - 1),
                                };
                                m.assert(format!("(=> {} (>= {span} {}))", and(&terms), g(total)));
                            }
                        }
                    }
                }
            }
        }
        let sites_value = sites as i64;
        let sites = m.int("sites", sites_value, sites_value);
        m.assert(format!("(>= (* {} {sites}) {width})", g(tech.template.site_width)));

        // mirror pairs; the first is ordered, which leaves out the mirror image of every order
        for (index, &(a, b)) in self.mirrors.iter().enumerate() {
            let (da, db) = (&self.devices[a].name, &self.devices[b].name);
            m.assert(format!("(= (+ col_{da} col_{db}) (- ncol 1))"));
            m.assert(format!("(distinct flip_{da} flip_{db})"));
            if index == 0 {
                m.assert(format!("(< col_{da} col_{db})"));
            }
        }

        // a cell routed as mirror images keeps its unpaired devices on the axis, k of them in
        // a row within k - 1 columns of it, so that both halves can be mirror images
        if self.matching.is_some() {
            for row in [Row::N, Row::P] {
                let lone: Vec<&Dev> = self
                    .devices
                    .iter()
                    .enumerate()
                    .filter(|(i, d)| d.row == row && !self.mirrors.iter().any(|&(a, b)| a == *i || b == *i))
                    .map(|(_, d)| d)
                    .collect();
                let k = lone.len() as i64;
                for d in lone {
                    let off = format!("(- (* 2 col_{}) (- ncol 1))", d.name);
                    m.assert(format!("(< {off} {k})"));
                    m.assert(format!("(> {off} (- {k}))"));
                }
            }
        }

        // each net of a pair keeps its diffusion on one side of the axis: one that reached
        // across would take its partner across too, and the two would have to cross each
        // other inside the centre window. A device between the two nets of a pair (an
        // equaliser) is left out, since its image touches both nets as well.
        if self.matching.is_some() {
            let partner = crate::mirror::net_pairs(self)?;
            let bridge = |d: &Dev| partner.get(&d.drain) == Some(&d.source);
            for (net, other) in &partner {
                if net == other {
                    continue;
                }
                let touching: Vec<&Dev> = self.devices.iter().filter(|d| (&d.drain == net || &d.source == net) && !bridge(d)).collect();
                for (i, a) in touching.iter().enumerate() {
                    for b in &touching[i + 1..] {
                        let (oa, ob) = (format!("(- (* 2 col_{}) (- ncol 1))", a.name), format!("(- (* 2 col_{}) (- ncol 1))", b.name));
                        m.assert(format!("(not (and (< {oa} 0) (> {ob} 0)))"));
                        m.assert(format!("(not (and (> {oa} 0) (< {ob} 0)))"));
                    }
                }
            }
        }

        // orders that did not route, at any width
        for order in excluded {
            let mut alternatives = vec![];
            for mirrored in [false, true] {
                let mut terms = vec![format!("(= ncol {})", order.ncol)];
                for (i, d) in self.devices.iter().enumerate() {
                    let (col, flip) = if mirrored { (order.ncol - 1 - order.col[i], !order.flip[i]) } else { (order.col[i], order.flip[i]) };
                    terms.push(format!("(= col_{} {col})", d.name));
                    terms.push(if flip { format!("flip_{}", d.name) } else { format!("(not flip_{})", d.name) });
                }
                alternatives.push(and(&terms));
            }
            m.assert(format!("(not {})", or(&alternatives)));
        }

        let weight = 4 * k as i64 + 1;
        let base = weight * sites_value;
        let cost = m.int("cost", base, base + 2 * k as i64);
        m.assert(format!("(= {cost} (+ (* {weight} sites) breaks_n breaks_p))"));
        Ok(m)
    }

    /// A site count below which no order fits: per row, the edge gaps, then between
    /// neighbouring devices the least pitches of the breaks that the row's trails need,
    /// of the shared nodes without contacts that its internal nets allow, and of contacted
    /// nodes for the rest.
    pub fn least_sites(&self, tech: &Tech) -> u32 {
        let edges = tech.least_gap(RowGap::RightOnly, GapAt::Start) + tech.least_gap(RowGap::LeftOnly, GapAt::End);
        let split = tech.least_gap(RowGap::Split, GapAt::Inner);
        let hole = tech.least_gap(RowGap::LeftOnly, GapAt::Inner) + tech.least_gap(RowGap::RightOnly, GapAt::Inner);
        let brk = split.min(hole);
        let contacted = tech.least_gap(RowGap::Contacted, GapAt::Inner);
        let uncontacted = tech.least_gap(RowGap::Uncontacted, GapAt::Inner);
        let mut widest = 0;
        for row in [Row::N, Row::P] {
            let devices: Vec<&Dev> = self.devices.iter().filter(|d| d.row == row).collect();
            if devices.is_empty() {
                continue;
            }
            let pairs = devices.len() - 1;
            let breaks = (self.trails(&devices) - 1).min(pairs);
            let mut shared = vec![contacted; pairs - breaks];
            shared.extend(std::iter::repeat(uncontacted).take(self.internal[&row].len().min(pairs - breaks)));
            shared.sort();
            let width = edges + breaks as i64 * brk + shared.iter().take(pairs - breaks).sum::<i64>();
            widest = widest.max(width);
        }
        let site = tech.template.site_width;
        ((widest + site - 1) / site).max(1) as u32
    }

    /// the least number of trails that cover a row's diffusion graph
    fn trails(&self, devices: &[&Dev]) -> usize {
        let mut nets: Vec<&str> = devices.iter().flat_map(|d| [d.drain.as_str(), d.source.as_str()]).collect();
        nets.sort();
        nets.dedup();
        let index = |net: &str| nets.binary_search(&net).unwrap();
        let mut part: Vec<usize> = (0..nets.len()).collect();
        fn root(part: &mut [usize], mut i: usize) -> usize {
            while part[i] != i {
                part[i] = part[part[i]];
                i = part[i];
            }
            i
        }
        let mut degree = vec![0usize; nets.len()];
        for d in devices {
            let (a, b) = (index(&d.drain), index(&d.source));
            degree[a] += 1;
            degree[b] += 1;
            let (ra, rb) = (root(&mut part, a), root(&mut part, b));
            part[ra] = rb;
        }
        let mut odd: BTreeMap<usize, usize> = BTreeMap::new();
        for i in 0..nets.len() {
            let r = root(&mut part, i);
            *odd.entry(r).or_default() += degree[i] % 2;
        }
        odd.values().map(|&n| (n / 2).max(1)).sum()
    }

    pub fn read_order(&self, solution: &Solution) -> Result<Order> {
        let ncol = solution.get("ncol")? as usize;
        let mut col = vec![];
        let mut flip = vec![];
        for d in &self.devices {
            col.push(solution.get(&format!("col_{}", d.name))? as usize);
            flip.push(solution.flag(&format!("flip_{}", d.name))?);
        }
        Ok(Order { sites: solution.get("sites")? as u32, ncol, col, flip })
    }
}

/// A diffusion node at a contact column of one row.
#[derive(Clone, Debug)]
pub struct Terminal {
    pub row: Row,
    pub net: String,
    pub contacted: bool,
    /// Activ height of the node: the wider of the devices beside it
    pub w: i64,
}

#[derive(Clone, Debug)]
pub enum ColumnKind {
    /// a poly line; gate nets of the N and P device in it
    Poly { n: Option<String>, p: Option<String> },
    /// a contact column with the contacted diffusion node of each row, if any
    Contact { n: Option<Terminal>, p: Option<Terminal> },
    /// a routing column with no device terminal, made of a site of slack
    Empty,
}

#[derive(Clone, Debug)]
pub struct Column {
    pub x: i64,
    pub kind: ColumnKind,
}

#[derive(Clone, Debug, Default)]
pub struct DeviceAt {
    pub poly: usize,
    /// Activ of the device from x0 to x1
    pub x0: i64,
    pub x1: i64,
}

/// A compacted placement: every poly line and contact column at its final x.
#[derive(Clone, Debug)]
pub struct Placed {
    pub order: Order,
    pub width: i64,
    pub columns: Vec<Column>,
    pub devices: Vec<DeviceAt>,
}

enum Side {
    Empty,
    Shared(Terminal),
    Split(Option<Terminal>, Option<Terminal>),
}

impl Side {
    fn state(&self) -> RowGap {
        match self {
            Side::Empty => RowGap::Empty,
            Side::Shared(t) if t.contacted => RowGap::Contacted,
            Side::Shared(_) => RowGap::Uncontacted,
            Side::Split(Some(_), Some(_)) => RowGap::Split,
            Side::Split(Some(_), None) => RowGap::LeftOnly,
            Side::Split(None, _) => RowGap::RightOnly,
        }
    }
}

impl Problem {
    /// Fixes x positions from left to right at the least pitches, then spreads the slack of the
    /// chosen site count over the gaps between gate pads and contact columns.
    pub fn compact(&self, tech: &Tech, order: &Order) -> Result<Placed> {
        let ncol = order.ncol;
        let mut at: BTreeMap<(Row, usize), usize> = BTreeMap::new();
        for (i, d) in self.devices.iter().enumerate() {
            if order.col[i] >= ncol || at.insert((d.row, order.col[i]), i).is_some() {
                bail!("device {} has no column of its own", d.name);
            }
        }
        let ends = |i: usize| -> (String, String) {
            let d = &self.devices[i];
            if order.flip[i] { (d.source.clone(), d.drain.clone()) } else { (d.drain.clone(), d.source.clone()) }
        };
        let cae = tech.contact_to_activ_end();
        let mirrored = !self.mirrors.is_empty();

        let mut cols: Vec<Column> = vec![];
        let mut pitch: Vec<i64> = vec![];
        let mut widenable: Vec<usize> = vec![];
        // column of each device's left and right node, or its neighbour's poly where the node has no contacts
        let mut left_of: Vec<Option<usize>> = vec![None; self.devices.len()];
        let mut right_of: Vec<Option<usize>> = vec![None; self.devices.len()];
        let mut poly_of: Vec<usize> = vec![0; self.devices.len()];

        let crossing = |n: &Option<Terminal>, p: &Option<Terminal>| match (n, p) {
            (Some(a), Some(b)) => a.net == b.net,
            _ => false,
        };

        for c in 0..=ncol {
            let mut sides = vec![];
            for row in [Row::N, Row::P] {
                let left = if c > 0 { at.get(&(row, c - 1)).copied() } else { None };
                let right = if c < ncol { at.get(&(row, c)).copied() } else { None };
                let w = |i: usize| self.devices[i].w;
                let term = |net: String, shared: bool, width: i64| Terminal { row, contacted: self.contacted(row, &net, shared), net, w: width };
                sides.push(match (left, right) {
                    (Some(a), Some(b)) if ends(a).1 == ends(b).0 => Side::Shared(term(ends(a).1, true, w(a).max(w(b)))),
                    (Some(a), Some(b)) => Side::Split(Some(term(ends(a).1, false, w(a))), Some(term(ends(b).0, false, w(b)))),
                    (Some(a), None) => Side::Split(Some(term(ends(a).1, false, w(a))), None),
                    (None, Some(b)) => Side::Split(None, Some(term(ends(b).0, false, w(b)))),
                    (None, None) => Side::Empty,
                });
            }
            let broken = sides.iter().any(|s| matches!(s, Side::Split(..)));
            // a broken gap right of a mirrored cell's axis is laid as the mirror image of one on
            // the left, with a shared contacted node in its right contact column, where that
            // takes the same width as the model charges for the gap
            let shared = |s: &Side| match s {
                Side::Shared(t) if t.contacted => Some(t.clone()),
                _ => None,
            };
            let grouping = |flip: bool| -> (Vec<Option<Terminal>>, Vec<Option<Terminal>>) {
                let lefts = sides
                    .iter()
                    .map(|s| match s {
                        Side::Split(l, _) => l.clone(),
                        _ if flip => None,
                        _ => shared(s),
                    })
                    .collect();
                let rights = sides
                    .iter()
                    .map(|s| match s {
                        Side::Split(_, r) => r.clone(),
                        _ if flip => shared(s),
                        _ => None,
                    })
                    .collect();
                (lefts, rights)
            };
            let left_dev = |row: Row| if c > 0 { at.get(&(row, c - 1)).copied() } else { None };
            let right_dev = |row: Row| if c < ncol { at.get(&(row, c)).copied() } else { None };
            let states = [sides[0].state(), sides[1].state()];
            let gap_at = if c == 0 { GapAt::Start } else if c == ncol { GapAt::End } else { GapAt::Inner };
            let (mut lefts, mut rights) = grouping(false);
            let mut gap = tech.gap_pitches(states, crossing(&lefts[0], &lefts[1]), crossing(&rights[0], &rights[1]), gap_at);
            if mirrored && broken && gap_at == GapAt::Inner && 2 * c > ncol {
                let (l, r) = grouping(true);
                let image = tech.mirrored_gap_pitches(states, crossing(&l[0], &l[1]), crossing(&r[0], &r[1]));
                if image.iter().map(|p| p.nm).sum::<i64>() == gap.iter().map(|p| p.nm).sum::<i64>() {
                    (lefts, rights, gap) = (l, r, image);
                }
            }
            let has_left = lefts.iter().any(|t| t.is_some());
            let has_right = broken && rights.iter().any(|t| t.is_some());
            let contact_columns = has_left as usize + has_right as usize;
            if gap.len() != contact_columns + 1 && !(gap.is_empty() && contact_columns == 0) {
                bail!("internal: gap {c} has {} pitches for {contact_columns} contact columns", gap.len());
            }

            // pitches of the gap, with a contact column after each but the last
            for p in &gap {
                if p.widenable {
                    widenable.push(pitch.len());
                }
                pitch.push(p.nm);
            }
            let mut left_col = None;
            let mut right_col = None;
            if has_left {
                cols.push(Column { x: 0, kind: ColumnKind::Contact { n: lefts[0].clone(), p: lefts[1].clone() } });
                left_col = Some(cols.len() - 1);
            }
            if has_right {
                cols.push(Column { x: 0, kind: ColumnKind::Contact { n: rights[0].clone(), p: rights[1].clone() } });
                right_col = Some(cols.len() - 1);
            }
            for (r, row) in [Row::N, Row::P].into_iter().enumerate() {
                if !broken {
                    if let Some(a) = left_dev(row) {
                        right_of[a] = left_col;
                    }
                    if let Some(b) = right_dev(row) {
                        left_of[b] = left_col;
                    }
                    continue;
                }
                match &sides[r] {
                    Side::Shared(_) => {
                        let col = if lefts[r].is_some() {
                            left_col
                        } else if rights[r].is_some() {
                            right_col
                        } else {
                            None
                        };
                        right_of[left_dev(row).unwrap()] = col;
                        left_of[right_dev(row).unwrap()] = col;
                    }
                    Side::Split(l, rt) => {
                        if l.is_some() {
                            right_of[left_dev(row).unwrap()] = left_col;
                        }
                        if rt.is_some() {
                            left_of[right_dev(row).unwrap()] = right_col;
                        }
                    }
                    Side::Empty => {}
                }
            }
            if c < ncol {
                let n = at.get(&(Row::N, c)).copied();
                let p = at.get(&(Row::P, c)).copied();
                let col = cols.len();
                cols.push(Column { x: 0, kind: ColumnKind::Poly { n: n.map(|i| self.devices[i].gate.clone()), p: p.map(|i| self.devices[i].gate.clone()) } });
                for i in [n, p].into_iter().flatten() {
                    poly_of[i] = col;
                }
            }
        }
        if pitch.len() != cols.len() + 1 {
            bail!("internal: {} pitches for {} columns", pitch.len(), cols.len());
        }

        // devices of different widths on one contact column leave an Activ step that faces the
        // narrower device's poly, which must keep Gat.d from it; the model does not charge
        // this, so it comes out of the slack
        let step_clear = crate::tech::snap_up(cae + tech.poly_activ_space + tech.gate_length / 2, tech.grid);
        widen_steps(&self.devices, &left_of, &right_of, &poly_of, step_clear, &mut pitch);

        // x from the pitches, then the slack of the site count
        let site = tech.template.site_width;
        let least: i64 = pitch.iter().sum();
        let width = site * order.sites as i64;
        if least > width {
            bail!("order needs {least} nm, more than {} sites", order.sites);
        }
        // each whole site of slack, which only a widened cell has, becomes an empty routing
        // column; a mirrored cell takes them on its axis or in mirrored pairs, so that both
        // halves keep the same pitches
        let mut slack = width - least;
        let mut sites_left = slack / site;
        while sites_left > 0 {
            let n = cols.len();
            let mut chosen = vec![];
            if !mirrored {
                chosen.extend(empty_column(tech, &cols, &pitch, slack, &|_| true));
            } else if let Some(axis) = empty_column(tech, &cols, &pitch, slack, &|g| 2 * g == n) {
                chosen.push(axis);
            } else if sites_left >= 2 {
                if let Some((gap, left, right)) = empty_column(tech, &cols, &pitch, slack / 2, &|g| 2 * g < n) {
                    chosen.push((n - gap, right, left.max(pitch[n - gap] - right)));
                    chosen.push((gap, left, right));
                }
            }
            if chosen.is_empty() {
                break;
            }
            // the higher gap first, so the lower one keeps its index
            for (gap, left, right) in chosen {
                slack -= left + right - pitch[gap];
                pitch[gap] = left;
                pitch.insert(gap + 1, right);
                cols.insert(gap, Column { x: 0, kind: ColumnKind::Empty });
                widenable.retain(|&i| i != gap);
                for i in widenable.iter_mut() {
                    if *i > gap {
                        *i += 1;
                    }
                }
                for index in left_of.iter_mut().chain(right_of.iter_mut()).flatten().chain(poly_of.iter_mut()) {
                    if *index >= gap {
                        *index += 1;
                    }
                }
                sites_left -= 1;
            }
        }
        let step = tech.half_crossing() - tech.half_contacted();
        if !widenable.is_empty() && step > 0 {
            let each = (slack / widenable.len() as i64).min(step) / tech.grid * tech.grid;
            for &i in &widenable {
                pitch[i] += each;
            }
        }
        // what is left is split between the two ends, so that a mirrored order lies
        // symmetric about the cell's centre line
        let rest = width - pitch.iter().sum::<i64>();
        let mut x = rest / 2 / tech.grid * tech.grid;
        for (i, col) in cols.iter_mut().enumerate() {
            x += pitch[i];
            col.x = x;
        }

        // Activ of each device: to the far side of its contacts, or to its neighbour's poly
        let mut devices = vec![];
        for (i, d) in self.devices.iter().enumerate() {
            let poly = poly_of[i];
            let neighbour = |dc: isize| -> Result<i64> {
                let c = order.col[i] as isize + dc;
                let other = at.get(&(d.row, c as usize)).copied().filter(|_| c >= 0).ok_or_else(|| anyhow::anyhow!("internal: node of {} has no column", d.name))?;
                Ok(cols[poly_of[other]].x)
            };
            let x0 = match left_of[i] { Some(col) => cols[col].x - cae, None => neighbour(-1)? };
            let x1 = match right_of[i] { Some(col) => cols[col].x + cae, None => neighbour(1)? };
            devices.push(DeviceAt { poly, x0, x1 });
        }
        Ok(Placed { order: order.clone(), width, columns: cols, devices })
    }
}

/// Raises the pitches between a contact column and the poly of the narrower of two devices
/// that share it to `clear`.
fn widen_steps(devices: &[Dev], left_of: &[Option<usize>], right_of: &[Option<usize>], poly_of: &[usize], clear: i64, pitch: &mut [i64]) {
    for (a, left) in devices.iter().enumerate() {
        let Some(col) = right_of[a] else { continue };
        for (b, right) in devices.iter().enumerate() {
            if b == a || right.row != left.row || left_of[b] != Some(col) || left.w == right.w {
                continue;
            }
            let poly = if left.w > right.w { poly_of[b] } else { poly_of[a] };
            let (lo, hi) = (col.min(poly), col.max(poly));
            let span: i64 = pitch[lo + 1..=hi].iter().sum();
            if span < clear {
                pitch[hi] += clear - span;
            }
        }
    }
}

/// The gap where a site of slack buys an empty routing column: the one with the largest
/// crossing demand of the count, then the cheapest, then the nearest the middle. Returns the
/// gap's pitch index and the pitches either side of the new column, which keep its Metal1
/// clear of a gate pad or strap beside it and its band poly clear of a poly pad.
fn empty_column(tech: &Tech, cols: &[Column], pitch: &[i64], slack: i64, allowed: &dyn Fn(usize) -> bool) -> Option<(usize, i64, i64)> {
    let beside_poly = (tech.m1_pad_half() + tech.m1_space + tech.m1_width / 2).max(tech.poly_pad_half() + tech.poly_space + tech.poly_width / 2);
    let beside_contact = tech.m1_width + tech.m1_space;
    let clear = |c: &Column| crate::tech::snap_up(if matches!(c.kind, ColumnKind::Poly { .. }) { beside_poly } else { beside_contact }, tech.grid);
    let span = crate::count::spans(cols);
    let middle = cols.len() as i64;
    let mut best: Option<(usize, i64, i64, (usize, i64, i64))> = None;
    for gap in (1..cols.len()).filter(|&g| allowed(g)) {
        // a second column beside an empty one opens no new gap
        if matches!(cols[gap - 1].kind, ColumnKind::Empty) || matches!(cols[gap].kind, ColumnKind::Empty) {
            continue;
        }
        let (left, right) = (clear(&cols[gap - 1]), clear(&cols[gap]));
        let extra = (left + right - pitch[gap]).max(0);
        if extra > slack {
            continue;
        }
        let demand = crate::count::gap_demand(&span, gap);
        let key = (demand, -extra, -(2 * gap as i64 - middle).abs());
        if best.as_ref().map_or(true, |b| key > b.3) {
            best = Some((gap, left, right.max(pitch[gap] - left), key));
        }
    }
    best.map(|(gap, left, right, _)| (gap, left, right))
}

#[cfg(test)]
mod empty_column_tests {
    use super::*;
    use crate::tech::tests::kit;

    fn poly(net: &str) -> Column {
        Column { x: 0, kind: ColumnKind::Poly { n: Some(net.into()), p: Some(net.into()) } }
    }

    fn contact(net: &str) -> Column {
        let t = Terminal { row: Row::N, net: net.into(), contacted: true, w: 740 };
        Column { x: 0, kind: ColumnKind::Contact { n: Some(t), p: None } }
    }

    // A's line, the contact of Y, B's line and a second contact of Y and A: Y and A cross the
    // gaps up to their last columns
    fn row() -> (Vec<Column>, Vec<i64>) {
        (vec![poly("A"), contact("Y"), poly("B"), contact("Y"), contact("A")], vec![300, 255, 255, 255, 510, 300])
    }

    #[test]
    fn needs_the_clearance_of_both_neighbours() {
        let tech = kit();
        let (cols, pitch) = row();
        // a poly line beside the column needs 395 nm, a contact column 340 nm; 255 nm are there
        assert_eq!(empty_column(&tech, &cols, &pitch, 479, &|_| true), Some((4, 340, 340)));
        assert_eq!(empty_column(&tech, &cols, &pitch, 169, &|_| true), None);
        assert_eq!(empty_column(&tech, &cols, &pitch, 170, &|_| true), Some((4, 340, 340)));
    }

    #[test]
    fn takes_the_gap_most_nets_cross() {
        let tech = kit();
        // A spans the row, Y columns 1 to 3 and B columns 2 to 4, so three nets cross gap 3 only
        let cols = vec![poly("A"), contact("Y"), poly("B"), contact("Y"), poly("B"), contact("A"), contact("A")];
        let pitch = vec![300, 255, 255, 255, 255, 255, 510, 300];
        assert_eq!(empty_column(&tech, &cols, &pitch, 480, &|_| true), Some((3, 395, 340)));
        let mut reversed = cols.clone();
        reversed.reverse();
        let mut back = pitch.clone();
        back.reverse();
        assert_eq!(empty_column(&tech, &reversed, &back, 480, &|_| true), Some((4, 340, 395)));
    }

    #[test]
    fn a_second_column_takes_another_gap() {
        let tech = kit();
        // the first column went into gap 3; of the gaps left, 2 and 5 have two nets each and
        // cost 480 nm each, and 5 is nearer the middle
        let cols = vec![poly("A"), contact("Y"), poly("B"), Column { x: 0, kind: ColumnKind::Empty }, contact("Y"), poly("B"), contact("A"), contact("A")];
        let pitch = vec![300, 255, 255, 395, 340, 255, 255, 510, 300];
        assert_eq!(empty_column(&tech, &cols, &pitch, 480, &|_| true), Some((5, 340, 395)));
        // 5 nm less, and only the 510 nm gap between the two contacts of A is left
        assert_eq!(empty_column(&tech, &cols, &pitch, 475, &|_| true), Some((7, 340, 340)));
    }

    #[test]
    fn leaves_a_wide_gap_as_wide() {
        let tech = kit();
        let cols = vec![contact("A"), contact("A")];
        assert_eq!(empty_column(&tech, &cols, &[300, 900, 300], 480, &|_| true), Some((1, 340, 560)));
    }
}

#[cfg(test)]
mod mirror_tests {
    use super::*;
    use crate::tech::tests::kit;

    fn dev(name: &str, row: Row, gate: &str, drain: &str, source: &str) -> Dev {
        let w = if row == Row::N { 740 } else { 1120 };
        Dev { name: name.into(), parent: name.into(), row, gate: gate.into(), drain: drain.into(), source: source.into(), w, l: 130 }
    }

    // gates A C C B; the P row shares VDD across gaps 1 and 3 and Z across gap 2, while the N
    // row breaks at gaps 1 and 3: a broken gap with a shared contacted node on each side
    fn case(mirrored: bool) -> (Problem, Order) {
        let devices = vec![
            dev("MN_A", Row::N, "A", "Y1", "n1"),
            dev("MN_C1", Row::N, "C", "Z", "VSS"),
            dev("MN_C2", Row::N, "C", "Z", "VSS"),
            dev("MN_B", Row::N, "B", "Y2", "n2"),
            dev("MP_A", Row::P, "A", "Y1", "VDD"),
            dev("MP_C1", Row::P, "C", "Z", "VDD"),
            dev("MP_C2", Row::P, "C", "Z", "VDD"),
            dev("MP_B", Row::P, "B", "Y2", "VDD"),
        ];
        let internal = BTreeMap::from([(Row::N, BTreeSet::new()), (Row::P, BTreeSet::new())]);
        let mirrors = if mirrored { vec![(0, 3), (1, 2), (4, 7), (5, 6)] } else { vec![] };
        let problem = Problem { name: "case".into(), devices, nets: vec![], ports: Default::default(), internal, mirrors, max_sites: 20, min_sites: 1, matching: None, exits: vec![] };
        let order = Order { sites: 0, ncol: 4, col: vec![0, 1, 2, 3, 0, 1, 2, 3], flip: vec![false, false, true, true, false, true, false, true] };
        (problem, order)
    }

    fn compacted(mirrored: bool) -> Placed {
        let tech = kit();
        let (problem, mut order) = case(mirrored);
        for sites in 1..20 {
            order.sites = sites;
            if let Ok(placed) = problem.compact(&tech, &order) {
                return placed;
            }
        }
        panic!("the case does not compact within 20 sites");
    }

    /// The rows of each contact column, and whether each column's mirror image lies at the mirrored x.
    fn rows_and_images(placed: &Placed) -> (Vec<String>, bool) {
        let rows: Vec<String> = placed
            .columns
            .iter()
            .map(|c| match &c.kind {
                ColumnKind::Contact { n, p } => format!("{}{}", if n.is_some() { "n" } else { "" }, if p.is_some() { "p" } else { "" }),
                ColumnKind::Poly { .. } => "poly".into(),
                ColumnKind::Empty => "empty".into(),
            })
            .collect();
        let n = placed.columns.len();
        let images = (0..n).all(|c| (placed.columns[c].x + placed.columns[n - 1 - c].x - placed.width).abs() <= 5 && rows[c] == rows[n - 1 - c]);
        (rows, images)
    }

    #[test]
    fn a_mirrored_order_compacts_to_its_mirror_image() {
        let (rows, images) = rows_and_images(&compacted(true));
        // right of the axis the shared VDD takes the right contact column of the broken gap
        assert_eq!(rows[2..5], ["np", "n", "poly"]);
        assert_eq!(rows[rows.len() - 5..rows.len() - 2], ["poly", "n", "np"]);
        assert!(images, "{rows:?}");
    }

    #[test]
    fn without_mirror_pairs_the_shared_node_stays_left() {
        let (rows, images) = rows_and_images(&compacted(false));
        assert_eq!(rows[rows.len() - 5..rows.len() - 2], ["poly", "np", "n"]);
        assert!(!images, "{rows:?}");
    }

    #[test]
    fn an_equaliser_between_paired_nets_keeps_no_side() {
        // cross-coupled MN_A and MN_B, a mirrored equaliser between latch_a and latch_b, and MN_C on latch_a
        let devices = vec![
            dev("MN_A", Row::N, "latch_b", "latch_a", "VSS"),
            dev("MN_B", Row::N, "latch_a", "latch_b", "VSS"),
            dev("MN_EQ_A", Row::N, "EQ", "latch_a", "latch_b"),
            dev("MN_EQ_B", Row::N, "EQ", "latch_b", "latch_a"),
            dev("MN_C", Row::N, "C", "latch_a", "VSS"),
        ];
        let nets = ["latch_a", "latch_b", "EQ", "C", "VSS"].iter().map(|n| n.to_string()).collect();
        let internal = BTreeMap::from([(Row::N, BTreeSet::new()), (Row::P, BTreeSet::new())]);
        let matching = crate::mirror::Matching { caps: Default::default(), limit_af: 50, centre: 600 };
        let problem = Problem { name: "case".into(), devices, nets, ports: Default::default(), internal, mirrors: vec![(0, 1), (2, 3)], max_sites: 8, min_sites: 1, matching: Some(matching), exits: vec![] };
        let text = problem.model(&kit(), &[], 8).unwrap().render("case");
        let side = |a: &str, b: &str| text.contains(&format!("(not (and (< (- (* 2 col_{a}) (- ncol 1)) 0) (> (- (* 2 col_{b}) (- ncol 1)) 0)))"));
        assert!(side("MN_A", "MN_C"));
        assert!(!side("MN_A", "MN_EQ_A") && !side("MN_A", "MN_EQ_B") && !side("MN_EQ_A", "MN_C"));
    }
}

#[cfg(test)]
mod width_step_tests {
    use super::*;

    fn dev(name: &str, w: i64) -> Dev {
        Dev { name: name.into(), parent: name.into(), row: Row::P, gate: name.into(), drain: "Y".into(), source: "VDD".into(), w, l: 130 }
    }

    // columns: poly of A, the shared contact, poly of B; pitches to each and to the edge
    fn widened(left: i64, right: i64, between: [i64; 2], clear: i64) -> Vec<i64> {
        let devices = [dev("A", left), dev("B", right)];
        let mut pitch = vec![300, between[0], between[1], 300];
        widen_steps(&devices, &[None, Some(1)], &[Some(1), None], &[0, 2], clear, &mut pitch);
        pitch
    }

    #[test]
    fn the_pitch_to_the_narrower_gate_is_raised() {
        assert_eq!(widened(1120, 560, [255, 255], 285), vec![300, 255, 285, 300]);
        assert_eq!(widened(560, 1120, [255, 255], 285), vec![300, 285, 255, 300]);
    }

    #[test]
    fn a_pitch_just_short_is_raised_and_one_at_the_clearance_is_kept() {
        assert_eq!(widened(1120, 560, [255, 280], 285), vec![300, 255, 285, 300]);
        assert_eq!(widened(1120, 560, [255, 285], 285), vec![300, 255, 285, 300]);
        assert_eq!(widened(1120, 560, [255, 310], 285), vec![300, 255, 310, 300]);
    }

    #[test]
    fn equal_widths_and_other_rows_are_left_alone() {
        assert_eq!(widened(740, 740, [255, 255], 285), vec![300, 255, 255, 300]);
        let devices = [dev("A", 1120), Dev { row: Row::N, ..dev("B", 560) }];
        let mut pitch = vec![300, 255, 255, 300];
        widen_steps(&devices, &[None, Some(1)], &[Some(1), None], &[0, 2], 285, &mut pitch);
        assert_eq!(pitch, vec![300, 255, 255, 300]);
    }
}
