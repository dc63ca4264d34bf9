// ------------------------------------------------------------------------------
// row_cells.rs   row template, cell outlines, pins and sizes
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

use cells::inv::{inverter, INV_1};
use cells::template::*;
use cells::tie::{tie, TIE_1};
use geometry::layer;
use geometry::{Cell, PinUse, Rect};

fn library() -> Vec<Cell> {
    cells::library().expect("the library builds")
}

fn repository() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("..")
}

// ------------------------------------------------------------------------------
// Template
// ------------------------------------------------------------------------------

#[test]
fn tracks_follow_the_row() {
    let tracks = met1_tracks();
    assert_eq!(tracks.len(), 11);
    assert_eq!(tracks[0], 185);
    assert_eq!(tracks[10], 3885);
    assert!(tracks.windows(2).all(|pair| pair[1] - pair[0] == 370));
    assert_eq!(vertical_tracks(1440), vec![240, 720, 1200]);
    assert!(vertical_tracks(470).is_empty());
}

#[test]
fn sites_are_single_and_double_rows() {
    let sites = sites();
    assert_eq!(sites.len(), 2);
    assert_eq!((sites[0].name.as_str(), sites[0].width, sites[0].height), ("asterpad_site", 480, 4070));
    assert_eq!((sites[1].name.as_str(), sites[1].width, sites[1].height), ("asterpad_site_dbl", 480, 8140));
}

// ------------------------------------------------------------------------------
// Every cell
// ------------------------------------------------------------------------------

#[test]
fn cells_are_whole_sites_wide_and_one_row_high() {
    for cell in library() {
        assert_eq!(cell.boundary.left, 0, "{}", cell.name);
        assert_eq!(cell.boundary.bottom, 0, "{}", cell.name);
        assert_eq!(cell.height(), 4070, "{}", cell.name);
        assert!(cell.width() > 0 && cell.width() % 480 == 0, "{} is {} nm wide", cell.name, cell.width());
    }
}

#[test]
fn widths_are_as_drawn() {
    let widths: Vec<(String, i64)> = library().iter().map(|cell| (cell.name.clone(), cell.width() / 480)).collect();
    let expected = [
        ("asterpad__inv_1", 5),
        ("asterpad__tie_1", 3),
        ("asterpad__tap_1", 1),
        ("asterpad__fill_1", 1),
        ("asterpad__fill_2", 2),
        ("asterpad__fill_4", 4),
        ("asterpad__fill_8", 8),
    ];
    assert_eq!(widths, expected.iter().map(|(name, sites)| (name.to_string(), *sites)).collect::<Vec<_>>());
}

#[test]
fn rails_lie_on_the_edges() {
    for cell in library() {
        let width = cell.width();
        for drawn in [layer::LI1, layer::MET1] {
            let rails: Vec<&Rect> = cell.shapes_on(drawn).collect();
            assert!(
                rails.contains(&&Rect::new(0, -240, width, 240)),
                "{} has no VGND rail on {}",
                cell.name,
                drawn.name
            );
            assert!(
                rails.contains(&&Rect::new(0, 3830, width, 4310)),
                "{} has no VPWR rail on {}",
                cell.name,
                drawn.name
            );
        }
        let cuts = cell.shapes_on(layer::MCON).filter(|cut| cut.centre().y == 0 || cut.centre().y == 4070).count();
        assert_eq!(cuts as i64, 2 * width / 480, "{} has one mcon a site on each rail", cell.name);
    }
}

#[test]
fn shapes_are_on_the_grid() {
    for cell in library() {
        for shape in &cell.shapes {
            assert!(shape.rect.on_grid(), "{}: {} {:?} is off the 5 nm grid", cell.name, shape.layer.name, shape.rect);
        }
        for label in &cell.labels {
            assert!(label.at.x % 5 == 0 && label.at.y % 5 == 0, "{}: label {} is off the grid", cell.name, label.text);
        }
    }
}

#[test]
fn signal_pins_are_centred_on_track_crossings() {
    for cell in library() {
        let columns = vertical_tracks(cell.width());
        let view = cell.abstract_view.as_ref().expect("an abstract");
        for pin in view.pins.iter().filter(|pin| pin.usage == PinUse::Signal) {
            let label = cell.labels.iter().find(|label| label.text == pin.name).expect("a label");
            assert_eq!(label.layer, layer::LI1_LABEL, "{}: {}", cell.name, pin.name);
            assert!(columns.contains(&label.at.x), "{}: {} is off the vertical tracks", cell.name, pin.name);
            assert!(met1_tracks().contains(&label.at.y), "{}: {} is off the met1 tracks", cell.name, pin.name);
            let square = Rect::centred(label.at.x, label.at.y, PIN_SIZE, PIN_SIZE);
            assert!(
                cell.shapes_on(layer::LI1_PIN).any(|rect| *rect == square),
                "{}: {} has no pin square",
                cell.name,
                pin.name
            );
            assert!(
                cell.shapes_on(layer::LI1).any(|rect| rect.contains(&square)),
                "{}: {} pin is off li1",
                cell.name,
                pin.name
            );
        }
    }
}

#[test]
fn supply_and_body_labels_lie_on_the_edges() {
    for cell in library() {
        let middle = cell.width() / 2;
        let at = |text: &str| {
            cell.labels.iter().find(|label| label.text == text).map(|label| (label.layer, label.at.x, label.at.y))
        };
        assert_eq!(at("VGND"), Some((layer::MET1_LABEL, middle, 0)), "{}", cell.name);
        assert_eq!(at("VPWR"), Some((layer::MET1_LABEL, middle, 4070)), "{}", cell.name);
        assert_eq!(at("VNB"), Some((layer::PWELL_LABEL, middle, 0)), "{}", cell.name);
        assert_eq!(at("VPB"), Some((layer::NWELL_LABEL, middle, 4070)), "{}", cell.name);
    }
}

// The abstract lists its pins in the order of the hand-written schematic's ports
#[test]
fn abstract_pins_follow_the_schematic() {
    for cell in library() {
        let path = repository().join("cells").join(&cell.name).join(format!("{}.spice", cell.name));
        let text = std::fs::read_to_string(&path).expect("the schematic");
        let line = text.lines().find(|line| line.starts_with(".subckt")).expect("a .subckt line");
        let ports: Vec<&str> = line.split_whitespace().skip(2).collect();
        let view = cell.abstract_view.as_ref().expect("an abstract");
        let pins: Vec<&str> = view.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(pins, ports, "{}", cell.name);
        let mut sorted = ports.clone();
        sorted.sort_unstable();
        assert_eq!(ports, sorted, "{}: ports are in alphabetical order", cell.name);
    }
}

#[test]
fn classes_follow_the_cell_kind() {
    for cell in library() {
        let class = cell.abstract_view.as_ref().map(|view| view.class.clone()).unwrap_or_default();
        let expected = match cell.name.as_str() {
            "asterpad__tap_1" => "CORE WELLTAP",
            name if name.starts_with("asterpad__fill_") => "CORE SPACER",
            _ => "CORE",
        };
        assert_eq!(class, expected, "{}", cell.name);
    }
}

// ------------------------------------------------------------------------------
// Sizes that cannot be drawn
// ------------------------------------------------------------------------------

#[test]
fn width_off_the_site_grid_fails() {
    let error = RowCell::new("asterpad__odd", 500).expect_err("an error").to_string();
    assert!(error.contains("not a whole number of 480 nm sites"), "{error}");
    assert!(RowCell::new("asterpad__none", 0).is_err());
    assert!(RowCell::new("asterpad__one", 480).is_ok());
}

#[test]
fn inverter_under_the_hv_width_fails() {
    let narrow = PairSize { nmos_width: 415, ..INV_1 };
    let error = inverter("asterpad__inv_x", &narrow).expect_err("an error").to_string();
    assert!(error.contains("diff/tap.2"), "{error}");
    assert!(inverter("asterpad__inv_x", &PairSize { nmos_width: 420, ..INV_1 }).is_ok());
}

#[test]
fn inverter_too_wide_for_its_band_fails() {
    let wide = PairSize { pmos_width: 2 * (PMOS_TOP - PMOS_BOTTOM) + 10, ..INV_1 };
    let error = inverter("asterpad__inv_x", &wide).expect_err("an error").to_string();
    assert!(error.contains("does not fit"), "{error}");
}

#[test]
fn short_gate_fails() {
    let short = PairSize { length: 490, ..TIE_1 };
    let error = tie("asterpad__tie_x", &short).expect_err("an error").to_string();
    assert!(error.contains("poly.13"), "{error}");
    assert!(inverter("asterpad__inv_x", &PairSize { length: 505, ..INV_1 }).is_err());
}

// ------------------------------------------------------------------------------
// Views and the command
// ------------------------------------------------------------------------------

fn scratch(name: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("asterpad-cells-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&path);
    path
}

#[test]
fn gds_and_mag_are_the_same_on_every_run() {
    let (first, second) = (scratch("first"), scratch("second"));
    let _ = cells::views::write(&first, &library());
    let _ = cells::views::write(&second, &library());
    for cell in library() {
        for (folder, suffix) in [("gds", "gds"), ("mag", "mag")] {
            let name = format!("{}/{}.{suffix}", folder, cell.name);
            let one = std::fs::read(first.join(&name)).expect("the first file");
            let two = std::fs::read(second.join(&name)).expect("the second file");
            assert_eq!(one, two, "{name} differs between runs");
        }
    }
    let _ = std::fs::remove_dir_all(&first);
    let _ = std::fs::remove_dir_all(&second);
}

#[test]
fn gds_reads_back_as_drawn() {
    let out = scratch("readback");
    let _ = cells::views::write(&out, &library());
    for cell in library() {
        let read = geometry::gds::read(&out.join(format!("gds/{}.gds", cell.name))).expect("a readable GDS");
        assert_eq!(read.len(), 1);
        assert_eq!(read[0].name, cell.name);
        assert_eq!(read[0].shapes, cell.shapes, "{}", cell.name);
        assert_eq!(read[0].labels, cell.labels, "{}", cell.name);
    }
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn lef_holds_every_pin_of_each_cell() {
    let out = scratch("lef");
    let result = cells::views::write(&out, &library());
    assert!(result.is_ok(), "{:?}", result.err());
    for cell in library() {
        let macros = geometry::lef::read_macros(&out.join(format!("lef/{}.lef", cell.name))).expect("a readable LEF");
        assert_eq!(macros.len(), 1);
        let found = &macros[0];
        assert_eq!((found.width, found.height), (cell.width(), 4070), "{}", cell.name);
        assert_eq!(found.site.as_deref(), Some("asterpad_site"));
        let names: Vec<&str> = found.pins.iter().map(|pin| pin.name.as_str()).collect();
        let expected: Vec<&str> = cell
            .abstract_view
            .as_ref()
            .map(|view| view.pins.iter().map(|pin| pin.name.as_str()).collect())
            .unwrap_or_default();
        assert_eq!(names, expected, "{}", cell.name);
    }
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn command_refuses_a_bad_argument() {
    let command = env!("CARGO_BIN_EXE_asterpad-cells");
    for arguments in [vec!["--outt", "x"], vec![], vec!["--out"], vec!["--out", "a", "--out", "b"]] {
        let result = Command::new(command).args(&arguments).output().expect("the command runs");
        assert_eq!(result.status.code(), Some(2), "{arguments:?}");
        assert!(String::from_utf8_lossy(&result.stderr).contains("usage: asterpad-cells --out DIR"), "{arguments:?}");
    }
}
