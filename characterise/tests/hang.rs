// ------------------------------------------------------------------------------
// hang.rs   an input point where ngspice does not finish
// ------------------------------------------------------------------------------

mod common;

use characterise::catalog;
use characterise::grid::TableIndex;
use characterise::run::{self, Job};

// Found while the index was chosen: this one transient of the inverter at ss
// ran for more than ten minutes, against about 5 s at 23.0 or 24.0 fF. No
// point of the library's index or of its centres lands here, but the
// characteriser sets no limit on a run, so such a point would stall it.
#[test]
#[ignore = "miss: ngspice does not finish inv_1 at ss with a 0.03 ns input and 23.4559 fF, and the characteriser has no limit on a run"]
fn inverter_at_an_unlucky_load_finishes() {
    let spec = catalog::find("asterpad__inv_1").unwrap();
    let job = Job::new(spec, common::corner("ss"), common::case("asterpad__inv_1.spice"));
    let index = TableIndex { slews: vec![0.03e-9], loads: vec![23.4559e-15] };
    let outcome = run::characterise(&job, &index, &common::models(), &common::folder("hang")).unwrap();
    assert!(outcome.seconds.expect("an ngspice run") < 60.0);
}
