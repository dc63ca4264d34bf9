// ------------------------------------------------------------------------------
// interpolation.rs   library grid against ngspice at its centres
// ------------------------------------------------------------------------------

mod common;

use characterise::catalog;
use characterise::grid::TableIndex;
use characterise::interpolation;
use characterise::liberty;
use characterise::measure::Table;
use characterise::ngspice;
use characterise::run::{self, Job, Outcome};

// Parallel ngspice runs
const WORKERS: usize = 2;

// Extracted netlists, as characterised
fn jobs() -> Vec<Job> {
    let mut jobs = Vec::new();
    for name in ["asterpad__inv_1", "asterpad__buf_2"] {
        let spec = catalog::find(name).unwrap();
        for corner in ["tt", "ss"] {
            jobs.push(Job::new(spec, common::corner(corner), common::built_netlist(name)));
        }
    }
    jobs
}

// Built Liberty table, seconds
fn shipped(job: &Job, output: &str, input: &str, kind: &str) -> Table {
    let library = common::built_library(&job.corner);
    let cell = liberty::child(&library, "cell", job.spec.name).unwrap();
    let timing = liberty::timing(liberty::child(cell, "pin", output).unwrap(), input).unwrap();
    let found = liberty::look_up(&library, timing, kind).unwrap();
    let index = TableIndex::library();
    let same = |written: &[f64], own: &[f64], scale: f64| {
        written.len() == own.len() && written.iter().zip(own).all(|(left, right)| (left / scale - right).abs() <= 1e-6 * right)
    };
    assert!(same(&found.index_1, &index.slews, 1e9) && same(&found.index_2, &index.loads, 1e12), "{kind} of {} is on another index", job.spec.name);
    found.values.iter().map(|row| row.iter().map(|value| value * 1e-9).collect()).collect()
}

fn run(jobs: &[Job], table_index: &TableIndex, stage: &str) -> Vec<Outcome> {
    let work = common::folder("interpolation").join(stage);
    run::run_all(jobs, table_index, &common::models(), &work, WORKERS)
        .unwrap_or_else(|error| panic!("{error}"))
}

#[test]
fn bilinear_centres_lie_within_three_percent_or_two_ps() {
    let library = TableIndex::library();
    let centres = interpolation::centres_of(&library).unwrap();
    let jobs = jobs();
    let starts = ngspice::starts();
    let at_centres = run(&jobs, &centres, "centres");
    assert_eq!(ngspice::starts() - starts, jobs.len(), "one ngspice start for each deck");

    // Worst centre of every table
    println!(
        "{:<16} {:<6} {:<5} {:<4} {:>9} {:>9} {:>6}  {:>9} {:>9}  {:>10} {:>10}",
        "cell", "corner", "table", "edge", "error ps", "bound ps", "ratio", "slew ns", "load pF", "bilinear", "ngspice"
    );
    let mut misses = Vec::new();
    for (job, centre) in jobs.iter().zip(&at_centres) {
        assert!(!centre.figures.arcs.is_empty(), "{} has no arc", job.spec.name);
        for arc in &centre.figures.arcs {
            for (edge, way) in ["fall", "rise"].iter().enumerate() {
                let simulated = &arc.edges[edge];
                let delay = shipped(job, &arc.output, &arc.input, &format!("cell_{way}"));
                let slew = shipped(job, &arc.output, &arc.input, &format!("{way}_transition"));
                for (kind, table, values) in [("delay", &delay, &simulated.delay), ("slew", &slew, &simulated.slew)] {
                    let name = format!("{} at {}, {} to {} {way} {kind}", job.spec.name, job.corner.name, arc.input, arc.output);
                    let found = interpolation::compare(&name, &library, table, values).unwrap();
                    let worst = interpolation::worst(&found).unwrap();
                    println!(
                        "{:<16} {:<6} {:<5} {:<4} {:>9.2} {:>9.2} {:>6.2}  {:>9.4} {:>9.4}  {:>10.2} {:>10.2}",
                        job.spec.name,
                        job.corner.name,
                        kind,
                        way,
                        worst.error() * 1e12,
                        worst.bound() * 1e12,
                        worst.ratio(),
                        centres.slews[worst.slew] * 1e9,
                        centres.loads[worst.load] * 1e12,
                        worst.bilinear * 1e12,
                        worst.simulated * 1e12
                    );
                    if let Err(error) = interpolation::check(&name, &library, table, values) {
                        misses.push(error.to_string());
                    }
                }
            }
        }
    }

    // Deck sizes and run times
    println!(
        "{} by {} points, {} by {} centres",
        library.slews.len(),
        library.loads.len(),
        centres.slews.len(),
        centres.loads.len()
    );
    for (job, centre) in jobs.iter().zip(&at_centres) {
        let seconds = centre.seconds.expect("a cell with devices runs ngspice");
        println!("{} at {}: centres deck {:.1} s", job.spec.name, job.corner.name, seconds);
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}
