// ------------------------------------------------------------------------------
// error.rs   errors of the cell generators
// ------------------------------------------------------------------------------

use std::fmt;

#[derive(Debug)]
pub enum CellError {
    Size(String),
    Geometry(String),
    Output(String),
    Platform(String),
    Unknown(String),
}

impl fmt::Display for CellError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            CellError::Size(message) => write!(formatter, "size: {message}"),
            CellError::Geometry(message) => write!(formatter, "layout: {message}"),
            CellError::Output(message) => write!(formatter, "output: {message}"),
            CellError::Platform(message) => write!(formatter, "platform: {message}"),
            CellError::Unknown(message) => write!(formatter, "{message}"),
        }
    }
}

impl std::error::Error for CellError {}

impl From<geometry::GeometryError> for CellError {
    fn from(error: geometry::GeometryError) -> Self {
        CellError::Output(error.to_string())
    }
}
