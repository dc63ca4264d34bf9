// ------------------------------------------------------------------------------
// common/mod.rs   test cell, scratch folders and tool runs
// ------------------------------------------------------------------------------

#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use geometry::layer::*;
use geometry::{Abstract, Cell, Direction, Pin, PinUse, Point, Rect, Shape};

// ------------------------------------------------------------------------------
// Test cell
// ------------------------------------------------------------------------------

// HV inverter through met3
pub fn inverter() -> Cell {
    let mut cell = Cell::new("geometry_test_inv", Rect::new(0, 0, 3840, 8140));
    let mut draw = |layer: Layer, left: i64, bottom: i64, right: i64, top: i64| {
        cell.add(layer, Rect::new(left, bottom, right, top)).expect("test shape on grid");
    };

    // Wells, implants and markers
    draw(NWELL, 0, 3500, 3840, 5600);
    draw(HVI, 0, 500, 3840, 5800);
    draw(NSDM, 275, 875, 2525, 2125);
    draw(HVNTM, 215, 815, 2585, 2185);
    draw(PSDM, 2775, 875, 3525, 2125);
    draw(PSDM, 275, 3875, 2525, 5125);
    draw(NSDM, 2775, 3875, 3525, 5125);
    draw(AREAID_SC, 0, 0, 3840, 8140);
    draw(PR_BOUNDARY, 0, 0, 3840, 8140);

    // Devices and taps
    draw(DIFF, 400, 1000, 2400, 2000);
    draw(DIFF, 400, 4000, 2400, 5000);
    draw(TAP, 2900, 1000, 3400, 2000);
    draw(TAP, 2900, 4000, 3400, 5000);
    draw(POLY, 1150, 800, 1650, 5200);
    draw(NPC, 1215, 2350, 1585, 2720);

    // Contacts to diffusion, taps and poly
    for (x, y) in [(690, 1415), (1940, 1415), (3065, 1415), (690, 4415), (1940, 4415), (3065, 4415), (1315, 2450)] {
        draw(LICON1, x, y, x + 170, y + 170);
    }
    draw(LI1, 610, 1335, 940, 1665);
    draw(LI1, 1860, 1335, 2190, 4665);
    draw(LI1, 2985, 1335, 3315, 1665);
    draw(LI1, 610, 4335, 940, 4665);
    draw(LI1, 2985, 4335, 3315, 4665);
    draw(LI1, 1235, 2370, 1565, 2700);

    // Rails and output
    for (x, y) in [(690, 1415), (3065, 1415), (690, 4415), (3065, 4415), (1940, 2915)] {
        draw(MCON, x, y, x + 170, y + 170);
    }
    draw(MET1, 400, 1360, 3500, 1640);
    draw(MET1, 400, 4360, 3500, 4640);
    draw(MET1, 1860, 2855, 2190, 3145);
    draw(VIA, 1950, 2925, 2100, 3075);
    draw(MET2, 1850, 2700, 2200, 3900);
    draw(VIA2, 1925, 3500, 2125, 3700);
    draw(MET3, 1800, 3400, 2250, 3800);

    // Pins and labels
    let mut pin = |pin_layer: Layer, label_layer: Layer, rect: Rect, text: &str| {
        cell.add(pin_layer, rect).expect("pin on grid");
        cell.label(label_layer, rect.centre(), text);
    };
    pin(LI1_PIN, LI1_LABEL, Rect::new(1315, 2450, 1485, 2620), "A");
    pin(MET2_PIN, MET2_LABEL, Rect::new(1850, 3200, 2200, 3400), "Y");
    pin(MET1_PIN, MET1_LABEL, Rect::new(400, 1360, 3500, 1640), "VGND");
    pin(MET1_PIN, MET1_LABEL, Rect::new(400, 4360, 3500, 4640), "VPWR");
    pin(NWELL_PIN, NWELL_LABEL, Rect::new(100, 5300, 300, 5500), "VPB");
    cell.label(PWELL_LABEL, Point::new(200, 800), "VNB");
    cell.label(MET3_LABEL, Point::new(2025, 3600), "Y");

    // Abstract
    let shape = |layer: Layer, left: i64, bottom: i64, right: i64, top: i64| Shape {
        layer,
        rect: Rect::new(left, bottom, right, top),
    };
    let pin = |name: &str, direction: Direction, usage: PinUse, shapes: Vec<Shape>| Pin {
        name: name.to_string(),
        direction,
        usage,
        shapes,
    };
    cell.abstract_view = Some(Abstract {
        class: "CORE".to_string(),
        site: "asterpad_site_dbl".to_string(),
        symmetry: "X Y".to_string(),
        pins: vec![
            pin("A", Direction::Input, PinUse::Signal, vec![shape(LI1, 1235, 2370, 1565, 2700)]),
            pin("Y", Direction::Output, PinUse::Signal, vec![shape(MET2, 1850, 2700, 2200, 3900)]),
            pin("VGND", Direction::Inout, PinUse::Ground, vec![shape(MET1, 400, 1360, 3500, 1640)]),
            pin("VPWR", Direction::Inout, PinUse::Power, vec![shape(MET1, 400, 4360, 3500, 4640)]),
        ],
        obstructions: vec![shape(LI1, 1860, 1335, 2190, 4665), shape(MET1, 1860, 2855, 2190, 3145)],
    });
    cell
}

// A one-site well tap whose hvi band ends 270 nm below the cell.
pub fn tap() -> Cell {
    let mut cell = Cell::new("geometry_test_tap", Rect::new(0, 0, 480, 4070));
    let mut draw = |layer: Layer, left: i64, bottom: i64, right: i64, top: i64| {
        cell.add(layer, Rect::new(left, bottom, right, top)).expect("test shape on grid");
    };

    // Wells, implants and markers
    draw(NWELL, -330, 2035, 810, 4545);
    draw(HVI, -330, -270, 810, 4545);
    draw(PSDM, -185, -270, 665, 345);
    draw(NSDM, -185, 3790, 665, 4340);
    draw(PR_BOUNDARY, 0, 0, 480, 4070);

    // Taps and their contacts
    draw(TAP, 0, -145, 480, 145);
    draw(TAP, 0, 3925, 480, 4215);
    draw(LICON1, 155, -85, 325, 85);
    draw(LICON1, 155, 3985, 325, 4155);
    draw(LI1, 0, -240, 480, 240);
    draw(LI1, 0, 3830, 480, 4310);
    cell
}

// ------------------------------------------------------------------------------
// Files and folders
// ------------------------------------------------------------------------------

pub fn repository() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().expect("workspace root").to_path_buf()
}

pub fn case(name: &str) -> PathBuf {
    repository().join("tests/cases/geometry").join(name)
}

// Empty scratch folder
pub fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("geometry").join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).expect("clear scratch folder");
    }
    std::fs::create_dir_all(&folder).expect("make scratch folder");
    folder
}

pub fn pdk_root() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's folder");
    let root = PathBuf::from(root);
    assert!(root.join("sky130A").is_dir(), "PDK_ROOT has no sky130A");
    root
}

// ------------------------------------------------------------------------------
// Tool runs
// ------------------------------------------------------------------------------

// A missing tool, a non-zero exit or a run past the limit fails the test.
pub fn run(folder: &Path, program: &str, arguments: &[&str], environment: &[(&str, &str)], limit: Duration) -> String {
    let log = folder.join(format!("{program}.log"));
    let output = std::fs::File::create(&log).expect("tool log");
    let errors = output.try_clone().expect("tool log");
    let mut command = Command::new(program);
    command.args(arguments).current_dir(folder).stdin(Stdio::null()).stdout(output).stderr(errors);
    for (name, value) in environment {
        command.env(name, value);
    }
    let mut child = command.spawn().unwrap_or_else(|error| panic!("{program} could not start: {error}"));
    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().expect("tool status") {
            break status;
        }
        if started.elapsed() > limit {
            child.kill().ok();
            child.wait().ok();
            panic!("{program} ran past {} s; log in {}", limit.as_secs(), log.display());
        }
        std::thread::sleep(Duration::from_millis(50));
    };
    let text = std::fs::read_to_string(&log).unwrap_or_default();
    assert!(status.success(), "{program} failed with {status}:\n{text}");
    text
}
