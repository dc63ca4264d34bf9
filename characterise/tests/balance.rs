// ------------------------------------------------------------------------------
// balance.rs   unit inverter's rise and fall at its design point
// ------------------------------------------------------------------------------

mod common;

use characterise::grid::TableIndex;
use characterise::liberty;
use characterise::verilog::{SPECIFY_LOAD, SPECIFY_SLEW};

// The unit is sized so that its delays agree within 10 % at tt with a 0.2 ns
// input and 12 fF, which is also the Verilog models' point.
#[test]
fn unit_inverter_is_balanced_at_tt() {
    let corner = common::corner("tt");
    let library = common::built_library(&corner);
    let index = TableIndex::library();
    let (slew, load) = (index.slew_index(SPECIFY_SLEW).unwrap(), index.load_index(SPECIFY_LOAD).unwrap());
    assert_eq!((SPECIFY_SLEW, SPECIFY_LOAD), (0.2e-9, 0.012e-12));
    let cell = liberty::child(&library, "cell", "asterpad__inv_1").unwrap();
    let timing = liberty::timing(liberty::child(cell, "pin", "Y").unwrap(), "A").unwrap();
    let delay = |kind: &str| liberty::look_up(&library, timing, kind).unwrap().values[slew][load];
    let (rise, fall) = (delay("cell_rise"), delay("cell_fall"));
    eprintln!("inv_1 at tt, 0.2 ns, 12 fF: rise {:.1} ps, fall {:.1} ps, rise over fall {:.3}", rise * 1e3, fall * 1e3, rise / fall);
    assert!((rise - fall).abs() <= 0.10 * rise.max(fall), "rise {rise} ns and fall {fall} ns are more than 10 % apart");
}
