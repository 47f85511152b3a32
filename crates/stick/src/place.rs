//! Placement: the constraint model of gate order, orientation and diffusion sharing, and the
//! deterministic compaction that fixes every x position of a solved order.

use crate::graph::{smt_name, Multigraph};
use crate::netlist::Netlist;
use crate::smt::{and, b2i, lit, or, sum, Model, Solution};
use crate::tech::Tech;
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
        Ok(Problem { name: netlist.name.clone(), devices, nets, ports, internal, mirrors: pairs, max_sites })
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

    /// The placement model, with the orders and widths excluded so far.
    pub fn model(&self, tech: &Tech, excluded: &[Order], min_sites: u32) -> Model {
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
        }

        // x of every poly line, in grid units
        let internal_term = |row: Row, var: &str| -> String {
            let ids: Vec<String> = self.internal[&row].iter().map(|n| format!("(= {var} {})", self.net_id(n))).collect();
            or(&ids)
        };
        let reach = g(tech.template.site_width) * self.max_sites as i64 + 1;
        for c in 0..k {
            m.int(&format!("x_{c}"), 0, reach);
        }
        let end = g(tech.end_margin());
        let edge_first = end + g(tech.half_contacted());
        let edge_cross = end + g(tech.half_crossing());
        m.assert(format!("(>= x_0 {edge_first})"));
        m.assert(format!("(=> (and occ_n_0 occ_p_0 (= lnet_n_0 lnet_p_0)) (>= x_0 {edge_cross}))"));
        for c in 0..k.saturating_sub(1) {
            let n = c + 1;
            for row in [Row::N, Row::P] {
                let t = row.tag();
                let need = format!(
                    "(ite share_{t}_{c} (ite {} {} {}) (ite (and occ_{t}_{c} occ_{t}_{n}) {} (ite (or occ_{t}_{c} occ_{t}_{n}) {} 0)))",
                    internal_term(row, &format!("rnet_{t}_{c}")),
                    g(tech.pitch_uncontacted()),
                    g(2 * tech.half_contacted()),
                    g(tech.pitch_break()),
                    g(tech.pitch_half_break()),
                );
                m.assert(format!("(=> used_{n} (>= (- x_{n} x_{c}) {need}))"));
            }
            let cross = format!(
                "(and share_n_{c} share_p_{c} (= rnet_n_{c} rnet_p_{c}) (not {}) (not {}))",
                internal_term(Row::N, &format!("rnet_n_{c}")),
                internal_term(Row::P, &format!("rnet_p_{c}"))
            );
            m.assert(format!("(=> (and used_{n} {cross}) (>= (- x_{n} x_{c}) {}))", g(2 * tech.half_crossing())));
        }
        let width = m.int("width", 0, reach);
        for c in 0..k {
            let last = if c + 1 < k { format!("(and used_{c} (not used_{}))", c + 1) } else { format!("used_{c}") };
            let cross = format!("(and occ_n_{c} occ_p_{c} (= rnet_n_{c} rnet_p_{c}))");
            m.assert(format!("(=> {last} (>= {width} (+ x_{c} {})))", edge_first));
            m.assert(format!("(=> (and {last} {cross}) (>= {width} (+ x_{c} {})))", edge_cross));
        }
        let sites = m.int("sites", min_sites.max(1) as i64, self.max_sites as i64);
        m.assert(format!("(>= (* {} {sites}) {width})", g(tech.template.site_width)));

        // mirror pairs
        for &(a, b) in &self.mirrors {
            let (da, db) = (&self.devices[a].name, &self.devices[b].name);
            m.assert(format!("(= (+ col_{da} col_{db}) (- ncol 1))"));
            m.assert(format!("(distinct flip_{da} flip_{db})"));
        }

        // orders that did not route, at the width where they failed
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
            m.assert(format!("(not (and (= sites {}) {}))", order.sites, or(&alternatives)));
        }

        let cost = m.int("cost", 0, 1_000_000_000);
        m.assert(format!("(= {cost} (+ (* {} sites) breaks_n breaks_p))", 4 * k as i64 + 1));
        let _ = lit;
        m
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
        let hc = tech.half_contacted();
        let hx = tech.half_crossing();
        let cae = tech.contact_to_activ_end();
        let clear = cae + tech.poly_activ_space + tech.gate_length / 2;
        let strap_pitch = (tech.m1_width + tech.m1_space).max(tech.cont + tech.cont_space);

        let mut cols: Vec<Column> = vec![];
        let mut pitch: Vec<i64> = vec![];
        let mut widenable: Vec<usize> = vec![];
        // column of each device's left and right node, or its neighbour's poly where the node has no contacts
        let mut left_of: Vec<Option<usize>> = vec![None; self.devices.len()];
        let mut right_of: Vec<Option<usize>> = vec![None; self.devices.len()];
        let mut poly_of: Vec<usize> = vec![0; self.devices.len()];

        let push = |cols: &mut Vec<Column>, pitch: &mut Vec<i64>, p: i64, kind: ColumnKind| {
            pitch.push(p);
            cols.push(Column { x: 0, kind });
            cols.len() - 1
        };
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
            let lefts: Vec<Option<Terminal>> = sides
                .iter()
                .map(|s| match s {
                    Side::Shared(t) if t.contacted => Some(t.clone()),
                    Side::Split(l, _) => l.clone(),
                    _ => None,
                })
                .collect();
            let rights: Vec<Option<Terminal>> = sides.iter().map(|s| if let Side::Split(_, r) = s { r.clone() } else { None }).collect();
            let left_dev = |row: Row| if c > 0 { at.get(&(row, c - 1)).copied() } else { None };
            let right_dev = |row: Row| if c < ncol { at.get(&(row, c)).copied() } else { None };

            if !broken {
                if lefts.iter().any(|t| t.is_some()) {
                    let cross = crossing(&lefts[0], &lefts[1]);
                    let half = if cross { hx } else { hc };
                    let col = push(&mut cols, &mut pitch, half, ColumnKind::Contact { n: lefts[0].clone(), p: lefts[1].clone() });
                    if !cross {
                        widenable.push(pitch.len() - 1);
                    }
                    pitch.push(half);
                    if !cross {
                        widenable.push(pitch.len() - 1);
                    }
                    for row in [Row::N, Row::P] {
                        if let Some(a) = left_dev(row) { right_of[a] = Some(col) }
                        if let Some(b) = right_dev(row) { left_of[b] = Some(col) }
                    }
                } else if c > 0 {
                    pitch.push(tech.pitch_uncontacted());
                }
            } else {
                let has_left = lefts.iter().any(|t| t.is_some());
                let has_right = rights.iter().any(|t| t.is_some());
                let one_sided = |row: usize| match &sides[row] {
                    Side::Split(Some(_), None) | Side::Split(None, Some(_)) => true,
                    _ => false,
                };
                let mut left_col = None;
                if has_left {
                    let cross = crossing(&lefts[0], &lefts[1]);
                    let p = if c == 0 { tech.end_margin() } else if cross { hx } else { hc };
                    left_col = Some(push(&mut cols, &mut pitch, p, ColumnKind::Contact { n: lefts[0].clone(), p: lefts[1].clone() }));
                    if c > 0 && !cross {
                        widenable.push(pitch.len() - 1);
                    }
                }
                let mut right_col = None;
                if has_right {
                    let cross = crossing(&rights[0], &rights[1]);
                    let p = if !has_left {
                        if c == 0 { tech.end_margin() } else { hc.max(if (0..2).any(one_sided) { clear } else { 0 }) }
                    } else {
                        let both = (0..2).any(|r| matches!(&sides[r], Side::Split(Some(_), Some(_))));
                        let mut p = strap_pitch;
                        if both {
                            p = p.max(2 * cae + tech.activ_space);
                        }
                        p
                    };
                    right_col = Some(push(&mut cols, &mut pitch, p, ColumnKind::Contact { n: rights[0].clone(), p: rights[1].clone() }));
                    if c < ncol {
                        pitch.push(if cross { hx } else { hc });
                        if !cross {
                            widenable.push(pitch.len() - 1);
                        }
                    }
                } else if c < ncol {
                    pitch.push(hc.max(if (0..2).any(one_sided) { clear } else { 0 }));
                }
                if c == ncol {
                    pitch.push(tech.end_margin());
                }
                for (r, row) in [Row::N, Row::P].into_iter().enumerate() {
                    match &sides[r] {
                        Side::Shared(_) => {
                            let a = left_dev(row).unwrap();
                            let b = right_dev(row).unwrap();
                            let col = if lefts[r].is_some() { left_col } else { None };
                            right_of[a] = col;
                            left_of[b] = col;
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

        // x from the pitches, then the slack of the site count
        let site = tech.template.site_width;
        let least: i64 = pitch.iter().sum();
        let width = site * order.sites as i64;
        if least > width {
            bail!("order needs {least} nm, more than {} sites", order.sites);
        }
        let step = hx - hc;
        if !widenable.is_empty() && step > 0 {
            let each = ((width - least) / widenable.len() as i64).min(step) / tech.grid * tech.grid;
            for &i in &widenable {
                pitch[i] += each;
            }
        }
        let mut x = 0;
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
