//! Mirror-matched routing of the net pairs that follow from the cell's mirrored devices.

use crate::place::{ColumnKind, Placed, Problem};
use crate::route::{nid, pin_var, run_var, EdgeKind, Grid, Layer, Node};
use crate::smt::{b2i, sum, Model};
use crate::tech::Tech;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Wiring capacitance values of one layer from the kit's extraction rules: aF/um2 to
/// substrate, aF/um of edge, and the sidewall value and offset (aF/um at a spacing s um is
/// side / (s + offset)).
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct LayerCap {
    pub area: f64,
    pub edge: f64,
    pub side: f64,
    pub offset: f64,
}

#[derive(Clone, Debug, Default)]
pub struct Caps {
    pub poly: LayerCap,
    pub m1: LayerCap,
    pub m2: LayerCap,
}

impl Caps {
    /// Reads the first extraction style of the kit's Magic rules.
    pub fn load(pdk_root: &Path, kit: &str) -> Result<Caps> {
        let path = pdk_root.join(kit).join("libs.tech/magic").join(format!("{kit}-extract.tech"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        Caps::parse(&text).with_context(|| format!("{}: no capacitance values", path.display()))
    }

    pub fn parse(text: &str) -> Result<Caps> {
        let mut found: BTreeMap<(&str, &str), Vec<f64>> = BTreeMap::new();
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() < 4 || !matches!(words[0], "defaultareacap" | "defaultperimeter" | "defaultsidewall") {
                continue;
            }
            if words[0] == "defaultsidewall" && words.len() < 5 {
                bail!("sidewall line without offset: {line}");
            }
            let values: Vec<f64> = words[3..].iter().map(|w| w.parse::<f64>()).collect::<std::result::Result<_, _>>().with_context(|| format!("unreadable line: {line}"))?;
            found.entry((words[0], words[1])).or_insert(values);
        }
        let layer = |types: &str| -> Result<LayerCap> {
            let get = |key: &str| found.get(&(key, types)).cloned().with_context(|| format!("no {key} for {types}"));
            let side = get("defaultsidewall")?;
            Ok(LayerCap { area: get("defaultareacap")?[0], edge: get("defaultperimeter")?[0], side: side[0], offset: side[1] })
        };
        Ok(Caps { poly: layer("allpoly")?, m1: layer("allm1")?, m2: layer("allm2")? })
    }

    fn of(&self, layer: Layer) -> LayerCap {
        match layer {
            Layer::Poly => self.poly,
            Layer::M1 => self.m1,
            Layer::M2 => self.m2,
        }
    }
}

/// What the cell's TOML asks of its mirrored nets.
#[derive(Clone, Debug)]
pub struct Matching {
    pub caps: Caps,
    /// largest difference of a pair's capacitance estimates, aF
    pub limit_af: i64,
    /// half width of the centre window, nm
    pub centre: i64,
}

/// The pairs of nets that the mirrored devices imply: gate with gate, and on the diffusion
/// the two nets that remain once a shared net or a known pair is set aside.
pub fn net_pairs(problem: &Problem) -> Result<BTreeMap<String, String>> {
    let mut partner: BTreeMap<String, String> = BTreeMap::new();
    let join = |a: &str, b: &str, partner: &mut BTreeMap<String, String>| -> Result<()> {
        for (x, y) in [(a, b), (b, a)] {
            match partner.get(x) {
                Some(other) if other != y => bail!("net {x} pairs with both {other} and {y}"),
                _ => {
                    partner.insert(x.to_string(), y.to_string());
                }
            }
        }
        Ok(())
    };
    for &(i, j) in &problem.mirrors {
        let (a, b) = (&problem.devices[i], &problem.devices[j]);
        join(&a.gate, &b.gate, &mut partner)?;
    }
    let mut open: Vec<(usize, usize)> = problem.mirrors.clone();
    while !open.is_empty() {
        let before = open.len();
        let mut left = vec![];
        for (i, j) in open {
            let (a, b) = (&problem.devices[i], &problem.devices[j]);
            let (da, db) = ([a.drain.as_str(), a.source.as_str()], [b.drain.as_str(), b.source.as_str()]);
            let settled = (0..2).flat_map(|p| (0..2).map(move |q| (p, q))).find(|&(p, q)| {
                da[p] == db[q] || partner.get(da[p]).map(|s| s.as_str()) == Some(db[q])
            });
            match settled {
                Some((p, q)) => {
                    join(da[p], db[q], &mut partner)?;
                    join(da[1 - p], db[1 - q], &mut partner)?;
                }
                None => left.push((i, j)),
            }
        }
        if left.len() == before {
            let (i, j) = left[0];
            bail!("the diffusion nets of mirrored devices {} and {} do not pair", problem.devices[i].name, problem.devices[j].name);
        }
        open = left;
    }
    Ok(partner)
}

/// The mirror of a routing grid: the partner of each column outside the centre window, and
/// of each net id.
#[derive(Clone, Debug)]
pub struct Mirror {
    pub column: Vec<Option<usize>>,
    /// columns outside the centre window that have no mirror image
    pub unmatched: Vec<usize>,
    pub net: Vec<usize>,
    pub pairs: Vec<(usize, usize)>,
    pub matching: Matching,
}

impl Mirror {
    pub fn new(problem: &Problem, placed: &Placed, grid: &Grid, matching: &Matching) -> Result<Mirror> {
        let named = net_pairs(problem)?;
        let id = |n: &str| grid.nets.iter().position(|x| x == n).map(|i| i + 1);
        let mut net: Vec<usize> = (0..=grid.nets.len()).collect();
        let mut pairs = vec![];
        for (a, b) in &named {
            let (Some(ia), Some(ib)) = (id(a), id(b)) else { bail!("mirrored net {a} or {b} is no net of the cell") };
            net[ia] = ib;
            if a < b && a != b {
                pairs.push((ia, ib));
            }
        }
        let map = |n: &Option<String>| n.as_ref().map(|n| named.get(n).cloned().unwrap_or_else(|| n.clone()));
        let ncols = grid.xs.len();
        let mut column = vec![None; ncols];
        let mut unmatched = vec![];
        for c in 0..ncols {
            let other = ncols - 1 - c;
            if (2 * grid.xs[c] - grid.width).abs() <= 2 * matching.centre {
                continue;
            }
            // the two ends of the cell share an odd grid step of slack at most
            if (grid.xs[c] + grid.xs[other] - grid.width).abs() > grid.snap {
                unmatched.push(c);
                continue;
            }
            let alike = match (&placed.columns[c].kind, &placed.columns[other].kind) {
                (ColumnKind::Poly { n, p }, ColumnKind::Poly { n: n2, p: p2 }) => map(n) == *n2 && map(p) == *p2,
                (ColumnKind::Contact { n, p }, ColumnKind::Contact { n: n2, p: p2 }) => {
                    let nets = |t: &Option<crate::place::Terminal>| t.as_ref().map(|t| t.net.clone());
                    map(&nets(n)) == nets(n2) && map(&nets(p)) == nets(p2)
                }
                (ColumnKind::Empty, ColumnKind::Empty) => true,
                _ => false,
            };
            if alike {
                column[c] = Some(other);
            } else {
                unmatched.push(c);
            }
        }
        Ok(Mirror { column, unmatched, net, pairs, matching: matching.clone() })
    }

    fn node(&self, n: Node) -> Option<Node> {
        self.column[n.1].map(|c| (n.0, c, n.2))
    }
}

impl Grid {
    /// Outside the centre window the labels, used edges, strap runs and pins of the cell are
    /// mirror images, each net of a pair for the other and every other net for itself; every
    /// pair has equal via counts and Metal2 length, and capacitance estimates no further apart
    /// than the cell's limit.
    pub fn mirror_terms(&self, m: &mut Model, tech: &Tech) {
        let Some(mirror) = &self.mirror else { return };
        // every net maps to its partner, or to itself where it pairs with none
        let swaps: Vec<(usize, usize)> = (1..mirror.net.len()).map(|k| (k, mirror.net[k])).collect();

        // labels
        for n in self.nodes() {
            let Some(other) = mirror.node(n) else { continue };
            for &(a, b) in &swaps {
                m.assert(format!("(=> (= {} {a}) (= {} {b}))", nid(&n), nid(&other)));
            }
        }

        // edges
        let mut index: BTreeMap<(EdgeKind, Node, Node), usize> = BTreeMap::new();
        for (i, e) in self.edges.iter().enumerate() {
            index.insert((e.kind.clone(), e.a.min(e.b), e.a.max(e.b)), i);
        }
        for (i, e) in self.edges.iter().enumerate() {
            if e.fixed {
                continue;
            }
            let (Some(a), Some(b)) = (mirror.node(e.a), mirror.node(e.b)) else { continue };
            let Some(&j) = index.get(&(e.kind.clone(), a.min(b), a.max(b))) else { continue };
            for &(x, _) in &swaps {
                m.assert(format!("(=> (and u_{i} (= {} {x})) u_{j})", nid(&e.a)));
            }
        }

        // strap runs
        for (s, strap) in self.straps.iter().enumerate() {
            let Some(c) = mirror.column[strap.column] else { continue };
            let Some(t) = self.straps.iter().position(|o| o.column == c && o.terminal.row == strap.terminal.row) else { continue };
            let other = &self.straps[t];
            if s >= t || mirror.net[strap.net] != other.net || other.runs.len() != strap.runs.len() {
                continue;
            }
            for k in 0..strap.runs.len() {
                if (strap.runs[k].r0, strap.runs[k].r1) == (other.runs[k].r0, other.runs[k].r1) {
                    m.assert(format!("(= {} {})", run_var(s, k), run_var(t, k)));
                }
            }
        }

        // pins: a bar lies inside the window or has its mirror image; one that reaches across
        // the window's edge has none
        for &(net, c0, c1, r) in &self.pin_places {
            let pin = pin_var(c0, c1, r, net);
            match (mirror.column[c0], mirror.column[c1]) {
                (None, None) => {}
                (Some(m1), Some(m0)) => {
                    let partner = mirror.net[net];
                    if self.pin_places.contains(&(partner, m0, m1, r)) {
                        m.assert(format!("(= {pin} {})", pin_var(m0, m1, r, partner)));
                    } else {
                        m.assert(format!("(not {pin})"));
                    }
                }
                _ => m.assert(format!("(not {pin})")),
            }
        }

        // pairs: vias, Metal2 length and the capacitance estimate
        let in_window = |i: usize| mirror.column[self.edges[i].a.1].is_none() || mirror.column[self.edges[i].b.1].is_none();
        let couplings: Vec<(usize, usize, i64)> = self.couplings(tech, &mirror.matching.caps).into_iter().filter(|&(i, j, _)| in_window(i) || in_window(j)).collect();
        for &(a, b) in &mirror.pairs {
            let on = |i: usize, net: usize| format!("(and u_{i} (= {} {net}))", nid(&self.edges[i].a));
            let mut vias = [vec![], vec![]];
            let mut metal2 = [vec![], vec![]];
            let mut cap = [vec![], vec![]];
            for (side, net) in [a, b].into_iter().enumerate() {
                for (i, e) in self.edges.iter().enumerate() {
                    if e.fixed {
                        continue;
                    }
                    match e.kind {
                        EdgeKind::Via => vias[side].push(b2i(&on(i, net))),
                        EdgeKind::Wire if e.a.0 == Layer::M2 => metal2[side].push(format!("(* {} {})", self.length(e.a, e.b) / self.snap, b2i(&on(i, net)))),
                        _ => {}
                    }
                    if in_window(i) && e.kind == EdgeKind::Wire {
                        let c = self.wire_cap(tech, &mirror.matching.caps, e.a, e.b);
                        if c > 0 {
                            cap[side].push(format!("(* {c} {})", b2i(&on(i, net))));
                        }
                    }
                }
                for &(i, j, c) in &couplings {
                    for (x, y) in [(i, j), (j, i)] {
                        let other = nid(&self.edges[y].a);
                        cap[side].push(format!("(* {c} {})", b2i(&format!("(and {} u_{y} (not (= {other} {net})))", on(x, net)))));
                    }
                }
            }
            m.assert(format!("(= {} {})", sum(&vias[0]), sum(&vias[1])));
            m.assert(format!("(= {} {})", sum(&metal2[0]), sum(&metal2[1])));
            let limit = mirror.matching.limit_af;
            let diff = format!("(- {} {})", sum(&cap[0]), sum(&cap[1]));
            m.assert(format!("(<= {diff} {limit})"));
            m.assert(format!("(>= {diff} (- {limit}))"));
        }
    }

    /// Centre to centre length of a wire, nm.
    fn length(&self, a: Node, b: Node) -> i64 {
        (self.xs[a.1] - self.xs[b.1]).abs() + (self.ys[a.2] - self.ys[b.2]).abs()
    }

    /// Area and edge capacitance of a wire from centre to centre, aF.
    fn wire_cap(&self, tech: &Tech, caps: &Caps, a: Node, b: Node) -> i64 {
        let c = caps.of(a.0);
        let width = wire_width(tech, a.0) as f64 / 1000.0;
        let length = self.length(a, b) as f64 / 1000.0;
        (c.area * length * width + c.edge * 2.0 * length).round() as i64
    }

    /// Parallel wires on neighbouring rows or columns of one layer and their sidewall
    /// capacitance, aF.
    fn couplings(&self, tech: &Tech, caps: &Caps) -> Vec<(usize, usize, i64)> {
        let mut at: BTreeMap<(Layer, bool, usize, usize), usize> = BTreeMap::new();
        for (i, e) in self.edges.iter().enumerate() {
            if e.kind != EdgeKind::Wire {
                continue;
            }
            let along = e.a.2 == e.b.2;
            let key = if along { (e.a.0, true, e.a.1.min(e.b.1), e.a.2) } else { (e.a.0, false, e.a.1, e.a.2.min(e.b.2)) };
            at.insert(key, i);
        }
        let mut out = vec![];
        for (&(layer, along, c, r), &i) in &at {
            let next = if along { (layer, true, c, r + 1) } else { (layer, false, c + 1, r) };
            let Some(&j) = at.get(&next) else { continue };
            let width = wire_width(tech, layer);
            let (overlap, pitch) = if along { (self.xs[c + 1] - self.xs[c], self.ys[r + 1] - self.ys[r]) } else { (self.ys[r + 1] - self.ys[r], self.xs[c + 1] - self.xs[c]) };
            let space = (pitch - width) as f64 / 1000.0;
            let l = caps.of(layer);
            if space + l.offset <= 0.0 {
                continue;
            }
            let value = (l.side / (space + l.offset) * overlap as f64 / 1000.0).round() as i64;
            if value > 0 {
                out.push((i, j, value));
            }
        }
        out
    }
}

fn wire_width(tech: &Tech, layer: Layer) -> i64 {
    match layer {
        Layer::Poly => tech.poly_width,
        Layer::M1 => tech.m1_width,
        Layer::M2 => tech.m2_width,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::place::Dev;
    use crate::place::Row;

    fn library_pairs(cell: &str) -> Vec<(String, String)> {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../cells").join(cell);
        let file = crate::cell::CellFile::read(&root.join(format!("{cell}.toml"))).unwrap();
        let netlist = crate::netlist::read_cdl(&root.join(format!("{cell}.cdl")), &file.cell.nets).unwrap();
        let (up, down) = crate::graph::build(&netlist, &file.fold()).unwrap();
        let mirrors: Vec<[String; 2]> = file.mirror.iter().map(|m| m.devices.clone()).collect();
        let problem = Problem::new(&netlist, &up, &down, &mirrors, file.cell.max_sites).unwrap();
        net_pairs(&problem).unwrap().into_iter().filter(|(a, b)| a < b).collect()
    }

    fn dev(name: &str, gate: &str, drain: &str, source: &str) -> Dev {
        Dev { name: name.into(), parent: name.into(), row: Row::N, gate: gate.into(), drain: drain.into(), source: source.into(), w: 740, l: 130 }
    }

    fn problem(devices: Vec<Dev>, mirrors: Vec<(usize, usize)>) -> Problem {
        Problem { name: "case".into(), devices, nets: vec![], ports: Default::default(), internal: BTreeMap::new(), mirrors, max_sites: 1, min_sites: 1, matching: None, exits: vec![] }
    }

    #[test]
    fn pairs_of_the_library_cells() {
        let pairs = |list: &[(&str, &str)]| -> Vec<(String, String)> { list.iter().map(|(a, b)| (a.to_string(), b.to_string())).collect() };
        assert_eq!(library_pairs("gec_puf_bit_1"), pairs(&[("Q", "QN"), ("latch_a", "latch_b"), ("pull_a", "pull_b")]));
        assert_eq!(library_pairs("gec_arbiter_latch_1"), pairs(&[("B", "T"), ("Q", "QN"), ("latch_b", "latch_t"), ("stack_b", "stack_t")]));
    }

    #[test]
    fn diffusion_pairs_from_a_known_pair_in_either_order() {
        // no shared net: the drains pair because the gates already did
        let devices = vec![dev("MA", "A", "B", "X"), dev("MB", "B", "A", "Y"), dev("MC", "C", "C", "Z")];
        let pairs = net_pairs(&problem(devices.clone(), vec![(0, 1)])).unwrap();
        assert_eq!(pairs.get("X").map(String::as_str), Some("Y"));
        let pairs = net_pairs(&problem(devices, vec![(1, 0)])).unwrap();
        assert_eq!(pairs.get("Y").map(String::as_str), Some("X"));
    }

    #[test]
    fn unpaired_or_doubly_paired_nets_fail() {
        let open = vec![dev("MA", "G", "X", "Y"), dev("MB", "G", "U", "V")];
        assert!(net_pairs(&problem(open, vec![(0, 1)])).is_err());
        let twice = vec![dev("MA", "A", "S", "VSS"), dev("MB", "B", "S", "VSS"), dev("MC", "A", "T", "VSS"), dev("MD", "C", "T", "VSS")];
        assert!(net_pairs(&problem(twice, vec![(0, 1), (2, 3)])).is_err());
    }

    const RULES: &str = "
 style ngspice variants ()
 defaultsidewall    allpoly active 11.722 -0.023
 defaultareacap     allpoly active 87.433
 defaultperimeter   allpoly active 44.537
 defaultsidewall    allm1 metal1 28.735 -0.057
 defaultareacap     allm1 metal1 35.015
 defaultperimeter   allm1 metal1 39.585
 defaultsidewall    allm2 metal2 40.981 -0.033
 defaultareacap     allm2 metal2 18.180
 defaultperimeter   allm2 metal2 34.798
 defaultareacap     allm1 metal1 99.0
";

    #[test]
    fn wire_and_sidewall_capacitance_by_hand() {
        use crate::count::tests::{grid, line, rows};
        use crate::place::Column;
        let tech = rows();
        let caps = Caps::parse(RULES).unwrap();
        let g = grid(&tech, vec![line("A", 400), Column { x: 1400, kind: ColumnKind::Empty }], 1800, &[]);
        // Metal1 along a row, 1 um between centres, 0.16 um wide: 35.015 * 0.16 + 39.585 * 2
        // = 84.8 aF
        assert_eq!(g.wire_cap(&tech, &caps, (Layer::M1, 0, 0), (Layer::M1, 1, 0)), 85);
        // two such wires on neighbouring rows 0.34 um apart face each other across 0.18 um:
        // 28.735 / (0.18 - 0.057) = 233.6 aF over 1 um
        let couplings = g.couplings(&tech, &caps);
        let along: Vec<i64> = couplings
            .iter()
            .filter(|&&(i, j, _)| {
                let (a, b) = (&g.edges[i], &g.edges[j]);
                a.a.0 == Layer::M1 && a.a.2 == a.b.2 && (a.a.2, b.a.2) == (0, 1)
            })
            .map(|&(_, _, c)| c)
            .collect();
        assert_eq!(along, vec![234]);
    }

    fn kit_caps(tech: &Tech) -> Caps {
        Caps::load(&crate::rules::pdk_root().unwrap(), &tech.template.kit).unwrap()
    }

    #[test]
    fn metal2_wire_and_sidewall_capacitance_by_hand() {
        use crate::count::tests::{grid, line, rows};
        use crate::place::Column;
        let tech = rows();
        let caps = kit_caps(&tech);
        assert_eq!(caps.m2, LayerCap { area: 18.18, edge: 34.798, side: 40.981, offset: -0.033 });
        let empty = |x: i64| Column { x, kind: ColumnKind::Empty };
        let g = grid(&tech, vec![line("A", 400), empty(2400), empty(2840)], 3300, &[]);

        // Metal2 along a row, 2 um between centres, 0.2 um wide: 18.18 * 2 * 0.2 + 34.798 * 2 * 2
        // = 7.3 + 139.2 = 146.5 aF
        assert_eq!(g.wire_cap(&tech, &caps, (Layer::M2, 0, 0), (Layer::M2, 1, 0)), 146);

        // beside it on the next row, 0.34 um up, across 0.14 um: 40.981 / (0.14 - 0.033)
        // = 383.0 aF/um over 2 um is 766 aF; Metal2 up the empty columns 0.44 um apart
        // faces across 0.24 um: 40.981 / (0.24 - 0.033) = 198.0 aF/um over one 0.34 um row
        // step is 67.3 aF
        let couplings = g.couplings(&tech, &caps);
        let metal2 = |along: bool| -> Vec<(usize, usize, i64)> {
            couplings
                .iter()
                .filter(|&&(i, _, _)| {
                    let e = &g.edges[i];
                    e.a.0 == Layer::M2 && (e.a.2 == e.b.2) == along
                })
                .map(|&(i, j, c)| {
                    let (a, b) = (&g.edges[i], &g.edges[j]);
                    if along {
                        (a.a.2, b.a.2, c)
                    } else {
                        (a.a.1, b.a.1, c)
                    }
                })
                .collect()
        };
        assert!(metal2(true).contains(&(0, 1, 766)), "{:?}", metal2(true));
        assert!(metal2(false).contains(&(1, 2, 67)), "{:?}", metal2(false));
    }

    // A wired by band poly over 500 nm and B over 400 nm, all columns inside the centre
    // window and every other free edge unused
    fn bound_case(tag: &str, limit_af: i64, first: &str, second: &str) -> bool {
        use crate::count::tests::{grid, line, rows};
        use crate::search::{Solved, Tools};
        let tech = rows();
        let mut g = grid(&tech, vec![line("A", 400), line("A", 900), line("B", 1400), line("B", 1800)], 2200, &[]);
        let id = |n: &str| g.nets.iter().position(|x| x == n).unwrap() + 1;
        let (a, b) = (id(first), id(second));
        let mut net: Vec<usize> = (0..=g.nets.len()).collect();
        net.swap(a, b);
        let matching = Matching { caps: kit_caps(&tech), limit_af, centre: 1100 };
        g.mirror = Some(Mirror { column: vec![None; 4], unmatched: vec![], net, pairs: vec![(a, b)], matching });

        let mut m = g.model(&tech);
        let wired = [((Layer::Poly, 0, 3), (Layer::Poly, 1, 3)), ((Layer::Poly, 2, 3), (Layer::Poly, 3, 3))];
        for (i, e) in g.edges.iter().enumerate() {
            if !e.fixed {
                m.assert(if wired.contains(&(e.a, e.b)) { format!("u_{i}") } else { format!("(not u_{i})") });
            }
        }

        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let work = std::env::temp_dir().join(format!("stick-mirror-{}-{tag}", std::process::id()));
        let _ = std::fs::remove_dir_all(&work);
        std::fs::create_dir_all(&work).unwrap();
        let model = work.join("route.smt2");
        m.write(&model, tag).unwrap();
        let tools = Tools { python: root.join(".venv/bin/python"), root, solver: "z3".into(), route_solver: "z3".into() };
        let solved = tools.solve_with("z3", &model, "tighten", false, &work.join("route.txt"), &work.join("route.json")).unwrap();
        std::fs::remove_dir_all(&work).unwrap();
        matches!(solved, Solved::Found(_))
    }

    #[test]
    fn pair_estimates_at_and_past_the_limit() {
        use crate::count::tests::{grid, line, rows};
        let tech = rows();
        let caps = kit_caps(&tech);
        let g = grid(&tech, vec![line("A", 400), line("A", 900), line("B", 1400), line("B", 1800)], 2200, &[]);
        // poly 0.13 um wide: 87.433 * 0.5 * 0.13 + 44.537 * 2 * 0.5 = 50.2 aF and
        // 87.433 * 0.4 * 0.13 + 44.537 * 2 * 0.4 = 40.2 aF, so the estimates of A and B
        // differ by 10 aF; the lines of A and B face each other alike from either side
        assert_eq!(g.wire_cap(&tech, &caps, (Layer::Poly, 0, 3), (Layer::Poly, 1, 3)), 50);
        assert_eq!(g.wire_cap(&tech, &caps, (Layer::Poly, 2, 3), (Layer::Poly, 3, 3)), 40);

        let outcomes = [
            bound_case("at", 10, "A", "B"),
            bound_case("past", 9, "A", "B"),
            bound_case("past-swapped", 9, "B", "A"),
            bound_case("at-swapped", 10, "B", "A"),
        ];
        assert_eq!(outcomes, [true, false, false, true]);
    }

    #[test]
    fn first_values_of_each_layer() {
        let caps = Caps::parse(RULES).unwrap();
        assert_eq!(caps.m1, LayerCap { area: 35.015, edge: 39.585, side: 28.735, offset: -0.057 });
        assert_eq!(caps.m2.area, 18.18);
        // Metal1 sidewall at M1.b: 28.735 / (0.18 - 0.057) = 233.6 aF/um
        assert!(((caps.m1.side / (0.18 + caps.m1.offset)) - 233.6).abs() < 0.1);
    }

    #[test]
    fn missing_or_garbled_values_fail() {
        assert!(Caps::parse(&RULES.replace(" defaultperimeter   allm2 metal2 34.798\n", "")).is_err());
        assert!(Caps::parse(&RULES.replace("35.015", "3x.015")).is_err());
        assert!(Caps::parse(&RULES.replace("28.735 -0.057", "28.735")).is_err());
    }
}
