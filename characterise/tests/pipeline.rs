// ------------------------------------------------------------------------------
// pipeline.rs   decks, runs and figures on the hand netlists
// ------------------------------------------------------------------------------

mod common;

use std::process::Command;

use characterise::catalog;
use characterise::compare;
use characterise::grid::Grid;
use characterise::run::{self, Job};

fn small_grid() -> Grid {
    Grid { slews: vec![0.08e-9, 1.2e-9], loads: vec![0.004e-12, 0.035e-12] }
}

fn job(netlist: &str, corner: &str) -> Job {
    Job { spec: catalog::find("asterpad__inv_1").unwrap(), corner: common::corner(corner), netlist: common::case(netlist) }
}

#[test]
fn hand_inverter_is_characterised() {
    let folder = common::folder("pipeline_hand");
    let outcome = run::characterise(&job("asterpad__inv_1.spice", "ss"), &small_grid(), &common::models(), &folder).unwrap();
    let figures = outcome.figures;
    let [fall, rise] = &figures.arcs[0].edges;
    for tables in [fall, rise] {
        // More load and a slower input both make a later edge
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
    let error = run::characterise(&job("broken/asterpad__inv_1.spice", "tt"), &small_grid(), &common::models(), &folder).unwrap_err();
    eprintln!("{error}");
    assert!(error.0.starts_with("asterpad__inv_1 at tt: "), "{error}");
    assert!(error.0.contains("failed") && error.0.contains("slew 0.08 ns, load 0.004 pF"), "{error}");
}

#[test]
fn kit_inverter_is_compared_at_one_point() {
    let corner = common::corner("tt");
    let models = common::models();
    let folder = common::folder("pipeline_compare");
    let setting = compare::Setting { corner: &corner, slew: 0.2e-9, load: 0.012e-12, models: &models, work: &folder };
    let own = catalog::find("asterpad__inv_1").unwrap();
    let rows = compare::rows((own, &common::case("asterpad__inv_1.spice"), 9.768), &common::pdk_root(), &setting).unwrap();
    eprint!("{}", compare::table(&rows, "tt", 0.2e-9, 0.012e-12));
    assert_eq!(rows[1].cell, "sky130_fd_io__hvsbt_inv_x1");
    for row in &rows {
        assert!(row.delay_rise > 0.0 && row.delay_fall > 0.0 && row.capacitance > 1e-15, "{row:?}");
    }
}

#[test]
fn point_off_the_grid_is_refused_before_any_run() {
    let corner = common::corner("tt");
    let models = common::models();
    let folder = common::folder("pipeline_off_grid");
    let setting = compare::Setting { corner: &corner, slew: 0.21e-9, load: 0.012e-12, models: &models, work: &folder };
    let own = catalog::find("asterpad__inv_1").unwrap();
    assert!(compare::rows((own, &common::case("asterpad__inv_1.spice"), 9.768), &common::pdk_root(), &setting).is_err());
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
