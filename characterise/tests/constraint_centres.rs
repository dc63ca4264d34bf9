// ------------------------------------------------------------------------------
// constraint_centres.rs   flip-flop constraint tables against their centres
// ------------------------------------------------------------------------------

mod common;

use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use characterise::constraint::{self, Kind};
use characterise::corner::Corner;
use characterise::flop::{self, Check, ConstraintIndex, Edge, Part, Piece};
use characterise::grid::TableIndex;
use characterise::interpolation::{self, Extremes};
use characterise::liberty;
use characterise::measure::Table;
use characterise::netlist;
use characterise::ngspice;

// Parallel ngspice runs
const WORKERS: usize = 2;

// Steps of a centre search. Its widest starting bracket, a 6 ns D edge against
// a 1.65 ns clock edge, is some 13 ns, which 14 bisections bring below 1 ps,
// while the library's own 8 steps can leave 40 ps there. Only the centre's
// precision matters to the comparison, since a table written from the passing
// end of a wider bracket lies on the safe side.
const CENTRE_STEPS: usize = 14;

const PARTS: [Part; 4] = [
    Part::Constraint(Check::Setup, Edge::Rise),
    Part::Constraint(Check::Setup, Edge::Fall),
    Part::Constraint(Check::Hold, Edge::Rise),
    Part::Constraint(Check::Hold, Edge::Fall),
];

// Shipped table of one constraint, seconds, on the library's constraint index
fn shipped(corner: &Corner, check: Check, edge: Edge) -> Table {
    let library = common::built_library(corner);
    let cell = liberty::child(&library, "cell", common::FLOP).unwrap();
    let pins = flop::pins(common::flop_spec()).unwrap();
    let data = liberty::child(cell, "pin", &pins.data).unwrap();
    let timing = liberty::timing_of(data, &pins.clock, &format!("{}_rising", check.word())).unwrap();
    let kind = if edge == Edge::Rise { "rise_constraint" } else { "fall_constraint" };
    let found = liberty::look_up(&library, timing, kind).unwrap();
    let index = ConstraintIndex::library();
    let same = |written: &[f64], own: &[f64]| written.len() == own.len() && written.iter().zip(own).all(|(left, right)| (left * 1e-9 - right).abs() <= 1e-6 * right);
    assert!(same(&found.index_1, &index.clock) && same(&found.index_2, &index.data), "the shipped {kind} of {} lies on another index", check.word());
    found.values.iter().map(|row| row.iter().map(|value| value * 1e-9).collect()).collect()
}

struct Centres {
    corner: Corner,
    part: Part,
    // Setup or hold at the centres, [clock][data], and each search's last bracket
    searched: Table,
    brackets: Table,
    seconds: f64,
    transients: usize,
}

fn search_centres(corner: &Corner, part: Part, centres: &ConstraintIndex) -> Centres {
    let spec = common::flop_spec();
    let path = std::fs::canonicalize(common::flop_netlist()).unwrap();
    let netlist = netlist::read(&path, spec.name).unwrap();
    let models = std::fs::canonicalize(common::models()).unwrap();
    let plan = constraint::plan(spec, corner, &netlist, part, centres, &models, CENTRE_STEPS).unwrap();
    let folder = std::fs::canonicalize(common::folder("constraint_centres")).unwrap();
    let stem = format!("{}.{}", corner.name, part.name());
    let run = ngspice::run(&folder, &stem, &plan.deck).unwrap_or_else(|error| panic!("{stem}: {error}"));
    let Piece::Constraint(_, _, searched) = run.read(|text| constraint::read(&plan, text)).unwrap_or_else(|error| panic!("{stem}: {error}")) else {
        panic!("{stem}: no constraint table")
    };
    let mut brackets = vec![vec![f64::NAN; centres.data.len()]; centres.clock.len()];
    for (search, found) in plan.searches.iter().zip(run.read(|text| constraint::outcomes(&plan, text)).unwrap()) {
        let Kind::Constraint { row, column } = search.kind else { panic!("{stem}: a search of another kind") };
        brackets[row][column] = (found.fail - found.pass).abs();
    }
    Centres { corner: corner.clone(), part, searched, brackets, seconds: run.seconds, transients: run.transients }
}

// Every constraint at tt and ss, searched at the centre of every grid cell of
// its table, reads no more than 10 ps below the search there.
#[test]
fn constraint_centres_lie_within_ten_ps_or_on_the_safe_side() {
    let started = Instant::now();
    let index = ConstraintIndex::library();
    let grid = TableIndex { slews: index.clock.clone(), loads: index.data.clone() };
    let middle = interpolation::centres_of(&grid).unwrap();
    let centres = ConstraintIndex { clock: middle.slews.clone(), data: middle.loads.clone() };
    let decks: Vec<(Corner, Part)> = ["tt", "ss"].iter().flat_map(|name| PARTS.map(|part| (common::corner(name), part))).collect();

    let starts = ngspice::starts();
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Centres>> = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..WORKERS {
            scope.spawn(|| {
                while let Some((corner, part)) = decks.get(next.fetch_add(1, Ordering::SeqCst)) {
                    let found = search_centres(corner, *part, &centres);
                    results.lock().unwrap().push(found);
                }
            });
        }
    });
    assert_eq!(ngspice::starts() - starts, decks.len(), "one ngspice start for each constraint and corner");
    let mut results = results.into_inner().unwrap();
    results.sort_by_key(|found| (found.corner.name.clone(), found.part.name()));

    println!(
        "{:<6} {:<11} {:>10} {:>10}  {:>17}  {:>10} {:>10}  {:>17}  {:>10}",
        "corner", "constraint", "short ps", "search ps", "clock, data ns", "over ps", "search ps", "clock, data ns", "bracket ps"
    );
    let at = |centre: &interpolation::Centre| format!("{:.4}, {:.4}", centres.clock[centre.slew] * 1e9, centres.data[centre.load] * 1e9);
    let mut misses = Vec::new();
    for found in &results {
        let Part::Constraint(check, edge) = found.part else { unreachable!() };
        let name = format!("{} at {}, {}", common::FLOP, found.corner.name, found.part.name());
        let points = shipped(&found.corner, check, edge);
        let every = interpolation::compare(&name, &grid, &points, &found.searched).unwrap();
        let Extremes { unsafe_side, safe_side } = interpolation::extremes(&every).unwrap();
        let widest = found.brackets.iter().flatten().fold(0.0f64, |widest, width| widest.max(*width));
        println!(
            "{:<6} {:<11} {:>10.2} {:>10.2}  {:>17}  {:>10.2} {:>10.2}  {:>17}  {:>10.3}",
            found.corner.name,
            found.part.name(),
            interpolation::shortfall(&unsafe_side) * 1e12,
            unsafe_side.simulated * 1e12,
            at(&unsafe_side),
            -interpolation::shortfall(&safe_side) * 1e12,
            safe_side.simulated * 1e12,
            at(&safe_side),
            widest * 1e12
        );
        if let Err(error) = interpolation::check_constraint(&name, &grid, &points, &found.searched) {
            misses.push(error.to_string());
        }
    }

    // Deck times
    let transients: usize = results.iter().map(|found| found.transients).sum();
    let worker_seconds: f64 = results.iter().map(|found| found.seconds).sum();
    println!(
        "{} by {} grid points, {} by {} centres, {} decks, {transients} transients, {worker_seconds:.1} s of ngspice on {WORKERS} workers, {:.1} s in all",
        index.clock.len(),
        index.data.len(),
        centres.clock.len(),
        centres.data.len(),
        decks.len(),
        started.elapsed().as_secs_f64()
    );
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}
