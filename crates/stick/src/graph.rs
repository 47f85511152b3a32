use crate::netlist::{Kind, Netlist, GRID};
use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Edge {
    // finger name
    pub device: String,
    // CDL device of the finger
    pub parent: String,
    pub gate: String,
    // drain node
    pub a: usize,
    // source node
    pub b: usize,
    pub w: i64,
    pub l: i64,
}

#[derive(Clone, Debug)]
pub struct Multigraph {
    pub kind: Kind,
    pub nodes: Vec<String>,
    pub edges: Vec<Edge>,
}

#[derive(Clone, Copy, Debug)]
pub struct Fold {
    pub nmos_max_width: i64,
    pub pmos_max_width: i64,
}

pub fn smt_name(name: &str) -> String {
    name.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect()
}

// finger names must match solver/check_order.py: NAME for a single finger, else NAME_f0,
// NAME_f1, ... over all max(ng, ceil(w / max width)) * m fingers
pub fn build(netlist: &Netlist, fold: &Fold) -> Result<(Multigraph, Multigraph)> {
    for (row, width) in [("PMOS", fold.pmos_max_width), ("NMOS", fold.nmos_max_width)] {
        if width <= 0 {
            bail!("largest {row} finger width is {width} nm, it must be positive");
        }
    }

    let mut pull_up = Multigraph { kind: Kind::Pmos, nodes: Vec::new(), edges: Vec::new() };
    let mut pull_down = Multigraph { kind: Kind::Nmos, nodes: Vec::new(), edges: Vec::new() };
    let mut names: BTreeMap<String, String> = BTreeMap::new();

    for device in &netlist.devices {
        let place = format!("{}:{}", netlist.file.display(), device.line);
        let (graph, max_width) = match device.kind {
            Kind::Pmos => (&mut pull_up, fold.pmos_max_width),
            Kind::Nmos => (&mut pull_down, fold.nmos_max_width),
        };

        let split = (device.ng as i64).max((device.w + max_width - 1) / max_width);
        if device.w % split != 0 || (device.w / split) % GRID != 0 {
            bail!(
                "{place}: {} of width {} nm folds into {split} fingers of {} nm, off the {GRID} nm grid",
                device.name,
                device.w,
                device.w as f64 / split as f64
            );
        }
        let finger_width = device.w / split;
        let count = split * device.m as i64;

        let a = graph.add_node(&device.drain);
        let b = graph.add_node(&device.source);
        for index in 0..count {
            let finger = if count == 1 { device.name.clone() } else { format!("{}_f{index}", device.name) };
            if let Some(other) = names.insert(smt_name(&finger), finger.clone()) {
                bail!("{place}: finger {finger} of {} has the same name as {other} in the model", device.name);
            }
            graph.edges.push(Edge {
                device: finger,
                parent: device.name.clone(),
                gate: device.gate.clone(),
                a,
                b,
                w: finger_width,
                l: device.l,
            });
        }
    }
    Ok((pull_up, pull_down))
}

impl Multigraph {
    fn add_node(&mut self, net: &str) -> usize {
        match self.node(net) {
            Some(index) => index,
            None => {
                self.nodes.push(net.to_string());
                self.nodes.len() - 1
            }
        }
    }

    pub fn node(&self, net: &str) -> Option<usize> {
        self.nodes.iter().position(|node| node == net)
    }

    fn roots(&self, edges: impl Iterator<Item = usize>) -> Vec<usize> {
        let mut parent: Vec<usize> = (0..self.nodes.len()).collect();
        fn find(parent: &mut [usize], mut node: usize) -> usize {
            while parent[node] != node {
                parent[node] = parent[parent[node]];
                node = parent[node];
            }
            node
        }
        for index in edges {
            let edge = &self.edges[index];
            let (a, b) = (find(&mut parent, edge.a), find(&mut parent, edge.b));
            parent[a.max(b)] = a.min(b);
        }
        (0..self.nodes.len()).map(|node| find(&mut parent, node)).collect()
    }

    pub fn components(&self) -> Vec<Vec<usize>> {
        let roots = self.roots(0..self.edges.len());
        let mut parts: Vec<Vec<usize>> = Vec::new();
        let mut part_of_root: BTreeMap<usize, usize> = BTreeMap::new();
        for (index, edge) in self.edges.iter().enumerate() {
            let root = roots[edge.a];
            let part = *part_of_root.entry(root).or_insert_with(|| {
                parts.push(Vec::new());
                parts.len() - 1
            });
            parts[part].push(index);
        }
        parts
    }

    pub fn has_euler_trail(&self, edges: &[usize]) -> bool {
        let edges: BTreeSet<usize> = edges.iter().copied().collect();
        let Some(&first) = edges.iter().next() else {
            return true;
        };
        let roots = self.roots(edges.iter().copied());
        let root = roots[self.edges[first].a];
        let mut degree = vec![0usize; self.nodes.len()];
        for &index in &edges {
            let edge = &self.edges[index];
            if roots[edge.a] != root {
                return false;
            }
            degree[edge.a] += 1;
            degree[edge.b] += 1;
        }
        let odd = degree.iter().filter(|&&count| count % 2 == 1).count();
        odd == 0 || odd == 2
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::{read_cdl, Device};
    use std::path::{Path, PathBuf};

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/netlist").join(name)
    }

    fn read(file: &str, declared: &[&str]) -> Netlist {
        let declared: Vec<String> = declared.iter().map(|net| net.to_string()).collect();
        read_cdl(&case(file), &declared).unwrap()
    }

    const FOLD: Fold = Fold { nmos_max_width: 1120, pmos_max_width: 1120 };

    fn nmos(name: &str, w: i64, ng: u32, m: u32) -> Device {
        Device {
            name: name.to_string(),
            kind: Kind::Nmos,
            drain: "Y".to_string(),
            gate: "A".to_string(),
            source: "VSS".to_string(),
            bulk: "VSS".to_string(),
            w,
            l: 130,
            ng,
            m,
            line: 3,
        }
    }

    fn netlist_of(devices: Vec<Device>) -> Netlist {
        Netlist {
            file: PathBuf::from("cells/fold/fold.cdl"),
            name: "fold".to_string(),
            ports: ["A", "Y", "VDD", "VSS"].map(String::from).to_vec(),
            pin_dirs: BTreeMap::new(),
            devices,
        }
    }

    fn fingers(devices: Vec<Device>, max_width: i64) -> Result<Vec<(String, i64)>> {
        let fold = Fold { nmos_max_width: max_width, pmos_max_width: max_width };
        let (_, pull_down) = build(&netlist_of(devices), &fold)?;
        Ok(pull_down.edges.into_iter().map(|edge| (edge.device, edge.w)).collect())
    }

    fn named(pairs: &[(&str, i64)]) -> Vec<(String, i64)> {
        pairs.iter().map(|(name, w)| (name.to_string(), *w)).collect()
    }

    // gates in this order walk one trail
    fn walks(graph: &Multigraph, gates: &[&str]) -> bool {
        fn extend(graph: &Multigraph, gates: &[&str], at: usize, used: &mut Vec<bool>) -> bool {
            let Some((gate, rest)) = gates.split_first() else {
                return true;
            };
            for (index, edge) in graph.edges.iter().enumerate() {
                if used[index] || edge.gate != *gate || (edge.a != at && edge.b != at) {
                    continue;
                }
                used[index] = true;
                let next = if edge.a == at { edge.b } else { edge.a };
                if extend(graph, rest, next, used) {
                    return true;
                }
                used[index] = false;
            }
            false
        }
        gates.len() == graph.edges.len()
            && (0..graph.nodes.len()).any(|start| extend(graph, gates, start, &mut vec![false; graph.edges.len()]))
    }

    #[test]
    fn wide_inverter_folds_into_parallel_edges() {
        let (pull_up, pull_down) = build(&read("inv_wide.cdl", &[]), &FOLD).unwrap();
        let names: Vec<&str> = pull_up.edges.iter().map(|edge| edge.device.as_str()).collect();
        assert_eq!(names, ["MP0_f0", "MP0_f1"]);
        let (y, vdd) = (pull_up.node("Y").unwrap(), pull_up.node("VDD").unwrap());
        for edge in &pull_up.edges {
            assert_eq!((edge.a, edge.b, edge.w, edge.l), (y, vdd, 1120, 130));
            assert_eq!((edge.parent.as_str(), edge.gate.as_str()), ("MP0", "A"));
        }
        assert_eq!(pull_down.edges.len(), 1);
        assert_eq!((pull_down.edges[0].device.as_str(), pull_down.edges[0].w), ("MN0", 740));
        assert_eq!(pull_up.kind, Kind::Pmos);
        assert_eq!(pull_down.kind, Kind::Nmos);
    }

    #[test]
    fn nand2_pull_down_is_a_path() {
        let (pull_up, pull_down) = build(&read("nand2.cdl", &["net1"]), &FOLD).unwrap();
        let vss = pull_down.node("VSS").unwrap();
        let middle = pull_down.node("net1").unwrap();
        let y = pull_down.node("Y").unwrap();
        let ends = |edge: &Edge| BTreeSet::from([edge.a, edge.b]);
        let gates: Vec<(&str, BTreeSet<usize>)> =
            pull_down.edges.iter().map(|edge| (edge.gate.as_str(), ends(edge))).collect();
        assert_eq!(gates, [("B", BTreeSet::from([vss, middle])), ("A", BTreeSet::from([middle, y]))]);
        assert_eq!(pull_down.nodes.len(), 3);
        assert!(walks(&pull_down, &["B", "A"]));
        assert!(walks(&pull_down, &["A", "B"]));

        assert_eq!(pull_up.nodes, ["Y", "VDD"]);
        assert_eq!(pull_up.edges.len(), 2);
        assert!(pull_up.edges.iter().all(|edge| edge.a == 0 && edge.b == 1));
    }

    #[test]
    fn aoi221_networks() {
        let netlist = read("aoi221.cdl", &["net1", "net2", "net3", "net4"]);
        let (pull_up, pull_down) = build(&netlist, &FOLD).unwrap();
        assert_eq!(pull_up.components(), [vec![0, 1, 2, 3, 4]]);
        assert_eq!(pull_down.components(), [vec![0, 1, 2, 3, 4]]);
        assert!(pull_up.has_euler_trail(&[0, 1, 2, 3, 4]));
        assert!(pull_down.has_euler_trail(&[0, 1, 2, 3, 4]));
        assert!(walks(&pull_up, &["A", "B", "E", "D", "C"]));
        assert!(walks(&pull_down, &["A", "B", "E", "D", "C"]));
        assert!(!walks(&pull_up, &["A", "E", "B", "D", "C"]));

        let without_e: Vec<usize> = (0..5).filter(|&index| pull_up.edges[index].gate != "E").collect();
        assert!(!pull_up.has_euler_trail(&without_e));
        let without_e: Vec<usize> = (0..5).filter(|&index| pull_down.edges[index].gate != "E").collect();
        assert!(pull_down.has_euler_trail(&without_e));
        assert!(pull_down.has_euler_trail(&[]));
    }

    #[test]
    fn inverter_chain_and_pass_device() {
        let netlist = read("chain_pass.cdl", &["net1", "net2"]);
        let (pull_up, pull_down) = build(&netlist, &FOLD).unwrap();
        assert_eq!(pull_up.components(), [vec![0, 1, 2]]);
        assert!(!pull_up.has_euler_trail(&[0, 1, 2]));
        assert!(pull_up.has_euler_trail(&[0, 1]));

        let parts = pull_down.components();
        assert_eq!(parts, [vec![0, 2, 3], vec![1]]);
        assert_eq!(pull_down.edges[1].device, "MN3");
        assert!(!pull_down.has_euler_trail(&parts[0]));
        assert!(pull_down.has_euler_trail(&parts[1]));
        assert!(!pull_down.has_euler_trail(&[0, 1]));
        assert!(!pull_down.has_euler_trail(&[1, 0]));
    }

    #[test]
    fn fold_count_at_the_width_limit() {
        assert_eq!(fingers(vec![nmos("MN0", 1120, 1, 1)], 1120).unwrap(), named(&[("MN0", 1120)]));
        assert_eq!(fingers(vec![nmos("MN0", 1130, 1, 1)], 1120).unwrap(), named(&[("MN0_f0", 565), ("MN0_f1", 565)]));
    }

    #[test]
    fn fold_takes_the_larger_of_ng_and_width() {
        let by_ng = fingers(vec![nmos("MN0", 1120, 4, 1)], 1120).unwrap();
        assert_eq!(by_ng, named(&[("MN0_f0", 280), ("MN0_f1", 280), ("MN0_f2", 280), ("MN0_f3", 280)]));
        let by_width = fingers(vec![nmos("MN0", 2250, 2, 1)], 1000).unwrap();
        assert_eq!(by_width, named(&[("MN0_f0", 750), ("MN0_f1", 750), ("MN0_f2", 750)]));
    }

    #[test]
    fn fold_multiplies_by_m() {
        let by_m = fingers(vec![nmos("MN0", 740, 1, 3)], 1120).unwrap();
        assert_eq!(by_m, named(&[("MN0_f0", 740), ("MN0_f1", 740), ("MN0_f2", 740)]));
        let both = fingers(vec![nmos("MN0", 1120, 2, 2)], 1120).unwrap();
        assert_eq!(both, named(&[("MN0_f0", 560), ("MN0_f1", 560), ("MN0_f2", 560), ("MN0_f3", 560)]));
    }

    #[test]
    fn fold_off_the_grid_fails() {
        assert_eq!(fingers(vec![nmos("MN0", 1525, 5, 1)], 2000).unwrap()[0].1, 305);
        let message = format!("{:#}", fingers(vec![nmos("MN0", 1510, 5, 1)], 2000).unwrap_err());
        assert!(
            message.starts_with("cells/fold/fold.cdl:3: MN0 of width 1510 nm folds into 5 fingers of 302 nm"),
            "{message}"
        );
        let message = format!("{:#}", fingers(vec![nmos("MN0", 1505, 1, 1)], 1120).unwrap_err());
        assert!(message.contains("folds into 2 fingers of 752.5 nm, off the 5 nm grid"), "{message}");
    }

    #[test]
    fn clashing_finger_names_fail() {
        let message =
            format!("{:#}", fingers(vec![nmos("MN0", 740, 1, 2), nmos("MN0_f1", 740, 1, 1)], 1120).unwrap_err());
        assert!(message.contains("finger MN0_f1 of MN0_f1 has the same name as MN0_f1"), "{message}");
        let message = format!("{:#}", fingers(vec![nmos("M.1", 740, 1, 1), nmos("M_1", 740, 1, 1)], 1120).unwrap_err());
        assert!(message.contains("finger M_1 of M_1 has the same name as M.1"), "{message}");
        assert!(fingers(vec![nmos("MN0", 740, 1, 1)], 0).is_err());
    }

    #[test]
    fn smt_names() {
        assert_eq!(smt_name("MN0_f1"), "MN0_f1");
        assert_eq!(smt_name("TRIM[2]"), "TRIM_2_");
        assert_eq!(smt_name("x.y-z"), "x_y_z");
    }
}
