// ------------------------------------------------------------------------------
// interpolation.rs   library grid against ngspice at its centres
// ------------------------------------------------------------------------------

mod common;

use std::path::PathBuf;

use characterise::catalog::{self, CellSpec, Output, ROW_POWER};
use characterise::grid::Grid;
use characterise::interpolation;
use characterise::ngspice;
use characterise::run::{self, Job, Outcome};

// ngspice runs at once, to share the machine
const WORKERS: usize = 2;

static BUF_OUTPUTS: [Output; 1] = [Output { name: "X", function: "A" }];

static BUF_2: CellSpec = CellSpec {
    name:       "asterpad__buf_2",
    inputs:     &["A"],
    outputs:    &BUF_OUTPUTS,
    power:      ROW_POWER,
    drive_ohms: 5e3,
};

// Schematic netlists until the layouts are redrawn; common::built_netlist
// gives the extracted ones
fn netlist(cell: &str) -> PathBuf {
    common::case(&format!("{cell}.spice"))
}

fn jobs() -> Vec<Job> {
    let mut jobs = Vec::new();
    for spec in [catalog::find("asterpad__inv_1").unwrap(), &BUF_2] {
        for corner in ["tt", "ss"] {
            jobs.push(Job { spec, corner: common::corner(corner), netlist: netlist(spec.name) });
        }
    }
    jobs
}

fn run(jobs: &[Job], grid: &Grid, stage: &str) -> Vec<Outcome> {
    let work = common::folder("interpolation").join(stage);
    run::run_all(jobs, grid, &common::models(), &work, WORKERS)
        .unwrap_or_else(|errors| panic!("{}", errors.iter().map(|error| error.to_string()).collect::<Vec<_>>().join("\n")))
}

#[test]
fn bilinear_centres_lie_within_three_percent_or_two_ps() {
    let library = Grid::library();
    let centres = interpolation::centres_of(&library).unwrap();
    let jobs = jobs();
    let starts = ngspice::starts();
    let on_points = run(&jobs, &library, "grid");
    let at_centres = run(&jobs, &centres, "centres");
    assert_eq!(ngspice::starts() - starts, 2 * jobs.len(), "one ngspice start for each deck");

    // Worst centre of every table
    println!(
        "{:<16} {:<6} {:<5} {:<4} {:>9} {:>9} {:>6}  {:>9} {:>9}  {:>10} {:>10}",
        "cell", "corner", "table", "edge", "error ps", "bound ps", "ratio", "slew ns", "load pF", "bilinear", "ngspice"
    );
    let mut misses = Vec::new();
    for ((job, points), centre) in jobs.iter().zip(&on_points).zip(&at_centres) {
        assert_eq!(points.figures.arcs.len(), centre.figures.arcs.len());
        for (arc, arc_at_centre) in points.figures.arcs.iter().zip(&centre.figures.arcs) {
            for (edge, way) in ["fall", "rise"].iter().enumerate() {
                let (tables, simulated) = (&arc.edges[edge], &arc_at_centre.edges[edge]);
                for (kind, table, values) in [("delay", &tables.delay, &simulated.delay), ("slew", &tables.slew, &simulated.slew)] {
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
    for (job, (points, centre)) in jobs.iter().zip(on_points.iter().zip(&at_centres)) {
        let seconds = |outcome: &Outcome| outcome.seconds.expect("a cell with devices runs ngspice");
        println!("{} at {}: points deck {:.1} s, centres deck {:.1} s", job.spec.name, job.corner.name, seconds(points), seconds(centre));
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}
