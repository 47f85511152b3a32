pub mod config;
pub mod deck;
pub mod liberty;
pub mod verilog;

use anyhow::{bail, Context, Result};
use config::{CellChar, Corner, Library};
use liberty::{ArcResult, CellResult, Tables};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

pub struct Options {
    pub cells: Vec<String>,
    pub cells_dir: PathBuf,
    pub extracted: PathBuf,
    pub lef: PathBuf,
    pub tech: PathBuf,
    pub limits: PathBuf,
    pub work: PathBuf,
    pub out: PathBuf,
    pub jobs: usize,
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Kind {
    Arc { arc: usize, rising: bool },
    PinEnergy { entry: usize, rising: bool },
    Leakage,
}

struct Job {
    cell: usize,
    corner: usize,
    kind: Kind,
}

enum Found {
    Arc(Vec<deck::Trial>, Vec<Vec<f64>>),
    Leakage(Vec<usize>, Vec<Vec<f64>>),
}

pub struct Summary {
    pub processes: usize,
    pub trials: usize,
    pub seconds: f64,
    pub written: Vec<PathBuf>,
}

/// Cell area from the SIZE statement of its LEF macro.
pub fn lef_area(text: &str, cell: &str) -> Result<f64> {
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["END", name, ..] if *name == cell => inside = false,
            ["SIZE", width, "BY", height, ..] if inside => {
                let width: f64 = width.parse().with_context(|| format!("unreadable SIZE line {line:?}"))?;
                let height: f64 = height.trim_end_matches(';').parse().with_context(|| format!("unreadable SIZE line {line:?}"))?;
                if !(width > 0.0 && height > 0.0) {
                    bail!("SIZE of {cell} is not positive");
                }
                return Ok(width * height);
            }
            _ => {}
        }
    }
    bail!("the LEF has no SIZE for macro {cell}")
}

struct Cell {
    name: String,
    spec: CellChar,
    netlist: PathBuf,
    ports: Vec<String>,
    area: f64,
}

fn load(options: &Options, name: &str) -> Result<Cell> {
    let spec = CellChar::read(&options.cells_dir.join(name).join(format!("{name}.char.toml")))?;
    let netlist = options.extracted.join(format!("{name}.spice"));
    let text = std::fs::read_to_string(&netlist).with_context(|| format!("cannot read the extracted netlist {}", netlist.display()))?;
    let ports = deck::ports(&text, name).with_context(|| format!("{}", netlist.display()))?;
    let lef = options.lef.join(format!("{name}.lef"));
    let area = lef_area(&std::fs::read_to_string(&lef).with_context(|| format!("cannot read {}", lef.display()))?, name)?;
    let netlist = netlist.canonicalize()?;
    Ok(Cell { name: name.to_string(), spec, netlist, ports, area })
}

/// The work folder of one job inside its cell's folder.
fn job_name(cell: &Cell, kind: Kind) -> String {
    let edge = |rising: bool| if rising { "rise" } else { "fall" };
    match kind {
        // a non-unate pin has one arc for each sense, so the sense keeps their folders apart
        Kind::Arc { arc, rising } => {
            let spec = &cell.spec.arc[arc];
            format!("{}_{}_{}_{}", spec.related, spec.pin, spec.sense, edge(rising))
        }
        Kind::PinEnergy { entry, rising } => format!("{}_energy_{}", cell.spec.pin_energy[entry].pin, edge(rising)),
        Kind::Leakage => "leakage".into(),
    }
}

fn run(folder: &Path, deck: &str, init: &str) -> Result<String> {
    std::fs::create_dir_all(folder)?;
    std::fs::write(folder.join("deck.sp"), deck)?;
    std::fs::write(folder.join(".spiceinit"), init)?;
    let log = std::fs::File::create(folder.join("deck.log"))?;
    let status = std::process::Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .context("cannot start ngspice")?;
    let text = std::fs::read_to_string(folder.join("deck.log"))?;
    if !status.success() {
        bail!("ngspice failed in {}", folder.display());
    }
    Ok(text)
}

fn measure(library: &Library, init: &str, corner: &Corner, cell: &Cell, kind: Kind, folder: &Path) -> Result<Found> {
    match kind {
        Kind::Arc { arc, rising } => {
            let (text, trials) = deck::arc_deck(library, &cell.spec, corner, &cell.name, &cell.netlist, &cell.ports, arc, rising)?;
            let log = run(folder, &text, init)?;
            let values = deck::points(&log, trials.len(), 6 + 2 * cell.spec.outputs.len()).with_context(|| format!("{}", folder.join("deck.log").display()))?;
            Ok(Found::Arc(trials, values))
        }
        Kind::PinEnergy { entry, rising } => {
            let (text, trials) = deck::pin_energy_deck(library, &cell.spec, corner, &cell.name, &cell.netlist, &cell.ports, entry, rising)?;
            let log = run(folder, &text, init)?;
            let values = deck::points(&log, trials.len(), 4 + 2 * cell.spec.outputs.len()).with_context(|| format!("{}", folder.join("deck.log").display()))?;
            Ok(Found::Arc(trials, values))
        }
        Kind::Leakage => {
            let (text, owners, finals) = deck::leakage_deck(library, &cell.spec, corner, &cell.name, &cell.netlist, &cell.ports)?;
            let log = run(folder, &text, init)?;
            deck::points(&log, owners.len(), 1).with_context(|| format!("{}", folder.join("deck.log").display()))?;
            let states = finals
                .into_iter()
                .enumerate()
                .map(|(k, vector)| {
                    let file = folder.join(format!("nodes{k}.txt"));
                    let nodes = std::fs::read_to_string(&file).with_context(|| format!("ngspice wrote no {}", file.display()))?;
                    Ok((vector, nodes))
                })
                .collect::<Result<Vec<_>>>()?;
            let text = deck::leakage_op_deck(library, &cell.spec, corner, &cell.name, &cell.netlist, &cell.ports, &states)?;
            let operating = folder.join("op");
            let log = run(&operating, &text, init)?;
            let values = deck::points(&log, owners.len(), 1).with_context(|| format!("{}", operating.join("deck.log").display()))?;
            Ok(Found::Leakage(owners, values))
        }
    }
}

/// Per trial: delay, transition, internal energy for each switching output, input charge over swing.
pub fn figures(values: &[f64], trial: &deck::Trial, vdd: f64) -> Result<(f64, f64, f64, f64)> {
    if values.len() < 8 || values.len() % 2 != 0 {
        bail!("{} values are no trial's measures (six and two for each output)", values.len());
    }
    let (delay, transition, charge, current, input_charge, input_current) = (values[0], values[1], values[2], values[3], values[4], values[5]);
    let window = (trial.stop - 1e-12) - (trial.start - 1e-12);
    let drawn = -vdd * (charge - current * window);
    let (mut rose, mut switched) = (0usize, 0usize);
    for pair in values[6..].chunks(2) {
        let (before, after) = (pair[0] > vdd / 2.0, pair[1] > vdd / 2.0);
        if before != after {
            switched += 1;
            rose += after as usize;
        }
    }
    if switched == 0 {
        bail!("no output switched");
    }
    if !(transition > 0.0) {
        bail!("transition of {transition} s is not positive");
    }
    let energy = (drawn - rose as f64 * trial.load_f * vdd * vdd) / switched as f64;
    let capacitance = (input_charge - input_current * window).abs() / vdd;
    Ok((delay, transition, energy, capacitance))
}

/// Per trial of an input edge: the energy of the whole edge and the input's charge over swing.
pub fn pin_figures(values: &[f64], trial: &deck::Trial, vdd: f64) -> Result<(f64, f64)> {
    if values.len() < 6 || values.len() % 2 != 0 {
        bail!("{} values are no trial's measures (four and two for each output)", values.len());
    }
    let (charge, current, input_charge, input_current) = (values[0], values[1], values[2], values[3]);
    let window = (trial.stop - 1e-12) - (trial.start - 1e-12);
    let drawn = -vdd * (charge - current * window);
    let rose = values[4..].chunks(2).filter(|pair| pair[0] <= vdd / 2.0 && pair[1] > vdd / 2.0).count();
    let energy = drawn - rose as f64 * trial.load_f * vdd * vdd;
    Ok((energy, (input_charge - input_current * window).abs() / vdd))
}

/// Energy at each slew as the mean over the paths, and the capacitance at the first slew.
pub fn pin_table(library: &Library, trials: &[deck::Trial], values: &[Vec<f64>], vdd: f64) -> Result<(Vec<f64>, f64)> {
    let mut sums = vec![(0.0, 0usize); library.slews_ns.len()];
    let mut capacitance = Vec::new();
    for (trial, found) in trials.iter().zip(values) {
        let (energy, charge) = pin_figures(found, trial, vdd)?;
        sums[trial.slew].0 += energy;
        sums[trial.slew].1 += 1;
        if trial.slew == 0 {
            capacitance.push(charge);
        }
    }
    if sums.iter().any(|(_, n)| *n == 0) || capacitance.is_empty() {
        bail!("a slew has no trial");
    }
    Ok((sums.iter().map(|(sum, n)| sum / *n as f64).collect(), capacitance.iter().sum::<f64>() / capacitance.len() as f64))
}

/// Slowest path at each point, with its transition; energy as the mean over the paths.
pub fn tables(library: &Library, trials: &[deck::Trial], values: &[Vec<f64>], vdd: f64) -> Result<(Tables, f64)> {
    let (rows, columns) = (library.slews_ns.len(), library.loads_pf.len());
    let mut delay = vec![vec![f64::NEG_INFINITY; columns]; rows];
    let mut transition = vec![vec![0.0; columns]; rows];
    let mut energy = vec![vec![0.0; columns]; rows];
    let mut counts = vec![vec![0usize; columns]; rows];
    let mut capacitance = Vec::new();
    for (trial, found) in trials.iter().zip(values) {
        let (d, s, e, c) = figures(found, trial, vdd)?;
        let (i, j) = (trial.slew, trial.load);
        if d > delay[i][j] {
            delay[i][j] = d;
            transition[i][j] = s;
        }
        energy[i][j] += e;
        counts[i][j] += 1;
        if i == 0 && j == 0 {
            capacitance.push(c);
        }
    }
    for (row, count) in energy.iter_mut().zip(&counts) {
        for (value, n) in row.iter_mut().zip(count) {
            if *n == 0 {
                bail!("a table point has no trial");
            }
            *value /= *n as f64;
        }
    }
    let capacitance = capacitance.iter().sum::<f64>() / capacitance.len().max(1) as f64;
    Ok((Tables { delay, transition, energy }, capacitance))
}

pub fn characterise(options: &Options) -> Result<Summary> {
    let began = std::time::Instant::now();
    let library = Library::read(&options.tech)?;
    let corners = config::corners(&options.limits)?;
    let init = deck::spiceinit(&library)?;
    let cells: Vec<Cell> = options.cells.iter().map(|name| load(options, name)).collect::<Result<_>>()?;
    let mut jobs = Vec::new();
    for corner in 0..corners.len() {
        for (c, cell) in cells.iter().enumerate() {
            for (arc, spec) in cell.spec.arc.iter().enumerate() {
                for (rising, paths) in [(true, &spec.rise), (false, &spec.fall)] {
                    if !paths.is_empty() {
                        jobs.push(Job { cell: c, corner, kind: Kind::Arc { arc, rising } });
                    }
                }
            }
            for (entry, spec) in cell.spec.pin_energy.iter().enumerate() {
                for (rising, paths) in [(true, &spec.rise), (false, &spec.fall)] {
                    if !paths.is_empty() {
                        jobs.push(Job { cell: c, corner, kind: Kind::PinEnergy { entry, rising } });
                    }
                }
            }
            if !cell.spec.leakage.is_empty() {
                jobs.push(Job { cell: c, corner, kind: Kind::Leakage });
            }
        }
    }

    // longest decks first, spread over the workers
    jobs.sort_by_key(|job| std::cmp::Reverse(matches!(job.kind, Kind::Arc { .. }) as usize));
    let names: Vec<String> = jobs.iter().map(|job| job_name(&cells[job.cell], job.kind)).collect();
    let mut folders = std::collections::BTreeSet::new();
    for (job, name) in jobs.iter().zip(&names) {
        if !folders.insert((job.corner, job.cell, name)) {
            bail!("two jobs of {} share the folder {name}", cells[job.cell].name);
        }
    }
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<Found>>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..options.jobs.max(1) {
            scope.spawn(|| loop {
                let at = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(at) else { break };
                let (cell, corner) = (&cells[job.cell], &corners[job.corner]);
                let name = &names[at];
                let folder = options.work.join(&corner.name).join(&cell.name).join(name);
                let found = measure(&library, &init, corner, cell, job.kind, &folder).with_context(|| format!("{} {name} at {}", cell.name, corner.name));
                results.lock().unwrap()[at] = Some(found);
            });
        }
    });
    let results = results.into_inner().unwrap();

    let mut outcome: Vec<Vec<CellResult>> = corners
        .iter()
        .map(|_| cells.iter().map(|cell| CellResult { area_um2: cell.area, arcs: vec![ArcResult::default(); cell.spec.arc.len()], ..Default::default() }).collect())
        .collect();
    let mut trials = 0;
    let mut charges: Vec<Vec<std::collections::BTreeMap<(String, bool), Vec<f64>>>> = corners.iter().map(|_| cells.iter().map(|_| Default::default()).collect()).collect();
    for (job, found) in jobs.iter().zip(results) {
        let found = found.context("a job was not run")??;
        let (cell, corner) = (&cells[job.cell], &corners[job.corner]);
        let result = &mut outcome[job.corner][job.cell];
        match (job.kind, found) {
            (Kind::Arc { arc, rising }, Found::Arc(list, values)) => {
                trials += list.len();
                let (tables, capacitance) = tables(&library, &list, &values, corner.vdd).with_context(|| format!("{} arc {arc} at {}", cell.name, corner.name))?;
                let spec = &cell.spec.arc[arc];
                let input_rising = (spec.sense == "positive_unate") == rising;
                charges[job.corner][job.cell].entry((spec.related.clone(), input_rising)).or_default().push(capacitance);
                if rising {
                    result.arcs[arc].rise = Some(tables);
                } else {
                    result.arcs[arc].fall = Some(tables);
                }
            }
            (Kind::PinEnergy { entry, rising }, Found::Arc(list, values)) => {
                trials += list.len();
                let (energy, capacitance) = pin_table(&library, &list, &values, corner.vdd).with_context(|| format!("{} pin energy {entry} at {}", cell.name, corner.name))?;
                let pin = cell.spec.pin_energy[entry].pin.clone();
                charges[job.corner][job.cell].entry((pin.clone(), rising)).or_default().push(capacitance);
                let slot = result.pin_energy.entry(pin).or_default();
                if rising {
                    slot.0 = Some(energy);
                } else {
                    slot.1 = Some(energy);
                }
            }
            (Kind::Leakage, Found::Leakage(owners, values)) => {
                trials += owners.len();
                let mut sums = vec![(0.0, 0usize); cell.spec.leakage.len()];
                for (owner, found) in owners.iter().zip(&values) {
                    let watts = -corner.vdd * found[0];
                    if !(watts > 0.0) {
                        bail!("{} leakage {} at {}: the supply gives {watts} W", cell.name, cell.spec.leakage[*owner].when, corner.name);
                    }
                    sums[*owner].0 += watts;
                    sums[*owner].1 += 1;
                }
                result.leakage = sums.iter().map(|(sum, n)| sum / *n as f64).collect();
            }
            _ => bail!("a job gave the wrong kind of result"),
        }
    }
    for (corner, cells_found) in charges.iter().enumerate() {
        for (c, found) in cells_found.iter().enumerate() {
            for input in &cells[c].spec.inputs {
                let mean = |rising: bool| found.get(&(input.clone(), rising)).map(|values| values.iter().sum::<f64>() / values.len() as f64);
                outcome[corner][c].capacitance.insert(input.clone(), (mean(true), mean(false)));
            }
        }
    }

    std::fs::create_dir_all(&options.out)?;
    let mut written = Vec::new();
    for (corner, found) in corners.iter().zip(&outcome) {
        let name = format!("gec_{}", corner.name);
        let mut text = liberty::header(&library, corner, &name, "gec char from the netlists of signoff extract");
        for (cell, result) in cells.iter().zip(found) {
            text += &liberty::cell(&library, &cell.name, &cell.spec, result);
        }
        text += "}\n";
        let path = options.out.join(format!("{name}.lib"));
        std::fs::write(&path, text)?;
        written.push(path);
    }
    let processes = jobs.iter().map(|job| if job.kind == Kind::Leakage { 2 } else { 1 }).sum();
    Ok(Summary { processes, trials, seconds: began.elapsed().as_secs_f64(), written })
}
