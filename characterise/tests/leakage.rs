// ------------------------------------------------------------------------------
// leakage.rs   leakage report on the extracted cells
// ------------------------------------------------------------------------------

mod common;

use std::sync::OnceLock;

use characterise::catalog;
use characterise::corner;
use characterise::leakage::{self, Report, Setting, TEMPERATURES};
use characterise::ngspice;

const BANK_LIMITS: &str = "signoff/asterpad_bank.limits.toml";

// One run of the real decks, shared by the tests of this file
fn report() -> &'static Report {
    static REPORT: OnceLock<Report> = OnceLock::new();
    REPORT.get_or_init(|| {
        let cells: Vec<_> = catalog::all().unwrap().iter().collect();
        for spec in &cells {
            common::built_netlist(spec.name);
        }
        let corners = corner::read_corners(&common::root().join(BANK_LIMITS)).unwrap();
        let work = common::folder("leakage");
        let netlists = common::root().join("build/extracted");
        let models = common::models();
        let setting = Setting { cells: &cells, corners: &corners, netlists: &netlists, models: &models, work: &work, jobs: 3 };
        leakage::run(&setting).expect("leakage report")
    })
}

#[test]
fn report_is_complete_from_three_starts() {
    let report = report();
    let corners = corner::read_corners(&common::root().join(BANK_LIMITS)).unwrap();
    assert_eq!(corners.iter().map(|corner| corner.name.as_str()).collect::<Vec<_>>(), ["tt", "ss", "ff"]);
    assert_eq!(report.starts, corners.len());
    assert_eq!(ngspice::starts(), corners.len());
    let simulated = ["asterpad__inv_1", "asterpad__buf_2", "asterpad__tie_1", "asterpad__dff_1"];
    let mut skipped = report.skipped.clone();
    skipped.sort();
    assert_eq!(skipped, ["asterpad__fill_1", "asterpad__fill_2", "asterpad__fill_4", "asterpad__fill_8", "asterpad__tap_1"]);
    assert_eq!(report.rows.len(), simulated.len() * corners.len() * TEMPERATURES.len());
    for cell in simulated {
        for corner in &corners {
            for temp in TEMPERATURES {
                let row = report.rows.iter().find(|row| row.cell == cell && row.corner == corner.name && row.temp == temp);
                let row = row.unwrap_or_else(|| panic!("no row of {cell} at {}, {temp} C", corner.name));
                assert_eq!(row.vdd, corner.vdd);
                assert!(row.sleep.careful <= row.off.careful && row.sleep.default <= row.off.default, "{cell} at {}, {temp} C", corner.name);
            }
        }
    }

    // Cells with an off transistor
    for row in report.rows.iter().filter(|row| row.cell != "asterpad__tie_1") {
        assert!(row.off.is_resolved() && row.sleep.is_resolved(), "{} at {}, {} C: {:?}", row.cell, row.corner, row.temp, row);
    }
    let states = |cell: &str| report.readings.iter().filter(|reading| reading.cell == cell).count() / (corners.len() * TEMPERATURES.len());
    assert_eq!((states("asterpad__inv_1"), states("asterpad__buf_2"), states("asterpad__tie_1"), states("asterpad__dff_1")), (2, 2, 1, 8));
    let text = leakage::table(&report.rows, &report.skipped);
    eprintln!("{text}");
}

#[test]
#[ignore = "miss: asterpad__tie_1 has no off transistor, and its supplies give less than the op resolves (1e-16 A) in every state"]
fn every_figure_is_positive() {
    for row in &report().rows {
        assert!(row.off.is_resolved() && row.sleep.is_resolved(), "{} at {}, {} C", row.cell, row.corner, row.temp);
    }
}

// Found by a probe of the tools: the reference sweep at -40 C aborts, and its
// figure was read and plotted as the device's.
#[test]
fn an_aborted_reference_analysis_writes_no_report() {
    let stand_in = common::root().join("tests/cases/ngspice/aborted");
    let real = study::process::find("ngspice", std::env::var_os("PATH").as_deref()).expect("ngspice on PATH");
    let folder = common::folder("leakage_aborted");
    let out = folder.join("out");
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_asterpad-characterise"))
        .current_dir(common::root())
        .env("PATH", format!("{}:{}", stand_in.display(), std::env::var("PATH").unwrap_or_default()))
        .env("ASTERPAD_REAL_NGSPICE", real)
        .args(["leakage", "--cells", "asterpad__inv_1", "--corners", "tt", "--jobs", "1"])
        .arg("--out")
        .arg(&out)
        .arg("--work")
        .arg(folder.join("work"))
        .output()
        .expect("asterpad-characterise starts");
    let said = String::from_utf8_lossy(&output.stderr);
    eprintln!("{said}");
    assert!(!output.status.success());
    assert!(said.contains("benches/reference.sp") && said.contains("iteration limit reached"), "{said}");
    assert!(!out.join("leakage.txt").exists() && !out.join("asterpad__inv_1_tt.svg").exists());
}
