// ------------------------------------------------------------------------------
// cell.rs   cells, instances, labels and abstracts
// ------------------------------------------------------------------------------

use crate::error::GeometryError;
use crate::layer::Layer;
use crate::shape::{Point, Rect};

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub at: Point,
    pub text: String,
}

// LEF and DEF orientations
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Orientation {
    N,
    S,
    FN,
    FS,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub origin: Point,
    pub orientation: Orientation,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
    OutputTristate,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub usage: PinUse,
    pub shapes: Vec<Shape>,
}

// LEF abstract beyond shapes
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Abstract {
    pub class: String,
    pub site: String,
    pub symmetry: String,
    pub pins: Vec<Pin>,
    pub obstructions: Vec<Shape>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub boundary: Rect,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
    pub abstract_view: Option<Abstract>,
}

impl Cell {
    pub fn new(name: &str, boundary: Rect) -> Self {
        Cell {
            name: name.to_string(),
            boundary,
            shapes: Vec::new(),
            labels: Vec::new(),
            instances: Vec::new(),
            abstract_view: None,
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) -> Result<(), GeometryError> {
        let rect = rect.checked()?;
        self.shapes.push(Shape { layer, rect });
        Ok(())
    }

    pub fn label(&mut self, layer: Layer, at: Point, text: &str) {
        self.labels.push(Label { layer, at, text: text.to_string() });
    }

    pub fn place(&mut self, name: &str, cell: &str, origin: Point, orientation: Orientation) {
        self.instances.push(Instance {
            name: name.to_string(),
            cell: cell.to_string(),
            origin,
            orientation,
        });
    }

    pub fn width(&self) -> i64 {
        self.boundary.width()
    }

    pub fn height(&self) -> i64 {
        self.boundary.height()
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |shape| shape.layer == layer).map(|shape| &shape.rect)
    }
}
