// ------------------------------------------------------------------------------
// gds_read_back.rs   GDS written and read back, and refused GDS
// ------------------------------------------------------------------------------

mod common;

use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use geometry::layer::*;
use geometry::{gds, Cell, GeometryError, Orientation, Point, Rect};

fn sorted_shapes(cell: &Cell) -> Vec<(&'static str, Rect)> {
    let mut shapes: Vec<(&'static str, Rect)> =
        cell.shapes.iter().map(|shape| (shape.layer.name, shape.rect)).collect();
    shapes.sort();
    shapes
}

fn sorted_labels(cell: &Cell) -> Vec<(&'static str, Point, String)> {
    let mut labels: Vec<(&'static str, Point, String)> =
        cell.labels.iter().map(|label| (label.layer.name, label.at, label.text.clone())).collect();
    labels.sort();
    labels
}

// One-structure library, nm
fn save_elements(path: &Path, elements: Vec<GdsElement>) {
    let mut library = GdsLibrary::new("refused");
    library.units = GdsUnits::new(1e-3, 1e-9);
    let mut structure = GdsStruct::new("refused");
    structure.elems = elements;
    library.structs.push(structure);
    library.save(path).expect("save test GDS");
}

fn polygon(layer: i16, datatype: i16, corners: &[(i32, i32)]) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: corners.iter().map(|(x, y)| GdsPoint::new(*x, *y)).collect(),
        ..Default::default()
    })
}

#[test]
fn shapes_labels_and_instances_read_back() {
    let cell = common::inverter();
    let mut top = Cell::new("geometry_test_top", Rect::new(0, 0, 7680, 16280));
    top.place("left", &cell.name, Point::new(0, 0), Orientation::N);
    top.place("right", &cell.name, Point::new(7680, 16280), Orientation::S);
    top.place("upper", &cell.name, Point::new(0, 16280), Orientation::FS);
    top.place("mirror", &cell.name, Point::new(7680, 0), Orientation::FN);
    let folder = common::scratch("gds_read_back");
    let path = folder.join("library.gds");
    gds::write(&path, "geometry_test", &[&cell, &top]).expect("write GDS");

    let read = gds::read(&path).expect("read GDS");
    assert_eq!(read.len(), 2);
    let leaf = &read[0];
    assert_eq!(leaf.name, cell.name);
    assert_eq!(sorted_shapes(leaf), sorted_shapes(&cell));
    assert_eq!(sorted_labels(leaf), sorted_labels(&cell));
    assert_eq!(leaf.boundary, cell.boundary);

    let placed: Vec<(String, Point, Orientation)> =
        read[1].instances.iter().map(|found| (found.cell.clone(), found.origin, found.orientation)).collect();
    let expected: Vec<(String, Point, Orientation)> =
        top.instances.iter().map(|found| (found.cell.clone(), found.origin, found.orientation)).collect();
    assert_eq!(placed, expected);
}

#[test]
fn written_gds_is_the_same_from_run_to_run() {
    let cell = common::inverter();
    let folder = common::scratch("gds_same");
    gds::write(&folder.join("first.gds"), "geometry_test", &[&cell]).expect("write GDS");
    gds::write(&folder.join("second.gds"), "geometry_test", &[&cell]).expect("write GDS");
    let first = std::fs::read(folder.join("first.gds")).expect("read GDS");
    let second = std::fs::read(folder.join("second.gds")).expect("read GDS");
    assert_eq!(first, second);
}

// ------------------------------------------------------------------------------
// Refused inputs
// ------------------------------------------------------------------------------

#[test]
fn truncated_gds_is_refused() {
    let folder = common::scratch("gds_truncated");
    let whole = folder.join("whole.gds");
    gds::write(&whole, "geometry_test", &[&common::inverter()]).expect("write GDS");
    let bytes = std::fs::read(&whole).expect("read GDS");
    let truncated = folder.join("truncated.gds");
    std::fs::write(&truncated, &bytes[..bytes.len() / 2]).expect("write truncated GDS");
    let error = gds::read(&truncated).expect_err("truncated GDS");
    assert!(matches!(error, GeometryError::Gds { .. }), "{error}");
}

#[test]
fn missing_gds_is_refused() {
    let folder = common::scratch("gds_missing");
    let error = gds::read(&folder.join("absent.gds")).expect_err("missing file");
    assert!(matches!(error, GeometryError::Io { .. }), "{error}");
}

#[test]
fn unknown_layer_is_refused() {
    let folder = common::scratch("gds_unknown_layer");
    let path = folder.join("unknown.gds");
    save_elements(&path, vec![polygon(99, 99, &[(0, 0), (100, 0), (100, 100), (0, 100), (0, 0)])]);
    let error = gds::read(&path).expect_err("unknown layer");
    assert!(matches!(error, GeometryError::Layer { layer: 99, datatype: 99 }), "{error}");

    let text_path = folder.join("unknown_text.gds");
    save_elements(
        &text_path,
        vec![GdsElement::GdsTextElem(GdsTextElem {
            string: "A".to_string(),
            layer: 68,
            texttype: 99,
            xy: GdsPoint::new(0, 0),
            ..Default::default()
        })],
    );
    let error = gds::read(&text_path).expect_err("unknown text layer");
    assert!(matches!(error, GeometryError::Layer { layer: 68, datatype: 99 }), "{error}");
}

#[test]
fn boundary_that_is_no_rectangle_is_refused() {
    let folder = common::scratch("gds_not_rectangle");
    let met1 = (MET1.gds_layer, MET1.gds_datatype);
    let outlines: [(&str, Vec<(i32, i32)>); 3] = [
        ("l_shape", vec![(0, 0), (200, 0), (200, 100), (100, 100), (100, 200), (0, 200), (0, 0)]),
        ("bow_tie", vec![(0, 0), (100, 100), (100, 0), (0, 100), (0, 0)]),
        ("doubled_back", vec![(0, 0), (100, 0), (0, 0), (100, 0), (0, 0)]),
    ];
    for (name, corners) in outlines {
        let path = folder.join(format!("{name}.gds"));
        save_elements(&path, vec![polygon(met1.0, met1.1, &corners)]);
        let error = gds::read(&path).expect_err(name);
        assert!(error.to_string().contains("not a rectangle"), "{name}: {error}");
    }
}

#[test]
fn off_grid_rectangle_is_refused() {
    let mut cell = Cell::new("off_grid", Rect::new(0, 0, 1000, 1000));
    let error = cell.add(MET1, Rect::new(0, 0, 172, 170)).expect_err("off grid");
    assert!(matches!(error, GeometryError::Shape(_)), "{error}");
    assert!(cell.shapes.is_empty());

    let folder = common::scratch("gds_off_grid");
    let path = folder.join("off_grid.gds");
    save_elements(
        &path,
        vec![polygon(MET1.gds_layer, MET1.gds_datatype, &[(0, 0), (172, 0), (172, 170), (0, 170), (0, 0)])],
    );
    let error = gds::read(&path).expect_err("off-grid GDS");
    assert!(error.to_string().contains("grid"), "{error}");
}
