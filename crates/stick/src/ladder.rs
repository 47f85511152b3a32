//! Placement one site count at a time: from a lower bound upward, each count is its own model
//! checked on the finite-domain solver, and the first feasible count is tightened in breaks.

use crate::place::{Order, Placed, Problem};
use crate::search::{Attempt, Solved, Tools};
use crate::tech::Tech;
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::{Path, PathBuf};

pub struct Placement {
    pub order: Order,
    pub placed: Placed,
    pub place_file: PathBuf,
    pub solution: PathBuf,
    pub attempts: Vec<Attempt>,
}

/// The part of the solver shim's stats file that the ladder records.
#[derive(Debug, Deserialize)]
pub struct Stats {
    pub status: String,
    pub cost: Option<i64>,
    pub count: u64,
    pub seconds: f64,
}

impl Stats {
    pub fn read(path: &Path) -> Result<Stats> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the solver stats", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("{}: not a stats file of solve.py", path.display()))
    }

    pub fn line(&self) -> String {
        let cost = self.cost.map(|c| format!("cost {c} ")).unwrap_or_default();
        format!("{cost}count {} seconds {:.2}", self.count, self.seconds)
    }
}

/// Places the cell at the fewest sites from `min_sites` up that the model allows, with the
/// fewest breaks found within the count limit. None when no count up to the cell's
/// `max_sites` is feasible.
#[allow(clippy::too_many_arguments)]
pub fn place(
    problem: &Problem,
    tech: &Tech,
    tools: &Tools,
    dir: &Path,
    cdl: &Path,
    cell_toml: &Path,
    excluded: &[Order],
    min_sites: u32,
    round: usize,
) -> Result<Option<Placement>> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let tag = &tools.solver;
    let mut attempts = vec![];
    for sites in problem.least_sites(tech).max(min_sites)..=problem.max_sites {
        let stem = format!("place.{round}.{sites}");
        let place_file = dir.join(format!("{stem}.smt2"));
        let solution = dir.join(format!("{stem}.{tag}.txt"));
        let stats_file = dir.join(format!("{stem}.{tag}.json"));
        let model = problem.model(tech, excluded, sites)?;
        model.write(&place_file, &format!("placement of {}, round {round}, {sites} sites", problem.name))?;
        let solved = tools.solve(&place_file, "tighten", true, &solution, &stats_file)?;
        let stats = Stats::read(&stats_file)?;
        attempts.push(Attempt { round, sites, stage: "place".into(), status: stats.status.clone(), stats: stats.line() });
        let Solved::Found(values) = solved else { continue };

        tools.check_order(cdl, cell_toml, &solution, &dir.join(format!("order.{round}.{sites}.json")))?;
        let order = problem.read_order(&values)?;
        if order.sites != sites {
            bail!("{}: solution of {} has {} sites, the model fixed {sites}", problem.name, place_file.display(), order.sites);
        }
        let placed = problem
            .compact(tech, &order)
            .with_context(|| format!("{}: the placement in {} does not compact to {sites} sites", problem.name, solution.display()))?;
        return Ok(Some(Placement { order, placed, place_file, solution, attempts }));
    }
    Ok(None)
}
