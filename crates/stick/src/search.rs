//! The search over placements: place, check the order, compact, route; exclude an order that
//! does not route at its width, and widen the cell when the rounds at one width are used up.

use crate::count;
use crate::ladder;
use crate::place::{Order, Placed, Problem};
use crate::route::{Grid, Routed};
use crate::smt::Solution;
use crate::tech::Tech;
use anyhow::{bail, Context, Result};
use std::hash::{Hash, Hasher};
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
    /// Runs the solver shim with the placement solver; `finite` selects z3's finite-domain
    /// solver and the placement limit.
    pub fn solve(&self, model: &Path, mode: &str, finite: bool, out: &Path, stats: &Path) -> Result<Solved> {
        self.solve_with(&self.solver, model, mode, finite, out, stats)
    }

    pub fn solve_with(&self, solver: &str, model: &Path, mode: &str, finite: bool, out: &Path, stats: &Path) -> Result<Solved> {
        let status = Command::new(&self.python)
            .arg(self.root.join("solver/solve.py"))
            .args(["--solver", solver, "--mode", mode])
            .args(if finite { &["--finite"][..] } else { &[][..] })
            .arg("--out")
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

    /// Solves a routing model, or takes the result of an earlier build when the model, the
    /// solver and the shim's files are all unchanged; the model is deterministic, so a
    /// rebuild of a cell whose wiring did not change costs no solver time.
    pub fn solve_cached(&self, solver: &str, text: &str, model: &Path, out: &Path, stats: &Path) -> Result<(Solved, bool)> {
        let mut key = std::collections::hash_map::DefaultHasher::new();
        text.hash(&mut key);
        solver.hash(&mut key);
        for file in ["solver/solve.py", "solver/solver.toml", "requirements.txt"] {
            let path = self.root.join(file);
            std::fs::read(&path).with_context(|| format!("cannot read {}", path.display()))?.hash(&mut key);
        }
        let key = format!("{:016x}\n", key.finish());
        let key_file = model.with_extension(format!("{solver}.key"));
        if std::fs::read_to_string(&key_file).ok().as_deref() == Some(key.as_str()) && std::fs::read_to_string(model).ok().as_deref() == Some(text) {
            if let Ok(done) = crate::ladder::Stats::read(stats) {
                match done.status.as_str() {
                    "infeasible" => return Ok((Solved::Infeasible, true)),
                    "optimal" | "feasible" if out.exists() => return Ok((Solved::Found(Solution::read(out)?), true)),
                    _ => {}
                }
            }
        }
        let _ = std::fs::remove_file(&key_file);
        std::fs::write(model, text).with_context(|| format!("{}: cannot write", model.display()))?;
        let solved = self.solve_with(solver, model, "tighten", false, out, stats)?;
        std::fs::write(&key_file, key).with_context(|| format!("{}: cannot write", key_file.display()))?;
        Ok((solved, false))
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
    match crate::ladder::Stats::read(path) {
        Ok(stats) => format!("{} {}", stats.status, stats.line()),
        Err(e) => format!("{e:#}"),
    }
}

#[allow(clippy::too_many_arguments)]
pub fn run(problem: &Problem, tech: &Tech, tools: &Tools, dir: &Path, cdl: &Path, cell_toml: &Path, rounds: u32, margin: usize, power: &str, ground: &str) -> Result<Option<Outcome>> {
    let mut accept = |_: &Placed, _: &Grid, _: &Routed, _: usize, _: &mut Vec<Attempt>| -> Result<Option<()>> { Ok(Some(())) };
    Ok(run_with(problem, tech, tools, dir, cdl, cell_toml, rounds, margin, power, ground, &mut accept)?.map(|(outcome, _)| outcome))
}

/// What a routed order is judged by before it is taken: the stitch of a composed cell takes
/// it or refuses it, and a refused order is excluded as one that does not route.
pub type Accept<'a, T> = dyn FnMut(&Placed, &Grid, &Routed, usize, &mut Vec<Attempt>) -> Result<Option<T>> + 'a;

#[allow(clippy::too_many_arguments)]
pub fn run_with<T>(
    problem: &Problem,
    tech: &Tech,
    tools: &Tools,
    dir: &Path,
    cdl: &Path,
    cell_toml: &Path,
    rounds: u32,
    margin: usize,
    power: &str,
    ground: &str,
    accept: &mut Accept<T>,
) -> Result<Option<(Outcome, T)>> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let tag = &tools.solver;
    let mut excluded: Vec<Order> = vec![];
    let mut min_sites = problem.min_sites;
    let mut at_width = 0;
    let mut last_sites = 0;
    let mut attempts = vec![];
    let mut first_sites = None;
    for round in 1.. {
        let Some(placement) = ladder::place(problem, tech, tools, dir, cdl, cell_toml, &excluded, min_sites, round)? else {
            return Ok(None);
        };
        let order = placement.order.clone();
        let place_file = placement.place_file.clone();
        let place_out = placement.solution.clone();
        let order_report = dir.join(format!("order.{round}.{}.json", order.sites));
        first_sites.get_or_insert(order.sites);
        attempts.extend(placement.attempts);

        let placed = placement.placed;
        let mut grid = Grid::new(problem, tech, &placed, power, ground, margin)?;
        // refutations settled in Rust: no mirror image where the cell needs one, or a count
        let mut refuted = None;
        if let Some(matching) = &problem.matching {
            let mirror = crate::mirror::Mirror::new(problem, &placed, &grid, matching)?;
            if !mirror.unmatched.is_empty() {
                refuted = Some(("mirror", format!("columns {:?} outside the centre window have no mirror image", mirror.unmatched)));
            }
            grid.mirror = Some(mirror);
        }
        if refuted.is_none() {
            let short: Vec<String> = count::shortfalls(&grid, tech).iter().map(|s| s.to_string()).collect();
            if !short.is_empty() {
                refuted = Some(("count", short.join("; ")));
            }
        }
        if let Some((stage, stats)) = refuted {
            note(&mut attempts, Attempt { round, sites: order.sites, stage: stage.into(), status: "refuted".into(), stats });
            if exclude(&mut excluded, &order, &mut min_sites, &mut last_sites, &mut at_width, rounds) > problem.max_sites {
                return Ok(None);
            }
            continue;
        }
        let route_tag = &tools.route_solver;
        let route_file = dir.join(format!("route.{round}.smt2"));
        let route_out = dir.join(format!("route.{round}.{route_tag}.txt"));
        let route_stats = dir.join(format!("route.{round}.{route_tag}.json"));
        let text = grid.model(tech).render(&format!("routing of {}, round {round}", problem.name));
        let (solved, reused) = tools.solve_cached(route_tag, &text, &route_file, &route_out, &route_stats)?;
        let stats_line = |path: &Path| if reused { format!("{} (reused)", stats_line(path)) } else { stats_line(path) };
        match solved {
            Solved::Found(s) => {
                note(&mut attempts, Attempt { round, sites: order.sites, stage: "route".into(), status: "routed".into(), stats: stats_line(&route_stats) });
                let routed = grid.read(&s)?;
                let Some(taken) = accept(&placed, &grid, &routed, round, &mut attempts)? else {
                    if exclude(&mut excluded, &order, &mut min_sites, &mut last_sites, &mut at_width, rounds) > problem.max_sites {
                        return Ok(None);
                    }
                    continue;
                };
                std::fs::copy(&place_file, dir.join("place.smt2"))?;
                std::fs::copy(&route_file, dir.join("route.smt2"))?;
                std::fs::copy(&place_out, dir.join(format!("place.{tag}.txt")))?;
                std::fs::copy(&order_report, dir.join("order.json"))?;
                std::fs::copy(&route_out, dir.join(format!("route.{route_tag}.txt")))?;
                std::fs::copy(&route_stats, dir.join(format!("route.{route_tag}.json")))?;
                return Ok(Some((Outcome { placed, grid, routed, attempts, first_sites: first_sites.unwrap() }, taken)));
            }
            Solved::Infeasible => {
                note(&mut attempts, Attempt { round, sites: order.sites, stage: "route".into(), status: "infeasible".into(), stats: stats_line(&route_stats) });
            }
        }
        if exclude(&mut excluded, &order, &mut min_sites, &mut last_sites, &mut at_width, rounds) > problem.max_sites {
            return Ok(None);
        }
    }
    unreachable!()
}

/// Excludes an order that does not route; once the rounds at its width are used up the
/// next ladder starts one site wider. Fewer sites were infeasible with fewer exclusions, so
/// the ladder never starts below the order's width again. Returns where the next ladder starts.
fn exclude(excluded: &mut Vec<Order>, order: &Order, min_sites: &mut u32, last_sites: &mut u32, at_width: &mut u32, rounds: u32) -> u32 {
    excluded.push(order.clone());
    *min_sites = (*min_sites).max(order.sites);
    if order.sites != *last_sites {
        *last_sites = order.sites;
        *at_width = 0;
    }
    *at_width += 1;
    if *at_width >= rounds {
        *min_sites = order.sites + 1;
        *at_width = 0;
    }
    *min_sites
}

/// Records an attempt and prints it, so that a long search shows where it is.
pub fn note(attempts: &mut Vec<Attempt>, attempt: Attempt) {
    eprintln!("gec: round {} sites {} {} {} {}", attempt.round, attempt.sites, attempt.stage, attempt.status, attempt.stats);
    attempts.push(attempt);
}
