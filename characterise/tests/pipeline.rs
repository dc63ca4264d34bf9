// ------------------------------------------------------------------------------
// pipeline.rs   decks, runs and figures on the hand netlists
// ------------------------------------------------------------------------------

mod common;

use std::path::Path;
use std::process::Command;

use characterise::catalog::{self, CellSpec, Output, ROW_POWER};
use characterise::compare::{self, Comparison, Side};
use characterise::corner::Corner;
use characterise::grid::TableIndex;
use characterise::logic::Sense;
use characterise::run::{self, Job};

fn small_index() -> TableIndex {
    TableIndex { slews: vec![0.08e-9, 1.2e-9], loads: vec![0.004e-12, 0.035e-12] }
}

fn job(netlist: &str, corner: &str) -> Job {
    Job::new(catalog::find("asterpad__inv_1").unwrap(), common::corner(corner), common::case(netlist))
}

#[test]
fn hand_inverter_is_characterised() {
    let folder = common::folder("pipeline_hand");
    let outcome = run::characterise(&job("asterpad__inv_1.spice", "ss"), &small_index(), &common::models(), &folder).unwrap();
    let figures = outcome.figures;
    let [fall, rise] = &figures.arcs[0].edges;
    for tables in [fall, rise] {
        // Later with load and slew
        assert!(tables.delay[0][1] > tables.delay[0][0] && tables.delay[1][0] > tables.delay[0][0]);
        assert!(tables.slew[0][1] > 5.0 * tables.slew[0][0]);
    }
    let capacitance = &figures.capacitance["A"];
    assert!(capacitance.rise > 3e-15 && capacitance.rise < 6e-15, "{capacitance:?}");
    assert_eq!(figures.leakage.len(), 2);
    assert!(figures.leakage.iter().all(|(_, watts)| *watts > 0.0));
}

#[test]
fn failed_measure_names_cell_corner_and_point() {
    let folder = common::folder("pipeline_broken");
    let error = run::characterise(&job("broken/asterpad__inv_1.spice", "tt"), &small_index(), &common::models(), &folder).unwrap_err();
    eprintln!("{error}");
    assert!(error.0.starts_with("asterpad__inv_1 at tt: "), "{error}");
    assert!(error.0.contains("failed") && error.0.contains("slew 0.08 ns, load 0.004 pF"), "{error}");
    assert!(error.0.contains(&log_path(&folder, "asterpad__inv_1.tt")), "{error}");
}

fn log_path(folder: &Path, stem: &str) -> String {
    std::fs::canonicalize(folder).unwrap().join(format!("{stem}.log")).display().to_string()
}

// ngspice stops at either netlist before any point, and its last line is then
// "incomplete or empty netlist", which says nothing of the cause.
#[test]
fn garbled_netlist_quotes_the_first_error() {
    for (case, first) in [("unknown_subckt", "Error: unknown subckt: xdut.xmn"), ("too_few_nodes", "Error: too few nodes: ry y")] {
        let folder = common::folder(&format!("pipeline_{case}"));
        let error = run::characterise(&job(&format!("{case}/asterpad__inv_1.spice"), "tt"), &small_index(), &common::models(), &folder).unwrap_err();
        eprintln!("{error}");
        assert!(error.0.starts_with("asterpad__inv_1 at tt: ngspice exited with exit status: 1 ("), "{error}");
        assert!(error.0.contains(first), "{case}: {error}");
        assert!(!error.0.contains("incomplete or empty netlist"), "{case}: {error}");
        assert!(error.0.contains("before the first point"), "{case}: {error}");
        assert!(error.0.contains(&log_path(&folder, "asterpad__inv_1.tt")), "{case}: {error}");
    }
}

// ------------------------------------------------------------------------------
// Kit comparison
// ------------------------------------------------------------------------------

// Catalogue buffer, else these pins
static BUFFER: CellSpec = CellSpec {
    name:       "asterpad__buf_2",
    inputs:     &["A"],
    outputs:    &[Output { name: "X", function: "A" }],
    power:      ROW_POWER,
    drive_ohms: 10e3,
    flop:       None,
};

fn buffer() -> &'static CellSpec {
    catalog::find("asterpad__buf_2").unwrap_or(&BUFFER)
}

// A hand netlist has no outline, so its area is left at zero.
fn hand_side(spec: &'static CellSpec) -> Side {
    Side { label: spec.name.to_string(), spec, netlist: common::case(&format!("{}.spice", spec.name)), area: 0.0 }
}

fn setting<'a>(corner: &'a Corner, models: &'a Path, folder: &'a Path, slew: f64) -> compare::Setting<'a> {
    compare::Setting { corner, slew, load: 0.012e-12, models, work: folder, jobs: 4 }
}

#[test]
fn kit_pair_deck_gives_positive_delays() {
    let corner = common::corner("tt");
    let models = common::models();
    let folder = common::folder("pipeline_kit_pair");
    let kit = compare::kit_buffer(&common::pdk_root(), &folder).unwrap();
    let job = Job::new(kit.spec, corner, kit.netlist);
    let figures = run::characterise(&job, &small_index(), &models, &folder.join("worker-0")).unwrap().figures;
    let arc = &figures.arcs[0];
    assert_eq!(arc.sense, Sense::Positive);
    for tables in [arc.rise(), arc.fall()] {
        assert!(tables.delay.iter().flatten().all(|delay| *delay > 0.0), "{tables:?}");
        assert!(tables.delay[0][1] > tables.delay[0][0]);
    }
    assert!(figures.capacitance["IN"].greatest() > 1e-15);
}

#[test]
fn both_comparisons_run_at_one_point() {
    let corner = common::corner("tt");
    let models = common::models();
    let folder = common::folder("pipeline_compare");
    let comparisons = [
        Comparison { own: hand_side(catalog::find("asterpad__inv_1").unwrap()), kit: compare::kit_inverter(&common::pdk_root()) },
        Comparison { own: hand_side(buffer()), kit: compare::kit_buffer(&common::pdk_root(), &folder).unwrap() },
    ];
    let rows = compare::rows(&comparisons, &setting(&corner, &models, &folder, 0.2e-9)).unwrap();
    eprint!("{}", compare::table(&rows, "tt", 0.2e-9, 0.012e-12));
    assert_eq!(rows[0][1].cell, "sky130_fd_io__hvsbt_inv_x1");
    assert_eq!(rows[1][0].cell, "asterpad__buf_2");
    assert_eq!(rows[1][1].cell, "sky130_fd_io__hvsbt_inv_x1+x2");
    assert_eq!(rows[1][1].area, compare::KIT_BUFFER_AREA);
    for row in rows.iter().flatten() {
        assert!(row.delay_rise > 0.0 && row.delay_fall > 0.0 && row.capacitance > 1e-15, "{row:?}");
    }
}

#[test]
fn point_off_the_index_is_refused_before_any_run() {
    let corner = common::corner("tt");
    let models = common::models();
    let folder = common::folder("pipeline_off_index");
    let comparisons = [Comparison { own: hand_side(catalog::find("asterpad__inv_1").unwrap()), kit: compare::kit_inverter(&common::pdk_root()) }];
    let error = compare::rows(&comparisons, &setting(&corner, &models, &folder, 0.21e-9)).unwrap_err();
    assert!(error.0.contains("0.2100 ns is not a point of the slew index"), "{error}");
}

// ------------------------------------------------------------------------------
// Command line
// ------------------------------------------------------------------------------

#[test]
fn binary_stops_on_an_unknown_cell() {
    let empty = common::folder("pipeline_unknown_cell");
    let output = Command::new(env!("CARGO_BIN_EXE_asterpad-characterise"))
        .current_dir(common::root())
        .args(["--cells", "asterpad__inv_1,asterpad__inv_9", "--lib", empty.to_str().unwrap(), "--verilog", empty.to_str().unwrap()])
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(said.contains("asterpad__inv_9 is no cell of the catalogue"), "{said}");
    assert_eq!(std::fs::read_dir(&empty).unwrap().count(), 0);
}

#[test]
fn binary_stops_without_a_lef() {
    let empty = common::folder("pipeline_no_lef");
    let output = Command::new(env!("CARGO_BIN_EXE_asterpad-characterise"))
        .current_dir(common::root())
        .args(["--lef", empty.to_str().unwrap(), "--lib", empty.to_str().unwrap(), "--verilog", empty.to_str().unwrap()])
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(said.contains("asterpad__inv_1.lef"), "{said}");
}
