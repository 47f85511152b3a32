//! Counts settled before a routing model is written: gate pads that cannot be placed, pins
//! that find no slot, and columns that more nets must cross than tracks can carry. Each is a
//! necessary condition of the routing model, so an order that fails one cannot route.

use crate::place::{Column, ColumnKind};
use crate::route::{Allowed, EdgeKind, Feature, Grid, Layer, Node, What};
use crate::tech::Tech;
use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fmt;

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Shortfall {
    /// no gate pad can be reached from the poly line at this column
    Pad { net: String, column: usize },
    /// the pin nets have fewer free slots than pins
    Pins { nets: Vec<String> },
    /// more nets must cross the column than tracks cross it
    Crossing { column: usize, demand: usize, supply: usize },
}

impl fmt::Display for Shortfall {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Shortfall::Pad { net, column } => write!(f, "no gate pad for {net} at column {column}"),
            Shortfall::Pins { nets } => write!(f, "no pin slots for {}", nets.join(" ")),
            Shortfall::Crossing { column, demand, supply } => write!(f, "{demand} nets cross column {column}, {supply} tracks"),
        }
    }
}

/// Column span of every net that has a terminal in the row of columns.
pub fn spans(cols: &[Column]) -> BTreeMap<String, (usize, usize)> {
    let mut span: BTreeMap<String, (usize, usize)> = BTreeMap::new();
    for (i, c) in cols.iter().enumerate() {
        let nets: Vec<&String> = match &c.kind {
            ColumnKind::Poly { n, p } => [n, p].into_iter().flatten().collect(),
            ColumnKind::Contact { n, p } => [n, p].into_iter().flatten().map(|t| &t.net).collect(),
            ColumnKind::Empty => vec![],
        };
        for net in nets {
            let e = span.entry(net.clone()).or_insert((i, i));
            e.0 = e.0.min(i);
            e.1 = e.1.max(i);
        }
    }
    span
}

/// Nets with terminals both left of `gap` and at or right of it.
pub fn gap_demand(spans: &BTreeMap<String, (usize, usize)>, gap: usize) -> usize {
    spans.values().filter(|(a, b)| *a < gap && *b >= gap).count()
}

/// Every shortfall that the counts find under this grid; empty when none does.
pub fn shortfalls(grid: &Grid, tech: &Tech) -> Vec<Shortfall> {
    let features = grid.features(tech);
    let dead = dead_for(grid, tech, &features);
    let mut out = pads(grid, &features, &dead);
    out.extend(pins(grid, &features, &dead));
    out.extend(crossings(grid, tech));
    out
}

/// For each feature, the nets it can never carry: those the static rules bar, and every net
/// but a poly line's own where the feature lies closer to that line than the poly space.
fn dead_for(grid: &Grid, tech: &Tech, features: &[Feature]) -> Vec<BarredNets> {
    let mut out: Vec<BarredNets> = features
        .iter()
        .map(|f| match grid.allowed(tech, f) {
            Allowed::Any => BarredNets::None,
            Allowed::Net(net) => BarredNets::AllBut(net),
            Allowed::None => BarredNets::All,
        })
        .collect();
    let line_net: BTreeMap<usize, usize> = grid.lines.iter().map(|&(c, net, _)| (c, net)).collect();
    for p in grid.pairs(tech, features) {
        for (line, other) in [(p.a, p.b), (p.b, p.a)] {
            if features[line].what == What::Line && features[other].what != What::Line {
                let net = line_net[&features[line].node.1];
                out[other] = out[other].and_all_but(net);
            }
        }
    }
    out
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum BarredNets {
    None,
    AllBut(usize),
    All,
}

impl BarredNets {
    fn and_all_but(self, net: usize) -> BarredNets {
        match self {
            BarredNets::None => BarredNets::AllBut(net),
            BarredNets::AllBut(other) if other == net => self,
            _ => BarredNets::All,
        }
    }

    fn allows(self, net: usize) -> bool {
        match self {
            BarredNets::None => true,
            BarredNets::AllBut(only) => only == net,
            BarredNets::All => false,
        }
    }
}

fn in_window(grid: &Grid, net: usize, column: usize) -> bool {
    grid.window.get(&net).is_some_and(|&(lo, hi)| column >= lo && column <= hi)
}

/// Features of each node (its square) and of each edge (segment, pad or via shapes).
#[allow(clippy::type_complexity)]
fn by_node_and_edge(features: &[Feature]) -> (BTreeMap<Node, Vec<usize>>, BTreeMap<usize, Vec<usize>>) {
    let mut nodes: BTreeMap<Node, Vec<usize>> = BTreeMap::new();
    let mut edges: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for (i, f) in features.iter().enumerate() {
        match f.what {
            What::Node => nodes.entry(f.node).or_default().push(i),
            What::Segment(e) | What::Pad(e) | What::Via(e) => edges.entry(e).or_default().push(i),
            _ => {}
        }
    }
    (nodes, edges)
}

/// Each poly line of a net that has terminals off the poly must reach a gate pad through
/// band poly that no other net's line bars.
fn pads(grid: &Grid, features: &[Feature], dead: &[BarredNets]) -> Vec<Shortfall> {
    let (node_ok, edge_ok) = by_node_and_edge(features);
    let live = |list: Option<&Vec<usize>>, net: usize| list.is_none_or(|v| v.iter().all(|&i| dead[i].allows(net)));
    let node_live = |n: Node, net: usize| match grid.fixed.get(&n) {
        Some(&owner) => owner == net,
        None => in_window(grid, net, n.1) && live(node_ok.get(&n), net),
    };

    let mut off_poly: BTreeSet<usize> = grid.straps.iter().map(|s| s.net).collect();
    off_poly.extend(grid.pin_nets.iter().copied());
    off_poly.extend(grid.rail_net.iter().flatten().copied());

    let mut out = vec![];
    for &(column, net, _) in &grid.lines {
        if !off_poly.contains(&net) {
            continue;
        }
        let mut seen: BTreeSet<Node> = grid.band.iter().map(|&r| (Layer::Poly, column, r)).collect();
        let mut queue: VecDeque<Node> = seen.iter().copied().collect();
        let mut found = false;
        while let Some(n) = queue.pop_front() {
            for (i, e) in grid.edges.iter().enumerate() {
                if e.a != n && e.b != n {
                    continue;
                }
                match e.kind {
                    EdgeKind::GateContact => found |= node_live(e.b, net) && live(edge_ok.get(&i), net),
                    EdgeKind::Wire if e.a.0 == Layer::Poly => {
                        let far = if e.a == n { e.b } else { e.a };
                        if !seen.contains(&far) && node_live(far, net) && (e.fixed || live(edge_ok.get(&i), net)) {
                            seen.insert(far);
                            queue.push_back(far);
                        }
                    }
                    _ => {}
                }
            }
            if found {
                break;
            }
        }
        if !found {
            out.push(Shortfall::Pad { net: grid.nets[net - 1].clone(), column });
        }
    }
    out
}

/// Every pin net takes a pin place of its own in its window, where the static rules let it.
fn pins(grid: &Grid, features: &[Feature], dead: &[BarredNets]) -> Vec<Shortfall> {
    // a pin lies between two rows and keeps the nodes under it to its own net, which no
    // other shape fixes
    let open = |net: usize, i: usize, f: &Feature| {
        let (c0, c1) = (f.node.1, f.other.1);
        in_window(grid, net, c0)
            && in_window(grid, net, c1)
            && dead[i].allows(net)
    };
    let mut slots: Vec<(usize, usize)> = vec![];
    let mut choices: Vec<Vec<usize>> = vec![vec![]; grid.pin_nets.len()];
    for (i, f) in features.iter().enumerate() {
        let What::Pin(net) = f.what else { continue };
        let Some(p) = grid.pin_nets.iter().position(|&n| n == net) else { continue };
        if !open(net, i, f) {
            continue;
        }
        let place = (f.node.1, f.node.2);
        let slot = slots.iter().position(|&s| s == place).unwrap_or_else(|| {
            slots.push(place);
            slots.len() - 1
        });
        choices[p].push(slot);
    }

    // a matching of pin nets to slots, grown one augmenting path at a time
    let mut owner: Vec<Option<usize>> = vec![None; slots.len()];
    fn grow(p: usize, choices: &[Vec<usize>], owner: &mut Vec<Option<usize>>, seen: &mut Vec<bool>) -> bool {
        for &s in &choices[p] {
            if seen[s] {
                continue;
            }
            seen[s] = true;
            if owner[s].is_none_or(|q| grow(q, choices, owner, seen)) {
                owner[s] = Some(p);
                return true;
            }
        }
        false
    }
    let mut unmatched = vec![];
    for p in 0..choices.len() {
        let mut seen = vec![false; slots.len()];
        if !grow(p, &choices, &mut owner, &mut seen) {
            unmatched.push(grid.nets[grid.pin_nets[p] - 1].clone());
        }
    }
    if unmatched.is_empty() {
        vec![]
    } else {
        vec![Shortfall::Pins { nets: unmatched }]
    }
}

/// The most rows of one pitch list that can carry different nets side by side.
fn apart(ys: &[i64], pitch: i64) -> usize {
    let mut count = 0;
    let mut last = None;
    for &y in ys {
        if last.is_none_or(|l: i64| y - l >= pitch) {
            count += 1;
            last = Some(y);
        }
    }
    count
}

/// Nets with terminals both sides of a column against the tracks that cross it: Metal1 rows
/// that no strap of the column needs, Metal2 rows far enough apart, and band poly beside a
/// contact column. A rail net joins along its rail and a pin lies anywhere, so neither
/// adds demand.
fn crossings(grid: &Grid, tech: &Tech) -> Vec<Shortfall> {
    let mut span: BTreeMap<usize, (usize, usize)> = BTreeMap::new();
    let terminals = grid.straps.iter().map(|s| (s.net, s.column)).chain(grid.lines.iter().map(|&(c, net, _)| (net, c)));
    for (net, c) in terminals {
        let e = span.entry(net).or_insert((c, c));
        e.0 = e.0.min(c);
        e.1 = e.1.max(c);
    }
    let rails: BTreeSet<usize> = grid.rail_net.iter().flatten().copied().collect();
    let m1_free = grid.ys.windows(2).all(|w| w[1] - w[0] >= tech.m1_width + tech.m1_space);
    let m2 = apart(&grid.ys, tech.m2_width + tech.m2_space);
    let band: Vec<i64> = grid.band.iter().map(|&r| grid.ys[r]).collect();
    let poly = apart(&band, tech.poly_width + tech.poly_space);

    let mut out = vec![];
    for c in 0..grid.xs.len() {
        let mut own: BTreeSet<usize> = grid.straps.iter().filter(|s| s.column == c).map(|s| s.net).collect();
        own.extend(grid.lines.iter().filter(|l| l.0 == c).map(|l| l.1));
        let demand = span.iter().filter(|(net, (a, b))| *a < c && *b > c && !rails.contains(net) && !own.contains(net)).count();
        // at the Metal1 pitch every strap keeps at least its shortest run, and straps of one
        // net may share rows
        let m1 = if m1_free {
            let mut shortest: BTreeMap<usize, usize> = BTreeMap::new();
            for s in grid.straps.iter().filter(|s| s.column == c) {
                let least = s.runs.iter().map(|r| r.r1 - r.r0 + 1).min().unwrap_or(0);
                let e = shortest.entry(s.net).or_insert(0);
                *e = (*e).max(least);
            }
            grid.ys.len().saturating_sub(shortest.values().sum())
        } else {
            apart(&grid.ys, tech.m1_width + tech.m1_space)
        };
        let across_poly = if grid.poly_columns.contains(&c) { 0 } else { poly };
        let supply = m1 + m2 + across_poly;
        if demand > supply {
            out.push(Shortfall::Crossing { column: c, demand, supply });
        }
    }
    out
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::place::{Order, Placed, Problem};
    use crate::tech::tests::kit;

    pub(crate) fn tech(rows: Vec<i64>, band: Vec<usize>) -> Tech {
        let mut tech = kit();
        tech.rows = rows;
        tech.band = band;
        tech
    }

    // nine rows at the Metal1 pitch from the rails' inner edges, two of them in the band
    pub(crate) fn rows() -> Tech {
        tech((0..9).map(|k| 520 + 340 * k).collect(), vec![3, 4])
    }

    pub(crate) fn line(net: &str, x: i64) -> Column {
        Column { x, kind: ColumnKind::Poly { n: Some(net.into()), p: Some(net.into()) } }
    }

    pub(crate) fn grid(tech: &Tech, columns: Vec<Column>, width: i64, pins: &[&str]) -> Grid {
        let mut nets: Vec<String> = vec!["VDD".into(), "VSS".into()];
        for c in &columns {
            if let ColumnKind::Poly { n: Some(net), .. } = &c.kind {
                if !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        let problem = Problem {
            name: "case".into(),
            devices: vec![],
            nets,
            ports: pins.iter().map(|p| p.to_string()).collect(),
            internal: BTreeMap::new(),
            mirrors: vec![],
            max_sites: 1,
            min_sites: 1,
            matching: None,
            exits: vec![],
        };
        let placed = Placed { order: Order { sites: 1, ncol: 0, col: vec![], flip: vec![] }, width, columns, devices: vec![] };
        Grid::new(&problem, tech, &placed, "VDD", "VSS", 3).unwrap()
    }

    fn pad_shortfalls(grid: &Grid, tech: &Tech) -> Vec<Shortfall> {
        shortfalls(grid, tech).into_iter().filter(|s| matches!(s, Shortfall::Pad { .. })).collect()
    }

    #[test]
    fn gate_pad_keeps_the_poly_space_to_another_line() {
        // pad 80 + 70 (Cnt.d), Gat.b 180, half line 65: lines 395 nm apart leave room
        let tech = rows();
        let open = grid(&tech, vec![line("A", 400), line("B", 795)], 1200, &["A", "B"]);
        assert!(pad_shortfalls(&open, &tech).is_empty());
        let shut = grid(&tech, vec![line("A", 400), line("B", 790)], 1200, &["A", "B"]);
        let short = pad_shortfalls(&shut, &tech);
        assert_eq!(short, vec![Shortfall::Pad { net: "A".into(), column: 0 }, Shortfall::Pad { net: "B".into(), column: 1 }]);
    }

    #[test]
    fn a_line_of_the_same_net_does_not_bar_the_pad() {
        let tech = rows();
        let same = grid(&tech, vec![line("A", 400), line("A", 690)], 1100, &["A"]);
        assert!(pad_shortfalls(&same, &tech).is_empty());
    }

    #[test]
    fn pad_reaches_past_a_shut_line_through_band_poly() {
        // B at 400 has its A neighbour 390 nm off, but band poly to an empty column 400 nm to
        // its left clears A by 790 - 65 - 465 = 260 nm; A's own pad has nowhere to go
        let tech = rows();
        let columns = vec![Column { x: 400, kind: ColumnKind::Empty }, line("B", 800), line("A", 1190)];
        let short = pad_shortfalls(&grid(&tech, columns, 1600, &["A", "B"]), &tech);
        assert_eq!(short, vec![Shortfall::Pad { net: "A".into(), column: 2 }]);
        let columns = vec![line("A", 400), line("B", 790), Column { x: 1190, kind: ColumnKind::Empty }];
        let short = pad_shortfalls(&grid(&tech, columns, 1600, &["A", "B"]), &tech);
        assert_eq!(short, vec![Shortfall::Pad { net: "A".into(), column: 0 }]);
    }

    #[test]
    fn a_line_with_nothing_off_the_poly_needs_no_pad() {
        let tech = rows();
        let floating = grid(&tech, vec![line("A", 400), line("B", 790)], 1200, &["B"]);
        assert_eq!(pad_shortfalls(&floating, &tech), vec![Shortfall::Pad { net: "B".into(), column: 1 }]);
    }

    #[test]
    fn pin_keeps_half_the_metal1_space_from_the_edge() {
        // a pin runs 420 nm along a row and its Via1 landings are 290 nm wide; a landing
        // centred on the pin's end keeps 90 nm from the edge, so the first column lies
        // 145 + 145 + 90 nm in
        let tech = rows();
        let pins = |x: i64| -> Vec<Shortfall> {
            let columns = vec![line("A", x), Column { x: x + 420, kind: ColumnKind::Empty }];
            let g = grid(&tech, columns, x + 1000, &["A"]);
            shortfalls(&g, &tech).into_iter().filter(|s| matches!(s, Shortfall::Pins { .. })).collect()
        };
        assert!(pins(380).is_empty());
        assert_eq!(pins(375), vec![Shortfall::Pins { nets: vec!["A".into()] }]);
    }

    #[test]
    fn pin_needs_a_run_of_420_nm() {
        let tech = rows();
        let pins = |run: i64| -> Vec<Shortfall> {
            let columns = vec![line("A", 400), Column { x: 400 + run, kind: ColumnKind::Empty }];
            let g = grid(&tech, columns, 400 + run + 400, &["A"]);
            shortfalls(&g, &tech).into_iter().filter(|s| matches!(s, Shortfall::Pins { .. })).collect()
        };
        assert!(pins(420).is_empty());
        assert_eq!(pins(415), vec![Shortfall::Pins { nets: vec!["A".into()] }]);
    }

    #[test]
    fn crossing_demand_against_two_rows() {
        // two Metal1 rows, one Metal2 row (340 nm is below 200 + 210) and no poly across a
        // poly line: three tracks cross column 3
        let tech = tech(vec![520, 860], vec![0, 1]);
        let nets = ["N1", "N2", "N3", "N4"];
        let cut = |count: usize| -> Vec<Shortfall> {
            let mut columns = vec![];
            let mut x = 600;
            for side in 0..2 {
                for net in &nets[..count] {
                    columns.push(line(net, x));
                    x += 600;
                }
                if side == 0 {
                    columns.push(line("X", x));
                    x += 600;
                }
            }
            let g = grid(&tech, columns, x, &[]);
            crossings(&g, &tech)
        };
        assert!(cut(3).is_empty());
        assert_eq!(cut(4), vec![Shortfall::Crossing { column: 4, demand: 4, supply: 3 }]);
    }

    #[test]
    fn rows_apart_counts_from_the_bottom() {
        assert_eq!(apart(&[0, 340, 680, 1020], 410), 2);
        assert_eq!(apart(&[0, 340, 680, 1020], 340), 4);
        assert_eq!(apart(&[0, 420, 760], 410), 2);
        assert_eq!(apart(&[], 410), 0);
    }

    #[test]
    fn gap_demand_counts_nets_on_both_sides() {
        let columns = vec![line("A", 0), line("B", 600), line("A", 1200), line("B", 1800)];
        let span = spans(&columns);
        assert_eq!(gap_demand(&span, 1), 1);
        assert_eq!(gap_demand(&span, 2), 2);
        assert_eq!(gap_demand(&span, 3), 1);
    }
}
