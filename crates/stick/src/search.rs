//! The search over placements: place, check the order, compact, route; exclude an order that
//! does not route at its width, and widen the cell when the rounds at one width are used up.

use crate::place::{Order, Placed, Problem};
use crate::route::{Grid, Routed};
use crate::smt::Solution;
use crate::tech::Tech;
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};
use std::process::Command;

pub struct Tools {
    pub python: PathBuf,
    pub root: PathBuf,
    /// solver of the placement models
    pub solver: String,
    /// solver of the routing models
    pub route_solver: String,
}

#[derive(Debug)]
pub struct Attempt {
    pub round: usize,
    pub sites: u32,
    pub stage: String,
    pub status: String,
    pub stats: String,
}

pub struct Outcome {
    pub placed: Placed,
    pub grid: Grid,
    pub routed: Routed,
    pub attempts: Vec<Attempt>,
    pub first_sites: u32,
}

pub enum Solved {
    Found(Solution),
    Infeasible,
}

impl Tools {
    pub fn solve(&self, model: &Path, mode: &str, out: &Path, stats: &Path) -> Result<Solved> {
        self.solve_with(&self.solver, model, mode, out, stats)
    }

    pub fn solve_with(&self, solver: &str, model: &Path, mode: &str, out: &Path, stats: &Path) -> Result<Solved> {
        let status = Command::new(&self.python)
            .arg(self.root.join("solver/solve.py"))
            .args(["--solver", solver, "--mode", mode, "--out"])
            .arg(out)
            .arg("--stats")
            .arg(stats)
            .arg("--config")
            .arg(self.root.join("solver/solver.toml"))
            .arg(model)
            .status()
            .with_context(|| format!("cannot run {}", self.python.display()))?;
        match status.code() {
            Some(0) => Ok(Solved::Found(Solution::read(out)?)),
            Some(3) => Ok(Solved::Infeasible),
            Some(code) => bail!("solver {solver} on {} ended with code {code} (4 is unknown or the count limit)", model.display()),
            None => bail!("solver on {} was killed", model.display()),
        }
    }

    pub fn check_order(&self, cdl: &Path, cell_toml: &Path, solution: &Path, report: &Path) -> Result<()> {
        let output = Command::new(&self.python)
            .arg(self.root.join("solver/check_order.py"))
            .arg("--cdl")
            .arg(cdl)
            .arg("--cell-toml")
            .arg(cell_toml)
            .arg("--solution")
            .arg(solution)
            .arg("--report")
            .arg(report)
            .output()
            .with_context(|| format!("cannot run {}", self.python.display()))?;
        if !output.status.success() {
            bail!(
                "order check failed on {}:\n{}{}",
                solution.display(),
                String::from_utf8_lossy(&output.stdout),
                String::from_utf8_lossy(&output.stderr)
            );
        }
        Ok(())
    }
}

fn stats_line(path: &Path) -> String {
    std::fs::read_to_string(path).map(|s| s.trim().to_string()).unwrap_or_default()
}

#[allow(clippy::too_many_arguments)]
pub fn run(problem: &Problem, tech: &Tech, tools: &Tools, dir: &Path, cdl: &Path, cell_toml: &Path, rounds: u32, margin: usize, power: &str, ground: &str) -> Result<Outcome> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let tag = &tools.solver;
    let mut excluded: Vec<Order> = vec![];
    let mut min_sites = 1;
    let mut at_width = 0;
    let mut last_sites = 0;
    let mut attempts = vec![];
    let mut first_sites = None;
    for round in 1.. {
        let model = problem.model(tech, &excluded, min_sites);
        let place_file = dir.join(format!("place.{round}.smt2"));
        let place_out = dir.join(format!("place.{round}.{tag}.txt"));
        let place_stats = dir.join(format!("place.{round}.{tag}.json"));
        model.write(&place_file, &format!("placement of {}, round {round}", problem.name))?;
        let solution = match tools.solve(&place_file, "minimize", &place_out, &place_stats)? {
            Solved::Found(s) => s,
            Solved::Infeasible => bail!("{}: no placement within {} sites routes", problem.name, problem.max_sites),
        };
        tools.check_order(cdl, cell_toml, &place_out, &dir.join(format!("order.{round}.json")))?;
        let order = problem.read_order(&solution)?;
        first_sites.get_or_insert(order.sites);
        attempts.push(Attempt { round, sites: order.sites, stage: "place".into(), status: "solved".into(), stats: stats_line(&place_stats) });

        let routed = match problem.compact(tech, &order) {
            Err(e) => {
                attempts.push(Attempt { round, sites: order.sites, stage: "compact".into(), status: format!("{e}"), stats: String::new() });
                None
            }
            Ok(placed) => {
                let grid = Grid::new(problem, tech, &placed, power, ground, margin)?;
                let route_file = dir.join(format!("route.{round}.smt2"));
                let route_tag = &tools.route_solver;
                let route_out = dir.join(format!("route.{round}.{route_tag}.txt"));
                let route_stats = dir.join(format!("route.{round}.{route_tag}.json"));
                grid.model(tech).write(&route_file, &format!("routing of {}, round {round}", problem.name))?;
                match tools.solve_with(route_tag, &route_file, "tighten", &route_out, &route_stats)? {
                    Solved::Found(s) => {
                        attempts.push(Attempt { round, sites: order.sites, stage: "route".into(), status: "routed".into(), stats: stats_line(&route_stats) });
                        let routed = grid.read(&s)?;
                        std::fs::copy(&place_file, dir.join("place.smt2"))?;
                        std::fs::copy(&route_file, dir.join("route.smt2"))?;
                        std::fs::copy(&place_out, dir.join(format!("place.{tag}.txt")))?;
                        std::fs::copy(dir.join(format!("order.{round}.json")), dir.join("order.json"))?;
                        std::fs::copy(&route_out, dir.join(format!("route.{route_tag}.txt")))?;
                        std::fs::copy(&route_stats, dir.join(format!("route.{route_tag}.json")))?;
                        Some((placed, grid, routed))
                    }
                    Solved::Infeasible => {
                        attempts.push(Attempt { round, sites: order.sites, stage: "route".into(), status: "infeasible".into(), stats: stats_line(&route_stats) });
                        None
                    }
                }
            }
        };
        if let Some((placed, grid, routed)) = routed {
            return Ok(Outcome { placed, grid, routed, attempts, first_sites: first_sites.unwrap() });
        }
        excluded.push(order.clone());
        if order.sites != last_sites {
            last_sites = order.sites;
            at_width = 0;
        }
        at_width += 1;
        if at_width >= rounds {
            min_sites = order.sites + 1;
            at_width = 0;
            if min_sites > problem.max_sites {
                bail!("{}: no routable placement up to {} sites", problem.name, problem.max_sites);
            }
        }
    }
    unreachable!()
}
