// ------------------------------------------------------------------------------
// gds.rs   GDS writer and reader through gds21
// ------------------------------------------------------------------------------

use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::cell::{Cell, Label, Orientation, Shape};
use crate::date::FILE_DATE;
use crate::error::GeometryError;
use crate::layer::Layer;
use crate::shape::{Point, Rect};

fn fixed_dates() -> GdsDateTimes {
    let date = GdsDateTime::from(&FILE_DATE.gds_fields());
    GdsDateTimes { modified: date.clone(), accessed: date }
}

fn point(x: i64, y: i64) -> Result<GdsPoint, GeometryError> {
    let convert = |value: i64| {
        i32::try_from(value).map_err(|_| GeometryError::Shape(format!("coordinate {value} nm is out of GDS range")))
    };
    Ok(GdsPoint::new(convert(x)?, convert(y)?))
}

fn boundary(shape: &Shape) -> Result<GdsElement, GeometryError> {
    let rect = shape.rect;
    let xy = vec![
        point(rect.left, rect.bottom)?,
        point(rect.right, rect.bottom)?,
        point(rect.right, rect.top)?,
        point(rect.left, rect.top)?,
        point(rect.left, rect.bottom)?,
    ];
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: shape.layer.gds_layer,
        datatype: shape.layer.gds_datatype,
        xy,
        ..Default::default()
    }))
}

fn text(label: &Label) -> Result<GdsElement, GeometryError> {
    Ok(GdsElement::GdsTextElem(GdsTextElem {
        string: label.text.clone(),
        layer: label.layer.gds_layer,
        texttype: label.layer.gds_datatype,
        xy: point(label.at.x, label.at.y)?,
        ..Default::default()
    }))
}

fn strans(orientation: Orientation) -> Option<GdsStrans> {
    let (reflected, angle) = match orientation {
        Orientation::N => return None,
        Orientation::S => (false, 180.0),
        Orientation::FS => (true, 0.0),
        Orientation::FN => (true, 180.0),
    };
    Some(GdsStrans { reflected, angle: Some(angle), ..Default::default() })
}

pub fn to_struct(cell: &Cell) -> Result<GdsStruct, GeometryError> {
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = fixed_dates();
    for shape in &cell.shapes {
        structure.elems.push(boundary(shape)?);
    }
    for label in &cell.labels {
        structure.elems.push(text(label)?);
    }
    for instance in &cell.instances {
        structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.clone(),
            xy: point(instance.origin.x, instance.origin.y)?,
            strans: strans(instance.orientation),
            ..Default::default()
        }));
    }
    Ok(structure)
}

// One library, 1 nm units
pub fn library(name: &str, cells: &[&Cell]) -> Result<GdsLibrary, GeometryError> {
    let mut library = GdsLibrary::new(name);
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    for cell in cells {
        library.structs.push(to_struct(cell)?);
    }
    Ok(library)
}

// Closed, axis-aligned, through all four corners. A bow tie through the same
// corners passes the corner test alone, so the edges are checked too.
fn is_rectangle(xs: &[i64], ys: &[i64], rect: &Rect) -> bool {
    if rect.is_empty() || xs.first() != xs.last() || ys.first() != ys.last() {
        return false;
    }
    let on_corners = xs.iter().zip(ys).all(|(x, y)| {
        (*x == rect.left || *x == rect.right) && (*y == rect.bottom || *y == rect.top)
    });
    let along_axes = (1..xs.len()).all(|index| (xs[index] == xs[index - 1]) != (ys[index] == ys[index - 1]));
    let mut corners: Vec<(i64, i64)> = xs.iter().zip(ys).take(4).map(|(x, y)| (*x, *y)).collect();
    corners.sort_unstable();
    corners.dedup();
    on_corners && along_axes && corners.len() == 4
}

pub fn write(path: &Path, name: &str, cells: &[&Cell]) -> Result<(), GeometryError> {
    let shown = path.display().to_string();
    library(name, cells)?
        .save(path)
        .map_err(|error| GeometryError::Gds { path: shown, message: format!("{error:?}") })
}

// Contents of every structure
pub fn read(path: &Path) -> Result<Vec<Cell>, GeometryError> {
    let shown = path.display().to_string();
    if !path.exists() {
        return Err(GeometryError::Io { path: shown, message: "no such file".to_string() });
    }
    let library = GdsLibrary::open(path).map_err(|error| GeometryError::Gds {
        path: shown.clone(),
        message: format!("{error:?}"),
    })?;
    let scale = library.units.db_unit() / 1e-9;
    let to_nm = |value: i32| (value as f64 * scale).round() as i64;
    let mut cells = Vec::new();
    for structure in &library.structs {
        let mut cell = Cell::new(&structure.name, Rect::new(0, 0, 0, 0));
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(found) => {
                    let layer = Layer::by_gds(found.layer, found.datatype)?;
                    let xs: Vec<i64> = found.xy.iter().map(|corner| to_nm(corner.x)).collect();
                    let ys: Vec<i64> = found.xy.iter().map(|corner| to_nm(corner.y)).collect();
                    let rect = Rect::new(
                        *xs.iter().min().unwrap_or(&0),
                        *ys.iter().min().unwrap_or(&0),
                        *xs.iter().max().unwrap_or(&0),
                        *ys.iter().max().unwrap_or(&0),
                    );
                    if found.xy.len() != 5 || !is_rectangle(&xs, &ys, &rect) {
                        return Err(GeometryError::Gds {
                            path: shown.clone(),
                            message: format!("{}: a boundary on {} is not a rectangle", structure.name, layer.name),
                        });
                    }
                    let rect = rect.checked().map_err(|error| GeometryError::Gds {
                        path: shown.clone(),
                        message: format!("{}: {} {error}", structure.name, layer.name),
                    })?;
                    cell.shapes.push(Shape { layer, rect });
                }
                GdsElement::GdsTextElem(found) => {
                    let layer = Layer::by_gds(found.layer, found.texttype)?;
                    cell.labels.push(Label {
                        layer,
                        at: Point::new(to_nm(found.xy.x), to_nm(found.xy.y)),
                        text: found.string.clone(),
                    });
                }
                GdsElement::GdsStructRef(found) => {
                    let orientation = match &found.strans {
                        None => Orientation::N,
                        Some(strans) => match (strans.reflected, strans.angle.unwrap_or(0.0).round() as i64) {
                            (false, 0) => Orientation::N,
                            (false, 180) => Orientation::S,
                            (true, 0) => Orientation::FS,
                            (true, 180) => Orientation::FN,
                            other => {
                                return Err(GeometryError::Gds {
                                    path: shown.clone(),
                                    message: format!("{}: unsupported placement {other:?}", structure.name),
                                })
                            }
                        },
                    };
                    cell.place(
                        &format!("i{}", cell.instances.len()),
                        &found.name,
                        Point::new(to_nm(found.xy.x), to_nm(found.xy.y)),
                        orientation,
                    );
                }
                _ => {
                    return Err(GeometryError::Gds {
                        path: shown.clone(),
                        message: format!("{}: unsupported element", structure.name),
                    })
                }
            }
        }
        let mut shapes = cell.shapes.iter().map(|shape| shape.rect);
        if let Some(first) = shapes.next() {
            cell.boundary = shapes.fold(first, |sum, rect| sum.union(&rect));
        }
        cells.push(cell);
    }
    Ok(cells)
}
