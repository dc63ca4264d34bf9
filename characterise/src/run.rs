// ------------------------------------------------------------------------------
// run.rs   cell and corner decks over a worker pool
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;

use crate::catalog::CellSpec;
use crate::corner::Corner;
use crate::deck;
use crate::error::{Error, Result};
use crate::grid::TableIndex;
use crate::measure::{self, CellFigures};
use crate::netlist::{self, Netlist};
use crate::ngspice;

#[derive(Debug, Clone)]
pub struct Job {
    pub spec: &'static CellSpec,
    pub corner: Corner,
    pub netlist: PathBuf,
}

#[derive(Debug, Clone)]
pub struct Outcome {
    pub figures: CellFigures,
    // None without an ngspice run
    pub seconds: Option<f64>,
}

pub fn netlist_path(folder: &Path, cell: &str) -> PathBuf {
    folder.join(format!("{cell}.spice"))
}

// ------------------------------------------------------------------------------
// One deck
// ------------------------------------------------------------------------------

// A cell whose netlist holds no device other than capacitors draws no DC
// current, so its one state leaks nothing and needs no run.
fn quiet(job: &Job, netlist: &Netlist) -> Option<CellFigures> {
    (job.spec.is_physical() && netlist.devices == 0).then(|| CellFigures {
        cell: job.spec.name.to_string(),
        corner: job.corner.name.clone(),
        arcs: Vec::new(),
        capacitance: Default::default(),
        leakage: vec![(Default::default(), 0.0)],
    })
}

pub fn characterise(job: &Job, table_index: &TableIndex, models: &Path, folder: &Path) -> Result<Outcome> {
    let place = format!("{} at {}", job.spec.name, job.corner.name);
    let inner = || -> Result<Outcome> {
        // Absolute paths for ngspice
        let whole = |path: &Path| std::fs::canonicalize(path).map_err(|error| Error::new(format!("{}: {error}", path.display())));
        let netlist = netlist::read(&whole(&job.netlist)?, job.spec.name)?;
        netlist.check(job.spec)?;
        if let Some(figures) = quiet(job, &netlist) {
            return Ok(Outcome { figures, seconds: None });
        }
        let plan = deck::plan(job.spec, &job.corner, &netlist, table_index, &whole(models)?)?;
        std::fs::create_dir_all(folder).map_err(|error| Error::new(format!("{}: {error}", folder.display())))?;
        let run = ngspice::run(&whole(folder)?, &format!("{}.{}", job.spec.name, job.corner.name), &plan.deck)?;
        let values = ngspice::read_values(&run.text, &plan.expected)?;
        let measured = measure::read(&plan, &values)?;
        let figures = measure::assemble(&plan, &measured)?;
        Ok(Outcome { figures, seconds: Some(run.seconds) })
    };
    inner().map_err(|error| error.context(&place))
}

// ------------------------------------------------------------------------------
// Worker pool
// ------------------------------------------------------------------------------

pub fn default_jobs() -> usize {
    std::thread::available_parallelism().map(usize::from).unwrap_or(1)
}

// After the first error no worker takes a new deck. Every error is returned,
// and the results come in job order.
pub fn run_all(jobs: &[Job], table_index: &TableIndex, models: &Path, work: &Path, workers: usize) -> std::result::Result<Vec<Outcome>, Vec<Error>> {
    let next = AtomicUsize::new(0);
    let stop = AtomicBool::new(false);
    let results: Mutex<Vec<Option<Result<Outcome>>>> = Mutex::new(vec![None; jobs.len()]);
    let workers = workers.clamp(1, jobs.len().max(1));
    std::thread::scope(|scope| {
        for worker in 0..workers {
            let (next, stop, results) = (&next, &stop, &results);
            let folder = work.join(format!("worker-{worker}"));
            scope.spawn(move || loop {
                if stop.load(Ordering::SeqCst) {
                    break;
                }
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(index) else { break };
                let outcome = characterise(job, table_index, models, &folder);
                match &outcome {
                    Ok(Outcome { seconds: Some(seconds), .. }) => {
                        println!("{:<22} {:<4} {:>7.1} s  worker {worker}", job.spec.name, job.corner.name, seconds)
                    }
                    Ok(Outcome { seconds: None, .. }) => {
                        println!("{:<22} {:<4} {:>7} s  no device, no leakage, no run", job.spec.name, job.corner.name, "-")
                    }
                    Err(error) => {
                        eprintln!("error: {error}");
                        stop.store(true, Ordering::SeqCst);
                    }
                }
                results.lock().expect("results lock")[index] = Some(outcome);
            });
        }
    });
    let results = results.into_inner().expect("results lock");
    let mut outcomes = Vec::new();
    let mut errors = Vec::new();
    for (job, result) in jobs.iter().zip(results) {
        match result {
            Some(Ok(outcome)) => outcomes.push(outcome),
            Some(Err(error)) => errors.push(error),
            None => errors.push(Error::new(format!("{} at {}: not run after an earlier error", job.spec.name, job.corner.name))),
        }
    }
    if errors.is_empty() {
        Ok(outcomes)
    } else {
        Err(errors)
    }
}
