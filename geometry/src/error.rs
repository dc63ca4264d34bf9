// ------------------------------------------------------------------------------
// error.rs   errors of the geometry core
// ------------------------------------------------------------------------------

use std::fmt;

#[derive(Debug)]
pub enum GeometryError {
    Io { path: String, message: String },
    Gds { path: String, message: String },
    Lef { path: String, message: String },
    Mag { path: String, line: usize, message: String },
    Layer { layer: i16, datatype: i16 },
    Shape(String),
    Cell(String),
}

impl fmt::Display for GeometryError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            GeometryError::Io { path, message } => write!(formatter, "{path}: {message}"),
            GeometryError::Gds { path, message } => write!(formatter, "{path}: GDS: {message}"),
            GeometryError::Lef { path, message } => write!(formatter, "{path}: LEF: {message}"),
            GeometryError::Mag { path, line, message } => {
                write!(formatter, "{path}:{line}: .mag: {message}")
            }
            GeometryError::Layer { layer, datatype } => {
                write!(formatter, "GDS layer {layer}/{datatype} is not a layer of the kit's map")
            }
            GeometryError::Shape(message) => write!(formatter, "shape: {message}"),
            GeometryError::Cell(message) => write!(formatter, "cell: {message}"),
        }
    }
}

impl std::error::Error for GeometryError {}
