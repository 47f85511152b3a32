use anyhow::{bail, Context, Result};
use std::path::PathBuf;
use stick::cell::CellFile;
use stick::place::Problem;
use stick::search::{self, Tools};
use stick::tech::Tech;
use stick::template::Template;

const USAGE: &str = "usage:
  gec layout --cdl CELL.cdl --toml CELL.toml --out BUILD [--template tech/template.toml] [--python PY] [--solver z3] [--route-solver cpsat] [--place-only]
  gec char --cells A,B,... [--extracted build/extracted] [--lef build/lef] [--tech tech/char.toml] [--limits signoff/gec.limits.toml] [--work build/char] [--out build/lib] [--jobs N]
  gec verilog --cell NAME --body cells/NAME/NAME.model.v --lib build/lib/gec_typ_1p20V_25C.lib --out build/verilog/NAME.v";

struct Args {
    cdl: PathBuf,
    toml: PathBuf,
    out: PathBuf,
    template: PathBuf,
    python: PathBuf,
    solver: String,
    route_solver: String,
    place_only: bool,
}

fn parse(mut list: impl Iterator<Item = String>) -> Result<Args> {
    let mut args = Args {
        cdl: PathBuf::new(),
        toml: PathBuf::new(),
        out: PathBuf::from("build"),
        template: PathBuf::from("tech/template.toml"),
        python: PathBuf::from(".venv/bin/python"),
        solver: "z3".into(),
        route_solver: "cpsat".into(),
        place_only: false,
    };
    while let Some(flag) = list.next() {
        let mut value = || list.next().with_context(|| format!("{flag} needs a value\n{USAGE}"));
        match flag.as_str() {
            "--cdl" => args.cdl = value()?.into(),
            "--toml" => args.toml = value()?.into(),
            "--out" => args.out = value()?.into(),
            "--template" => args.template = value()?.into(),
            "--python" => args.python = value()?.into(),
            "--solver" => args.solver = value()?,
            "--route-solver" => args.route_solver = value()?,
            "--place-only" => args.place_only = true,
            _ => bail!("unknown argument {flag}\n{USAGE}"),
        }
    }
    if args.cdl.as_os_str().is_empty() || args.toml.as_os_str().is_empty() {
        bail!("{USAGE}");
    }
    Ok(args)
}

fn layout(args: &Args) -> Result<()> {
    let root = std::env::current_dir()?;
    let cell = CellFile::read(&args.toml)?;
    let netlist = stick::netlist::read_cdl(&args.cdl, &cell.cell.nets)?;
    if netlist.name != cell.cell.name {
        bail!("{}: cell {} does not match the schematic's {}", args.toml.display(), cell.cell.name, netlist.name);
    }
    let template = Template::read(&args.template)?;
    let pdk_root = stick::rules::pdk_root()?;
    let rules = stick::rules::Rules::load(&template.kit, &pdk_root)?;
    let (pull_up, pull_down) = stick::graph::build(&netlist, &cell.fold())?;
    let tech = Tech::new(&rules, &template, &pull_up, &pull_down)?;
    let mirrors: Vec<[String; 2]> = cell.mirror.iter().map(|m| m.devices.clone()).collect();
    let mut problem = Problem::new(&netlist, &pull_up, &pull_down, &mirrors, cell.cell.max_sites)?;
    problem.min_sites = cell.cell.min_sites;
    if let Some(pairs) = &cell.pairs {
        problem.matching = Some(stick::mirror::Matching {
            caps: stick::mirror::Caps::load(&pdk_root, &template.kit)?,
            limit_af: (pairs.cap_limit_ff * 1000.0).round() as i64,
            centre: (pairs.centre_um * 1000.0).round() as i64,
        });
    }
    for pin in &cell.cell.pins {
        if !netlist.ports.contains(pin) {
            bail!("{}: pin {pin} is no port of the schematic", args.toml.display());
        }
    }
    let name = &cell.cell.name;
    let work = args.out.join("cells").join(name);
    let tools = Tools { python: args.python.clone(), root: root.clone(), solver: args.solver.clone(), route_solver: args.route_solver.clone() };
    let (power, ground) = ("VDD", "VSS");
    if args.place_only {
        // a composed cell is placed as its half, which is the placement that its build solves
        let composed = cell.compose.as_ref().filter(|c| c.composed());
        let half = match (composed, &problem.matching) {
            (Some(_), Some(matching)) => {
                let inputs = stick::compose::Inputs { cell: &cell, netlist: &netlist, whole: &problem, tech: &tech, tools: &tools, matching, work: &work, power, ground, margin: cell.cell.window };
                Some(stick::compose::half(&inputs)?)
            }
            (Some(_), None) => bail!("a composed cell needs a [pairs] table"),
            _ => None,
        };
        let (placing, cdl, toml) = match &half {
            Some(half) => (&half.problem, half.cdl.as_path(), half.toml.as_path()),
            None => (&problem, args.cdl.as_path(), args.toml.as_path()),
        };
        let Some(placement) = stick::ladder::place(placing, &tech, &tools, &work, cdl, toml, &[], 1, 1)? else {
            bail!("{name}: no placement within {} sites", placing.max_sites);
        };
        let sites = placement.order.sites;
        std::fs::copy(&placement.place_file, work.join("place.smt2"))?;
        std::fs::copy(&placement.solution, work.join(format!("place.{}.txt", args.solver)))?;
        std::fs::copy(work.join(format!("order.1.{sites}.json")), work.join("order.json"))?;
        let mut report = format!("cell {name}\nsites {sites}\nwidth_um {:.3}\n", placement.placed.width as f64 / 1000.0);
        push_rounds(&mut report, &placement.attempts);
        std::fs::write(work.join("report.txt"), &report)?;
        print!("{report}");
        return Ok(());
    }

    if let Some(compose) = cell.compose.as_ref().filter(|c| c.composed()) {
        let matching = problem.matching.clone().context("a composed cell needs a [pairs] table")?;
        let mut inputs = stick::compose::Inputs { cell: &cell, netlist: &netlist, whole: &problem, tech: &tech, tools: &tools, matching: &matching, work: &work, power, ground, margin: cell.cell.window };
        let mut composed = stick::compose::build(&inputs)?;
        if composed.is_none() {
            eprintln!("gec: {name}: no half routes and stitches within the column windows, searching again without them");
            let wide = work.join("wide");
            inputs.work = &wide;
            inputs.margin = usize::MAX / 2;
            composed = stick::compose::build(&inputs)?;
            if composed.is_some() {
                keep_wide(&wide, &work)?;
            }
        }
        let Some(composed) = composed else {
            bail!("{name}: no routable placement up to {} sites", compose.half_max_sites * 2 + compose.axis_max_sites);
        };
        let drawn = stick::layout::draw(&problem, &netlist, &tech, &composed.placed, &composed.grid, &composed.routed, &cell.cell.pins, power, ground)?;
        let mut report = write_views(&drawn, &rules, &args.out, name, composed.placed.order.sites, composed.half.first_sites, composed.routed.cost)?;
        let um = |nm: i64| nm as f64 / 1000.0;
        report.push_str(&format!(
            "composed half_sites {} half_width_um {:.3} axis_sites {} axis_width_um {:.3}\nstitch {}\n",
            composed.half_sites,
            um(composed.half_width),
            composed.axis_sites,
            um(composed.axis_width),
            composed.stitch_stats
        ));
        push_rounds(&mut report, &composed.half.attempts);
        std::fs::write(work.join("report.txt"), &report)?;
        composed.write_json(&work.join("composed.json"))?;
        print!("{report}");
        return Ok(());
    }

    // a routing refuted inside the nets' column windows refutes nothing outside them, so a
    // cell that fails is searched again with every net free to use the whole width
    let mut outcome = search::run(&problem, &tech, &tools, &work, &args.cdl, &args.toml, cell.cell.rounds, cell.cell.window, power, ground)?;
    if outcome.is_none() {
        eprintln!("gec: {name}: no routable placement within the column windows, searching again without them");
        let wide = work.join("wide");
        outcome = search::run(&problem, &tech, &tools, &wide, &args.cdl, &args.toml, cell.cell.rounds, usize::MAX / 2, power, ground)?;
        if outcome.is_some() {
            keep_wide(&wide, &work)?;
        }
    }
    let Some(outcome) = outcome else {
        bail!("{name}: no routable placement up to {} sites", cell.cell.max_sites);
    };
    let drawn = stick::layout::draw(&problem, &netlist, &tech, &outcome.placed, &outcome.grid, &outcome.routed, &cell.cell.pins, power, ground)?;
    let mut report = write_views(&drawn, &rules, &args.out, name, outcome.placed.order.sites, outcome.first_sites, outcome.routed.cost)?;
    push_rounds(&mut report, &outcome.attempts);
    std::fs::write(work.join("report.txt"), &report)?;
    print!("{report}");
    Ok(())
}

/// Copies the files of a search without column windows over those of the first search.
fn keep_wide(wide: &std::path::Path, work: &std::path::Path) -> Result<()> {
    for entry in std::fs::read_dir(wide)? {
        let entry = entry?;
        if entry.file_type()?.is_file() {
            std::fs::copy(entry.path(), work.join(entry.file_name()))?;
        }
    }
    Ok(())
}

fn push_rounds(report: &mut String, attempts: &[stick::search::Attempt]) {
    for a in attempts {
        report.push_str(&format!("round {} sites {} {} {} {}\n", a.round, a.sites, a.stage, a.status, a.stats));
    }
}

/// Writes the GDS and LEF of a drawn cell and returns the head of its build report.
fn write_views(drawn: &stick::drawn::Drawn, rules: &stick::rules::Rules, out: &std::path::Path, name: &str, sites: u32, first_sites: u32, cost: i64) -> Result<String> {
    let gds_dir = out.join("gds");
    let lef_dir = out.join("lef");
    std::fs::create_dir_all(&gds_dir)?;
    std::fs::create_dir_all(&lef_dir)?;
    stick::gds::write_gds(drawn, &|layer: &str| rules.layer(layer), &gds_dir.join(format!("{name}.gds")))?;
    stick::lef::write_lef(drawn, &lef_dir.join(format!("{name}.lef")))?;
    let area = drawn.width as f64 * drawn.height as f64 * 1e-6;
    Ok(format!(
        "cell {name}\nsites {sites}\nwidth_um {:.3}\nheight_um {:.3}\narea_um2 {:.4}\nfirst_placement_sites {first_sites}\nrouting_cost {cost}\n",
        drawn.width as f64 / 1000.0,
        drawn.height as f64 / 1000.0,
        area,
    ))
}

fn flags(list: impl Iterator<Item = String>, known: &[&str]) -> Result<std::collections::BTreeMap<String, String>> {
    let mut found = std::collections::BTreeMap::new();
    let mut list = list.peekable();
    while let Some(flag) = list.next() {
        let key = flag.strip_prefix("--").filter(|key| known.contains(key)).with_context(|| format!("unknown flag {flag}\n{USAGE}"))?;
        let value = list.next().with_context(|| format!("{flag} needs a value\n{USAGE}"))?;
        if found.insert(key.to_string(), value).is_some() {
            bail!("{flag} is given twice");
        }
    }
    Ok(found)
}

fn characterise(list: impl Iterator<Item = String>) -> Result<()> {
    let found = flags(list, &["cells", "cells-dir", "extracted", "lef", "tech", "limits", "work", "out", "jobs"])?;
    let path = |key: &str, default: &str| PathBuf::from(found.get(key).map(String::as_str).unwrap_or(default));
    let cells: Vec<String> = found.get("cells").with_context(|| format!("--cells is needed\n{USAGE}"))?.split(',').filter(|name| !name.is_empty()).map(String::from).collect();
    if cells.is_empty() {
        bail!("--cells names no cell");
    }
    let jobs = match found.get("jobs") {
        Some(text) => text.parse::<usize>().ok().filter(|n| *n > 0).with_context(|| format!("--jobs {text} is not a positive count"))?,
        None => std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
    };
    let options = char::Options {
        cells,
        cells_dir: path("cells-dir", "cells"),
        extracted: path("extracted", "build/extracted"),
        lef: path("lef", "build/lef"),
        tech: path("tech", "tech/char.toml"),
        limits: path("limits", "signoff/gec.limits.toml"),
        work: path("work", "build/char"),
        out: path("out", "build/lib"),
        jobs,
    };
    let summary = char::characterise(&options)?;
    let report = format!(
        "ngspice processes {}\ntrials {}\nworkers {}\nwall seconds {:.1}\n",
        summary.processes, summary.trials, options.jobs, summary.seconds
    );
    std::fs::create_dir_all(&options.work)?;
    std::fs::write(options.work.join("summary.txt"), &report)?;
    print!("{report}");
    for path in summary.written {
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn verilog(list: impl Iterator<Item = String>) -> Result<()> {
    let found = flags(list, &["cell", "body", "lib", "out"])?;
    let get = |key: &str| found.get(key).with_context(|| format!("--{key} is needed\n{USAGE}"));
    let (cell, body, lib, out) = (get("cell")?, get("body")?, get("lib")?, get("out")?);
    let text = std::fs::read_to_string(body).with_context(|| format!("cannot read {body}"))?;
    let liberty = std::fs::read_to_string(lib).with_context(|| format!("cannot read {lib}"))?;
    let model = char::verilog::model(&text, &liberty, cell, &format!("{body} and {lib}"))?;
    if let Some(folder) = std::path::Path::new(out).parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(out, model).with_context(|| format!("cannot write {out}"))?;
    Ok(())
}

fn main() {
    let mut list = std::env::args().skip(1);
    let result = match list.next().as_deref() {
        Some("layout") => parse(list).and_then(|a| layout(&a)),
        Some("char") => characterise(list),
        Some("verilog") => verilog(list),
        _ => Err(anyhow::anyhow!("{USAGE}")),
    };
    if let Err(e) = result {
        eprintln!("gec: {e:#}");
        std::process::exit(1);
    }
}

