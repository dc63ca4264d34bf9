// ------------------------------------------------------------------------------
// mag_magic.rs   .mag through Magic against the GDS written directly
// ------------------------------------------------------------------------------

mod common;

use std::collections::BTreeMap;
use std::path::Path;
use std::time::Duration;

use geometry::layer::*;
use geometry::{gds, mag, Cell, Layer, Point, Rect, Region};

// Layers that must come back from Magic exactly, after merging. The implants,
// hvi, hvntm and npc return through their mask hints, which Magic ORs into the
// layers it generates; on the test inverter it generates nothing past them.
const EXACT: [Layer; 23] = [
    DIFF,
    TAP,
    POLY,
    LICON1,
    LI1,
    MCON,
    MET1,
    VIA,
    MET2,
    VIA2,
    MET3,
    NWELL,
    NSDM,
    PSDM,
    HVI,
    HVNTM,
    NPC,
    LI1_PIN,
    MET1_PIN,
    MET2_PIN,
    NWELL_PIN,
    AREAID_SC,
    PR_BOUNDARY,
];

// Generated layers, ORed with hints
const HINTED: [Layer; 5] = [NSDM, PSDM, HVI, HVNTM, NPC];

fn region(cell: &Cell, layer: Layer) -> Region {
    Region::new(&cell.shapes_on(layer).copied().collect::<Vec<_>>())
}

fn labels(cell: &Cell) -> Vec<(&'static str, Point, String)> {
    let mut found: Vec<(&'static str, Point, String)> =
        cell.labels.iter().map(|label| (label.layer.name, label.at, label.text.clone())).collect();
    found.sort();
    found
}

struct MagicRun {
    cell: Cell,
    netlist: String,
    extraction: String,
}

fn through_magic(cell: &Cell, folder: &Path) -> MagicRun {
    let rcfile = common::pdk_root().join("sky130A/libs.tech/magic/sky130A.magicrc");
    let script = common::case("mag_to_gds.tcl");
    mag::write(&folder.join(format!("{}.mag", cell.name)), cell).expect("write .mag");
    let log = common::run(
        folder,
        "magic",
        &["-dnull", "-noconsole", "-rcfile", &rcfile.display().to_string(), &script.display().to_string()],
        &[("GEOMETRY_CELL", &cell.name)],
        Duration::from_secs(120),
    );
    for line in log.lines() {
        let lower = line.to_lowercase();
        assert!(!lower.contains("error") && !lower.contains("unknown layer"), "Magic: {line}\n{log}");
    }
    let written = gds::read(&folder.join(format!("{}.gds", cell.name))).expect("read Magic's GDS");
    let found = written.into_iter().find(|found| found.name == cell.name).expect("Magic's GDS holds the cell");
    let read = |extension: &str| {
        std::fs::read_to_string(folder.join(format!("{}.{extension}", cell.name)))
            .unwrap_or_else(|error| panic!("Magic wrote no .{extension}: {error}"))
    };
    MagicRun { cell: found, netlist: read("spice"), extraction: read("ext") }
}

// Additions only inside the outline
fn comes_back_within_outline(ours: &Cell, magic: &Cell, layer: Layer) {
    let drawn = region(ours, layer);
    let theirs = region(magic, layer);
    let outline = region(ours, PR_BOUNDARY);
    let missing = drawn.difference(&theirs);
    assert!(missing.is_empty(), "Magic's {} leaves out {:?}", layer.name, missing.rects());
    let outside = theirs.difference(&drawn).difference(&outline);
    assert!(outside.is_empty(), "Magic's {} adds {:?} outside the abutment box", layer.name, outside.rects());
}

#[test]
fn magic_writes_back_the_drawn_layers() {
    let cell = common::inverter();
    let folder = common::scratch("mag_magic");
    let direct_path = folder.join("direct.gds");
    gds::write(&direct_path, "geometry_test", &[&cell]).expect("write GDS");
    let direct = gds::read(&direct_path).expect("read GDS").remove(0);
    let run = through_magic(&cell, &folder);
    let magic = &run.cell;

    // No unexpected layers
    for shape in &magic.shapes {
        assert!(EXACT.contains(&shape.layer), "Magic wrote a shape on {}", shape.layer.name);
    }

    // Drawn layers and hints, exactly
    for layer in EXACT {
        let ours = region(&direct, layer);
        let theirs = region(magic, layer);
        assert!(!ours.is_empty(), "test cell draws no {}", layer.name);
        let difference = ours.xor(&theirs);
        assert!(difference.is_empty(), "{} differs at {:?}", layer.name, difference.rects());
    }
    assert_eq!(labels(magic), labels(&direct));
}

// Magic grows the HVI of a lone p-tap, whose thick-oxide area is under 840 nm,
// to that minimum width. The HVI then reaches 150 nm below the drawn HVI and the
// abutment box, as it does for the row cells' tap.
#[test]
#[ignore = "miss: Magic grows the HVI of a lone p-tap 150 nm past the drawn HVI and the abutment box"]
fn magic_adds_nothing_outside_a_tap_cell() {
    let cell = common::tap();
    let folder = common::scratch("mag_magic_tap");
    let direct_path = folder.join("direct.gds");
    gds::write(&direct_path, "geometry_test", &[&cell]).expect("write GDS");
    let direct = gds::read(&direct_path).expect("read GDS").remove(0);
    let run = through_magic(&cell, &folder);
    for layer in HINTED {
        if !region(&direct, layer).is_empty() {
            comes_back_within_outline(&direct, &run.cell, layer);
        }
    }
}

#[test]
fn magic_extracts_the_ports_and_devices() {
    let cell = common::inverter();
    let folder = common::scratch("mag_extract");
    let run = through_magic(&cell, &folder);

    // Ports in abstract order
    let mut ports: Vec<(String, u32)> = run
        .extraction
        .lines()
        .filter(|line| line.starts_with("port "))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            (words[1].trim_matches('"').to_string(), words[2].parse().expect("port number"))
        })
        .collect();
    ports.sort();
    ports.dedup();
    let expected: Vec<(String, u32)> = [("A", 1), ("VGND", 3), ("VPB", 5), ("VPWR", 4), ("Y", 2)]
        .iter()
        .map(|(name, number)| (name.to_string(), *number))
        .collect();
    assert_eq!(ports, expected, "{}", run.extraction);

    // One nfet and one pfet
    let devices: Vec<&str> = run.netlist.lines().filter(|line| line.starts_with('X')).collect();
    assert_eq!(devices.len(), 2, "{}", run.netlist);
    for model in ["sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"] {
        let device =
            devices.iter().find(|line| line.contains(model)).unwrap_or_else(|| panic!("no {model}:\n{}", run.netlist));
        let words: Vec<&str> = device.split_whitespace().collect();
        assert_eq!(words[2], "A", "{device}");
        assert!(words[1] == "Y" || words[3] == "Y", "{device}");
        assert!(words.contains(&"w=1") && words.contains(&"l=0.5"), "{device}");
    }
}

// Parsed .mag contents
struct MagFile {
    paint: BTreeMap<String, Region>,
    labels: Vec<(String, Rect, String)>,
    hints: BTreeMap<String, Region>,
}

fn parse_mag(text: &str) -> MagFile {
    let mut unit = 10;
    let mut section = String::new();
    let mut rects: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    let mut labels = Vec::new();
    let mut hints = BTreeMap::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let number = |index: usize| unit * words[index].parse::<i64>().unwrap_or_else(|_| panic!("unparsed {line:?}"));
        match words.as_slice() {
            ["magscale", "1", "2"] => unit = 5,
            ["<<", name, ">>"] => section = name.to_string(),
            ["rect", _, _, _, _] if section != "checkpaint" => {
                rects.entry(section.clone()).or_default().push(Rect::new(number(1), number(2), number(3), number(4)))
            }
            ["rlabel", layer, "s", _, _, _, _, _, text] => labels.push((
                layer.to_string(),
                Rect::new(number(3), number(4), number(5), number(6)),
                text.to_string(),
            )),
            ["string", name, values @ ..] if name.starts_with("MASKHINTS_") => {
                assert!(!values.is_empty() && values.len() % 4 == 0, "unparsed {line:?}");
                let found: Vec<Rect> = values
                    .chunks(4)
                    .map(|corners| {
                        let value = |index: usize| {
                            unit * corners[index].parse::<i64>().unwrap_or_else(|_| panic!("unparsed {line:?}"))
                        };
                        Rect::new(value(0), value(1), value(2), value(3))
                    })
                    .collect();
                hints.insert(name.trim_start_matches("MASKHINTS_").to_string(), Region::new(&found));
            }
            _ => {}
        }
    }
    labels.sort();
    let paint = rects.into_iter().map(|(name, found)| (name, Region::new(&found))).collect();
    MagFile { paint, labels, hints }
}

// Magic's own GDS reader (the technology file's cifinput rules) must paint the
// direct GDS with the same tile types, in the same places, as the .mag written
// here. With mask hints on, the reader keeps as a hint only the part of a drawn
// layer that its output rules would not generate, so each hint it writes must lie
// inside ours of the same name.
#[test]
fn mag_paints_what_magic_reads_from_the_gds() {
    let cell = common::inverter();
    let folder = common::scratch("mag_import");
    let direct_path = folder.join("direct.gds");
    gds::write(&direct_path, "geometry_test", &[&cell]).expect("write GDS");
    let rcfile = common::pdk_root().join("sky130A/libs.tech/magic/sky130A.magicrc");
    let script = common::case("gds_to_mag.tcl");
    common::run(
        &folder,
        "magic",
        &["-dnull", "-noconsole", "-rcfile", &rcfile.display().to_string(), &script.display().to_string()],
        &[("GEOMETRY_GDS", &direct_path.display().to_string()), ("GEOMETRY_CELL", &cell.name)],
        Duration::from_secs(120),
    );
    let imported = std::fs::read_to_string(folder.join("imported.mag")).expect("Magic saved the imported cell");
    let imported = parse_mag(&imported);
    let ours = parse_mag(&mag::to_text(&cell).expect("write .mag"));

    let names: Vec<&String> = imported.paint.keys().chain(ours.paint.keys()).collect();
    for name in names {
        let empty = Region::default();
        let theirs = imported.paint.get(name).unwrap_or(&empty);
        let mine = ours.paint.get(name).unwrap_or(&empty);
        assert!(theirs.xor(mine).is_empty(), "{name}: Magic {:?}, ours {:?}", theirs.rects(), mine.rects());
    }
    assert_eq!(ours.labels, imported.labels);

    assert!(imported.hints.contains_key("HVI") && imported.hints.contains_key("STDCELL"), "{:?}", imported.hints);
    for (name, theirs) in &imported.hints {
        let mine = ours.hints.get(name).unwrap_or_else(|| panic!("Magic writes MASKHINTS_{name}, ours has none"));
        let outside = theirs.difference(mine);
        assert!(outside.is_empty(), "Magic's MASKHINTS_{name} reaches past ours at {:?}", outside.rects());
    }
    assert!(imported.hints["STDCELL"].xor(&ours.hints["STDCELL"]).is_empty());
}

#[test]
fn written_mag_is_the_same_from_run_to_run() {
    let cell = common::inverter();
    let first = mag::to_text(&cell).expect("first .mag");
    let second = mag::to_text(&cell).expect("second .mag");
    assert_eq!(first, second);
    for line in ["tech sky130A", "magscale 1 2", "<< mvnmos >>", "<< mvpsubdiffcont >>", "<< via2 >>"] {
        assert!(first.lines().any(|found| found == line), "no {line:?} in\n{first}");
    }
}

// Hints merged, in Magic's order
#[test]
fn drawn_implants_and_markers_are_written_as_mask_hints() {
    let text = mag::to_text(&common::inverter()).expect("write .mag");
    let hints: Vec<&str> = text.lines().filter(|line| line.starts_with("string MASKHINTS_")).collect();
    let expected = [
        "string MASKHINTS_HVI 0 100 768 1160",
        "string MASKHINTS_HVNTM 43 163 517 437",
        "string MASKHINTS_NPC 243 470 317 544",
        "string MASKHINTS_NSDM 55 175 505 425 555 775 705 1025",
        "string MASKHINTS_PSDM 555 175 705 425 55 775 505 1025",
        "string MASKHINTS_STDCELL 0 0 768 1628",
    ];
    assert_eq!(hints, expected);

    // Overlaps merged first
    let mut cell = common::inverter();
    add(&mut cell, NPC, 1300, 2350, 1700, 2720);
    let text = mag::to_text(&cell).expect("write .mag");
    assert!(text.lines().any(|line| line == "string MASKHINTS_NPC 243 470 340 544"), "{text}");

    // No line for undrawn layers
    let mut cell = common::inverter();
    cell.shapes.retain(|shape| shape.layer != NPC);
    let text = mag::to_text(&cell).expect("write .mag");
    assert!(!text.contains("MASKHINTS_NPC"), "{text}");
}

// ------------------------------------------------------------------------------
// Refused layouts
// ------------------------------------------------------------------------------

fn refused(change: impl FnOnce(&mut Cell), expected: &str) {
    let mut cell = common::inverter();
    change(&mut cell);
    let slug: String = expected.chars().map(|found| if found.is_ascii_alphanumeric() { found } else { '_' }).collect();
    let folder = common::scratch(&format!("mag_refused_{slug}"));
    let error = mag::write(&folder.join("refused.mag"), &cell).expect_err(expected);
    assert!(error.to_string().contains(expected), "expected {expected:?} in: {error}");
    assert!(!folder.join("refused.mag").exists(), "a refused cell left a file");
}

fn add(cell: &mut Cell, layer: Layer, left: i64, bottom: i64, right: i64, top: i64) {
    cell.add(layer, Rect::new(left, bottom, right, top)).expect("on grid");
}

#[test]
fn thin_oxide_diffusion_is_refused() {
    refused(|cell| cell.shapes.retain(|shape| shape.layer != HVI), "outside hvi");
}

#[test]
fn diffusion_without_implant_is_refused() {
    refused(|cell| add(cell, DIFF, 400, 6500, 1000, 7000), "neither nsdm nor psdm");
}

#[test]
fn poly_over_tap_is_refused() {
    refused(|cell| add(cell, POLY, 3000, 900, 3100, 2100), "poly over tap");
}

#[test]
fn n_diffusion_inside_nwell_is_refused() {
    refused(
        |cell| {
            add(cell, DIFF, 400, 5200, 1000, 5400);
            add(cell, NSDM, 275, 5150, 1125, 5450);
        },
        "n+ diff inside nwell",
    );
}

#[test]
fn licon_on_a_gate_is_refused() {
    refused(
        |cell| {
            add(cell, LICON1, 1315, 1415, 1485, 1585);
            add(cell, LI1, 1235, 1335, 1565, 1665);
        },
        "licon1 on a transistor gate",
    );
}

#[test]
fn licon_without_li1_is_refused() {
    refused(|cell| cell.shapes.retain(|shape| !(shape.layer == LI1 && shape.rect.left == 1235)), "no li1");
}

#[test]
fn licon_across_two_types_is_refused() {
    refused(
        |cell| {
            add(cell, POLY, 2400, 1100, 2600, 1300);
            add(cell, LI1, 2290, 1080, 2650, 1320);
            add(cell, LICON1, 2315, 1115, 2485, 1285);
        },
        "lies over",
    );
}

#[test]
fn contact_cut_of_the_wrong_size_is_refused() {
    refused(|cell| add(cell, LICON1, 3065, 4200, 3240, 4370), "not 170 nm square");
    refused(|cell| add(cell, VIA, 1950, 2925, 2105, 3075), "not 150 nm square");
}

// Vias 110 nm apart have touching regions in Magic and merge, while 115 nm apart
// they stay two.
#[test]
fn contact_cuts_that_would_merge_are_refused() {
    refused(|cell| add(cell, MCON, 690, 1585, 860, 1755), "closer than");
    let second_via = |spacing: i64| {
        move |cell: &mut Cell| {
            add(cell, MET1, 1860, 2855, 2190, 3500);
            add(cell, VIA, 1950, 3075 + spacing, 2100, 3225 + spacing);
        }
    };
    refused(second_via(110), "closer than 110 nm");
    let mut cell = common::inverter();
    second_via(115)(&mut cell);
    mag::to_text(&cell).expect("vias 115 nm apart are written");
}

#[test]
fn via_without_enclosure_is_refused() {
    refused(|cell| add(cell, VIA, 2500, 6500, 2650, 6650), "via not enclosed");
}

#[test]
fn layer_without_magic_type_is_refused() {
    refused(|cell| add(cell, MET4, 0, 0, 1000, 1000), "met4");
}

#[test]
fn hint_off_the_grid_is_refused() {
    refused(
        |cell| cell.shapes.push(geometry::Shape { layer: HVNTM, rect: Rect::new(215, 815, 2587, 2185) }),
        "hvntm rectangle",
    );
}

// Drawn pwell has no type
#[test]
fn layer_without_mask_hint_is_refused() {
    refused(|cell| add(cell, PWELL, 0, 0, 3840, 3500), "layer pwell has no Magic type or mask hint");
}

#[test]
fn port_label_off_its_pin_centre_is_refused() {
    refused(
        |cell| {
            let label = cell.labels.iter_mut().find(|label| label.text == "A").expect("label A");
            label.at = Point::new(1405, 2535);
        },
        "not at the centre",
    );
}

#[test]
fn pin_with_a_centre_off_the_nanometre_is_refused() {
    refused(
        |cell| {
            add(cell, MET3_PIN, 1800, 3400, 2255, 3800);
            cell.label(MET3_LABEL, Point::new(2027, 3600), "Y");
        },
        "not at the centre",
    );
}

#[test]
fn pin_without_label_is_refused() {
    refused(|cell| add(cell, MET1_PIN, 400, 4360, 1000, 4640), "has no label");
}

#[test]
fn instance_is_refused() {
    refused(|cell| cell.place("inner", "other", Point::new(0, 0), geometry::Orientation::N), "instances");
}
