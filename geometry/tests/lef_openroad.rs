// ------------------------------------------------------------------------------
// lef_openroad.rs   LEF through lef21 and OpenROAD
// ------------------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::time::Duration;

use geometry::lef::{self, Site};
use geometry::{Cell, GeometryError, Layer, PinUse, Rect};

fn sites() -> Vec<Site> {
    let site = |name: &str, height: i64| Site {
        name: name.to_string(),
        class: "CORE".to_string(),
        symmetry: "Y".to_string(),
        width: 480,
        height,
    };
    vec![site("asterpad_site", 4070), site("asterpad_site_dbl", 8140)]
}

fn written(folder: &Path, cell: &Cell) -> (PathBuf, PathBuf) {
    let site_lef = folder.join("sites.lef");
    let macro_lef = folder.join("macros.lef");
    lef::write_sites(&site_lef, &sites()).expect("write site LEF");
    lef::write_macros(&macro_lef, &[cell]).expect("write macro LEF");
    (site_lef, macro_lef)
}

fn abstract_shapes(shapes: &[geometry::Shape]) -> Vec<(Layer, Rect)> {
    shapes.iter().map(|shape| (shape.layer, shape.rect)).collect()
}

// ------------------------------------------------------------------------------
// Read back through lef21
// ------------------------------------------------------------------------------

#[test]
fn macro_reads_back_with_its_size_site_and_pins() {
    let cell = common::inverter();
    let view = cell.abstract_view.clone().expect("test cell has an abstract");
    let folder = common::scratch("lef_read_back");
    let (_, macro_lef) = written(&folder, &cell);

    let found = lef::read_macros(&macro_lef).expect("read macro LEF");
    assert_eq!(found.len(), 1);
    let found = &found[0];
    assert_eq!(found.name, cell.name);
    assert_eq!(found.class.as_deref(), Some("CORE"));
    assert_eq!((found.width, found.height), (3840, 8140));
    assert_eq!(found.site.as_deref(), Some("asterpad_site_dbl"));
    assert_eq!(found.symmetry, ["X", "Y"]);
    assert_eq!(found.pins.len(), view.pins.len());
    for (pin, expected) in found.pins.iter().zip(&view.pins) {
        assert_eq!(pin.name, expected.name);
        assert_eq!(pin.shapes, abstract_shapes(&expected.shapes), "pin {}", pin.name);
        let usage = match expected.usage {
            PinUse::Signal => "SIGNAL",
            PinUse::Power => "POWER",
            PinUse::Ground => "GROUND",
        };
        assert_eq!(pin.usage.as_deref(), Some(usage), "pin {}", pin.name);
    }
    assert_eq!(found.pins[0].direction.as_deref(), Some("INPUT"));
    assert_eq!(found.pins[1].direction.as_deref(), Some("OUTPUT"));
    assert_eq!(found.pins[2].direction.as_deref(), Some("INOUT"));
    assert_eq!(found.obstructions, abstract_shapes(&view.obstructions));

    // One 0.5 x 1.0 um gate in each band; Y has the 0.75 x 1.0 um drain of each
    let antenna: Vec<(Option<i64>, Option<i64>)> =
        found.pins.iter().map(|pin| (pin.gate_area, pin.diffusion_area)).collect();
    assert_eq!(antenna, [(Some(1_000_000), None), (None, Some(1_500_000)), (None, None), (None, None)]);
}

#[test]
fn written_lef_is_the_same_from_run_to_run() {
    let cell = common::inverter();
    let first = common::scratch("lef_same_first");
    let second = common::scratch("lef_same_second");
    let (first_sites, first_macros) = written(&first, &cell);
    let (second_sites, second_macros) = written(&second, &cell);
    let read = |path: &Path| std::fs::read(path).expect("read LEF");
    assert_eq!(read(&first_sites), read(&second_sites));
    assert_eq!(read(&first_macros), read(&second_macros));
    let text = String::from_utf8(read(&first_macros)).expect("LEF is text");
    for line in
        ["VERSION 5.7", "BUSBITCHARS \"[]\"", "DIVIDERCHAR \"/\"", "DATABASE MICRONS 1000", "ORIGIN 0.000 0.000"]
    {
        assert!(text.contains(line), "macro LEF lacks {line:?}:\n{text}");
    }
}

// ------------------------------------------------------------------------------
// Read by OpenROAD after the kit's technology LEF
// ------------------------------------------------------------------------------

#[derive(Debug, Default)]
struct Master {
    width: i64,
    height: i64,
    site: String,
    pins: Vec<(String, String, String)>,
    shapes: Vec<(String, String, Rect)>,
}

fn parse_masters(output: &str, name: &str) -> Master {
    let mut master = Master::default();
    let mut seen = false;
    for line in output.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let number = |index: usize| words[index].parse::<i64>().unwrap_or_else(|_| panic!("unparsed line {line:?}"));
        match words.as_slice() {
            ["master", found, _, _, site] if *found == name => {
                seen = true;
                master.width = number(2);
                master.height = number(3);
                master.site = site.to_string();
            }
            ["pin", found, pin, signal, direction] if *found == name => {
                master.pins.push((pin.to_string(), signal.to_string(), direction.to_string()))
            }
            ["shape", found, pin, layer, _, _, _, _] if *found == name => master.shapes.push((
                pin.to_string(),
                layer.to_string(),
                Rect::new(number(4), number(5), number(6), number(7)),
            )),
            ["master", ..] | ["pin", ..] | ["shape", ..] => {}
            _ if line.starts_with("[ERROR") || line.starts_with("[WARNING") => panic!("OpenROAD: {line}"),
            _ => {}
        }
    }
    assert!(seen, "OpenROAD listed no master {name}:\n{output}");
    master
}

#[test]
fn openroad_reads_the_sites_and_macros() {
    let cell = common::inverter();
    let view = cell.abstract_view.clone().expect("test cell has an abstract");
    let folder = common::scratch("lef_openroad");
    let (site_lef, macro_lef) = written(&folder, &cell);
    let tech_lef = common::pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef");
    assert!(tech_lef.is_file(), "no technology LEF at {}", tech_lef.display());

    let script = common::case("lef_masters.tcl");
    let output = common::run(
        &folder,
        "openroad",
        &["-no_init", "-exit", &script.display().to_string()],
        &[
            ("TECH_LEF", &tech_lef.display().to_string()),
            ("SITE_LEF", &site_lef.display().to_string()),
            ("MACRO_LEF", &macro_lef.display().to_string()),
        ],
        Duration::from_secs(60),
    );
    let master = parse_masters(&output, &cell.name);

    // Kit LEF units are nm
    assert_eq!((master.width, master.height), (cell.width(), cell.height()));
    assert_eq!(master.site, "asterpad_site_dbl");
    let expected_pins: Vec<(String, String, String)> = view
        .pins
        .iter()
        .map(|pin| {
            let signal = match pin.usage {
                PinUse::Signal => "SIGNAL",
                PinUse::Power => "POWER",
                PinUse::Ground => "GROUND",
            };
            let direction = match pin.direction {
                geometry::Direction::Input => "INPUT",
                geometry::Direction::Output | geometry::Direction::OutputTristate => "OUTPUT",
                geometry::Direction::Inout => "INOUT",
            };
            (pin.name.clone(), signal.to_string(), direction.to_string())
        })
        .collect();
    let mut found_pins = master.pins.clone();
    found_pins.sort();
    let mut sorted_pins = expected_pins;
    sorted_pins.sort();
    assert_eq!(found_pins, sorted_pins);

    let mut expected_shapes: Vec<(String, String, Rect)> = view
        .pins
        .iter()
        .flat_map(|pin| pin.shapes.iter().map(|shape| (pin.name.clone(), shape.layer.name.to_string(), shape.rect)))
        .collect();
    expected_shapes.sort();
    let mut found_shapes = master.shapes;
    found_shapes.sort();
    assert_eq!(found_shapes, expected_shapes);
}

#[test]
fn openroad_reads_the_antenna_areas() {
    let cell = common::inverter();
    let folder = common::scratch("lef_openroad_antenna");
    let (site_lef, macro_lef) = written(&folder, &cell);
    let tech_lef = common::pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef");
    let script = common::case("lef_antenna.py");
    let output = common::run(
        &folder,
        "openroad",
        &["-no_init", "-exit", "-python", &script.display().to_string()],
        &[
            ("TECH_LEF", &tech_lef.display().to_string()),
            ("SITE_LEF", &site_lef.display().to_string()),
            ("MACRO_LEF", &macro_lef.display().to_string()),
        ],
        Duration::from_secs(60),
    );
    let mut found: Vec<String> = output.lines().filter(|line| line.starts_with("antenna ")).map(String::from).collect();
    found.sort();
    let expected = [
        "antenna geometry_test_inv A 1.000000 none",
        "antenna geometry_test_inv VGND none none",
        "antenna geometry_test_inv VPWR none none",
        "antenna geometry_test_inv Y none 1.500000",
    ];
    assert_eq!(found, expected, "{output}");
}

// ------------------------------------------------------------------------------
// Refused inputs
// ------------------------------------------------------------------------------

#[test]
fn pin_without_a_gate_or_a_net_is_refused() {
    let folder = common::scratch("lef_antenna_refused");
    let path = folder.join("macros.lef");

    let mut cell = common::inverter();
    cell.shapes.retain(|shape| !(shape.layer == geometry::layer::LICON1 && shape.rect.left == 1315));
    let error = lef::write_macros(&path, &[&cell]).expect_err("no gate").to_string();
    assert!(error.contains("geometry_test_inv") && error.contains("input pin drives no gate: A"), "{error}");

    let mut cell = common::inverter();
    if let Some(view) = cell.abstract_view.as_mut() {
        view.pins[0].shapes[0].rect = Rect::new(3600, 7800, 3770, 7970);
    }
    let error = lef::write_macros(&path, &[&cell]).expect_err("no net").to_string();
    assert!(error.contains("pin A") && error.contains("no net"), "{error}");
    assert!(!path.exists(), "a refused cell left {}", path.display());
}

// Each garbled antenna line of a written LEF is refused by the reader.
#[test]
fn garbled_antenna_areas_are_refused() {
    let cell = common::inverter();
    let folder = common::scratch("lef_antenna_garbled");
    let (_, macro_lef) = written(&folder, &cell);
    let text = std::fs::read_to_string(&macro_lef).expect("read LEF");
    let line = "ANTENNAGATEAREA 1.000000 ;";
    assert!(text.contains(line), "{text}");
    for (replacement, message) in [
        ("ANTENNAGATEAREA 1.000000 ; ANTENNAGATEAREA 1.000000 ;", "given twice"),
        ("ANTENNAGATEAREA 1.000000 LAYER met1 ;", "for one layer"),
        ("ANTENNAGATEAREA 0.0000005 ;", "whole, positive"),
        ("ANTENNAGATEAREA 0 ;", "whole, positive"),
        ("ANTENNAPARTIALMETALAREA 1.000000 ;", "not read"),
    ] {
        let garbled = folder.join("garbled.lef");
        std::fs::write(&garbled, text.replace(line, replacement)).expect("write garbled LEF");
        let error = lef::read_macros(&garbled).expect_err(replacement).to_string();
        assert!(error.contains("pin A") && error.contains(message), "{replacement}: {error}");
    }
}

#[test]
fn cell_without_abstract_is_refused() {
    let mut cell = common::inverter();
    cell.abstract_view = None;
    let folder = common::scratch("lef_no_abstract");
    let error = lef::write_macros(&folder.join("macros.lef"), &[&cell]).expect_err("no abstract");
    assert!(matches!(error, GeometryError::Cell(_)), "{error}");
    assert!(error.to_string().contains("no abstract"), "{error}");
}

#[test]
fn boundary_off_the_origin_is_refused() {
    let mut cell = common::inverter();
    cell.boundary = Rect::new(-480, 0, 3840, 8140);
    let folder = common::scratch("lef_boundary");
    let error = lef::write_macros(&folder.join("macros.lef"), &[&cell]).expect_err("boundary off origin");
    assert!(error.to_string().contains("origin"), "{error}");
}

#[test]
fn unknown_class_symmetry_and_pin_layer_are_refused() {
    let folder = common::scratch("lef_unknown_words");
    let path = folder.join("macros.lef");
    let mut cell = common::inverter();
    if let Some(view) = cell.abstract_view.as_mut() {
        view.class = "CORE SOMETHING".to_string();
    }
    assert!(lef::write_macros(&path, &[&cell]).expect_err("class").to_string().contains("class"));

    let mut cell = common::inverter();
    if let Some(view) = cell.abstract_view.as_mut() {
        view.symmetry = "X Z".to_string();
    }
    assert!(lef::write_macros(&path, &[&cell]).expect_err("symmetry").to_string().contains("symmetry"));

    let mut cell = common::inverter();
    if let Some(view) = cell.abstract_view.as_mut() {
        view.pins[0].shapes[0].layer = geometry::layer::DIFF;
    }
    assert!(lef::write_macros(&path, &[&cell]).expect_err("layer").to_string().contains("diff"));

    let mut site = sites();
    site[0].class = "NOSITE".to_string();
    assert!(lef::write_sites(&folder.join("sites.lef"), &site).expect_err("site class").to_string().contains("class"));
}

#[test]
fn lef_with_a_syntax_error_is_refused() {
    let error = lef::read_macros(&common::case("syntax_error.lef")).expect_err("syntax error");
    assert!(matches!(error, GeometryError::Lef { .. }), "{error}");
}

#[test]
fn missing_lef_is_refused() {
    let folder = common::scratch("lef_missing");
    let error = lef::read_macros(&folder.join("absent.lef")).expect_err("missing file");
    assert!(matches!(error, GeometryError::Io { .. }), "{error}");
}
