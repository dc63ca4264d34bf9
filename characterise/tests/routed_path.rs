// ------------------------------------------------------------------------------
// routed_path.rs   routed block's path in ngspice beside OpenSTA
// ------------------------------------------------------------------------------

mod common;

use characterise::ngspice;
use characterise::routed::{self, Setting};
use characterise::sta::Edge;

const RESULTS: &str = "build/block/flow/results/asterpad/asterpad_block/base";

// The block's build output must be there: a missing file fails the test.
#[test]
fn routed_path_agrees_with_opensta() {
    let root = common::root();
    let timing = root.join("build/block/timing");
    let spef = root.join(RESULTS).join("6_final.spef");
    let sdc = root.join(RESULTS).join("6_final.sdc");
    let corners = [common::corner("tt"), common::corner("ss")];
    for corner in &corners {
        for edge in Edge::BOTH {
            let report = routed::report_path(&timing, &corner.name, edge);
            assert!(report.is_file(), "{} is missing: build the routed block and its timing first", report.display());
        }
    }
    for file in [&spef, &sdc] {
        assert!(file.is_file(), "{} is missing: build the routed block first", file.display());
    }
    for cell in ["asterpad__inv_1", "asterpad__buf_2"] {
        common::built_netlist(cell);
    }

    let setting = Setting {
        reports: &timing,
        spef: &spef,
        sdc: &sdc,
        netlists: &root.join("build/extracted"),
        models: &common::models(),
        work: &common::folder("routed_path"),
        corners: &corners,
    };
    let before = ngspice::starts();
    let outcome = routed::run(&setting).unwrap();
    println!("{}", routed::table(&outcome));
    assert_eq!(ngspice::starts() - before, corners.len());

    let rows = outcome.rows();
    assert_eq!(rows.len(), 2 * corners.len());
    routed::judge(&rows).unwrap();
}
