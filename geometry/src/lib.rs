// ------------------------------------------------------------------------------
// lib.rs   asterpad geometry core
// ------------------------------------------------------------------------------

pub mod antenna;
pub mod cell;
pub mod date;
pub mod error;
pub mod gds;
pub mod layer;
pub mod lef;
pub mod mag;
pub mod region;
pub mod shape;

pub use cell::{Abstract, Cell, Direction, Instance, Label, Orientation, Pin, PinUse, Shape};
pub use error::GeometryError;
pub use layer::Layer;
pub use region::Region;
pub use shape::{Point, Rect};
