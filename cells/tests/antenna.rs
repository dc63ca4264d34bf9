// ------------------------------------------------------------------------------
// antenna.rs   antenna areas in the row cells' LEF
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use cells::catalog::{self, Role};
use geometry::lef::{self, PinSummary};
use geometry::{layer, Cell, Rect};

fn cell(name: &str) -> Cell {
    catalog::find(name).and_then(|entry| entry.build()).expect("a cell of the catalogue")
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("antenna").join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).expect("clear scratch folder");
    }
    std::fs::create_dir_all(&folder).expect("make scratch folder");
    folder
}

fn written_pins(test: &str, cell: &Cell) -> Vec<PinSummary> {
    let path = scratch(test).join(format!("{}.lef", cell.name));
    lef::write_macros(&path, &[cell]).unwrap_or_else(|error| panic!("{}: {error}", cell.name));
    let mut macros = lef::read_macros(&path).expect("a readable LEF");
    assert_eq!(macros.len(), 1);
    macros.remove(0).pins
}

fn square_microns(area: Option<i64>) -> Option<f64> {
    area.map(|value| value as f64 / 1e6)
}

// ------------------------------------------------------------------------------
// Unit inverter by hand
// ------------------------------------------------------------------------------

// Drawn extents of asterpad__inv_1, um: one diffusion column from x = 0.155 to
// 1.185 in each band, NMOS 0.6 tall from y = 0.545 and PMOS 1.5 tall from
// y = 2.095, crossed by one poly gate from x = 0.420 to 0.920. A reaches that
// gate, so its area is 0.5 x (0.6 + 1.5) = 1.05 um2. Y reaches the drains, right
// of the gate, 1.185 - 0.920 = 0.265 um wide, so its area is
// 0.265 x (0.6 + 1.5) = 0.5565 um2.
const NMOS_DIFFUSION: (f64, f64, f64, f64) = (0.155, 0.545, 1.185, 1.145);
const PMOS_DIFFUSION: (f64, f64, f64, f64) = (0.155, 2.095, 1.185, 3.595);
const GATE_LEFT: f64     = 0.420;
const GATE_RIGHT: f64    = 0.920;
const INPUT_GATE: f64    = 1.05;
const OUTPUT_DRAIN: f64  = 0.5565;

// One unit in the LEF's sixth place
const TOLERANCE: f64     = 1e-6;

fn nanometres((left, bottom, right, top): (f64, f64, f64, f64)) -> Rect {
    let nm = geometry::shape::nm;
    Rect::new(nm(left), nm(bottom), nm(right), nm(top))
}

#[test]
fn inverter_areas_match_the_hand_calculation() {
    let inverter = cell("asterpad__inv_1");

    // Extents of the hand calculation
    let diffusion: Vec<Rect> = inverter.shapes_on(layer::DIFF).copied().collect();
    assert_eq!(diffusion, [nanometres(NMOS_DIFFUSION), nanometres(PMOS_DIFFUSION)]);
    let poly: Vec<&Rect> = inverter.shapes_on(layer::POLY).collect();
    assert_eq!(poly.len(), 1);
    assert_eq!((poly[0].left, poly[0].right), (geometry::shape::nm(GATE_LEFT), geometry::shape::nm(GATE_RIGHT)));
    assert!(poly[0].bottom < diffusion[0].bottom && poly[0].top > diffusion[1].top, "the gate crosses both bands");
    let widths = (NMOS_DIFFUSION.3 - NMOS_DIFFUSION.1) + (PMOS_DIFFUSION.3 - PMOS_DIFFUSION.1);
    assert!((widths * (GATE_RIGHT - GATE_LEFT) - INPUT_GATE).abs() < TOLERANCE);
    assert!((widths * (NMOS_DIFFUSION.2 - GATE_RIGHT) - OUTPUT_DRAIN).abs() < TOLERANCE);

    // The written LEF against it
    let pins = written_pins("inverter", &inverter);
    let pin = |name: &str| pins.iter().find(|pin| pin.name == name).expect("a pin");
    let (input, output) = (pin("A"), pin("Y"));
    assert!((square_microns(input.gate_area).expect("A has a gate area") - INPUT_GATE).abs() < TOLERANCE);
    assert!((square_microns(output.diffusion_area).expect("Y has a diffusion area") - OUTPUT_DRAIN).abs() < TOLERANCE);
    assert_eq!((input.diffusion_area, output.gate_area), (None, None));
}

// ------------------------------------------------------------------------------
// Every cell
// ------------------------------------------------------------------------------

// Inputs carry a gate area and outputs a diffusion area. The tie cell's outputs
// also drive each other's gates, and supplies carry neither.
#[test]
fn every_signal_pin_carries_its_areas() {
    for entry in catalog::CATALOGUE {
        let built = cell(entry.name);
        for pin in written_pins(entry.name, &built) {
            let port = entry.port(&pin.name).expect("a port of the entry");
            let has = (pin.gate_area.is_some(), pin.diffusion_area.is_some());
            let expected = match port.role {
                Role::Input | Role::Clock => (true, false),
                Role::Output(_) if entry.name == "asterpad__tie_1" => (true, true),
                Role::Output(_) => (false, true),
                _ => (false, false),
            };
            assert_eq!(has, expected, "{}: {}", entry.name, pin.name);
        }
    }
}

#[test]
fn flip_flop_inputs_reach_one_inverter_each() {
    let pins = written_pins("flip_flop", &cell("asterpad__dff_1"));
    let gate = |name: &str| pins.iter().find(|pin| pin.name == name).and_then(|pin| square_microns(pin.gate_area));
    assert_eq!(gate("CLK"), Some(INPUT_GATE));
    assert_eq!(gate("D"), Some(INPUT_GATE));
}

// ------------------------------------------------------------------------------
// Refused drawings
// ------------------------------------------------------------------------------

#[test]
fn inverter_without_its_gate_contact_is_refused() {
    let mut inverter = cell("asterpad__inv_1");
    let gate = *inverter.shapes_on(layer::POLY).next().expect("a gate");
    inverter.shapes.retain(|shape| !(shape.layer == layer::LICON1 && shape.rect.intersection(&gate).is_some()));
    let path = scratch("no_gate").join("inv.lef");
    let error = lef::write_macros(&path, &[&inverter]).expect_err("no gate").to_string();
    assert!(error.contains("asterpad__inv_1") && error.contains("input pin drives no gate: A"), "{error}");
    assert!(!path.exists());
}

#[test]
fn inverter_without_its_output_wire_is_refused() {
    let mut inverter = cell("asterpad__inv_1");
    let pin = inverter.abstract_view.as_ref().and_then(|view| view.pins.iter().find(|pin| pin.name == "Y")).expect("Y");
    let wires: Vec<Rect> = pin.shapes.iter().map(|shape| shape.rect).collect();
    inverter.shapes.retain(|shape| !(shape.layer == layer::LI1 && wires.iter().any(|wire| wire.intersection(&shape.rect).is_some())));
    let path = scratch("no_net").join("inv.lef");
    let error = lef::write_macros(&path, &[&inverter]).expect_err("no net").to_string();
    assert!(error.contains("asterpad__inv_1") && error.contains("pin Y") && error.contains("no net"), "{error}");
    assert!(!path.exists());
}
