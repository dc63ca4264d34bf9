// ------------------------------------------------------------------------------
// run.rs   cell and corner decks over a worker pool
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;

use crate::catalog::CellSpec;
use crate::corner::Corner;
use crate::deck;
use crate::error::{fail, Error, Result};
use crate::flop::{self, ConstraintIndex, Piece};
use crate::grid::TableIndex;
use crate::measure::{self, CellFigures};
use crate::netlist::{self, Netlist};
use crate::ngspice;

// A combinational cell is one deck; a flip-flop is one deck for each part.
#[derive(Debug, Clone, PartialEq)]
pub enum Part {
    Whole,
    Flop(flop::Part, ConstraintIndex),
}

#[derive(Debug, Clone)]
pub struct Job {
    pub spec: &'static CellSpec,
    pub corner: Corner,
    pub netlist: PathBuf,
    pub part: Part,
}

impl Job {
    pub fn new(spec: &'static CellSpec, corner: Corner, netlist: PathBuf) -> Job {
        Job { spec, corner, netlist, part: Part::Whole }
    }

    pub fn label(&self) -> String {
        match &self.part {
            Part::Whole => self.spec.name.to_string(),
            Part::Flop(part, _) => format!("{} {}", self.spec.name, part.name()),
        }
    }
}

// Every deck of a cell at a corner
pub fn jobs(spec: &'static CellSpec, corner: &Corner, netlist: PathBuf, index: &ConstraintIndex) -> Vec<Job> {
    if !spec.is_sequential() {
        return vec![Job::new(spec, corner.clone(), netlist)];
    }
    flop::Part::ALL
        .iter()
        .map(|part| Job { spec, corner: corner.clone(), netlist: netlist.clone(), part: Part::Flop(*part, index.clone()) })
        .collect()
}

#[derive(Debug, Clone)]
pub struct Outcome {
    // Empty for a flip-flop's part, whose figures are in its piece
    pub figures: CellFigures,
    pub piece: Option<Piece>,
    // None without an ngspice run
    pub seconds: Option<f64>,
    pub transients: usize,
}

pub fn netlist_path(folder: &Path, cell: &str) -> PathBuf {
    folder.join(format!("{cell}.spice"))
}

// ------------------------------------------------------------------------------
// One deck
// ------------------------------------------------------------------------------

// A cell whose netlist holds no device (the tap, and the fill cells with
// their floating wells' resistors) draws no DC current, so its one state
// leaks nothing and needs no run.
fn quiet(job: &Job, netlist: &Netlist) -> Option<CellFigures> {
    (job.spec.is_physical() && netlist.devices == 0).then(|| CellFigures {
        cell: job.spec.name.to_string(),
        corner: job.corner.name.clone(),
        arcs: Vec::new(),
        capacitance: Default::default(),
        leakage: vec![(Default::default(), 0.0)],
        flop: None,
    })
}

pub fn characterise(job: &Job, table_index: &TableIndex, models: &Path, folder: &Path) -> Result<Outcome> {
    let place = match &job.part {
        Part::Whole => format!("{} at {}", job.spec.name, job.corner.name),
        Part::Flop(part, _) => format!("{} at {}, {}", job.spec.name, job.corner.name, part.name()),
    };
    let inner = || -> Result<Outcome> {
        // Absolute paths for ngspice
        let whole = |path: &Path| std::fs::canonicalize(path).map_err(|error| Error::new(format!("{}: {error}", path.display())));
        let netlist = netlist::read(&whole(&job.netlist)?, job.spec.name)?;
        netlist.check(job.spec)?;
        std::fs::create_dir_all(folder).map_err(|error| Error::new(format!("{}: {error}", folder.display())))?;
        if let Part::Flop(part, index) = &job.part {
            let ran = flop::run_part(job.spec, &job.corner, &netlist, *part, table_index, index, &whole(models)?, &whole(folder)?)?;
            return Ok(Outcome {
                figures: CellFigures::empty(job.spec.name, &job.corner.name),
                piece: Some(ran.piece),
                seconds: Some(ran.seconds),
                transients: ran.transients,
            });
        }
        if let Some(figures) = quiet(job, &netlist) {
            return Ok(Outcome { figures, piece: None, seconds: None, transients: 0 });
        }
        let plan = deck::plan(job.spec, &job.corner, &netlist, table_index, &whole(models)?)?;
        let run = ngspice::run(&whole(folder)?, &format!("{}.{}", job.spec.name, job.corner.name), &plan.deck)?;
        let figures = run.read(|text| {
            let values = ngspice::read_values(text, &plan.expected)?;
            let measured = measure::read(&plan, &values)?;
            measure::assemble(&plan, &measured)
        })?;
        Ok(Outcome { figures, piece: None, seconds: Some(run.seconds), transients: run.transients })
    };
    inner().map_err(|error| error.context(&place))
}

// ------------------------------------------------------------------------------
// Worker pool
// ------------------------------------------------------------------------------

pub fn default_jobs() -> usize {
    std::thread::available_parallelism().map(usize::from).unwrap_or(1)
}

// After the first error no worker takes a new deck. The error names every
// deck that failed, a line each in job order, for the caller to print once.
pub fn run_all(jobs: &[Job], table_index: &TableIndex, models: &Path, work: &Path, workers: usize) -> Result<Vec<Outcome>> {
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
                    Ok(Outcome { seconds: Some(seconds), transients, .. }) => {
                        println!("{:<34} {:<4} {:>7.1} s  {transients:>4} transients  worker {worker}", job.label(), job.corner.name, seconds)
                    }
                    Ok(Outcome { seconds: None, .. }) => {
                        println!("{:<34} {:<4} {:>7} s  no device, no leakage, no run", job.label(), job.corner.name, "-")
                    }
                    Err(_) => stop.store(true, Ordering::SeqCst),
                }
                results.lock().expect("results lock")[index] = Some(outcome);
            });
        }
    });
    let results = results.into_inner().expect("results lock");
    let mut outcomes = Vec::new();
    let mut errors = Vec::new();
    for result in results.into_iter().flatten() {
        match result {
            Ok(outcome) => outcomes.push(outcome),
            Err(error) => errors.push(error),
        }
    }
    if errors.is_empty() && outcomes.len() != jobs.len() {
        errors.push(Error::new(format!("{} of {} decks did not run", jobs.len() - outcomes.len(), jobs.len())));
    }
    if errors.is_empty() {
        Ok(outcomes)
    } else {
        fail(errors.iter().map(|error| error.0.as_str()).collect::<Vec<_>>().join("\n"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::flop::tests_support::{corner, dff};

    const FILL: &str = ".subckt asterpad__fill_1 VGND VNB VPB VPWR\nCw0 VGND VPWR 8.78e-18\nCw5 vnb_ vpb_ 3.803e-16\nRfloat0 vnb_ 0 1e15\nRfloat1 vpb_ 0 1e15\n.ends asterpad__fill_1\n";

    #[test]
    fn fill_with_floating_well_resistors_needs_no_run() {
        let spec = crate::catalog::find("asterpad__fill_1").unwrap();
        let job = Job::new(spec, corner(), PathBuf::from("fill.spice"));
        let netlist = netlist::parse(FILL, spec.name, Path::new("fill.spice")).unwrap();
        let figures = quiet(&job, &netlist).expect("no run");
        assert_eq!(figures.leakage, vec![(Default::default(), 0.0)]);
        assert!(figures.arcs.is_empty());
    }

    #[test]
    fn fill_with_a_path_across_its_supplies_runs() {
        let spec = crate::catalog::find("asterpad__fill_1").unwrap();
        let job = Job::new(spec, corner(), PathBuf::from("fill.spice"));
        for text in [FILL.replace("vpb_ 0", "VPWR 0"), FILL.replace("Rfloat1 vpb_ 0 1e15", "D1 VGND VPWR diode")] {
            let netlist = netlist::parse(&text, spec.name, Path::new("fill.spice")).unwrap();
            assert!(quiet(&job, &netlist).is_none(), "{text}");
        }
    }

    #[test]
    fn a_flop_runs_six_decks_and_a_gate_one() {
        let index = ConstraintIndex::library();
        let flop = jobs(dff(), &corner(), PathBuf::from("dff.spice"), &index);
        assert_eq!(flop.len(), 6);
        assert!(flop.iter().all(|job| matches!(job.part, Part::Flop(_, _))));
        let mut labels: Vec<String> = flop.iter().map(Job::label).collect();
        labels.sort();
        labels.dedup();
        assert_eq!(labels.len(), 6);
        let inverter = crate::catalog::find("asterpad__inv_1").unwrap();
        let gate = jobs(inverter, &corner(), PathBuf::from("inv.spice"), &index);
        assert_eq!(gate.len(), 1);
        assert_eq!(gate[0].part, Part::Whole);
        assert_eq!(gate[0].label(), "asterpad__inv_1");
    }
}
