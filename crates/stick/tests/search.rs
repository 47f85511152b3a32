use std::path::{Path, PathBuf};
use stick::cell::CellFile;
use stick::place::{Order, Problem};
use stick::search::{run_with, Tools};
use stick::tech::Tech;
use stick::template::Template;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

struct Inverter {
    cdl: PathBuf,
    toml: PathBuf,
    cell: CellFile,
    tech: Tech,
    problem: Problem,
    tools: Tools,
}

fn inverter() -> Inverter {
    let root = root();
    let cdl = root.join("tests/cases/search/inverter.cdl");
    let toml = root.join("tests/cases/search/inverter.toml");
    let cell = CellFile::read(&toml).unwrap();
    let netlist = stick::netlist::read_cdl(&cdl, &cell.cell.nets).unwrap();
    let template = Template::read(&root.join("tech/template.toml")).unwrap();
    let rules = stick::rules::Rules::load(&template.kit, &stick::rules::pdk_root().unwrap()).unwrap();
    let (up, down) = stick::graph::build(&netlist, &cell.fold()).unwrap();
    let tech = Tech::new(&rules, &template, &up, &down).unwrap();
    let problem = Problem::new(&netlist, &up, &down, &[], cell.cell.max_sites).unwrap();
    let tools = Tools { python: root.join(".venv/bin/python"), root: root.clone(), solver: "z3".into(), route_solver: "cpsat".into() };
    Inverter { cdl, toml, cell, tech, problem, tools }
}

// the stitch of a composed cell refuses a routed half through this hook, and the search must
// then place another order, exactly as after a routing failure
#[test]
fn a_refused_routing_excludes_its_order() {
    let Inverter { cdl, toml, cell, tech, problem, tools } = inverter();
    let work = std::env::temp_dir().join(format!("stick-refused-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);

    let mut seen: Vec<(usize, Order)> = vec![];
    let mut accept = |placed: &stick::place::Placed, _: &stick::route::Grid, _: &stick::route::Routed, round: usize, _: &mut Vec<stick::search::Attempt>| {
        seen.push((round, placed.order.clone()));
        Ok(if seen.len() == 1 { None } else { Some(round) })
    };
    let found = run_with(&problem, &tech, &tools, &work, &cdl, &toml, cell.cell.rounds, usize::MAX / 2, "VDD", "VSS", &mut accept).unwrap();
    std::fs::remove_dir_all(&work).unwrap();

    let (outcome, taken) = found.expect("no order was taken after the first was refused");
    assert_eq!(seen.len(), 2);
    assert!(seen[1].0 > seen[0].0, "rounds {} and {}", seen[0].0, seen[1].0);
    assert_eq!(taken, seen[1].0);
    assert_ne!(seen[0].1, seen[1].1, "the refused order was placed again");
    assert_eq!(outcome.placed.order, seen[1].1);
}

// the exit column of a half belongs to the stitch, so a pin net such as Y, whose window
// otherwise spans the whole grid, must stop one column short of it
#[test]
fn only_exits_reach_the_exit_column() {
    let Inverter { cdl, toml, cell, tech, mut problem, tools } = inverter();
    problem.ports = ["Y", "VDD", "VSS"].iter().map(|p| p.to_string()).collect();
    problem.exits = vec!["A".to_string()];
    let work = std::env::temp_dir().join(format!("stick-exit-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&work);

    let mut checked = 0;
    let mut accept = |placed: &stick::place::Placed, grid: &stick::route::Grid, routed: &stick::route::Routed, round: usize, _: &mut Vec<stick::search::Attempt>| {
        let last = grid.xs.len() - 1;
        assert_eq!(grid.xs[last], placed.width + stick::route::exit_offset(&tech));
        let a = grid.nets.iter().position(|n| n == "A").unwrap() + 1;
        assert_eq!(grid.exits, vec![(a, last)]);
        for (&net, &(_, hi)) in &grid.window {
            if net == a {
                assert_eq!(hi, last);
            } else {
                assert!(hi < last, "net {} may use the exit column", grid.nets[net - 1]);
            }
        }
        for (node, &net) in &routed.nid {
            assert!(node.1 < last || net == a, "net {} is routed in the exit column at {node:?}", grid.nets[net - 1]);
        }
        assert!(routed.nid.iter().any(|(node, &net)| node.1 == last && net == a), "A does not reach the exit column");
        checked += 1;
        Ok(Some(round))
    };
    let found = run_with(&problem, &tech, &tools, &work, &cdl, &toml, cell.cell.rounds, usize::MAX / 2, "VDD", "VSS", &mut accept).unwrap();
    std::fs::remove_dir_all(&work).unwrap();
    assert!(found.is_some(), "the inverter with an exit did not route");
    assert_eq!(checked, 1);
}
