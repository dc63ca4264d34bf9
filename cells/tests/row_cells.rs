// ------------------------------------------------------------------------------
// row_cells.rs   row template, cell outlines, pins and sizes
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

use cells::catalog::{self, Entry, Generator, CATALOGUE};
use cells::dff::{flop, FlopSize};
use cells::inv::inverter;
use cells::rules::GRID;
use cells::template::*;
use cells::tie::tie;
use geometry::layer;
use geometry::{Cell, Direction, PinUse, Rect};

fn library() -> Vec<Cell> {
    cells::library().expect("the library builds")
}

fn entry(name: &str) -> &'static Entry {
    catalog::find(name).expect("a cell of the catalogue")
}

fn pair_size(name: &str) -> PairSize {
    match entry(name).generator {
        Generator::Inverter(size) | Generator::Tie(size) => size,
        other => panic!("{name} is drawn by {other:?}"),
    }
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

// Tap columns
fn faults(off_site_grid: bool, beyond_latch_up: bool, narrow_for_double_cells: bool) -> TapDistanceFaults {
    TapDistanceFaults { off_site_grid, beyond_latch_up, narrow_for_double_cells }
}

#[test]
fn tap_distance_of_the_template_passes() {
    assert_eq!(TAP_DISTANCE, 11_520);
    assert!(tap_distance_faults(11_520, TAP_SITES * SITE_WIDTH).is_clear());
    assert_eq!(TAP_SITES * SITE_WIDTH, 480);
}

#[test]
fn tap_distance_past_latch_up_fails() {
    assert_eq!(tap_distance_faults(15_005, 480), faults(true, true, false));
    assert_eq!(tap_distance_faults(15_000, 480), faults(true, false, false));
    assert_eq!(tap_distance_faults(15_360, 480), faults(false, true, false));
    assert_eq!(tap_distance_faults(14_880, 480), faults(false, false, false));
}

#[test]
fn tap_distance_too_narrow_for_double_cells_fails() {
    assert_eq!(tap_distance_faults(11_520, 485), faults(false, false, true));
    assert_eq!(tap_distance_faults(11_040, 0), faults(false, false, false));
    assert_eq!(tap_distance_faults(11_040, 480), faults(false, false, true));
}

#[test]
fn tap_distance_off_the_site_grid_fails() {
    assert_eq!(tap_distance_faults(12_010, 480), faults(true, false, false));
    assert_eq!(tap_distance_faults(12_000, 480), faults(false, false, false));
    assert!(tap_distance_faults(0, 0).off_site_grid);
    assert!(tap_distance_faults(-480, 0).off_site_grid);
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
        ("asterpad__inv_1", 3),
        ("asterpad__buf_2", 7),
        ("asterpad__tie_1", 3),
        ("asterpad__dff_1", 23),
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
            assert!(label.at.x % GRID == 0 && label.at.y % GRID == 0, "{}: label {} is off the grid", cell.name, label.text);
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

// Abstract pins in schematic order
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

#[test]
fn library_follows_the_catalogue() {
    let names: Vec<String> = library().iter().map(|cell| cell.name.clone()).collect();
    assert_eq!(names, CATALOGUE.iter().map(|entry| entry.name.to_string()).collect::<Vec<_>>());
}

#[test]
fn unit_inverter_has_the_planned_devices() {
    let size = pair_size("asterpad__inv_1");
    assert_eq!((size.nmos_width, size.pmos_width, size.length), (600, 1500, 500));
    let cell = entry("asterpad__inv_1").build().expect("the inverter");
    let diffusion: Vec<&Rect> = cell.shapes_on(layer::DIFF).collect();
    assert_eq!(diffusion.len(), 2);
    assert!(diffusion.iter().any(|rect| rect.height() == 600 && rect.bottom < NWELL_BOTTOM));
    assert!(diffusion.iter().any(|rect| rect.height() == 1500 && rect.bottom >= PMOS_BOTTOM));
}

// Sign-off list matches the catalogue
#[test]
fn signoff_configuration_lists_the_catalogue() {
    let text = std::fs::read_to_string(repository().join("signoff/asterpad.toml")).expect("the configuration");
    let document: toml::Value = text.parse().expect("a TOML configuration");
    let listed: Vec<&str> = document["library"]["cells"]
        .as_array()
        .expect("a list of cells")
        .iter()
        .map(|name| name.as_str().expect("a cell name"))
        .collect();
    assert_eq!(listed, catalog::names());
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
    let inv = entry("asterpad__inv_1");
    let narrow = PairSize { nmos_width: 415, ..pair_size(inv.name) };
    let error = inverter(inv, &narrow).expect_err("an error").to_string();
    assert!(error.contains("diff/tap.2"), "{error}");
    assert!(inverter(inv, &PairSize { nmos_width: 420, ..pair_size(inv.name) }).is_ok());
}

#[test]
fn inverter_too_wide_for_its_band_fails() {
    let inv = entry("asterpad__inv_1");
    let band = PMOS_TOP - PMOS_BOTTOM;
    let wide = PairSize { pmos_width: band + 5, ..pair_size(inv.name) };
    let error = inverter(inv, &wide).expect_err("an error").to_string();
    assert!(error.contains("does not fit"), "{error}");
    assert!(inverter(inv, &PairSize { pmos_width: band, ..pair_size(inv.name) }).is_ok());
    let deep = PairSize { nmos_width: GATE_NMOS_WIDTH + 5, ..pair_size(inv.name) };
    assert!(inverter(inv, &deep).is_err());
}

#[test]
fn short_gate_fails() {
    let short = PairSize { length: 490, ..pair_size("asterpad__tie_1") };
    let error = tie(entry("asterpad__tie_1"), &short).expect_err("an error").to_string();
    assert!(error.contains("poly.13"), "{error}");
    assert!(inverter(entry("asterpad__inv_1"), &PairSize { length: 505, ..pair_size("asterpad__inv_1") }).is_err());
}

#[test]
fn buffer_output_is_twice_the_input_stage() {
    let buffer = entry("asterpad__buf_2");
    let Generator::Buffer { input, output } = buffer.generator else { panic!("buf_2 is drawn by the buffer generator") };
    assert_eq!(input, pair_size("asterpad__inv_1"));
    assert_eq!(output, input);
    let cell = buffer.build().expect("the buffer");
    let gates = cell.shapes_on(layer::POLY).filter(|rect| rect.height() > 3000).count();
    assert_eq!(gates, 3, "one input gate and two output fingers");
}

#[test]
fn buffer_with_a_deep_output_nmos_fails() {
    let buffer = entry("asterpad__buf_2");
    let unit = pair_size("asterpad__inv_1");
    let deep = PairSize { nmos_width: GATE_NMOS_WIDTH, ..unit };
    let error = cells::buf::buffer(buffer, &unit, &deep).expect_err("an error").to_string();
    assert!(error.contains("middle strap misses"), "{error}");
    let short = PairSize { length: 495, ..unit };
    assert!(cells::buf::buffer(buffer, &unit, &short).expect_err("an error").to_string().contains("poly.13"));
}

// A tie with a wider NMOS pushes its upper gate contact into PSDM.
#[test]
fn tie_too_deep_for_licon_9_fails() {
    let tie_entry = entry("asterpad__tie_1");
    let deep = PairSize { nmos_width: 750, ..pair_size(tie_entry.name) };
    let error = tie(tie_entry, &deep).expect_err("an error").to_string();
    assert!(error.contains("licon.9"), "{error}");
}

// ------------------------------------------------------------------------------
// Flip-flop
// ------------------------------------------------------------------------------

fn flop_size() -> FlopSize {
    match entry("asterpad__dff_1").generator {
        Generator::Flop(size) => size,
        other => panic!("asterpad__dff_1 is drawn by {other:?}"),
    }
}

fn flop_cell() -> Cell {
    entry("asterpad__dff_1").build().expect("the flip-flop")
}

#[test]
fn flop_is_23_sites_wide() {
    let cell = flop_cell();
    assert_eq!(cell.width(), 23 * 480);
    assert!(cell.width() <= 47 * 480, "wider than the space between two taps of a row");
}

#[test]
fn flop_pins_are_clock_data_and_output() {
    let cell = flop_cell();
    let view = cell.abstract_view.as_ref().expect("an abstract");
    let pins: Vec<(&str, Direction)> = view.pins.iter().map(|pin| (pin.name.as_str(), pin.direction)).collect();
    assert_eq!(
        pins,
        [
            ("CLK", Direction::Input),
            ("D", Direction::Input),
            ("Q", Direction::Output),
            ("VGND", Direction::Inout),
            ("VNB", Direction::Inout),
            ("VPB", Direction::Inout),
            ("VPWR", Direction::Inout),
        ]
    );
    let at = |text: &str| cell.labels.iter().find(|label| label.text == text).map(|label| (label.layer, label.at.y));
    assert_eq!(at("CLK"), Some((layer::LI1_LABEL, met1_track(GATE_TRACK))));
    assert_eq!(at("D"), Some((layer::LI1_LABEL, met1_track(GATE_TRACK))));
    assert_eq!(at("Q").map(|(drawn, _)| drawn), Some(layer::LI1_LABEL));
    for pin in view.pins.iter().filter(|pin| pin.usage == PinUse::Signal) {
        assert!(pin.shapes.iter().all(|shape| shape.layer == layer::LI1), "{} is on li1 only", pin.name);
    }
}

// Two inverter gates in the clock strip, two in each latch, the data inverter's
// and the output's take one contact; the four transmission gates take two each.
#[test]
fn flop_poly_contacts_keep_licon_9_from_psdm() {
    let cell = flop_cell();
    let poly: Vec<&Rect> = cell.shapes_on(layer::POLY).collect();
    let psdm: Vec<&Rect> = cell.shapes_on(layer::PSDM).collect();
    let contacts: Vec<&Rect> =
        cell.shapes_on(layer::LICON1).filter(|cut| poly.iter().any(|gate| gate.intersection(cut).is_some())).collect();
    assert_eq!(contacts.len(), 8 + 2 * 4);
    for contact in contacts {
        for implant in &psdm {
            let across = (implant.left - contact.right).max(contact.left - implant.right).max(0);
            let along = (implant.bottom - contact.top).max(contact.bottom - implant.top).max(0);
            assert!(across * across + along * along >= 110 * 110, "the poly contact at {contact:?} is within licon.9 of PSDM");
        }
    }
}

// The upper of two stacked gate contacts reaches licon.9 from PSDM above a pass
// NMOS of 0.455 um.
#[test]
fn flop_pass_gate_too_deep_for_licon_9_fails() {
    let dff = entry("asterpad__dff_1");
    let size = flop_size();
    let at = |nmos_width: i64| FlopSize { pass: PairSize { nmos_width, ..size.pass }, ..size };
    assert!(flop(dff, &at(455)).is_ok());
    let error = flop(dff, &at(460)).expect_err("an error").to_string();
    assert!(error.contains("licon.9") && error.contains("105 nm"), "{error}");
    let feedback = FlopSize { feedback: PairSize { nmos_width: 460, ..size.feedback }, ..size };
    assert!(flop(dff, &feedback).expect_err("an error").to_string().contains("licon.9"));
}

#[test]
fn flop_with_short_or_narrow_devices_fails() {
    let dff = entry("asterpad__dff_1");
    let size = flop_size();
    let short = FlopSize { forward: PairSize { length: 495, ..size.forward }, ..size };
    assert!(flop(dff, &short).expect_err("an error").to_string().contains("poly.13"));
    let narrow = FlopSize { feedback: PairSize { pmos_width: 415, ..size.feedback }, ..size };
    assert!(flop(dff, &narrow).expect_err("an error").to_string().contains("diff/tap.2"));
    let deep = FlopSize { clock: PairSize { nmos_width: GATE_NMOS_WIDTH + 5, ..size.clock }, ..size };
    assert!(flop(dff, &deep).expect_err("an error").to_string().contains("does not fit"));
    let deep_data = FlopSize { data: PairSize { nmos_width: GATE_NMOS_WIDTH + 5, ..size.data }, ..size };
    assert!(flop(dff, &deep_data).expect_err("an error").to_string().contains("does not fit"));
    let short_data = FlopSize { data: PairSize { length: 495, ..size.data }, ..size };
    assert!(flop(dff, &short_data).expect_err("an error").to_string().contains("poly.13"));
}

// Device widths of the hand-written schematic, as (kind, W in nm), against the
// catalogue's sizes: two clock inverters, the data inverter, a pass gate, a
// forward inverter and a feedback inverter and gate in each latch, and the
// output inverter.
#[test]
fn flop_sizes_follow_the_schematic() {
    let path = repository().join("cells/asterpad__dff_1/asterpad__dff_1.spice");
    let text = std::fs::read_to_string(path).expect("the schematic");
    let micrometres = |line: &str, key: &str| -> i64 {
        let value = line.split_whitespace().find_map(|word| word.strip_prefix(key)).expect("a size");
        (value.parse::<f64>().expect("a number") * 1000.0).round() as i64
    };
    let mut drawn: Vec<(char, i64, i64)> = text
        .lines()
        .filter(|line| line.starts_with("XM"))
        .map(|line| {
            let kind = if line.contains("nfet_g5v0d10v5") { 'n' } else { 'p' };
            (kind, micrometres(line, "w="), micrometres(line, "l="))
        })
        .collect();
    let size = flop_size();
    let pairs = [size.clock, size.clock, size.data, size.pass, size.pass, size.forward, size.forward, size.output];
    let feedback = [size.feedback; 4];
    let mut expected: Vec<(char, i64, i64)> = pairs
        .iter()
        .chain(&feedback)
        .flat_map(|pair| [('n', pair.nmos_width, pair.length), ('p', pair.pmos_width, pair.length)])
        .collect();
    drawn.sort_unstable();
    expected.sort_unstable();
    assert_eq!(drawn.len(), 24);
    assert_eq!(drawn, expected);
}

// Terminals of the schematic's devices as (drain, gate, source)
fn flop_terminals() -> Vec<(String, String, String)> {
    let path = repository().join("cells/asterpad__dff_1/asterpad__dff_1.spice");
    let text = std::fs::read_to_string(path).expect("the schematic");
    text.lines()
        .filter(|line| line.starts_with("XM"))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            (words[1].to_string(), words[2].to_string(), words[3].to_string())
        })
        .collect()
}

#[test]
fn flop_data_drives_only_the_data_inverter() {
    let terminals = flop_terminals();
    let on_gate: Vec<&String> = terminals.iter().filter(|(_, gate, _)| gate == "D").map(|(drain, _, _)| drain).collect();
    assert_eq!(on_gate, ["data_bar", "data_bar"]);
    assert!(terminals.iter().all(|(drain, _, source)| drain != "D" && source != "D"), "D reaches a diffusion");
    let output: Vec<&String> = terminals.iter().filter(|(drain, _, _)| drain == "Q").map(|(_, gate, _)| gate).collect();
    assert_eq!(output, ["slave_bar", "slave_bar"]);
}

// The D pin's cuts all land on poly, never on diffusion.
#[test]
fn flop_data_pin_lies_on_a_gate_contact() {
    let cell = flop_cell();
    let view = cell.abstract_view.as_ref().expect("an abstract");
    let pin = view.pins.iter().find(|pin| pin.name == "D").expect("a D pin");
    let poly: Vec<&Rect> = cell.shapes_on(layer::POLY).collect();
    let diffusion: Vec<&Rect> = cell.shapes_on(layer::DIFF).collect();
    let cuts: Vec<&Rect> = cell
        .shapes_on(layer::LICON1)
        .filter(|cut| pin.shapes.iter().any(|shape| shape.rect.intersection(cut).is_some()))
        .collect();
    assert_eq!(cuts.len(), 1);
    for cut in cuts {
        assert!(poly.iter().any(|gate| gate.contains(cut)), "the cut at {cut:?} is off poly");
        assert!(diffusion.iter().all(|area| area.intersection(cut).is_none()), "the cut at {cut:?} is on diffusion");
    }
}

// ------------------------------------------------------------------------------
// Poly contact against PSDM (licon.9)
// ------------------------------------------------------------------------------

// Lone contact below PSDM
fn contact_below_psdm(gap: i64) -> Result<Cell, cells::CellError> {
    let fill = entry("asterpad__fill_2");
    let mut row = RowCell::new(fill.name, 960)?;
    let top = IMPLANT_MIDDLE_SPLIT - gap;
    row.add(layer::POLY, Rect::new(200, top - 300, 700, top + 100))?;
    row.add(layer::LICON1, Rect::new(365, top - 170, 535, top))?;
    row.finish(fill)
}

#[test]
fn poly_contact_just_inside_licon_9_fails() {
    let error = contact_below_psdm(105).expect_err("an error").to_string();
    assert!(error.contains("licon.9") && error.contains("105 nm"), "{error}");
    assert!(contact_below_psdm(110).is_ok());
}

#[test]
fn poly_contact_past_psdm_corner_is_measured_diagonally() {
    let fill = entry("asterpad__fill_2");
    let mut row = RowCell::new(fill.name, 960).expect("a row");
    row.add(layer::PSDM, Rect::new(700, 1000, 1100, 1400)).expect("psdm");
    row.add(layer::POLY, Rect::new(300, 700, 630, 930)).expect("poly");
    // The first contact sits 80 nm left of and under the corner (113 nm apart),
    // the second 75 nm (106 nm apart).
    row.add(layer::LICON1, Rect::new(450, 750, 620, 920)).expect("licon");
    assert!(row.check_poly_contacts().is_ok());
    row.add(layer::LICON1, Rect::new(455, 755, 625, 925)).expect("licon");
    assert!(row.check_poly_contacts().is_err());
}

// ------------------------------------------------------------------------------
// Views and the command
// ------------------------------------------------------------------------------

fn scratch(name: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("asterpad-cells-{}-{name}", std::process::id()));
    if path.exists() {
        std::fs::remove_dir_all(&path).expect("an empty scratch folder");
    }
    path
}

fn write_views(out: &Path) {
    if let Err(error) = cells::views::write(out, &library()) {
        panic!("views of {}: {error}", out.display());
    }
}

#[test]
fn gds_and_mag_are_the_same_on_every_run() {
    let (first, second) = (scratch("first"), scratch("second"));
    write_views(&first);
    write_views(&second);
    for cell in library() {
        for (folder, suffix) in [("gds", "gds"), ("mag", "mag")] {
            let name = format!("{}/{}.{suffix}", folder, cell.name);
            let one = std::fs::read(first.join(&name)).expect("the first file");
            let two = std::fs::read(second.join(&name)).expect("the second file");
            assert_eq!(one, two, "{name} differs between runs");
        }
    }
    std::fs::remove_dir_all(&first).expect("scratch removed");
    std::fs::remove_dir_all(&second).expect("scratch removed");
}

#[test]
fn gds_reads_back_as_drawn() {
    let out = scratch("readback");
    write_views(&out);
    for cell in library() {
        let read = geometry::gds::read(&out.join(format!("gds/{}.gds", cell.name))).expect("a readable GDS");
        assert_eq!(read.len(), 1);
        assert_eq!(read[0].name, cell.name);
        assert_eq!(read[0].shapes, cell.shapes, "{}", cell.name);
        assert_eq!(read[0].labels, cell.labels, "{}", cell.name);
    }
    std::fs::remove_dir_all(&out).expect("scratch removed");
}

#[test]
fn lef_holds_every_pin_of_each_cell() {
    let out = scratch("lef");
    write_views(&out);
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
    std::fs::remove_dir_all(&out).expect("scratch removed");
}

#[test]
fn command_refuses_a_bad_argument() {
    let command = env!("CARGO_BIN_EXE_asterpad-cells");
    for arguments in [vec!["--outt", "x"], vec![], vec!["--out"], vec!["--out", "a", "--out", "b"], vec!["--list", "--out", "a"]] {
        let result = Command::new(command).args(&arguments).output().expect("the command runs");
        assert_eq!(result.status.code(), Some(2), "{arguments:?}");
        assert!(String::from_utf8_lossy(&result.stderr).contains("usage: asterpad-cells --out DIR"), "{arguments:?}");
    }
}

#[test]
fn command_lists_the_catalogue() {
    let result = Command::new(env!("CARGO_BIN_EXE_asterpad-cells")).arg("--list").output().expect("the command runs");
    assert!(result.status.success());
    let listed: Vec<String> = String::from_utf8_lossy(&result.stdout).lines().map(str::to_string).collect();
    assert_eq!(listed, catalog::names());
}

#[test]
fn command_refuses_an_unknown_cell() {
    let out = scratch("unknown");
    let result = Command::new(env!("CARGO_BIN_EXE_asterpad-cells"))
        .args(["--out", out.to_str().expect("a path"), "asterpad__inv_1", "asterpad__inv_9"])
        .output()
        .expect("the command runs");
    assert_eq!(result.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&result.stderr).contains("asterpad__inv_9 is no cell of the catalogue"));
    assert!(!out.join("gds/asterpad__inv_1.gds").exists(), "nothing is written for a bad request");
}

#[test]
fn command_writes_only_the_named_cells() {
    let out = scratch("named");
    let result = Command::new(env!("CARGO_BIN_EXE_asterpad-cells"))
        .args(["--out", out.to_str().expect("a path"), "asterpad__tie_1"])
        .output()
        .expect("the command runs");
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    assert!(out.join("gds/asterpad__tie_1.gds").is_file());
    assert!(!out.join("gds/asterpad__inv_1.gds").exists());
    std::fs::remove_dir_all(&out).expect("scratch removed");
}
